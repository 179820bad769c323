Second review of the plan: cases
================================

Six cases from a second reading of the plan and the specification, before the logic and the
model existed. Each was read against the plan; none could be simulated yet, because each lies in
a part not built yet (the calibration logic and the loop model), except where said. Each holds for
the plan as written, and its rule now stands in the project's own description of calibration,
`doc/calibration.md`, and as a row of `signoff/pending` until the part that answers it is built.

1. **The trim ignores N.** Calibration counts with the divider at N = 8, so the count difference
   is proportional to Kvco·vdd/8, while the loop's gain goes as Kvco/N. A table made for one N
   misses the bandwidth row at the other end of 8 to 12 (about 3.0 MHz at N = 8 with a table for
   N = 12). Rule: index the table by Δc·8/N for the target N; the model bench trims at every N
   from 8 to 12 and prints the worst bandwidth and phase margin. Pending:
   ``case_trim_index_by_n``.

2. **Nearest band at mid-window need not reach the target.** Curves that bend let the band
   nearest at 0.5 vdd end short of the target while the next band holds it. Rule: when the
   locate step finds the target beyond the window, move to the adjacent band on that side and
   locate again; cal_fail only when no band holds the target. The transistor loop bench already
   presets its band by this rule at the slow and fast corners. Pending:
   ``case_band_search_adjacent``.

3. **Relock runs once unless lol is read.** Restarting on the rising edge of the sticky lol
   means a second loss of lock, with lol still high, restarts nothing. Rule: restart from the
   unlatched loss-of-lock event; lol stays sticky for status only; a logic case with two losses
   and no read between. Pending: ``case_relock_unlatched``.

4. **One count cannot place the lock level between the right taps.** The curve's slope moves
   about 3× along the window, so interpolating from the outer tap can pick the wrong pair and
   measure the gain in the wrong place. Rule: count at the middle tap on the target's side too,
   and measure the gain between the two taps whose counts bracket the target. Pending:
   ``case_locate_middle_tap``.

5. **The band search starts before the bias and vctrl settle.** Step 2 of 50 cycles is shorter
   than the bias start allowed by its row (2 µs) plus the buffer's settling of C1 and C2. Rule:
   step 2 lasts at least 120 reference cycles. Pending: ``case_step2_bias_settle``.

6. **No bench ran the transistor circuit that forces vctrl.** The pump bench (`benches/pump.py`)
   now runs the bias, pump and filter on transistors with cal = 1 and prints the settling time
   after a tap step and the pump's charge while cal holds the PFD reset; the model's use of those
   figures (vcal, its settling, from each corner's runs) comes with the model. Pending:
   ``case_model_cal_forcing``.
