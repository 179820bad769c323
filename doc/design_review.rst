Design review
=============

The plan and the landed design were reviewed five times. The first two were readings of the plan
against the requirements, with each failure shown by a worked case, and nothing was simulated. The
first, before any circuit existed, gave the findings DR-1 to DR-12. The second, before the logic and
the model existed, gave the cases SR-1 to SR-6. The third read the landed cells, logic, benches and
parameter sets, with short ngspice runs of the ring and its bias, and gave TR-1 to TR-5. The fourth
read the plan's sections on temperature, the fractional mode and drawn blocks, and gave FR-1 to
FR-7. The fifth read the landed temperature and fractional work and the plan's mends, and gave F5-1
to F5-10. WL-1 is a fault found later in the landed cells. Each fix of a built part is now part of
the design (``doc/design.md``). A finding whose part is not built yet stands in ``signoff/pending``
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
     - pytest ``test_continuous_limit_bandwidth_and_margin`` on an analytic loop of known bandwidth and margin; model bench ``bw_mhz`` at each corner and N
     - Met. bw_mhz 2.07 to 2.29, 2.18 to 2.36 and 1.94 to 2.43 MHz at tt, ss and ff over N = 8 to 12, with fc_mhz beside it (run C); 2.20 to 2.31, 2.19 to 2.45 and 1.92 to 2.31 MHz on the redesigned ring with the gain measured at the lock level (run E, doc/notes/logic-gain-at-bend.md).
   * - DR-2
     - Pump current and rppd drift together, so after a perfect Kvco/N trim the bandwidth is about 3.0 MHz at ss and 1.47 MHz at ff.
     - serious
     - Pump reference (vdd/8)/Rb with Rb of the filter's rppd unit, so Icp R is a resistor ratio times vdd.
     - bias bench ``ib_cp_rb_over_vdd``; pump bench Icp R / vdd at three corners; model ``bw_mhz`` after trim at ss and ff
     - Met. ib_cp Rb / vdd within 0.24% of 1/8 at tt, ss, ff and at four crossings (run A, run B). After the logic's trim, bw_mhz stays within 1.94 to 2.43 MHz at every corner (run C).
   * - DR-3
     - A two-probe band search at ss, N = 11, with 25% band overlap takes band 3, whose bottom is 576 MHz, and vctrl rails with no flag.
     - serious
     - Count all four bands at 0.5 vdd and take the nearest. ``cal_fail`` when the target lies beyond the window.
     - logic bench cases ``lock_tt_n8`` to ``lock_ff_n12`` on each corner's curves, ``beyond_every_band``
     - Met. All 15 lock cases lock within 30 us with the trimmed loop inside the rows, and a target beyond every band raises cal_fail (run C, logic bench).
   * - DR-4
     - Kvco was taken as a chord over 0.375 to 0.625 vdd. At ff, N = 8 and ss, N = 12 the loop locks where the local Kvco is 0.6 to 0.7 of the chord, giving about 1.4 MHz and 53 deg.
     - serious
     - vcal ladder of j/8 vdd. Locate the lock level between two taps and count 256 cycles at each with N = 8.
     - model bench ``kvco_local_over_table_n8`` to ``_n12`` at each corner
     - Met. The local Kvco at the lock level over the table's is 0.97 to 1.12 at every corner and N (run C), and 0.94 to 1.07 over the five-corner grid at N = 8 to 12, where bandwidth, phase margin and lock time meet their rows (run D).
   * - DR-5
     - Lock at one count in 32 cannot see a 3% error. At ss, N = 12, with the top band 1.5% short, lock = 1 while the ratio is 11.82.
     - serious
     - Slip of free-running fb and ref counters. Lock at a slip within one count for 128 cycles, ``lol`` at two, ``cal_fail`` without lock 500 cycles after closing.
     - logic bench case ``top_band_short``; pytest on fb streams at 0%, 0.5%, 2% and 3% offset (``tests/test_lock_detect.py``)
     - Met. With the top band 1.5% short the logic raises lol or cal_fail and never lock (run C). The lock detector holds lock at 0%, loses it at 0.5% and never locks at 2% and 3% (pytest, run C).
   * - DR-6
     - The tuning range left no margin for extraction, about 630 MHz top at ss and 390 to 400 MHz bottom at ff.
     - serious
     - Schematic targets of at most 340 MHz at ff and at least 700 MHz at ss, with 20 fF a stage node and 30 fF a tap. The divider reaches 1.1 times the ring's top.
     - osc bench at ss and ff on the schematic; schematic and extracted side by side once drawn
     - Met on the extracted ring: top at ss 731.0 MHz against 660, bottom at ff 349.3 MHz against 360 (run C). The extracted ring runs at 0.56 to 0.59 of the bare schematic, and ran 12 to 17% faster than the schematic with its wire estimates, so the ring bias was raised 1.3 times (``make tuning``; doc/notes/ring-extracted-fast.md).
   * - DR-7
     - ``agree_pct`` compared absolute skew, so 12 ps of PFD path skew that the model lacks reads 20% or more.
     - serious
     - Compare deviations from each run's own skew over the 20 cycles before the step. Static offset is judged by ``spe_ps``.
     - pytest ``test_agreement_ignores_static_offset``, ``test_agreement_of_a_scaled_response_in_both_orders``, ``test_agreement_fails_on_a_missing_or_garbled_response``; loop bench ``agree_pct``
     - Met. agree_pct 13.3, 8.9 and 6.1% at tt, ss and ff against 20% (run C).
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
     - the model's lock transient from reset (model bench ``lock_us``)
     - Met. The model starts acquisition from C1's level after cal, and locks in 19.6 to 20.7 us at every corner and N (run C).
   * - DR-10
     - The pump stays live during calibration (27 mV either way on the forced level), and up is held on through pd.
     - lesser
     - The PFD's ``rst`` is held by cal, and the logic holds cal while pd is high.
     - pump bench ``cal_charge_mv`` with cal = 1
     - Built. ``cal_charge_mv`` 0.0012, 0.0012, 0.0019 mV at tt, ss, ff (run A).
   * - DR-11
     - Sticky ``lol`` could restart calibration without end, and S written while locked could reach the divider as 5 to 7.
     - lesser
     - Relock at most three times in a row (on the unlatched event, see SR-3). S taken at the divider's terminal count, and the register refuses 5 to 7.
     - logic bench cases ``relock_exhausted``, ``divide_refused``, ``divide_taken``
     - Met. Six kicks after lock end in cal_fail without lock, S = 6 is refused (S stays 4), and S = 3 written while locked is taken and the loop locks (run C).
   * - DR-12
     - Budgets slipped: spur at 1000 MHz/V, power without the bias, phase error without buffer offset and leakage, a duty budget that disagreed with itself, no port for ib_buf.
     - lesser
     - Spur at most -45 dBc, power with the bias, static phase error at most 50 ps, duty 47 to 53%, port ``ib_buf``.
     - loop bench spur, power and ``spe_ps``; pump bench buffer offset; duty bench
     - Spur -71, -66, -70 dBc, power 1.08 mW at tt (run C), within. Phase error 17 and 30 ps at tt and ff, within; 50.1 ps at ss, over the 50 ps budget (run C). Buffer offset 2.9, 4.8, 2.0 mV against 10 mV (run A). Duty 48.6 to 52.2% over 8 mismatch samples at every corner, within 47 to 53%, after the output buffer's sizing correction (run C). On the redesigned ring (run E): spur -60.6, -63.8 and -62.4 dBc and power 3.08 mW at tt, within; phase error 14.5, 39.5 and 31.5 ps, within; duty 48.6 to 53.1%, one ss sample 0.09% over the budget (``budget_duty``).
   * - SR-1
     - Calibration counts at N = 8, so a trim table made for N = 12 gives about 3.0 MHz at N = 8.
     - case
     - Index the table by dc x 8/N for the target N.
     - model bench ``bw_mhz`` and ``pm_deg`` at each N from 8 to 12; planted fault ``logic_trim_without_n``
     - Met. Trimmed at each N, bw_mhz 1.94 to 2.43 MHz and pm_deg at least 59.4 deg at every corner (run C). The logic fault that indexes the table without N is caught by the logic bench (run C).
   * - SR-2
     - With curved bands, the band nearest at 0.5 vdd can end short of the target while the next band holds it, and ``cal_fail`` rises.
     - case
     - Move to the adjacent band and locate again. ``cal_fail`` only when no band holds the target.
     - logic bench case ``adjacent_band``
     - Met. With band 1 flattening 3% below the target, the logic leaves band 1 and locks with the trimmed loop inside the rows (run C).
   * - SR-3
     - Relock on ``lol`` rising works once, because a second loss with lol unread restarts nothing.
     - case
     - Restart on the unlatched loss-of-lock event. ``lol`` is status only.
     - logic bench case ``two_losses``
     - Met. Two kicks after lock with no status read give two drops of lock, and the loop locks again with lol still set and no cal_fail (run C).
   * - SR-4
     - The slope moves three-fold along the window, so interpolating from the outer tap can measure the gain between the wrong taps (2.8 MHz).
     - case
     - Count at the middle tap on the target's side too, and take the two taps that bracket the target.
     - logic bench case ``bent_curve``
     - Met. On a band 1 twice as steep above 0.55 vdd, the logic locks with the trimmed loop inside the bandwidth and margin rows (run C).
   * - SR-5
     - A step 2 of 50 cycles is shorter than the bias's allowed 2 us plus the settling of C1 and C2, so the band search starts early.
     - case
     - Step 2 lasts at least 120 cycles.
     - logic bench case ``slow_bias``; the model's bias start and cal settling from transistor fits
     - Met. Step 2 lasts 120 cycles, and with a bias that starts after 1.8 us the logic locks with the trimmed loop inside the rows (run C).
   * - SR-6
     - No bench ran the transistor circuit that forces vctrl, and the model assumed the forced level.
     - case
     - The model's block fits run bias, pump and filter with cal = 1 from start-up and through tap steps at each corner.
     - model block fits (cal forcing after pd and after a tap step); pump bench ``cal_settle_ns``
     - Met. The fits take vcal, its settling after pd and after a tap step from transistor runs at each corner. C1 and C2 settle to 1 mV in 186, 264 and 130 ns at tt, ss and ff against 320 ns (run A), and in 338 ns at ss, -40 C (run B, ``crossing_cp_cal_settle``).
   * - TR-1
     - The ring's bias lines (A, B and AA diodes and mirrors of 1 to 4 um by 0.26 um) feed all five stages in common, so their flicker alone puts the random jitter above 12 ps at tt.
     - high
     - Ring current four times, headers and footers of A and AA at L = 0.5 um, bias lines at 0.75 to 3 times their legs' current, resistors retuned to keep the bands (nine attempts, doc/notes/ring-noise.md). No low-pass on the A line, since the band search counts 80 ns after a band change.
     - jitter bench ``rj_ps`` and ``rj_<source>_ps`` at tt; osc, div, duty, supply and model benches on the redesigned ring
     - Met for the row. The first cut gave 26.4 ps (lines 24.3 ps together); the redesigned ring gives 6.98 ps (an estimate from ISF and .noise, each bias line one source common to every stage), against 12 ps and the 9 ps stretch, with the lines at 2.37, 3.49 and 2.90 ps and the ring's own thermal and flicker parts at 3.67 and 2.55 ps (run J, and the same in run E). With the pd holders turned for the output gate the same estimate gives 6.97 ps (runs F and I). The design's noise budget of 4 ps is not met (``budget_random_jitter``).
   * - TR-2
     - Injected per stage through the ISF, a common line's noise adds in power over five stages instead of in amplitude, so a 22 ps case reads 10 ps.
     - high
     - Each line is one source common to every stage, through the ring's measured sensitivity of frequency to each of its nodes (a few mV in series, both signs). Only each stage's own devices go through the ISF.
     - jitter bench ``line_check_ratio``: a 5 MHz sinusoidal current into the AA line in a ring transient, its measured sideband over the one the estimate predicts
     - Met. The ratio is 1.002, where a per-stage treatment would give about 0.45 (run J, and the same in run E), and 0.995 in run F. The pytest cases of harness/ring_noise.py check the arithmetic against closed forms.
   * - TR-3
     - ``gray_sync``, taken on clk_ref's falling edge, fed the Gray-to-binary conversion, the slip, its magnitude, the compare and the state registers in half a reference period.
     - high
     - The binary count and the slip are registered on the rising edge. The count windows settle one cycle longer, and a re-zero takes the phase its slip was measured on. In the SDC fb is its own clock at 200 MHz, asynchronous to clk_ref, with the Gray bits bounded by one fb period.
     - flow bench, worst paths at the slow Liberty; logic bench; model bench at tt
     - Met. The worst clk_ref path at slow is now the conversion alone, 6.72 ns of slack, and the worst setup slack of the block 2.164 ns (fb counter) at slow, hold 0.103 ns at fast, no routing violation (run TR-3). The same flow on the logic before the fix met timing too, with 0.99 ns at slow on the half-period path ``gray_sync[11]`` to ``tap[2]`` (3.38 ns from ``gray_sync`` in its synthesised netlist with ideal clocks). The logic bench passes its 27 cases (run TR-3), and the model locks 0.14 to 0.16 us later at tt. With the gain at the lock level the flow gives 2.152 ns of setup slack and 0.105 ns of hold slack with no violation (run E), and 2.206 ns and 0.089 ns with Metal2 derated in global routing (run I). Two sequence-testbench cases then missed on one count of the locate window, and the locate step now needs a whole count past the target (doc/notes/logic-locate-count-resolution.md).
   * - TR-4
     - The band is chosen by count error alone, so a loop calibrated hot at ss can need 0.73 to 0.80 vdd once cooled, at or past the window's edge.
     - medium
     - Take the band whose lock level lies nearest the window's middle, each band's count error weighed by its step per tap on the side the level lies on (``rtl/illoc_band_table.svh``, written by ``make bands``). The drift after calibration is measured and held to a row. The ring bias holds each band within 5% over temperature, and a window monitor on vctrl (``illoc_mon``) reports a level that leaves the window, with retrack to recalibrate before lock is lost.
     - logic bench case ``band_tie_ss`` (counts 34 and 38 against 36) and the lock cases at each corner; sequence testbench tie case; ``make bands`` against the model's curves; drift bench ``drift_margin_pct`` and ``drift_unlocked`` on parameter sets at -40 and 125 C (``make drift-params``); model bench lock_us
     - Met. The tie case keeps band 3, the band nearest the middle on the model's curves (0.425 against 0.579 vdd), and the model bench locks within 21.7 us at every corner and N (run K). With the first ring bias the drift row missed: -29.0% of vdd with one of 20 cases losing lock (run DR, doc/notes/band-drift.md). With the temperature-compensated ring bias (tempco_pct 2.11, 4.18 and 3.68% at tt, ss and ff) every lock level stays at least 8.74% of vdd inside the window over 30 cases and none loses lock, and the window monitor (``illoc_mon``) trips 172 reference cycles before the lock loss in a forced excursion, with every retrack case relocked (drift bench, run K).
   * - TR-5
     - ``out`` follows the ring from its first edge, through the band search at up to 1.8 times the range's top, and pd leaves runt pulses.
     - high
     - A gate in ``illoc_obuf`` (``vdd vss in oe out``). ``oe`` is retimed by two flip-flops on the ring's falling edges and meets ``in`` in a NAND, so the gate opens and closes only while ``in`` is low, and ``out`` is low while it is closed. The logic's ``oe`` rises with lock and falls on a loss-of-lock event, restart, calibration and pd, a reference cycle before pd rises (on a reset, together with it). The ring's pd holders were turned one stage round so that both taps rest low (doc/notes/obuf-gate-pd-stop.md).
     - gate bench ``min_pulse_pct``, ``closed_edges`` and ``rest_high`` at tt, ss and ff; logic bench checks of ``oe`` every cycle of every case, with cases ``restart_while_locked`` and ``power_down_while_locked``; Icarus reset test; duty, supply, osc and loop benches with the gate
     - Met. The shortest pulse on ``out`` over eight oe and eight pd phases is 49.1, 49.5 and 48.4% of the period at tt, ss and ff (at least 45), with no edge while the gate is closed or pd is high and no case resting high (runs F, G and I). Duty with mismatch is 50.0 to 51.3, 48.9 to 50.2 and 51.0 to 52.4% (within the 47 to 53% budget at every corner for the first time), pushing 1.35 at worst and power 3.11 mW at tt (runs F and G). The logic bench passes its 32 cases with ``oe`` checked each cycle.
   * - FR-1
     - The fractional pointer's wrap from phase 9 to 0 is counted twice, once as the move and once as a carry; at N = 11.5 the loop locks at 600 MHz, not 575 MHz.
     - high
     - The modulator runs on the whole ratio in tenths, W = 10 (N_int + F/2^16); each output gives the modulus floor(y/10) and a move of (y mod 10) tenths, with no offset and no wrap carry.
     - model's mean count at five fractions; transistor run's mean count at N = 11.5
     - Met in the logic and the model: the frac bench reads a mean count error of 0 ppm over 2^16 cycles at five words from ``rtl/illoc_mash.sv`` in Icarus, which matches ``model/mash.py`` at every one of 2^17 cycles, and the planted fault with the second carry dropped reads 6249.8 ppm (run Q). The logic bench's cases ``frac_after_lock`` at tt, ss and ff, with the mode switched on in lock at N = 11.5, hold lock with the mean count right. The transistor run at N = 11.5 waits for the phase selector (``review_fr1_wrap``).
   * - FR-2
     - A modulus computed on fb's edge k loads at terminal count k + 1, while its phase move lands in cycle k.
     - medium
     - The step is computed one fb cycle ahead, and the move is held to the count cycle of its modulus.
     - cocotb case against the model's sequence, cycle by cycle; transistor run's mean count
     - Met in the logic: ``m`` after fb edge k is cycle k's modulus and ``ph`` trails it by one edge, and the logic bench's case ``frac_sequence_tt`` matches the RTL's (m, ph) with ``model/mash.py`` at each of 10,000 fb edges (run Q). The transistor run waits for the phase selector (``review_fr2_move_cycle``).
   * - FR-3
     - With ten phase-spacing errors at 3 sigma = 1% of a period the spur at N = 11.01 is -36 dBc at the 90th percentile of mismatch.
     - high
     - Spacing error with mismatch at most 0.4% of a period 3 sigma, both polarities of each tap through paths of equal delay.
     - phase selector bench's spacing with 8 mismatch samples, into the model's spur row at the 99th percentile
     - The model's row is met: -42.95 dBc at the 99th percentile of 400 draws at 0.4% of a period, the worst of 64 fractions (N = 8.01), and -34.97 dBc at 1% (frac bench, run Q). The selector and its spacing bench are not built yet (``review_fr3_spacing``).
   * - FR-4
     - A down-spread of F alone can't cross an integer N: at N = 12, F = 0 a 16-bit F underflows and lock is lost.
     - high
     - Spread the whole word N_int.F in the fb domain, borrowing into N_int; N_int from 7 to 14, and a word whose spread leaves the divider's 7 to 15 refused.
     - cocotb cases of spread at N = 12.0 and 8.0; the model's depth row
     - The register takes N_int from 7 to 14 and refuses a word that needs a modulus outside 7 to 15 (logic bench case ``frac_word_refused``), and the words 7.99998 and 11.99998 run on moduli 7 and 8, and 11 and 12 (run Q). The spread itself is not built yet (``review_fr4_spread``).
   * - FR-5
     - A clear of the output retimer on pd cuts a pulse when pd rises while ``in`` is high; after a reset that lowers oe and raises pd together, up to three periods reached ``out`` at the next start.
     - medium
     - Both retimer flops cleared while pd is high and ``in`` is low (pd and the local clock ck, on each master), so en falls in the low phase in which pd rises and holds through pd; ``illoc_obuf`` takes a pd port (``vdd vss in oe pd out``).
     - gate bench reset cases at eight phases (``reset_edges``) beside its oe and pd cases, at tt, ss and ff; race sweep of the buffer alone (doc/notes/obuf-reset-clear.md)
     - Met at the bench's phases: reset_edges 0, closed_edges 0 and min_pulse 48.42, 49.74 and 47.21% at tt, ss and ff (run K). With only the first flop cleared, the ring's last pulse, cut to 39.2% by its pd holders at ff, reached ``out`` (the clean-clone CI of cf6bd9b). A pd inside a window of 0.2 to 1.9 ps before ``in`` rises still cuts a pulse (``obuf_pd_window``).
   * - FR-6
     - The trim reads the ring's gain at the calibration temperature; across the range the gain at the new lock level differs, and nothing held the bandwidth and phase margin there.
     - medium
     - The drift bench builds the model's sampled loop at the other temperature end's lock level with the codes trimmed at the first, and holds its bandwidth and phase margin to the rows' limits (own rows ``drift_bandwidth_low``, ``drift_bandwidth_high``, ``drift_phase_margin``).
     - drift bench on the six parameter sets (``make drift-params``), N = 8 to 12 both ways
     - Met: 1.59 to 2.38 MHz and at least 59.5 degrees over every case (run K).
   * - FR-7
     - Calibration aims at the integer part of a fractional ratio: at ss, calibrated hot, N = 8.99 picks band 0 at 0.568 vdd, which needs 0.711 vdd with the fraction on and leaves f-3dB near 1.07 MHz.
     - high
     - The band search, locate and gain targets scaled to the fractional ratio less half the spread depth.
     - drift bench with fractional ratios (8.99 at ss, both directions); the model's bandwidth rows at fractional N
     - Met without spread: with the mode selected, the band search, locate and gain targets and the trim's index are taken at N_int + F / 2^16. The logic bench's ``frac_band_ss_n8.99`` picks band 1 for 449.5 MHz on an ss set whose band 0 lies nearest the middle at 400 MHz, the drift bench's ss cases at N = 8.99 keep band 1 with 21.4% of vdd of margin both ways, and the bandwidth after trim at N = 8.99, 10.5 and 11.99 is 1.89 to 2.18 MHz with at least 60.6 degrees at tt, ss and ff (runs Q and R). The targets less half the spread depth wait for the spread (``review_fr7_fractional_targets``).
   * - F5-1
     - At ff, a reset at phase 5/8 with ``in`` low: the ring bias takes pd at once, ``in`` stops high and ``out`` rests high while oe is low.
     - high
     - Every pd device of ``illoc_vco`` takes the retimed pd, and the second flop is cleared by it.
     - gate bench pd sweep across the old race window; reset cases at eight phases
     - Open: at the gate bench's eight reset phases ``rest_high`` and ``reset_edges`` are 0 at tt, ss and ff (run T); the retimed pd is not built (``review_f5_1_retimed_pd``).
   * - F5-2
     - The CPU budget looked below the rows' own runs, from cost figures taken with other work on the machine.
     - not a fault
     - CI is timed with nothing else running.
     - the README's CI time from such a run
     - Met: runs T and U ran alone. Run U took 23.1 minutes and 152.0 CPU-minutes, within 30 and 180; run T, of the same work, 31.2 and 205.0.
   * - F5-3
     - A serial trim cannot bring the logic back to its old area.
     - medium
     - The plan's area target and serial targets are dropped.
     - the flow bench's time in the README's cost table
     - Met: the logic is unchanged, and the flow bench took 16.7 minutes in run T.
   * - F5-4
     - Filtering the sinks' gate cannot remove the compensating devices' noise.
     - medium
     - No filter; the jitter bench prints the source split by device.
     - the jitter bench's split
     - Open: the jitter bench prints the compensating devices as one source, 2.06 ps (run T), not split by device (``review_f5_4_tempco_split``).
   * - F5-5
     - ``harness/ngspice.py`` hands a deck's results to any later bench that runs the same deck.
     - medium
     - Each bench makes its own fits, and the fits are made cheap.
     - the model bench run alone at tt gives the whole run's figures
     - Open: the fits are still shared (``review_f5_5_shared_fits``).
   * - F5-6
     - The divider loads P from the modulus and swallows at most once, not the specified program and swallow counters.
     - medium
     - A program counter of P and a swallow counter of S, N = 2P + S with S <= P.
     - div bench at every corner with the modulus switched each fb cycle
     - Open: the divider is unchanged (``review_f5_6_divider_counters``).
   * - F5-7
     - The README's results table mixed runs.
     - low
     - The table from one clean-clone run of the landed commit.
     - the README names that run
     - Met: every figure of the README's two results tables comes from run T.
   * - F5-8
     - The transistor fractional run at N = 11.5 does not exercise the modulator's varying output.
     - medium
     - The run takes N = 11.53.
     - the transistor fractional run's mean count and skew spread
     - Open: the fractional mode on transistors is not built (``review_f5_8_frac_word``).
   * - F5-9
     - At vdd/2 the ring's falling phases come 1.1 to 1.4% of a period late and the rising ones as early, and the core's mismatch adds 0.41% at 3 sigma.
     - high
     - Each tap senses its node at the level of 50% duty, with small threshold mismatch; a background calibration of each phase's offset as fallback.
     - the phase selector bench's spacing row with its systematic part, at every corner
     - Open: the taps and the phase selector are not built (``review_f5_9_tap_levels``).
   * - F5-10
     - The sinks' gate divider feeds the A and AA lines together, but the jitter bench adds its shares in power.
     - low
     - A device that feeds more than one line is taken with every line in one output.
     - the jitter bench's split
     - Open: the jitter bench still runs each line alone (``review_f5_10_correlated_lines``).
   * - WL-1
     - With the top's 10 fF on the PFD's outputs: gain 1.2-1.6, bandwidth to 2.84 MHz.
     - serious
     - The pump drives its switch gates locally.
     - pump, model benches with those loads; ``make grid``
     - Met: 1.04-1.15; 1.75-2.39 MHz (run T).

The open items that these cases stood as in ``signoff/pending`` are answered as follows:
``case_trim_index_by_n`` by SR-1, ``case_band_search_adjacent`` by SR-2, ``case_relock_unlatched`` by
SR-3, ``case_locate_middle_tap`` by SR-4, ``case_step2_bias_settle`` by SR-5 and
``case_model_cal_forcing`` by SR-6. ``bench_loop_start`` is answered by the loop bench's settled
start, whose skew spreads 14.8, 4.9 and 6.9 ps over the 20 cycles before the step at tt, ss and ff
(``hold_before_ps``, run C).

Runs named above:

- Run A: ``signoff run signoff/illoc.toml`` in ``.ci/run`` on a clean clone of commit bdf54eb, every block schematic.
- Run C: ``signoff run`` on ``signoff/illoc.toml`` and ``signoff/illoc_ring.toml`` in ``.ci/run`` on a clean
  clone of commit b39b0ee, the ring core extracted from its layout.
- Run TR-3: ``signoff sim signoff/illoc.toml flow`` and ``signoff sim signoff/illoc.toml logic`` on commit 1cc99cd.
- Run J: ``signoff sim signoff/illoc.toml jitter --corner tt`` on commit b9ac2df, the redesigned ring extracted.
- Run B: ``make crossings`` (bias, osc, div on the cells of commit e261131) and the pump bench at
  the four crossings on the cells of commit 2c77b22 (``doc/notes/corner-crossings.md``).
- Run E: ``signoff run`` on ``signoff/illoc.toml`` and ``signoff/illoc_ring.toml`` in ``.ci/run`` on a clean
  clone of commit a7ed899, the redesigned ring extracted and the logic with the gain at the lock level;
  both end in SIGNOFF PASS.
- Run F: ``signoff run`` on ``signoff/illoc.toml`` and ``signoff/illoc_ring.toml`` in ``.ci/run`` on a clean
  clone of commit 519e19b, with the output gate, the band rule and the drift bench. Every row met
  except the drift row, which stands in pending; the flow bench ran past its time-out of the time
  (doc/notes/flow-route-time.md).
- Run G: ``signoff run`` on both configurations in ``.ci/run`` on a clean clone of commit 07982f9,
  every figure of run F again, the flow measured (2.205 ns setup, 0.086 ns hold slack, no
  violation) and the drift row open in pending; illoc ends in SIGNOFF OPEN and illoc_ring in
  SIGNOFF PASS.
- Run DR: ``signoff sim signoff/illoc.toml drift`` on commit fc708f8, and the same figures in run G.
- Run H: ``signoff run signoff/illoc.toml`` on a clone of commit 547ffbb, before the cuts of
  doc/notes/ci-cost.md, beside other bench runs at a load of 12 to 31; its CPU times are used, and
  its loop benches reached their time-out.
- Run I: ``signoff run`` on both configurations in ``.ci/run`` on a clean clone of commit 6e869c5,
  with the cuts: 28.2 minutes and 174.1 CPU-minutes; every row of run G met again, the drift row
  open in pending; illoc ends in SIGNOFF OPEN and illoc_ring in SIGNOFF PASS.
- Run K: ``signoff run`` on both configurations in ``.ci/run`` on a clean clone of commit 78961c3,
  with the temperature-compensated ring bias, the window monitor, the output gate's pd clear and the
  loop bench in the specification's two runs: 49.3 minutes and 327.6 CPU-minutes; every row met,
  both configurations end in SIGNOFF PASS.
- Run L: the same on a clean clone of commit ce0ce4f, every figure of run K again: 53.7 minutes and
  359.0 CPU-minutes, both configurations in SIGNOFF PASS.
- Run M: ``signoff run`` on both configurations in ``.ci/run`` on a clean clone of commit 773c379,
  with the block fits' decks shared by the model, loop and jitter benches, 20 duty periods and
  three counted divider periods: 42.3 minutes and 271.2 CPU-minutes; every figure of run K again
  but the duty samples, both configurations in SIGNOFF PASS (doc/notes/ci-cost.md).
- Run N: the same on a clean clone of commit cf0f54b, with the two circuit faults on copies of
  their rows at tt and the tempco bench's window to 34 ns: 36.4 minutes and 248.0 CPU-minutes;
  every figure of run M again but tempco_pct in its fourth decimal, both configurations in SIGNOFF
  PASS.
- Run O: the same on a clean clone of commit 5dd7dff, with every bench but the loop, model, jitter
  and flow at a lower priority: 33.2 minutes and 219.4 CPU-minutes, the loop bench within 14.1
  minutes a corner; every figure of run N again, both configurations in SIGNOFF PASS.
- Run P: the same on a clean clone of commit 0893535, with the review's mends (one start for the
  loop's two forms, the ngspice version read once): 34.0 minutes and 227.0 CPU-minutes, the loop
  bench within 15.0 minutes a corner; every figure of run O again, both configurations in SIGNOFF
  PASS.
- Run Q: the same on a clean clone of commit e1f2ac1, with the fractional mode in the logic and the
  model and the divider of modulus 7 to 15: 53.2 minutes and 347.6 CPU-minutes. Every row was met
  but the loop bench's rows at ff, whose preset did not reach 30 ppm (doc/notes/loop-preset-chord.md),
  so illoc ended in SIGNOFF FAIL; illoc_ring in SIGNOFF PASS.
- Run R: the same on a clean clone of commit b6d19dc, with the preset's chord and the drift bench's
  fractional cases: 54.0 minutes and 348.9 CPU-minutes; 54 of 54 rows met, faults 4 of 4, both
  configurations in SIGNOFF PASS.
- Run S: the same on a clean clone of commit 49864b1, with the review's mends (one modulator
  testbench, the band nearest the middle in the model): 53.9 minutes and 363.8 CPU-minutes; 54 of
  54 rows met, faults 4 of 4, both configurations in SIGNOFF PASS.
- Run T: the same on a clean clone of commit 5940cb3, with the pump's local drivers and the top's
  wire estimates in the pump bench and the model's PFD fit: 31.2 minutes and 205.0 CPU-minutes on
  a machine running nothing else; 54 of 54 rows met, faults 4 of 4, both configurations in SIGNOFF
  PASS.
- Run U: the same on a clean clone of commit d820ef7, run T's benches with the review's mends:
  23.1 minutes and 152.0 CPU-minutes on a machine running nothing else; every figure of run T,
  both configurations in SIGNOFF PASS.
- Run D: ``make grid`` on commit b10f0c6, the model bench at five crossings of process, supply and
  temperature (``doc/notes/model-grid.md``).
