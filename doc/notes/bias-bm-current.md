# bias: the beta multiplier ran at 2.7 times its intended current

**What failed.** With Rs = 25.5 kOhm (rppd w 0.5 um, l 50 um) and K = 8 the beta multiplier ran at
6.6 uA a branch at tt (7.6 uA at ss) instead of about 2.5 uA, so ib_buf, 4 x a branch, came out at
29 uA against about 10 uA, and the supply current at 78-82 uA.

**Cause.** The weak-inversion estimate I = n UT ln(K)/Rs was used for devices (W/L 8/1 and 1/1)
that run in moderate inversion at these currents; there I falls nearer 1/Rs^2.

**Fix.** Rs = rppd w 0.5 um, l 110 um (about 56 kOhm): 2.45 uA a branch at tt, 1.8-2.8 uA over
the corners; ib_buf 9.4-12.6 uA; the start-up's pull-up made longer (l 30 um) so it stays
well below the branch current that holds it off.

**Runs.** Throwaway operating-point decks at tt, ss, ff, ss -40 C; then the bias bench:
ib_buf_ua = 10.8 (tt), 12.6 (ss), 9.4 (ff).
