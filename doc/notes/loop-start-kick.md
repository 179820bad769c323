# The loop bench's start: two transients before the loop settles

What was seen (loop bench at tt, ss and ff, `signoff sim signoff/illoc.toml loop`, schematic,
before and after commit cec74e8; and a 0.45 us cut of the bench at tt, own throwaway run):

1. With the first reference edge placed 100 ps ahead of fb's first edge after pd, the next fb
   edge came 3.25 ns early at every corner, and the loop needed about 1.5 us to pull the error
   in: the skew over the 20 cycles before the step still read +336 to +425 ps. Cause: the
   divider's first period after pd is N - 2 (its swallow counter takes S at the first terminal
   count). Fix (commit cec74e8): the first reference edge comes ahead of fb's second edge, the
   first of whole periods, and cal holds the PFD cleared until 1 ns before it.
2. After that fix, the skew still rose to +1.6 ns within four cycles: vctrl fell by about 40 mV
   between 30 and 40 ns. Cause, from the waveforms: the bias and the pump start 30 to 40 ns after
   pd falls, and their start moves charge onto vctrl (C2 first, 3.75 pF). In the product this
   happens during calibration step 2, while the pump's buffer holds vctrl, so it costs nothing
   there; in the bench it is a start transient of about 1.6 ns that the loop pulls in before the
   step at 0.8 us. Not fixed yet: the bench is to start the loop only after the bias and pump
   have settled (a start from their operating point, the ring started by an initial condition),
   so that the skew before the step is the settled one that agree_pct will need.

**Fix (settled start).** The loop bench no longer starts from power-down. An operating point with
pd = 1 and cal = 1 gives the divider's and the PFD's reset state, which the loop deck takes as
initial conditions. The loop deck itself runs with pd = 0 and cal = 0, vctrl starts at its lock
level, and the ring is started by one initial condition. Newton steps on tune runs from the same
start set that level within 30 ppm. The reference edges follow fb's from the tune run, and the
reference starts 35 ps behind fb. That is near the loop's own static phase error (20 to 54 ps at
the three corners), so the step can come after 26 reference cycles. The spread of the skew over
the 20 cycles before the step, hold_before_ps, came to 7.2, 5.8 and 12.5 ps at tt, ss and
ff (loop bench, commit 2c77b22; at ff most of it is cycle-to-cycle noise of the time step). With the reference started 20 ps ahead it had been 14 to 19 ps,
because the skew was still moving toward its static value.
