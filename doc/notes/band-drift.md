# Band drift: lock calibrated at one temperature end and run at the other

Calibration picks a band and places vctrl where that band gives N fref. Nothing watches vctrl once
the loop is locked, so a temperature change after calibration moves the lock level within the
chosen band. The ring runs faster hot than cold at ss and at ff alike, so cooling raises the lock
level and heating lowers it. The drift bench measures how far it goes, on the model.

## Parameter sets

`make drift-params` runs the model bench's block fits (`sweeps/drift.toml`) at four corners and
copies each run's parameter set to `tests/cases/`. The fits are of the schematic with the ring
core extracted. Each set's `run` field names the target.

| Set | Devices | vdd | Temperature | Passives |
|---|---|---|---|---|
| `params_ss_cold.json` | ss | 1.14 V | -40 C | wcs |
| `params_ss_hot.json` | ss | 1.14 V | 125 C | wcs |
| `params_ff_cold.json` | ff | 1.26 V | -40 C | bcs |
| `params_ff_hot.json` | ff | 1.26 V | 125 C | bcs |

The passives follow the sign-off's ss and ff corners. ss_hot and ff_cold are those corners, and
their sets are equal to `params_ss.json` and `params_ff.json` apart from the names. In the same
run the logic locked around the model at every N from 8 to 12 on each of the four sets.

The ring's frequency at vctrl = 0.5 vdd in each band, from these sets:

| Band | ss, -40 C (MHz) | ss, 125 C (MHz) | Change | ff, -40 C (MHz) | ff, 125 C (MHz) | Change |
|---|---|---|---|---|---|---|
| 0 | 277.5 | 368.8 | +32.9% | 520.9 | 582.1 | +11.7% |
| 1 | 409.5 | 504.9 | +23.3% | 762.1 | 825.2 | +8.3% |
| 2 | 484.4 | 581.2 | +20.0% | 921.6 | 967.1 | +4.9% |
| 3 | 550.2 | 635.5 | +15.5% | 1043.6 | 1066.5 | +2.2% |

At ss the change is larger than the 8 to 14% in TR-4 of the design review, which came from
crossings on the schematic at the bands' ends. At those ends these fits give 646 against 726 MHz
at the top of band 3 (+12.5%) and 165 against 228 MHz at the bottom of band 0 (+38%).

## The bench

For ss and ff, N = 8 to 12 and both directions, the logic calibrates around the model from reset on
one set. 100 reference cycles after lock the model's parameter set is blended linearly into the
other set over 2000 reference cycles (40 us), then runs at least 500 cycles more. The loop settles
in about 1 us, so the drift is quasi-static for it. A case holds lock when no loss-of-lock event
came and lock is still high at the end. The lock levels are those of the band that calibration
chose, from each set's curve. Where N fref lies past the band's measured curve (0.2 to 0.8 vdd),
the level is taken along the curve's end slope, as the model runs it.

## Results

Run: `signoff sim signoff/illoc.toml drift` on commit fc708f8, with the band rule that keeps the
band whose lock level lies nearest the window's middle (doc/logic.md). Every figure is from the
model on parameter sets from block fits of the schematic with the extracted ring, with the logic in
Icarus around it.

`drift_margin_pct` = -29.02 and `drift_unlocked` = 1.

| Process | N | Calibrated | Band, k, rt | Lock level before (vdd) | After (vdd) | Margin (%) | Final vctrl (vdd) | Lock |
|---|---|---|---|---|---|---|---|---|
| ss | 8 | cold | 1, 2, 1 | 0.478 | 0.281 | 3.1 | 0.281 | held |
| ss | 8 | hot | 0, 2, 1 | 0.568 | 1.040 | -29.0 | 0.478 | lost |
| ss | 9 | cold | 2, 3, 0 | 0.422 | 0.210 | -4.0 | 0.210 | held |
| ss | 9 | hot | 1, 2, 1 | 0.385 | 0.605 | 13.5 | 0.605 | held |
| ss | 10 | cold | 2, 4, 0 | 0.538 | 0.325 | 7.5 | 0.325 | held |
| ss | 10 | hot | 1, 2, 2 | 0.489 | 0.775 | -2.5 | 0.775 | held |
| ss | 11 | cold | 3, 4, 0 | 0.500 | 0.310 | 6.0 | 0.310 | held |
| ss | 11 | hot | 2, 2, 3 | 0.432 | 0.678 | 7.2 | 0.678 | held |
| ss | 12 | cold | 3, 4, 2 | 0.631 | 0.421 | 11.9 | 0.421 | held |
| ss | 12 | hot | 3, 3, 2 | 0.421 | 0.631 | 11.9 | 0.631 | held |
| ff | 8 | cold | 0, 1, 0 | 0.340 | 0.245 | -0.5 | 0.245 | held |
| ff | 8 | hot | 0, 1, 1 | 0.245 | 0.340 | -0.5 | 0.340 | held |
| ff | 9 | cold | 0, 1, 1 | 0.406 | 0.319 | 6.9 | 0.319 | held |
| ff | 9 | hot | 0, 1, 1 | 0.319 | 0.406 | 6.9 | 0.406 | held |
| ff | 10 | cold | 0, 1, 2 | 0.472 | 0.389 | 13.9 | 0.389 | held |
| ff | 10 | hot | 0, 1, 2 | 0.389 | 0.472 | 13.9 | 0.472 | held |
| ff | 11 | cold | 0, 2, 0 | 0.539 | 0.457 | 20.7 | 0.457 | held |
| ff | 11 | hot | 0, 2, 0 | 0.457 | 0.539 | 20.7 | 0.539 | held |
| ff | 12 | cold | 0, 1, 3 | 0.610 | 0.524 | 14.0 | 0.524 | held |
| ff | 12 | hot | 0, 1, 3 | 0.524 | 0.610 | 14.0 | 0.610 | held |

A case's margin is the smaller distance of its two lock levels from the nearer edge of the 0.25
to 0.75 vdd window, negative outside it. The run took 8 minutes on one core.

At ss, N = 8, calibrated hot, band 0 has no cold level below vdd. vctrl passed 0.75 vdd 60% of the
way through the drift and reached the rail at 93%. Lock fell 61 reference cycles after the drift's
end, and the logic recalibrated into band 1 (0.478 vdd). Past the last fitted point the model
extends the ring curve and holds the pump's currents at their end values, so the transistors may
lose lock earlier than the model does.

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

- A window monitor that asks for recalibration holds every case, since each of the four sets
  calibrates and locks at every N. At ss, N = 8, vctrl crossed 0.75 vdd long before the rail, so
  the monitor would see the drift before lock is lost. It is part of the design review's fix and
  is not built yet.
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
