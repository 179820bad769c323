# Band drift: lock calibrated at one temperature end and run at the other

Calibration picks a band and places vctrl where that band gives N fref. A temperature change after
calibration then moves the lock level within the chosen band. The ring runs faster hot than cold
at every corner, so cooling raises the lock level and heating lowers it. The drift bench measures
how far it goes on the model, what the loop's bandwidth and phase margin become there, and whether
the window monitor warns before lock is lost.

## Parameter sets

`make drift-params` runs the model bench's block fits (`sweeps/drift.toml`) at six corners and
copies each run's parameter set to `tests/cases/`. The fits are of the schematic with the ring
core extracted. Each set's `run` field names the target.

| Set | Devices | vdd | Temperature | Passives |
|---|---|---|---|---|
| `params_ss_cold.json` | ss | 1.14 V | -40 C | wcs |
| `params_ss_hot.json` | ss | 1.14 V | 125 C | wcs |
| `params_tt_cold.json` | tt | 1.2 V | -40 C | typical |
| `params_tt_hot.json` | tt | 1.2 V | 125 C | typical |
| `params_ff_cold.json` | ff | 1.26 V | -40 C | bcs |
| `params_ff_hot.json` | ff | 1.26 V | 125 C | bcs |

The passives follow the sign-off's corners. ss_hot and ff_cold are the sign-off's ss and ff
corners, and their sets are equal to `params_ss.json` and `params_ff.json` apart from the names.
Every set is of today's ring bias, which is not yet temperature-compensated. The tt sets were made
with the ss and ff sets already committed (`signoff sim sweeps/drift.toml model --corner
tt_cold,tt_hot -j 2`, then `tools/stamp_params.py` as the target does), and the logic locked around
the model at every N from 8 to 12 on both of them in that run. All six must be made again once the
compensated bias lands.

The ring's frequency at vctrl = 0.5 vdd in each band, from these sets:

| Band | ss, -40 C (MHz) | ss, 125 C (MHz) | Change | tt, -40 C (MHz) | tt, 125 C (MHz) | Change | ff, -40 C (MHz) | ff, 125 C (MHz) | Change |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 277.5 | 368.8 | +32.9% | 394.6 | 477.8 | +21.1% | 520.9 | 582.1 | +11.7% |
| 1 | 409.5 | 504.9 | +23.3% | 575.0 | 663.3 | +15.4% | 762.1 | 825.2 | +8.3% |
| 2 | 484.4 | 581.2 | +20.0% | 693.0 | 769.6 | +11.0% | 921.6 | 967.1 | +4.9% |
| 3 | 550.2 | 635.5 | +15.5% | 785.2 | 844.2 | +7.5% | 1043.6 | 1066.5 | +2.2% |

At ss the change is larger than the 8 to 14% in TR-4 of the design review, which came from
crossings on the schematic at the bands' ends. At those ends these fits give 646 against 726 MHz
at the top of band 3 (+12.5%) and 165 against 228 MHz at the bottom of band 0 (+38%).

## The bench

For ss, tt and ff, N = 8 to 12 and both directions, the logic calibrates around the model from reset
on one set, with retrack clear. 100 reference cycles after lock the model's parameter set is
blended linearly into the other set over 2000 reference cycles (40 us), then runs 500 cycles more.
The loop settles in about 1 us, so the drift is quasi-static for it. A case holds lock when no
loss-of-lock event came and lock is still high at the end. The lock levels are those of the band
that calibration chose, from each set's curve. Where N fref lies past the band's measured curve
(0.2 to 0.8 vdd), the level is taken along the curve's end slope, as the model runs it.

Each case also gives the bandwidth and phase margin of the model's sampled loop at the other set's
lock level, with the band and codes trimmed on the first set. A case with no level between the
rails counts as 0 MHz and 0 deg. An excursion past the window, ss at 125 C and N = 8 with every ring
curve slowed to three quarters over the drift, runs once without retrack and once with it
(doc/benches.md).

## Results

Run: `signoff sim signoff/illoc.toml drift` on commit f10c844, on the six sets above. Every figure
is from the model on parameter sets from block fits of the schematic with the extracted ring, with
the logic in Icarus around it. The ss and ff cases give the same bands, codes and levels as the
run on commit fc708f8 before them.

| Figure | Value | Row |
|---|---|---|
| `drift_margin_pct` | -29.02 | at least 0, missed |
| `drift_unlocked` | 1 | |
| `drift_bw_min_mhz` | 0 (ss, N = 8, calibrated hot; 0.75 without that case) | at least 1.5, missed |
| `drift_bw_max_mhz` | 2.91 | at most 2.5, missed |
| `drift_pm_min_deg` | 0 (the same case; 56.1 without it) | at least 55, missed |
| `trip_margin_cycles` | 435 | at least 1, met |
| `retrack_misses` | 0 | exactly 0, met |

| Process | N | Calibrated | Band, k, rt | Lock level before (vdd) | After (vdd) | Margin (%) | Final vctrl (vdd) | Lock | Bandwidth after (MHz) | PM after (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | 8 | cold | 1, 2, 1 | 0.478 | 0.281 | 3.1 | 0.281 | held | 2.39 | 60.9 |
| ss | 8 | hot | 0, 2, 1 | 0.568 | 1.040 | -29.0 | 0.375 | lost | 0 | 0 |
| ss | 9 | cold | 2, 3, 0 | 0.422 | 0.210 | -4.0 | 0.210 | held | 1.99 | 62.0 |
| ss | 9 | hot | 1, 2, 1 | 0.385 | 0.605 | 13.5 | 0.605 | held | 1.58 | 62.1 |
| ss | 10 | cold | 2, 4, 0 | 0.538 | 0.325 | 7.5 | 0.325 | held | 2.73 | 60.9 |
| ss | 10 | hot | 1, 2, 2 | 0.489 | 0.775 | -2.5 | 0.775 | held | 0.84 | 58.8 |
| ss | 11 | cold | 3, 4, 0 | 0.500 | 0.310 | 6.0 | 0.310 | held | 2.35 | 61.7 |
| ss | 11 | hot | 2, 2, 3 | 0.432 | 0.678 | 7.2 | 0.678 | held | 1.56 | 62.1 |
| ss | 12 | cold | 3, 4, 2 | 0.631 | 0.421 | 11.9 | 0.421 | held | 2.91 | 57.7 |
| ss | 12 | hot | 3, 3, 2 | 0.421 | 0.631 | 11.9 | 0.631 | held | 1.80 | 61.9 |
| tt | 8 | cold | 0, 1, 2 | 0.509 | 0.374 | 12.4 | 0.374 | held | 2.40 | 61.2 |
| tt | 8 | hot | 0, 1, 2 | 0.374 | 0.509 | 12.4 | 0.509 | held | 2.17 | 61.8 |
| tt | 9 | cold | 0, 1, 3 | 0.601 | 0.455 | 14.9 | 0.455 | held | 2.40 | 60.5 |
| tt | 9 | hot | 0, 1, 2 | 0.455 | 0.601 | 14.9 | 0.601 | held | 1.60 | 62.0 |
| tt | 10 | cold | 1, 1, 3 | 0.376 | 0.229 | -2.1 | 0.229 | held | 1.96 | 61.8 |
| tt | 10 | hot | 0, 1, 3 | 0.537 | 0.720 | 3.0 | 0.720 | held | 1.15 | 61.2 |
| tt | 11 | cold | 1, 2, 1 | 0.458 | 0.314 | 6.4 | 0.314 | held | 2.24 | 61.9 |
| tt | 11 | hot | 0, 2, 3 | 0.626 | 0.996 | -24.6 | 0.996 | held | 0.75 | 56.1 |
| tt | 12 | cold | 1, 2, 2 | 0.544 | 0.396 | 14.6 | 0.396 | held | 2.39 | 61.3 |
| tt | 12 | hot | 1, 2, 1 | 0.396 | 0.544 | 14.6 | 0.544 | held | 1.78 | 61.8 |
| ff | 8 | cold | 0, 1, 0 | 0.340 | 0.245 | -0.5 | 0.245 | held | 1.88 | 59.7 |
| ff | 8 | hot | 0, 1, 1 | 0.245 | 0.340 | -0.5 | 0.340 | held | 2.47 | 61.8 |
| ff | 9 | cold | 0, 1, 1 | 0.406 | 0.319 | 6.9 | 0.319 | held | 2.11 | 61.6 |
| ff | 9 | hot | 0, 1, 1 | 0.319 | 0.406 | 6.9 | 0.406 | held | 2.24 | 61.7 |
| ff | 10 | cold | 0, 1, 2 | 0.472 | 0.389 | 13.9 | 0.389 | held | 2.26 | 62.0 |
| ff | 10 | hot | 0, 1, 2 | 0.389 | 0.472 | 13.9 | 0.472 | held | 2.30 | 62.0 |
| ff | 11 | cold | 0, 2, 0 | 0.539 | 0.457 | 20.7 | 0.457 | held | 2.35 | 61.2 |
| ff | 11 | hot | 0, 2, 0 | 0.457 | 0.539 | 20.7 | 0.539 | held | 2.31 | 61.0 |
| ff | 12 | cold | 0, 1, 3 | 0.610 | 0.524 | 14.0 | 0.524 | held | 2.12 | 62.0 |
| ff | 12 | hot | 0, 1, 3 | 0.524 | 0.610 | 14.0 | 0.610 | held | 1.92 | 62.1 |

A case's margin is the smaller distance of its two lock levels from the nearer edge of the 0.25
to 0.75 vdd window, negative outside it. The run took 3.8 minutes of wall and 9.7 CPU-minutes on
three workers, on a machine at a load of about 9. Under the same load one case of the bench before
took about as long as one case now (19 against 20 CPU-seconds), so on an idle machine the bench
should take about 32/20 of the 1.9 CPU-minutes of run I, some 3 CPU-minutes.

At ss, N = 8, calibrated hot, band 0 has no cold level below vdd. vctrl passed 0.75 vdd 60% of the
way through the drift and reached the rail at 93%. Lock fell 61 reference cycles after the drift's
end, and the logic began to recalibrate, which the case's 500 closing cycles cut short (on commit
fc708f8, which ran longer, it relocked in band 1 at 0.478 vdd). Past the last fitted point the
model extends the ring curve and holds the pump's currents at their end values, so the transistors
may lose lock earlier than the model does. The same holds at tt, N = 11, calibrated hot, where
band 0's cold level lies at 0.996 vdd and the model keeps lock.

The tt sets give two more cases outside the window: N = 11 calibrated hot (-24.6%) and N = 10
calibrated cold (-2.1%). At tt the ring changes by 7.5 to 21% over the range, between ss and ff.

The bandwidth after the drift leaves 1.5 to 2.5 MHz in six cases. It falls where the level moves
up into the flat top of a band, whose slope is a fraction of the slope where the trim measured it
(0.75 MHz at tt, N = 11, level 0.996 vdd; 0.84 MHz at ss, N = 10, 0.775 vdd; 1.15 MHz at tt,
N = 10, 0.720 vdd), and rises where a cold-trimmed loop moves down into the steeper lower part
(2.91 MHz at ss, N = 12; 2.73 MHz at ss, N = 10). The phase margin stays at 56.1 deg or more in
every case with a level under vdd. Each miss comes with a level that moved far from where the trim
measured the gain. With a ring that moves by 5% at most over the range the levels should stay
near their trim points, and these figures must be measured again on the compensated sets.

## The excursion and the monitor

With the window monitor's logic (doc/logic.md) the bench runs one excursion past the window.
Calibrated on ss at 125 C, N = 8, the logic locks in band 0 at 0.568 vdd at 20.46 us. From 100
cycles later every ring curve slows to three quarters over 2000 cycles. Without retrack the
monitor trips at 44.5 us, about 55% of the way through, as vctrl passes vhi and its 10 mV of
hysteresis, and lock falls at 53.2 us, 435 reference cycles later (`trip_margin_cycles`). The
logic then relocks in band 1 at 70.68 us. With retrack set, oe falls at the trip, lock a cycle
later at 44.52 us with lol clear, and the logic relocks in band 1 at 62.0 us, 8.7 us sooner than
after the loss. The comparators are the model's, with 20 mV of hysteresis centred on each tap and
no offset. The monitor bench of the cell will give the real figures.

## Attempts

| Attempt | Band rule | Commit | drift_margin_pct | drift_unlocked | Cases outside the window |
|---|---|---|---|---|---|
| 1 | count nearest the target at 0.5 vdd, a tie keeps the lower band | d99d59e, cfd8b67 | -29.0 | 1 | 6 |
| 2 | lock level nearest the window's middle, weighed by each band's step | fc708f8 | -29.0 | 1 | 4 |

The second rule changes one case. At ss, N = 12, calibrated hot, bands 2 and 3 read 34 and 38
counts against 36, and the rule now keeps band 3 at 0.421 vdd, whose cold level is 0.631 vdd
(margin 11.9%, against -21.6% in band 2).

## What would hold them

The levels of every band at both ends, from the same sets, show that today's four bands would do
at ss if the right one were chosen. For every N at ss there is a band whose cold and hot levels
both lie inside the window (least margin 3.1%, band 1 at N = 8).

| Miss | Margin (%) | Band that holds both ends | Its margin (%) | Window that would hold the chosen band |
|---|---|---|---|---|
| ss, N = 8, calibrated hot | -29.0 | 1 | 3.1 | none (level past vdd) |
| ss, N = 9, calibrated cold | -4.0 | 1 | 13.5 | 0.20 to 0.75 vdd |
| ss, N = 10, calibrated hot | -2.5 | 2 | 7.5 | 0.25 to 0.78 vdd |
| ff, N = 8, both ways | -0.5 | none | | 0.24 to 0.75 vdd |

No rule that sees the levels at one temperature alone can make these choices. Calibrated hot, the
band that holds lies below the middle (0.281 vdd at N = 8 against band 0 at 0.568, 0.325 at
N = 10 against band 1 at 0.489). Calibrated cold, it lies above (0.605 vdd at N = 9 against band 2
at 0.422). The right band depends on which way the temperature will go, which the levels cannot
tell.

- A window monitor that asks for recalibration holds every case, since each of the six sets
  calibrates and locks at every N. Its logic is built (retrack, above), and in the excursion it
  trips 435 cycles before lock is lost. The monitor cell is not part of this run, and the drift
  cases run with retrack clear, so their margin still shows the drift itself.
- A target level that moves with the die's temperature would make the choices above. The band
  counts can tell hot from cold: the ratio of band 0's frequency to band 3's at 0.5 vdd is 0.504
  and 0.499 at -40 C (ss, ff), 0.533 at tt, and 0.580 and 0.546 at 125 C (ss, ff), from the
  committed sets. Aiming at about 0.62 vdd when cold and 0.38 vdd when hot would take the band
  that holds in every ss case of the table. This is read from the sets and has not been built or
  run.
- The low bands drift most (band 0 by 33% at ss over the range, band 3 by 15%). A ring bias
  whose low bands move less with temperature would shrink every swing. The cause in the bias has
  not been studied.
- Finer bands do not hold them. A level placed at exactly 0.5 vdd still leaves the window when it
  swings by more than 0.25 vdd, as band 1 does at N = 10 (0.286 vdd).
- A wider window, from 0.20 to 0.78 vdd, holds the two small ss misses and the ff case, but the pump
  is designed and characterised from 0.25 to 0.75 vdd only.

At ff, N = 8, band 0 is the lowest band, and at 125 C its lock level (0.245 vdd) already lies
under the window when calibrated there. That is a range matter of band 0 at ff and 125 C rather
than of drift. From the curve's slope there, band 0 about 1% slower at ff and 125 C would bring
that level to the window's edge.
