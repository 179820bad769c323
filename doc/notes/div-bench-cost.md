# div bench: the moduli from 7 to 15 cost more than the aim

What failed: the div bench's cost, against an aim of 1.5 times the integer-mode bench (3.6 minutes
at its slowest corner and 12.4 CPU-minutes over three corners). Its first form here ran the nine
moduli and the switched sequence as a 60-step-a-period run of two 20-cycle sequences and took
5.1 minutes and 9.4 CPU-minutes at tt alone (build/div_tt1).

Cause: the ring's extracted netlist sets the cost of each time step, about 20 to 25 ms, and the
runs need a step count in proportion to the ck periods they simulate. Every modulus from 7 to 15
held for three repeated cycles is 4 x 99 = 396 periods at least, against 5 x (8 + 4N) for N = 8
to 12 in the integer bench, and the divider has 174 devices where it had 98.

Fix so far: the static counts and the switched run share the same cycles (a modulus repeated in
the sequence is a static count), the jumps between 7 and 15 lie on the holds' boundaries, and the
runs take 50 steps a ck period. The bench now simulates about 22 000 steps a corner and took 5.6,
6.0 and 6.0 minutes and 10.1, 10.9 and 10.7 CPU-minutes at tt, ss and ff (build/div_tt, div_ss and
div_ff, two runs at once beside other workers' benches). That is 1.7 times the integer bench's
wall time and 2.6 times its CPU time, against 1.5. Cutting further needs fewer repeated cycles,
which would weaken the static count, or a smaller divider.
