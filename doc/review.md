# Review table

Each finding of the design review (DR-1 to DR-12), the test or run that shows it in this project,
and its status. "Not built yet" marks a finding whose part comes in a later issue; it stands in
`signoff/pending` until then. Figures name their run; all are from the schematic unless said.

| Finding | Test or run | Status | Run that shows it |
|---|---|---|---|
| DR-1 bandwidth row is closed-loop | pytest case on an analytic loop of known -3 dB bandwidth; model bench bw_mhz at tt | not built yet (the model) | - |
| DR-2 Icp R drifts with pump current and rppd | pump reference (vdd/8)/Rb with Rb of the filter's rppd construction; bias bench prints ib_cp Rb/vdd; pump bench prints Icp R/vdd at three corners | built; model's bw after trim not built yet | bias bench, signoff run in a clean clone of cec74e8: ib_cp Rb/vdd within 0.22% of 1/8 at tt, ss, ff; pump bench (signoff sim, cells of cec74e8): Icp R/vdd 0.1608 / 0.1605 / 0.1613 |
| DR-3 two-probe band search | cocotb case sweeping N = 8..12 on each corner's curves and a 25%-overlap band set | not built yet (the logic); the loop bench's band preset follows the four-band rule | - |
| DR-4 Kvco as a chord | model bench prints local Kvco over the table's; make target sweeping N = 8..12 | not built yet (the logic and model) | - |
| DR-5 lock detector blind to 3% | cocotb case with a short top band; pytest on fb streams at 0.5, 2, 3% | not built yet (the logic) | - |
| DR-6 tuning range margin for extraction | osc bench at ss and ff on the schematic with wire loads; schematic and extracted side by side once drawn | schematic built; ff bottom target unmet | osc bench, signoff run in a clean clone of cec74e8: lowest band bottom 361 MHz at ff (target 340: unmet, pending budget_vco_ff_bottom), highest band top 704.5 MHz at ss (target 700) |
| DR-7 agree_pct against absolute skew | pytest `test_agreement_ignores_static_offset` (model plus 15 ps reads 0%) | test built; agree_pct itself not built yet (the model) | pytest, tests/test_measure.py |
| DR-8 bias start the product never makes | bias bench prints start after pd falling and after a supply ramp, the later as start_ns, and a pd pulse; start_cold_ns at ss, 1.14 V, -40 C | built | bias bench, signoff run in a clean clone of cec74e8: start_ns 41 / 46 / 31 ns; restart after a pd pulse 37 / 36 / 30 ns; start_cold_ns 67 ns at ss |
| DR-9 hand-over from calibration | cal shorts R (illoc_lf); the model's lock transient starts from C1's level | filter built; model not built yet | - |
| DR-10 pump live during calibration | PFD rst held by cal (illoc_top ties it; the logic holds cal with pd); pump bench cal_charge_mv with cal = 1 | built | pump bench (signoff sim, cells of cec74e8): cal_charge_mv 0.0004 / 0.03 / 0.0001 mV at tt / ss / ff |
| DR-11 relock loop and S of 5-7 | cocotb cases; divider takes S at its terminal count (illoc_div) | divider part built; logic not built yet | - |
| DR-12 budget slips | budgets carried in each cell's comments and benches: spur, power with bias, spe with offset and leakage, duty, ib_buf port | spur, power and spe within the revised budgets; the pump's offset and the duty budget unmet (signoff/pending, budget_*) | loop bench, signoff run in a clean clone of cec74e8: spur -59 / -78 / -72 dBc, power 1.08 mW at tt, static phase error 10 / 13 / 11 ps |
