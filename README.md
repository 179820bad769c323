# Illoc

Illoc is a 400 to 600 MHz clock generator IP for SoCs in IHP SG13G2 1.2 V CMOS: an integer-N
charge-pump PLL from a 50 MHz reference (N = 8 to 12), built around a current-steering
interpolating ring oscillator. The whole loop is hand-written SPICE on sg13_lv devices, sized
from gm/ID and delay tables that `tools/gmid.py` extracts from ngspice sweeps of the kit.
Calibration logic in SystemVerilog (`rtl/`) searches the band, measures the ring's gain where the
loop will lock and trims the pump current and the filter's resistor from a table. A sampled
z-domain model of the loop (`model/`), fed by transistor runs of the blocks at each corner, drives
that logic from reset in cocotb and is held against the transistor loop on a phase step.

```
            +-------+  up/upb   +---------+ vctrl  +----------------+ ckd  +-----------------+
 ref ----->-|  PFD  |---------->|   CP    |---+--->|  VCO: 5-stage  |----->| DIV: TSPC 2/3,  |--+--> fb
 (50 MHz)   |       |  dn/dnb   | +buffer |   |    |  A/B/AA/BB ring|      | P = 4, S = 0..4 |  |
       +-->-|       |---------->| ic[2:0] |   |    |  b[1:0] bands  | ckb  +-----------------+  |
       |    +-------+           +---------+   |    +----------------+----> OBUF --> out (200 fF)
       |                                      |         oe (from the logic) --^ gate, retimed by ckb
       |   (held reset           ^ cal, vcal  LF: R (rt[1:0], shorted by cal) + C1, C2
       |    by cal)              |
       +------------------------ | ------------------------------- fb --------------------------+
  BIAS: beta multiplier; pump reference (vdd/8)/Rb, Rb of the filter's rppd unit; vcal ladder j/8 vdd.
```

## Results

Figures of the sign-off runs in `.ci/run` on a clean clone of commit a7ed899 (2026-12-21), run E
of doc/design_review.rst. Both configurations end in SIGNOFF PASS. The ring core is drawn, and
the osc, div, duty, supply, loop and jitter benches simulate its extracted netlist (Magic,
capacitance only). The other blocks are schematic: sg13_lv transistors and the kit's rppd and
cap_cmim, with estimated wire loads between the blocks. The model's rows come from the loop
model, fed by block fits from transistor runs at the same corner. Corners: tt 1.2 V 27 C; ss
1.14 V 125 C, passives wcs; ff 1.26 V -40 C, passives bcs. `doc/datasheet.md` gives the same
figures with the ports, registers and calibration sequence.

| Row (specification) | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Frequency coverage: lowest band at 0.25 vdd (MHz) | at most 400 | 275.9 | 243.9 | 334.7 | osc, extracted ring |
| Frequency coverage: highest band at 0.75 vdd (MHz) | at least 600 | 920.6 | 719.6 | 1189.5 | osc, extracted ring |
| Adjacent bands' overlap (%) | at least 10 | 32.4 | 35.3 | 30.4 | osc, extracted ring |
| Moduli 8 to 12 that divide wrongly, ring at its top | 0 | 0 | 0 | 0 | div, extracted ring |
| Bias start-up (ns) | at most 2000 | 41.4 | 46.2 | 31.0 | bias, schematic |
| Bandwidth after trim, N = 8 to 12 (MHz) | 1.5 to 2.5 | 2.20-2.31 | 2.19-2.45 | 1.92-2.31 | model |
| Phase margin after trim, N = 8 to 12 (deg) | at least 55 | 61.2-62.0 | 59.6-61.4 | 60.5-62.1 | model |
| Lock from reset, N = 8 to 12 (us) | at most 30 | 18.5-20.5 | 17.6-20.5 | 20.5-21.5 | model, logic in Icarus |
| Lock on transistors: spread of the phase error, last 20 cycles (ps) | at most 20 | 12.1 | 1.0 | 15.3 | loop, extracted ring |
| Count in lock, N = 12 | 11.99 to 12.01 | 12.0002 | 12.0000 | 12.0006 | loop, extracted ring |
| Static phase error (ps) | at most 150 | 14.5 | 39.5 | 31.5 | loop, extracted ring |
| Reference spur at 600 MHz (dBc) | at most -35 | -60.6 | -63.8 | -62.4 | loop, extracted ring |
| Power at 600 MHz, output into 200 fF (mW) | at most 14 (tt) | 3.08 | 2.87 | 3.31 | loop, extracted ring |
| Model against the transistor loop on a 300 ps step (%) | at most 20 | 9.5 | 12.9 | 13.3 | loop and model |
| Output duty cycle, 8 mismatch samples (%) | 45 to 55 | 49.7-51.0 | 51.2-53.1 | 48.6-49.6 | duty, extracted ring |
| Supply pushing at 600 MHz, stretch row (%/%) | at most 1.5 | 1.03 | 1.35 | 0.49 | supply, extracted ring |
| Logic bench: cases that fail, cases | 0, at least 8 | 0 of 29 | | | logic, model and Icarus |
| Random jitter, 10 kHz to 25 MHz at 600 MHz (ps rms), row and stretch row | at most 12, stretch 9 (tt) | 6.98 | | | jitter, estimate from ISF and .noise with each bias line one source common to every stage, extracted ring |
| Routed logic: worst setup / hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 2.152 / 0.105 | | | flow, routed layout with its parasitics |
| Routed logic: routing DRC and antenna violations | 0 | 0 | | | flow, routed layout |

The drawn ring core signs off on its own (`signoff run signoff/illoc_ring.toml`, same run): DRC
clean in the kit's KLayout deck, LVS matched (105 devices, 12 ports), 3329 um2 (91.95 x 36.20 um),
and the ring at band 1 and vctrl = 0.5 vdd on mirrors of the tt bias currents runs at 612.5, 601.3
and 612.9 MHz at tt, ss and ff (row 400 to 800 MHz). Its planted layout fault, one leg's input via
left out, is caught by LVS. `doc/layout.png` is a picture of the cell, written by `make layout`
(layout/illoc_ring.py).

The extracted ring runs at 0.91 to 1.01 of the bare schematic, which has no wiring at all (`make
tuning`, osc bench on the cells of commit a7ed899; fmin, fmax and overlap are bare schematic /
extracted). Before the ring was redesigned for noise, with a quarter of today's currents and
narrower devices, the same ratio was 0.56 to 0.59 (commit b39b0ee).

| Corner | fmin (MHz) | fmax (MHz) | Least overlap (%) | Extracted / schematic |
|---|---|---|---|---|
| tt | 293.2 / 275.9 | 943.8 / 920.6 | 43.2 / 32.4 | 0.909 to 0.993 |
| ss | 258.7 / 243.9 | 748.1 / 719.6 | 45.2 / 35.3 | 0.910 to 0.974 |
| ff | 355.1 / 334.7 | 1196.5 / 1189.5 | 40.0 / 30.4 | 0.925 to 1.014 |

The design budget for the ring holds on the extracted netlist: the highest band's top at ss is
719.6 MHz (at least 700) and the lowest band's bottom at ff 334.7 MHz (at most 340).
`doc/tuning.png` shows both views at each corner (tools/plot_tuning.py, same runs).

At N = 12 the logic picks band 1, k = 3, rt = 0 at tt, band 2, k = 4, rt = 1 at ss and band 0,
k = 1, rt = 3 at ff, and the loop bench runs the transistor loop on those codes. The ring's local
Kvco at the lock level there is 498, 379 and 535 MHz/V, and over every corner and N it is 0.947 to
1.081 times the one the trim table took from the measured gain (model bench, run E). The
untrimmed loop (k = 2, rt = 1) misses the bandwidth row at each corner (3.04 MHz at tt, N = 8;
1.47 MHz at ss, N = 12; 3.76 MHz at ff, N = 8) but keeps its phase margin. At 2.5 times the
ring's gain, outside every corner, the untrimmed loop falls to 46.9 to 49.7 deg, and the trimmed
one holds 60.8 to 61.8 deg.

The project's own rows on the pump bench, same run: the PFD's net charge near lock is 1.06 to
1.13, 1.09 to 1.14 and 1.04 to 1.12 times Icp x skew from 1 to 50 ps at tt, ss and ff (rows 0.8
to 1.25), its reset pulse 193, 241 and 155 ps (150 to 250), its dead zone 1 ps, and the pump's code
error 0.9, 2.5 and 1.0% (at most 5%). The three circuit and logic faults (the divider's swallow
decode, the pump's code legs swapped, the trim table read without N) are caught, each by its own
row.

The random jitter is an estimate from ISF and .noise through the model's loop at tt (ngspice has
no periodic noise analysis): 6.98 ps rms, of which the ring's own devices give 3.67 ps (thermal)
and 2.55 ps (flicker), its three bias lines, each taken as one source common to every stage,
2.37, 3.49 and 2.90 ps, the filter resistor 1.44 ps,
the pump 0.64 ps and the PFD, divider and reference together 0.20 ps (jitter bench, run E; the
reference's phase noise is assumed, doc/benches.md). The first cut of the ring gave 26.4 ps, and
the ring was redesigned for it (doc/notes/jitter-bias-lines.md, doc/notes/ring-noise.md).
`doc/phase_noise.png` shows the output phase noise by source, from run E's jitter folder
(tools/plot_phase_noise.py).

The transistor loop starts settled: bias, pump and ring running, vctrl at its lock level within
30 ppm, the reference 35 ps behind fb. After 26 reference cycles the reference steps by 300 ps,
and the loop runs 1.5 us more. The spread of the skew over the 20 cycles before the step is 10.7,
4.2 and 20.3 ps at tt, ss and ff. `doc/step.png` shows the step response at tt, transistors against
the model (run E's loop bench, plotted by tools/plot_step.py).

The logic routes in ORFS on ihp-sg13g2 with no DRC or antenna violation, and OpenSTA on the routed
layout with its parasitics gives a worst setup slack of 2.152 ns (slow Liberty, the fb counter at
200 MHz) and a worst hold slack of 0.105 ns (fast Liberty). In run E the flow took 713 s of wall
time and 749 s of CPU time. `doc/flow.png` is its routing picture (`make flow` on the same commit).
`doc/lock.png` shows lock from reset at tt, N = 12: the logic in Icarus around the model on the
committed tt parameter set, with the calibration steps marked (`make lock-plot`,
tools/plot_lock.py).

Run E took 29.2 minutes of wall time and 206 minutes of CPU time on 8 cores, from the packages'
install to the last line. The benches' own times, each as run under that load, add up to 172.5
minutes (the loop bench 20.4, 17.6 and 23.1 minutes at tt, ss and ff, its transient 14.6, 12.3
and 16.7; duty, 24 samples, 42.2; osc 18.7; flow 11.9; pump 11.8; jitter 8.1; model 7.2; div
5.2; supply 2.4; bias 2.2; logic 1.7), the planted faults 17.2 more, and the ring's own
configuration 2.8. On a machine with two cores that is about 100 minutes. The loop bench is still
over its 20-minute budget at tt and ff (`budget_loop_time`, doc/notes/loop-bench-time.md).

The corner crossings (`make crossings`, outside CI) are recorded in doc/notes/corner-crossings.md,
from runs made before the ring was drawn. The model bench over five crossings of
process, supply and temperature (`make grid`'s run, five crossings at a time, outside CI, on commit a7ed899) meets the bandwidth,
phase margin and lock rows at every crossing and N (1.92 to 2.45 MHz, at least 59.6 deg, at most
21.5 us), and is recorded in doc/notes/model-grid.md.

## Commands

    make              # the closed loop on transistors at typical (the loop bench)
    make test         # the layout, pytest, then `signoff run` whole on every configuration in signoff/ (the README's test command; CI runs it)
    make layout       # the ring core's GDS, build/layout/illoc_ring.gds, and doc/layout.png (layout/illoc_ring.py in KLayout)
    make tuning       # the osc bench on the bare schematic and the extracted ring at each corner: doc/tuning.png and a table
    make lint         # the logic through Verilator's lint and Yosys synthesis, no latches
    make reset-test   # the logic in Icarus from reset: no X or Z on any output
    make flow         # the logic through ORFS on ihp-sg13g2 into build/flow, and doc/flow.png
    make trim         # the trim table rtl/illoc_trim_table.svh, generated by the model
    make bands        # the band search's weights rtl/illoc_band_table.svh, from the committed parameter sets
    make cases        # each corner's parameter set for the logic bench, from the model bench's block fits
    make drift-params # the parameter sets at -40 and 125 C of ss and ff for the drift bench, from block fits
    make crossings    # each block's shortest bench at four corner crossings, outside CI
    make grid         # the model bench at N = 8 to 12 over five crossings of process, supply and temperature, outside CI: build/grid/table.md
    make lock-plot    # doc/lock.png, the logic from reset around the model at tt, N = 12
    make tables       # the sizing tables (build/tables/summary.md, fo4.md) that the cells' comments cite

`.ci/run` installs what the project uses, builds the tables, the logic and the layout from source,
runs `make test`, and prints `signoff/pending`. The logic benches run cocotb 2.1 on Icarus Verilog.

## Sign-off

The project needs the `signoff` command, the machine's tested sign-off tool (`signoff help`). It
runs the project's benches at the typical, slow and fast corners and holds each figure to the
specification's locked limits (`signoff/illoc.limits.toml`, an equal copy of the locked file).
`signoff/illoc_ring.toml` signs the drawn ring core off on its own: DRC in the kit's KLayout deck,
LVS, capacitance extraction and one row on the ring alone. Every bench of `signoff/illoc.toml`
simulates the ring's extracted netlist.
Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items, `signoff/pending`, which CI prints.

`signoff run --release` was tried on both configurations on a clean clone of commit e78ba9e, and
both ended in SIGNOFF PASS (illoc: spec 27 of 27, faults 3 of 3; illoc_ring: DRC, LVS, extraction,
spec 2 of 2 and its fault). Since then the drift bench's row, `drift_margin`, has come in unmet and
stands in `signoff/pending`, so `signoff run signoff/illoc.toml` ends in SIGNOFF OPEN and a release
run, where nothing may be open, is not signed off. The other items in `signoff/pending` (two
design budgets, two corner crossings of the pump and the window monitor of the third review) are
the project's own keys, which the tool does not judge.

## Layout of the repository

`spice/` one cell a file, `illoc_vco.sp` that joins the drawn ring to its bias, and `illoc_top.sp` that wires the blocks (`spice/behavioural/` the behavioural
views) · `layout/` the ring core's layout script · `rtl/` the calibration and lock logic, and the generated trim and band tables · `flow/` the logic's ORFS configuration, SDC, run and timing scripts · `model/` the loop
model · `benches/` the bench scripts, block fits and measurement code · `tools/` the sizing-table
generator and plots · `tests/` pytest and cocotb cases, `cases/`, `fixtures/`, `faults/`, `rtl/`
testbenches · `signoff/` the configurations, the locked limits copy, `pending` · `sweeps/` the
crossings, the drift bench's temperature ends and the ring bias's operating point · `doc/` the design (`design.md`), the logic (`logic.md`), the model
(`model.md`), the loop figures and the pump bench (`benches.md`), the review table (`design_review.rst`) and notes of design failures (`doc/notes/`).
