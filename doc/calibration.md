# Calibration and start-up: the project's description

The logic (`rtl/illoc_ctrl.sv`, not built yet) runs at the reference rate. This is the sequence
it is to build: the plan's (architecture, "Calibration and start-up"), with the rules of the
design review (DR-3, DR-4, DR-5, DR-9, DR-10, DR-11) and of the second review's cases
(`doc/design_review.rst`) written in. Cycles are reference cycles of 20 ns.

| Step | What | Cycles |
|---|---|---|
| 1 | reset: pd = 1 and cal = 1 (the PFD's rst is cal, so it is held reset whenever pd is), codes to defaults: band 1, k = 2, rt = 1, cs = 4 | - |
| 2 | pd = 0; the bias starts and the pump's buffer forces vctrl to 0.5 vdd with R shorted; divider at N = 8 through calibration | at least 120 (case 5: the bias's 2 us plus 16 cycles of settling) |
| 3 | band search: count fb over 24 cycles in each of the four bands at 0.5 vdd; take the band whose count is nearest the target (scaled by 8/N) | 4 x 28 |
| 4 | locate: count at the middle tap on the target's side (3 or 5) and at the outer tap (2 or 6); the two adjacent taps whose counts bracket the target hold the lock level (case 4). If the target lies beyond the window, move to the adjacent band on that side and locate again (case 2); cal_fail only when no band holds it | about 120 |
| 5 | local gain: counts at the bracketing taps j, j+1, 256 cycles each; the difference dc is proportional to Kvco vdd / 8 | 2 x 272 |
| 6 | trim: (k, rt) from the table indexed by dc x 8 / N for the target N (case 1); cal_fail below its least entry (a dead ring) | 1 |
| 7 | N = target, cal = 0 from tap j (C1 at that level, R having been shorted: DR-9): the loop acquires; cal_fail if no lock within 500 cycles | up to 250 |
| 8 | lock: the slip between free-running fb and ref counters, the fb count sampled on ref's falling edge, stays within +-1 for 128 cycles (DR-5) | 128 |

Loss of lock: the slip since lock reaches +-2. `lol` is sticky until read, for status only. With
`relock` set, the sequencer restarts at step 2 on each loss-of-lock event (the unlatched one, so a
second loss restarts it although lol is still high: case 3), at most three times, then sets
cal_fail. The lock detector is disarmed during calibration. The fb counter runs in the fb domain
and crosses in Gray code through a two-flop synchroniser. S reaches the divider only at its
terminal count; the register holds 0 to 4 and refuses 5 to 7 (DR-11).

The model (`model/`, not built yet) takes from transistor runs at each corner, besides the
tuning curves, pump currents, R, C, PFD reset width and divider delay: vcal at each tap, the
buffer's settling of C1 and C2 with cal = 1 after start-up and after tap steps, and the bias's
start time (case 5, case 6). Its bench trims at every N from 8 to 12 and prints the worst
bandwidth and phase margin (case 1).
