# bias bench: trapezoidal ringing after the pd edge read as 22 uA of current in pd

**What failed.** The first bias bench at tt printed pd_off_na = 22056 (22 uA drawn with pd = 1),
while an operating point with pd = 1 gives 6.8 nA.

**Cause.** Not the circuit: after the 100 ps pd edge the supply current, ib_cp and ib_buf alternated
sign at every time step (+21 / -21 uA on the supply, +-0.45 uA on ib_cp) and never decayed, the
point-to-point ringing of trapezoidal integration. The bench took the largest magnitude in its
window. The supply-ramp case, with no fast edge, shows none (1e-13 A of spread).

**Fix.** The bench judges currents as 10 ns means (centred), and pd_off_na as the mean over the
last 40 ns of the pd pulse; the start times are read from the smoothed currents. method = trap
stays as the project requires.

**Runs.** bias bench, tt (build/signoff/illoc.sim.bias/spec/bias/tt/start.txt) before and after:
pd_off_na 22056 -> 13.2.
