Design review
=============

The plan was reviewed twice. Both reviews were readings of the plan against the requirements, with
each failure shown by a case worked by hand, and nothing was simulated. The first, before any
circuit existed, gave the findings DR-1 to DR-12. The second, before the logic and the model
existed, gave the cases SR-1 to SR-6. Each fix is now part of the design (``doc/design.md``). A finding whose part is not built yet stands in ``signoff/pending``
until that part covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 24 20 21

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - The loop was designed for a 1.90 MHz crossover, which gives a closed-loop -3 dB bandwidth of 2.86 MHz (tt, N = 12), above 2.5 MHz.
     - serious
     - Design for a -3 dB bandwidth of 2.0 MHz (24 uA, 8.0 kOhm, 60 pF, 3.75 pF). ``bw_mhz`` is the sampled loop's -3 dB, with ``fc_mhz`` beside it.
     - pytest case on an analytic loop of known bandwidth; model bench ``bw_mhz`` at tt
     - Pump and filter built at these values. Not built yet: the model and its bench.
   * - DR-2
     - Pump current and rppd drift together, so after a perfect Kvco/N trim the bandwidth is about 3.0 MHz at ss and 1.47 MHz at ff.
     - serious
     - Pump reference (vdd/8)/Rb with Rb of the filter's rppd unit, so Icp R is a resistor ratio times vdd.
     - bias bench ``ib_cp_rb_over_vdd``; pump bench Icp R / vdd at three corners; model ``bw_mhz`` after trim at ss and ff
     - Built. ib_cp Rb / vdd within 0.22% of 1/8 at tt, ss, ff (run A). Icp R / vdd 0.1608, 0.1605, 0.1613 at tt, ss, ff (run B). Not built yet: the model.
   * - DR-3
     - A two-probe band search at ss, N = 11, with 25% band overlap takes band 3, whose bottom is 576 MHz, and vctrl rails with no flag.
     - serious
     - Count all four bands at 0.5 vdd and take the nearest. ``cal_fail`` when the target lies beyond the window.
     - cocotb case over N = 8 to 12 on each corner's curves and on a band set of 25% overlap
     - Not built yet: the logic and its cocotb cases. The loop bench presets its band by this rule.
   * - DR-4
     - Kvco was taken as a chord over 0.375 to 0.625 vdd. At ff, N = 8 and ss, N = 12 the loop locks where the local Kvco is 0.6 to 0.7 of the chord, giving about 1.4 MHz and 53 deg.
     - serious
     - vcal ladder of j/8 vdd. Locate the lock level between two taps and count 256 cycles at each with N = 8.
     - model bench prints local Kvco over the table's; a make target sweeps N = 8 to 12 at each corner
     - Ladder built, ``vcal_err_mv`` 0.36 mV at tt (run C). Not built yet: the logic, the model bench and the sweep.
   * - DR-5
     - Lock at one count in 32 cannot see a 3% error. At ss, N = 12, with the top band 1.5% short, lock = 1 while the ratio is 11.82.
     - serious
     - Slip of free-running fb and ref counters. Lock at a slip within one count for 128 cycles, ``lol`` at two, ``cal_fail`` without lock 500 cycles after closing.
     - cocotb case with that band set; pytest on synthetic fb streams at 0.5, 2 and 3% offset
     - Not built yet: the logic, its cocotb case and the pytest streams.
   * - DR-6
     - The tuning range left no margin for extraction, about 630 MHz top at ss and 390 to 400 MHz bottom at ff.
     - serious
     - Schematic targets of at most 340 MHz at ff and at least 700 MHz at ss, with 20 fF a stage node and 30 fF a tap. The divider reaches 1.1 times the ring's top.
     - osc bench at ss and ff on the schematic; schematic and extracted side by side once drawn
     - Top at ss 704.5 MHz, met. Bottom at ff 361 MHz against 340 MHz, unmet (run A, ``budget_vco_ff_bottom``). Not built yet: the layout.
   * - DR-7
     - ``agree_pct`` compared absolute skew, so 12 ps of PFD path skew that the model lacks reads 20% or more.
     - serious
     - Compare deviations from each run's own skew over the 20 cycles before the step. Static offset is judged by ``spe_ps``.
     - pytest ``test_agreement_ignores_static_offset`` (tests/test_measure.py)
     - Test built and passing. Not built yet: ``agree_pct`` in the model and loop benches.
   * - DR-8
     - A start-up that fires only on the supply ramp passes the row, but the product starts the bias by pd falling with vdd settled.
     - serious
     - ``start_ns`` is the later of the two starts. A pd pulse mid-operation, and a run at ss, 1.14 V, -40 C.
     - bias bench ``start_ns``, ``restart_ns``, ``start_cold_ns``
     - Built. ``start_ns`` 41, 46, 31 ns at tt, ss, ff and ``start_cold_ns`` 67 ns (run A).
   * - DR-9
     - C1 sits behind R (5 R C1 is 1.6 to 2.8 us), so the buffer cannot settle it in 300 ns and the loop closes from the last tap.
     - lesser
     - ``cal`` shorts R. The model starts the lock from C1's actual level.
     - the model's lock transient
     - Cal switch built in illoc_lf. Not built yet: the model.
   * - DR-10
     - The pump stays live during calibration (27 mV either way on the forced level), and up is held on through pd.
     - lesser
     - The PFD's ``rst`` is held by cal, and the logic holds cal while pd is high.
     - pump bench ``cal_charge_mv`` with cal = 1
     - Built. ``cal_charge_mv`` 0.0004, 0.03, 0.0001 mV at tt, ss, ff (run B).
   * - DR-11
     - Sticky ``lol`` could restart calibration without end, and S written while locked could reach the divider as 5 to 7.
     - lesser
     - Relock at most three times in a row (on the unlatched event, see SR-3). S taken at the divider's terminal count, and the register refuses 5 to 7.
     - cocotb cases
     - Divider part built. Not built yet: the logic and its cocotb cases.
   * - DR-12
     - Budgets slipped: spur at 1000 MHz/V, power without the bias, phase error without buffer offset and leakage, a duty budget that disagreed with itself, no port for ib_buf.
     - lesser
     - Spur at most -45 dBc, power with the bias, static phase error at most 50 ps, duty 47 to 53%, port ``ib_buf``.
     - loop bench spur, power and ``spe_ps``; pump bench buffer offset; duty bench
     - Spur -59, -78, -72 dBc, power 1.08 mW at tt, phase error 10, 13, 11 ps (run A), all within. Buffer offset 20, 33, 13 mV against 10 mV (run B) and duty unmet (``budget_cp_buffer_offset``, ``budget_obuf_duty``). Not built yet: the duty bench.
   * - SR-1
     - Calibration counts at N = 8, so a trim table made for N = 12 gives about 3.0 MHz at N = 8.
     - case
     - Index the table by dc x 8/N for the target N.
     - model bench ``bw_mhz`` and ``pm_deg`` at each N from 8 to 12
     - Not built yet: the logic and the model bench (``case_trim_index_by_n``).
   * - SR-2
     - With curved bands, the band nearest at 0.5 vdd can end short of the target while the next band holds it, and ``cal_fail`` rises.
     - case
     - Move to the adjacent band and locate again. ``cal_fail`` only when no band holds the target.
     - cocotb case on such a band set
     - Not built yet: the logic (``case_band_search_adjacent``). The loop bench presets its band by this rule.
   * - SR-3
     - Relock on ``lol`` rising works once, because a second loss with lol unread restarts nothing.
     - case
     - Restart on the unlatched loss-of-lock event. ``lol`` is status only.
     - cocotb case with two losses and no read between
     - Not built yet: the logic (``case_relock_unlatched``).
   * - SR-4
     - The slope moves three-fold along the window, so interpolating from the outer tap can measure the gain between the wrong taps (2.8 MHz).
     - case
     - Count at the middle tap on the target's side too, and take the two taps that bracket the target.
     - cocotb case on a bent curve
     - Not built yet: the logic (``case_locate_middle_tap``).
   * - SR-5
     - A step 2 of 50 cycles is shorter than the bias's allowed 2 us plus the settling of C1 and C2, so the band search starts early.
     - case
     - Step 2 lasts at least 120 cycles.
     - model with the bias start and cal settling from transistor runs; cocotb case with a slow bias
     - Not built yet: the logic and the model (``case_step2_bias_settle``).
   * - SR-6
     - No bench ran the transistor circuit that forces vctrl, and the model assumed the forced level.
     - case
     - The model's block fits run bias, pump and filter with cal = 1 from start-up and through tap steps at each corner.
     - pump bench cal run; model block fits
     - Pump bench cal run built. C1 and C2 settle to 1 mV in 350 ns at tt and 528 ns at ss against 320 ns (run B, ``budget_cp_cal_settle``). Not built yet: the model (``case_model_cal_forcing``).

Runs named above, all on the schematic:

- Run A: ``signoff run signoff/illoc.toml`` in a clean clone of commit cec74e8.
- Run B: ``signoff sim signoff/illoc.toml pump`` at each corner on the cells of commit cec74e8.
- Run C: ``signoff sim signoff/illoc.toml bias --corner tt`` on commit 445fce8.
