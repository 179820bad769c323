# vco: the ring fell into the fast path's own mode

**What failed.** A trial of illoc_vco with a strong fast-phase weight (AA sink units of 19 kOhm,
B V-to-I of 16 kOhm, BB at full width) ran at 372 MHz at tt, band 3, vctrl = 0.75 vdd, where the
curve below it reached 690 MHz at 0.25 vdd. The node waveforms showed the phases running
backwards (n1, n5, n4, n3, n2), one fifth of a period apart.

**Cause.** Each node is driven from the slow phase n(k-1) (A, B) and from the fast phase n(k-3)
(AA, BB). The fast inputs alone form a second five-stage ring (n1 -> n4 -> n2 -> n5 -> n3 -> n1).
In the wanted mode both inverted inputs lead the node (by 36 and 108 degrees); in the fast ring's
own mode the fast input leads by 36 degrees and the slow input lags by 108 degrees. When the fast
side's drive (AA + BB) comes near the slow side's (A + B), about 145 uA against 145 uA there, only
the fast ring's mode survives. Started from a snapshot of either mode (.ic on n1..n5), the ring
ended in that same mode both times, so the outcome was set by the sizes and not by the start.

**Fix.** BB at half the width of B, and the band bits scale A's reference together with the AA
sink, so that the fast side stays below about 0.6 of the slow side over the window in every band
(the oscillator section of doc/design.md). The chosen sizes, started from the wrong mode's
snapshot at band 3, vctrl = 0.75 vdd, ran in the wanted mode at ff (1216 MHz) and ss (705 MHz).

**Runs.** Throwaway decks under /tmp/vco (trial v6: tt b3 0.75 -> 372 MHz from both seeds;
chosen sizes v10: ff 1216 MHz and ss 705 MHz from both seeds). The osc bench's curves at each
corner are the check that stays: a jump to the slow mode shows as a fall in a band's curve.
