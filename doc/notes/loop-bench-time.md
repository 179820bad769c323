# The loop bench takes about 30 minutes a corner

**Failure.** The loop bench must finish within 20 minutes a corner. Before this pass its
transient alone took 30 to 40 minutes, and the clean-clone CI took 57 minutes.

**Where the time goes.** The loop bench runs the block fits, the logic around the model at
N = 8 to 12, the preset's tune runs and then the transistor loop. Times from the runs of commit
2c77b22 (`signoff sim signoff/illoc.toml loop --corner tt|ss|ff`, three corners at once beside
four pump runs, on this machine's eight cores):

| Part | tt | ss | ff |
|---|---|---|---|
| Block fits (min) | 7.1 | 6.9 | 7.9 |
| Logic around the model, preset (min) | 1.6 | 1.6 | 1.8 |
| Transistor loop, 2.0 us (min) | 22.9 | 19.3 | 28.2 |
| Whole bench (min) | 31.6 | 27.8 | 37.9 |

About 90% of ngspice's time goes into loading the device models, so it scales with the number
of transistors and the number of time steps.

**Attempts.**
1. Fewer devices. The divider went from 218 to 98 instances, the pump from 88 to 55 and the PFD
   from 70 to 30, so the loop has 438 devices against 638. The transient at tt took 26.8 minutes
   against 30 to 40 before, with 50 time steps a ring period.
2. A settled start. The bias, pump and ring start running with vctrl at its lock level and the
   reference 35 ps behind fb, near the loop's own static phase error, so the step comes after 26
   reference cycles and the 20 cycles before it are settled (hold_before_ps 7.2, 5.8 and 12.5 ps
   at tt, ss and ff).
3. Fewer time steps. 35 steps a ring period instead of 50 took 21% less time at tt. hold_ps moved
   by 0.25 ps, spe_ps by 1.2 ps and agree_pct by 0.3 (runs /tmp/runs/var35_tt against
   /tmp/runs/loop_tt, both at tt on the cells of e261131). Only the spur, far below its limit, moved
   more (-90 against -60 dBc). At ff the same change brought no gain (28.2 minutes against 26.3
   with 50 steps, under a similar load) and a cycle-to-cycle noise of about 5 ps on the skew, so
   hold_ps read 10.1 ps against 6.6 ps. Both are within the 20 ps limit.
4. Other options were tried on the first loop with no gain: reltol 2e-3 (5% faster) and bypass.
5. The four bands' tuning fits run at once, each ngspice on one thread in its own folder. The
   model bench at tt then took 4.0 minutes on an otherwise idle machine, against about 8, with a
   parameter set identical to the committed one (`signoff sim signoff/illoc.toml model --corner tt`
   on bdf54eb).

**CI.** The first clean-clone CI with every part of this pass (`.ci/run` on 77eda36) took 62.9
minutes, over the 60-minute bound: the benches took 44.8 minutes and the planted faults 15.9 more,
because signoff runs the faults after the benches and two at a time, and the pump fault reruns the
model bench at three corners. The benches were then listed longest first in signoff/illoc.toml, and the tuning fits run in parallel. The listing turned out not to set the order: signoff starts the benches in the order of the rows that name them, the locked file's rows first (a toy configuration of ten sleeping benches showed it, and in run A the loop benches started 6 to 7 minutes after the osc, div, bias and model benches). Run A, on bdf54eb, took 54.3 minutes: the benches 40.1 and the faults 12.2. Its loop benches
took 29, 25 and 33 minutes at tt, ss and ff, with the transient at ff 27 minutes.

With the ring drawn, its extracted netlist in the loop and the fits and the divider's moduli run
at once, run C (`.ci/run` on b39b0ee) took 48.4 minutes: the benches 39.3 and the faults 7.1. Its
loop benches took 29, 24 and 33 minutes, the fits and preset 4 to 5 minutes of that, and the
transient 24, 20 and 29 minutes. The loop benches still start about 6 minutes in, after the osc,
div, bias and model benches, whose rows come first in the locked file.

With the ring redesigned for noise and the loop benches started first, run E (`.ci/run` on
a7ed899) took 29.2 minutes. Its loop benches took 20.4, 17.6 and 23.1 minutes at tt, ss and ff,
and the transient 14.6, 12.3 and 16.7 minutes.

With the block fits cut (doc/notes/ci-cost.md) and the rest of CI at 174 CPU-minutes, run I
(`.ci/run` on 6e869c5) gave loop benches of 20.8, 18.4 and 23.9 minutes at tt, ss and ff, the fits,
logic and preset 3.9 to 4.9 minutes of that and the transient 16.8, 14.5 and 19.0. The bench shows
its progress as it runs (doc/benches.md, Run times). The transient runs at a quarter to a third of
its usual rate over about 0.25 us in its middle (1.03 to 1.28 us at tt, 1.25 to 1.52 us at ss, 0.76
to 0.97 us at ff, simulated time), which was not looked into further.

**Where it stands.** The transient stays under the specification's threshold of 30 minutes a
corner (19.0 minutes at ff in run I), so the loop keeps one transistor run and
no two-run fallback. The bench as a whole is
still over the 20-minute budget. The block fits repeat the model bench's at the same corner,
because each bench runs on its own. The step response must run 1.5 us after the step.
The item stays in `signoff/pending` as `budget_loop_time`.

## The two-run form

**Failure.** The clean-clone CI of cf6bd9b, with the monitor in the loop and the new ring bias,
failed: the loop bench had not finished after its 50-minute time-out at tt and ff, and CI took
63.5 minutes and 387.6 CPU-minutes. On the same machine, nearly idle, the bench at tt then took
44.4 minutes, of which 36.2 were the transient (`signoff sim signoff/illoc.toml loop --corner tt`
on cf6bd9b). Unchanged decks ran slower than in run I too: the ring deck at tt took 39 s against 27.

**Where the time goes.** A 60 ns slice of the loop deck at tt took 55 to 65 s of CPU, 1430
accepted and 195 rejected time points with 7628 Newton iterations, 4.7 a point (`rusage all`).
Over 90% of it is device evaluation (`perf`: psp103.osdi's eval and libm's pow, log and exp).
The same slice with the ring bias, pump and output buffer of before this issue and no monitor took
the same time, so no cell of this issue made the deck slower; the monitor adds its 41 devices to
577.

**Attempts** (each on the 60 ns slice, iterations against 7628):
1. abstol 1e-10, vntol 1e-5: 7527; abstol 1e-9, vntol 1e-4: 7288; reltol 2e-3 with the first: 6724.
2. trtol 20: 6864; with 25 steps a ring period: 5893; with the looser tolerances as well: 5782,
   24% fewer, not the half that the 30 minutes need, and with the figures' accuracy unproven.
3. bypass: no change (7628), since the kit's devices are OSDI models. method=gear: 11441.

**Fix.** The specification's own rule for a transistor loop over 30 minutes a corner: a settling
run with the oscillator and divider behavioural, fitted at that corner, and ten reference cycles on
transistors alone started in lock (doc/benches.md, Loop bench). The one transistor run stays as
`make loop-full`, outside CI.

The settling run's first cut took its steps at up to 100 ps. fb's edges come from a B source, which
no breakpoint marks, and a step that landed across one put it up to 22 ps off: in the step's cycle
the deviation read -327 ps at ss against the model's -300, and agree_pct 16.5%. Reruns of that
deck (2.0 us, one ngspice each) gave 16.5% at 100 ps (126 CPU-s), 13.0% at 20 ps (492 CPU-s),
12.7% at 40 ps (258 CPU-s), and 11.7% with 100 ps and a breakpoint every 10 ps within 0.4 ns of each
reference edge (303 CPU-s). The bench takes 40 ps.

**The one transistor run at each corner.** `make loop-full` on commit 28d79cd (the cells of run K,
the three corners at once, beside `make crossings` for its first half) met every loop row in the one
run as well:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Spread of the phase error, last 20 cycles (ps) | at most 20 | 12.0 | 2.7 | 13.7 |
| Count in lock | 11.99 to 12.01 | 12.0003 | 12.0001 | 12.0003 |
| Static phase error (ps) | at most 150 | 14.0 | 22.8 | 27.7 |
| Reference spur (dBc) | at most -35 | -77.0 | -62.8 | -64.9 |
| Power (mW) | at most 14 (tt) | 3.42 | 3.10 | 3.94 |
| Model against the loop on the step (%) | at most 20 | 12.8 | 14.1 | 11.3 |
| Bench (min), of which the transient | | 35.2, 23.6 | 31.7, 21.1 | 41.5, 29.6 |

Against the two-run form of run K the power agrees within 0.01 mW and the count within 0.0005.
The static phase error reads 4 to 13 ps more in the one run: the settling run's fb comes from a
behavioural edge, and the check runs' skews, ten cycles from their start, sat 11 to 48 ps from the
settled skew (`check_skew_*` in run K). The
spread and the spur differ as the transient's steps differ (the one run steps at 35 a ring period).
