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

Figures of the sign-off runs in `.ci/run` on a clean clone of commit 6e869c5 (2026-12-22), run I
of doc/design_review.rst. `signoff/illoc.toml` ends in SIGNOFF OPEN: every row is met except the
drift row of the project's own, which stands in `signoff/pending` with its figure.
`signoff/illoc_ring.toml` ends in SIGNOFF PASS. The ring core is drawn, and the osc, div, duty,
supply, gate, loop and jitter benches simulate its extracted netlist (Magic, capacitance only).
The other blocks are schematic: sg13_lv transistors and the kit's rppd and cap_cmim, with estimated
wire loads between the blocks. The model's rows come from the loop model, fed by block fits from
transistor runs at the same corner. Corners: tt 1.2 V 27 C; ss 1.14 V 125 C, passives wcs; ff
1.26 V -40 C, passives bcs. `doc/datasheet.md` gives the same figures with the ports, registers
and calibration sequence.

| Row (specification) | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Frequency coverage: lowest band at 0.25 vdd (MHz) | at most 400 | 281.9 | 248.3 | 336.0 | osc, extracted ring |
| Frequency coverage: highest band at 0.75 vdd (MHz) | at least 600 | 921.5 | 720.3 | 1190.6 | osc, extracted ring |
| Adjacent bands' overlap (%) | at least 10 | 31.6 | 34.8 | 29.6 | osc, extracted ring |
| Moduli 8 to 12 that divide wrongly, ring at its top | 0 | 0 | 0 | 0 | div, extracted ring |
| Bias start-up (ns) | at most 2000 | 41.4 | 46.2 | 31.0 | bias, schematic |
| Bandwidth after trim, N = 8 to 12 (MHz) | 1.5 to 2.5 | 2.01-2.26 | 2.19-2.26 | 2.14-2.31 | model |
| Phase margin after trim, N = 8 to 12 (deg) | at least 55 | 61.2-62.0 | 59.6-61.4 | 60.5-62.0 | model |
| Lock from reset, N = 8 to 12 (us) | at most 30 | 18.5-20.7 | 17.8-20.6 | 18.9-21.6 | model, logic in Icarus |
| Lock on transistors: spread of the phase error, last 20 cycles (ps) | at most 20 | 7.4 | 0.7 | 13.4 | loop, extracted ring |
| Count in lock, N = 12 | 11.99 to 12.01 | 12.0002 | 12.0000 | 12.0002 | loop, extracted ring |
| Static phase error (ps) | at most 150 | 15.3 | 41.4 | 31.7 | loop, extracted ring |
| Reference spur at 600 MHz (dBc) | at most -35 | -58.6 | -66.8 | -63.9 | loop, extracted ring |
| Power at 600 MHz, output into 200 fF (mW) | at most 14 (tt) | 3.11 | 2.87 | 3.38 | loop, extracted ring |
| Model against the transistor loop on a 300 ps step (%) | at most 20 | 9.2 | 12.8 | 13.1 | loop and model |
| Output duty cycle, 8 mismatch samples (%) | 45 to 55 | 50.0-51.3 | 48.9-50.2 | 51.0-52.3 | duty, extracted ring |
| Supply pushing at 600 MHz, stretch row (%/%) | at most 1.5 | 1.03 | 1.35 | 0.49 | supply, extracted ring |
| Logic bench: cases that fail, cases | 0, at least 8 | 0 of 32 | | | logic, model and Icarus |
| Random jitter, 10 kHz to 25 MHz at 600 MHz (ps rms), row and stretch row | at most 12, stretch 9 (tt) | 6.97 | | | jitter, estimate from ISF and .noise with each bias line one source common to every stage, extracted ring |
| Routed logic: worst setup / hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 2.206 / 0.089 | | | flow, routed layout with its parasitics |
| Routed logic: routing DRC and antenna violations | 0 | 0 | | | flow, routed layout |

The project's own rows in the same run:

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Output gate: shortest pulse on out, eight oe and eight pd phases (% of the period) | at least 45 | 49.2 | 49.5 | 48.4 | gate, extracted ring |
| Output gate: edges on out while the gate is closed or pd is high | 0 | 0 | 0 | 0 | gate, extracted ring |
| Lock level's least distance from the window's edge after drifting between -40 and 125 C without recalibration (% of vdd) | at least 0 | -29.0, one case of 20 unlocked (open) | | | drift, model on parameter sets at -40 and 125 C |
| PFD net charge near lock over Icp x skew, 1 to 50 ps | 0.8 to 1.25 | 1.06-1.13 | 1.09-1.14 | 1.04-1.12 | pump, schematic |
| PFD reset pulse (ps) | 150 to 250 | 193 | 241 | 155 | pump, schematic |
| Pump code error (%) | at most 5 | 0.9 | 2.5 | 1.0 | pump, schematic |

The PFD's dead zone is 1 ps at every corner (at most 1). The three circuit and logic faults (the
divider's swallow decode, the pump's code legs swapped, the trim table read without N) are caught,
each by its own row.

`out` stays low until lock: the logic raises `oe` with `lock`, and the buffer's gate retimes it by
the ring's own clock, so the gate opens and closes only while the ring's output is low. pd with
the gate open leaves both ring taps low. The band search keeps the band whose lock level lies
nearest 0.5 vdd. After calibration the lock level drifts with temperature, at ss by up to 0.47 vdd
from one end of the range to the other in band 0. The drift bench (calibrated at one temperature
end, run at the other, ss and ff, N = 8 to 12) finds 15 of 20 cases inside the window, and at ss,
N = 8, calibrated at 125 C, lock is lost as the die cools (doc/notes/band-drift.md). The window
monitor's comparators (`illoc_mon`, on the bias's taps 2/8 and 6/8 vdd) report such a drift to the
logic, which tells software and, with retrack set, recalibrates before lock is lost (doc/logic.md).

The drawn ring core signs off on its own (`signoff run signoff/illoc_ring.toml`, same run): DRC
clean in the kit's KLayout deck, LVS matched, 3329 um2 (91.95 x 36.20 um). Its planted layout
fault, one leg's input via left out, is caught by LVS. `doc/layout.png` is a picture of the cell,
written by `make layout` (layout/illoc_ring.py). The ring's pd holders were turned one stage round
for the output gate, so that both taps rest low in pd (doc/notes/obuf-gate-pd-stop.md).

The extracted ring runs at 0.91 to 1.01 of the bare schematic, which has no wiring at all (`make
tuning`, osc bench on the cells of commit a7ed899, before the output gate; fmin, fmax and overlap
are bare schematic / extracted). `doc/tuning.png` shows both views at each corner
(tools/plot_tuning.py, same runs).

| Corner | fmin (MHz) | fmax (MHz) | Least overlap (%) | Extracted / schematic |
|---|---|---|---|---|
| tt | 293.2 / 275.9 | 943.8 / 920.6 | 43.2 / 32.4 | 0.909 to 0.993 |
| ss | 258.7 / 243.9 | 748.1 / 719.6 | 45.2 / 35.3 | 0.910 to 0.974 |
| ff | 355.1 / 334.7 | 1196.5 / 1189.5 | 40.0 / 30.4 | 0.925 to 1.014 |

The design budget for the ring holds on the extracted netlist with the gate: the highest band's
top at ss is 720.3 MHz (at least 700) and the lowest band's bottom at ff 336.0 MHz (at most 340).

At N = 12 the logic picks band 1, k = 3, rt = 0 at tt, band 2, k = 3, rt = 2 at ss and band 0,
k = 2, rt = 1 at ff, and the loop bench runs the transistor loop on those codes. The ring's local
Kvco at the lock level there is 498, 380 and 535 MHz/V, and over every corner and N it is 0.983 to
1.101 times the one the trim table took from the measured gain (loop benches, run I). At ff,
N = 12 the measured gain lies on a boundary of the trim table: the fits of run G gave k = 1,
rt = 3 and a bandwidth of 1.91 MHz there, those of run I k = 2, rt = 1 and 2.25 MHz, from tuning
curves about 100 ppm apart (doc/notes/ci-cost.md).

The random jitter is an estimate from ISF and .noise through the model's loop at tt (ngspice has
no periodic noise analysis): 6.97 ps rms, of which the ring's own devices give 3.67 ps (thermal)
and 2.55 ps (flicker), its three bias lines, each taken as one source common to every stage,
2.37, 3.49 and 2.90 ps, the filter resistor 1.44 ps, the pump 0.64 ps and the PFD, divider and
reference together 0.20 ps (jitter bench, run I; the reference's phase noise is assumed,
doc/benches.md). The first cut of the ring gave 26.4 ps, and the ring was redesigned for it
(doc/notes/jitter-bias-lines.md, doc/notes/ring-noise.md). `doc/phase_noise.png` shows the output
phase noise by source, from run E's jitter folder, whose figures agree with run I's within 0.01 ps
(tools/plot_phase_noise.py).

The transistor loop starts settled: bias, pump and ring running, vctrl at its lock level within
30 ppm, the reference 35 ps behind fb. After 26 reference cycles the reference steps by 300 ps,
and the loop runs 1.5 us more. `doc/step.png` shows the step response at tt, transistors against
the model (run E's loop bench, plotted by tools/plot_step.py, before the output gate).

The logic routes in ORFS on ihp-sg13g2 with no DRC or antenna violation, and OpenSTA on the routed
layout with its parasitics gives a worst setup slack of 2.206 ns (slow Liberty) and a worst hold
slack of 0.089 ns (fast Liberty). Metal2 is derated to 0.6 in global routing, which halved the
detailed routing's time; in run I the flow bench took 9.4 minutes of wall and 10.2 of CPU
(doc/notes/flow-route-time.md). `doc/flow.png` is its routing picture (`make flow` on the logic
with the band rule and the derated Metal2). `doc/lock.png` shows lock from reset at tt, N = 12: the logic in Icarus around
the model on the committed tt parameter set, with the calibration steps marked (`make lock-plot`,
tools/plot_lock.py, before the band rule; at tt the band rule keeps the same band).

Run I took 28.2 minutes of wall time and 174.1 minutes of CPU time on 8 cores, from the packages'
install to the last line, within the 30 minutes and 180 CPU-minutes that CI keeps to (`make cost`
in that run, doc/notes/ci-cost.md):

| Bench (runs) | Longest wall (min) | Wall summed (min) | CPU (min) |
|---|---|---|---|
| loop (3) | 23.9 | 63.1 | 54.6 |
| duty (24) | 3.0 | 37.1 | 27.1 |
| jitter (1) | 6.9 | 6.9 | 13.7 |
| model (3) | 3.2 | 9.1 | 13.0 |
| div (3) | 2.4 | 5.9 | 10.4 |
| flow (1) | 9.4 | 9.4 | 10.2 |
| osc (3) | 2.8 | 6.7 | 9.8 |
| gate (3) | 2.1 | 6.0 | 6.0 |
| pump (3) | 1.7 | 4.9 | 4.8 |
| supply, drift, bias, logic | 1.9 | 7.1 | 6.2 |
| planted faults (7) | 2.2 | 10.1 | 15.4 |
| illoc_ring's ring deck (3) | 1.2 | 3.6 | not printed |

The benches' wall times add up to 170.9 minutes with the faults and the ring, under the 200 that
the project keeps to, and on two cores the CPU time is about 90 minutes, under the 120-minute limit
there. Run G, before the cuts, took 42.5 minutes and 298 CPU-minutes. The loop bench took 20.8,
18.4 and 23.9 minutes at tt, ss and ff, its transient 16.8, 14.5 and 19.0, over the 20-minute
budget at tt and ff (`budget_loop_time` in `signoff/pending`). `make` (the loop bench at tt) takes
19.1 minutes on an idle machine (transient 16.0), and `make quick` 1.2 minutes of wall and 7.3 of
CPU on commit 6e869c5's benches (the osc bench with six points and the model bench at once).

The corner crossings (`make crossings`, outside CI) are recorded in doc/notes/corner-crossings.md:
osc and div on the cells of commit 519e19b with the extracted ring and the gate, bias on equal
cells, and pump on the cells that fixed its code error and cal settling there. Every row of the
specification that they measure holds at each crossing. The model
bench over five crossings of process, supply and temperature (`make grid`'s run on commit a7ed899,
outside CI) meets the bandwidth, phase margin and lock rows at every crossing and N (1.92 to 2.45
MHz, at least 59.6 deg, at most 21.5 us), and is recorded in doc/notes/model-grid.md.

## Commands

    make              # the closed loop on transistors at typical (the loop bench), its progress shown as it runs
    make quick        # a first result: the osc and model benches at typical at once, with build/quick/tuning.png and lock.png
    make test         # the layout, then `signoff run` whole on every configuration in signoff/ with pytest beside them (the README's test command; CI runs it)
    make cost         # each bench's wall and CPU time at each corner, and the faults' reruns, from the last sign-off runs in build/signoff
    make layout       # the ring core's GDS, build/layout/illoc_ring.gds, and doc/layout.png (layout/illoc_ring.py in KLayout)
    make tuning       # the osc bench on the bare schematic and the extracted ring at each corner: doc/tuning.png and a table
    make lint         # the logic through Verilator's lint and Yosys synthesis, no latches
    make reset-test   # the logic in Icarus from reset: no X or Z on any output
    make flow         # the logic through ORFS on ihp-sg13g2 into build/flow, and doc/flow.png
    make trim         # the trim table rtl/illoc_trim_table.svh, generated by the model
    make bands        # the band search's weights rtl/illoc_band_table.svh, from the committed parameter sets
    make cases        # each corner's parameter set for the logic bench, from the model bench's block fits
    make drift-params # the parameter sets at -40 and 125 C of ss, tt and ff for the drift bench, from block fits
    make crossings    # each block's shortest bench at four corner crossings, outside CI
    make grid         # the model bench at N = 8 to 12 over five crossings of process, supply and temperature, outside CI: build/grid/table.md
    make lock-plot    # doc/lock.png, the logic from reset around the model at tt, N = 12
    make tables       # the sizing tables (build/tables/summary.md, fo4.md) that the cells' comments cite

`.ci/run` installs what the project uses, builds the tables, the logic and the layout from source,
runs `make test` and `make cost`, prints its own wall and CPU time, and prints `signoff/pending`. The logic benches run cocotb 2.1 on Icarus Verilog.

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
model · `benches/` one script a bench of `signoff/illoc.toml` (the model and loop benches share
`loop.py`) · `harness/` the code that the benches share: the ngspice runner, measurements, block fits, the logic's co-simulation and
the noise estimates · `tools/` the sizing-table generator and plots · `tests/` pytest and cocotb cases, `cases/`, `fixtures/`, `faults/`, `rtl/`
testbenches · `signoff/` the configurations, the locked limits copy, `pending` · `sweeps/` the
crossings, the drift bench's temperature ends and the ring bias's operating point · `doc/` the design (`design.md`), the logic (`logic.md`), the model
(`model.md`), the loop figures and the pump bench (`benches.md`), the review table (`design_review.rst`) and notes of design failures (`doc/notes/`).
