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
       |   (held reset           ^ cal, vcal  LF: R (rt[1:0], shorted by cal) + C1, C2
       |    by cal)              |
       +------------------------ | ------------------------------- fb --------------------------+
  BIAS: beta multiplier; pump reference (vdd/8)/Rb, Rb of the filter's rppd unit; vcal ladder j/8 vdd.
```

## Results

Figures of the sign-off runs in `.ci/run` on a clean clone of commit b39b0ee (2026-12-21), run C
of doc/design_review.rst. The ring core is drawn, and every bench simulates its extracted netlist
(Magic, capacitance only). The other blocks are schematic: sg13_lv transistors and the kit's rppd
and cap_cmim, with estimated wire loads between the blocks. The model's rows come from the loop
model, fed by block fits from transistor runs at the same corner. Corners: tt 1.2 V 27 C; ss
1.14 V 125 C, passives wcs; ff 1.26 V -40 C, passives bcs.

| Row (specification) | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Frequency coverage: lowest band at 0.25 vdd (MHz) | at most 400 | 269.8 | 221.1 | 349.3 | osc, extracted ring |
| Frequency coverage: highest band at 0.75 vdd (MHz) | at least 600 | 954.1 | 731.0 | 1256.7 | osc, extracted ring |
| Adjacent bands' overlap (%) | at least 10 | 30.0 | 32.8 | 27.9 | osc, extracted ring |
| Moduli 8 to 12 that divide wrongly, ring at its top | 0 | 0 | 0 | 0 | div, extracted ring |
| Bias start-up (ns) | at most 2000 | 41.4 | 46.2 | 31.0 | bias, schematic |
| Bandwidth after trim, N = 8 to 12 (MHz) | 1.5 to 2.5 | 2.07-2.29 | 2.18-2.36 | 1.94-2.43 | model |
| Phase margin after trim, N = 8 to 12 (deg) | at least 55 | 61.6-61.9 | 59.4-61.9 | 60.7-62.1 | model |
| Lock from reset, N = 8 to 12 (us) | at most 30 | 19.6-20.7 | 19.6-20.6 | 19.6-20.6 | model, logic in Icarus |
| Lock on transistors: spread of the phase error, last 20 cycles (ps) | at most 20 | 10.9 | 6.8 | 10.7 | loop, extracted ring |
| Count in lock, N = 12 | 11.99 to 12.01 | 12.0002 | 12.0002 | 12.0004 | loop, extracted ring |
| Static phase error (ps) | at most 150 | 17.0 | 50.1 | 30.0 | loop, extracted ring |
| Reference spur at 600 MHz (dBc) | at most -35 | -70.7 | -65.8 | -69.7 | loop, extracted ring |
| Power at 600 MHz, output into 200 fF (mW) | at most 14 (tt) | 1.08 | 1.03 | 1.14 | loop, extracted ring |
| Model against the transistor loop on a 300 ps step (%) | at most 20 | 13.3 | 8.9 | 6.1 | loop and model |
| Output duty cycle, 8 mismatch samples (%) | 45 to 55 | 48.6-51.6 | 48.6-52.2 | 49.2-51.8 | duty, extracted ring |
| Supply pushing at 600 MHz, stretch row (%/%) | at most 1.5 | 1.12 | 1.37 | 0.60 | supply, extracted ring |
| Logic bench: cases that fail, cases | 0, at least 8 | 0 of 28 | | | logic, model and Icarus (run of f3334e6 below) |
| Random jitter, 10 kHz to 25 MHz at 600 MHz (ps rms) | at most 12 (tt) | 26.4 (unmet) | | | jitter, model estimate from ISF and .noise, extracted ring |
| Routed logic: worst setup / hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 2.164 / 0.103 | | | flow, routed layout (run of 1cc99cd below) |
| Routed logic: routing DRC and antenna violations | 0 | 0 | | | flow, routed layout (run of 1cc99cd below) |

The drawn ring core signs off on its own (`signoff run signoff/illoc_ring.toml`, same run): DRC
clean in the kit's KLayout deck, LVS matched (105 devices, 12 ports), 1584 um2, and the ring at
band 1 and vctrl = 0.5 vdd on mirrors of the tt bias currents runs at 595.8, 556.8 and 629.2 MHz at
tt, ss and ff (row 400 to 800 MHz). Its planted layout fault, one leg's input via left out, is
caught by LVS. `doc/layout.png` is a picture of the cell, written by `make layout`
(layout/illoc_ring.py).

The extracted ring runs at 0.56 to 0.59 of the bare schematic, which has no wiring at all
(`make tuning`, osc bench on the cells of commit b39b0ee; fmin, fmax and overlap are bare
schematic / extracted):

| Corner | fmin (MHz) | fmax (MHz) | Least overlap (%) | Extracted / schematic |
|---|---|---|---|---|
| tt | 471.6 / 269.8 | 1665.4 / 954.1 | 33.3 / 30.0 | 0.563 to 0.578 |
| ss | 388.4 / 221.1 | 1301.8 / 731.0 | 34.0 / 32.8 | 0.555 to 0.569 |
| ff | 601.1 / 349.3 | 2143.1 / 1256.7 | 30.8 / 27.9 | 0.572 to 0.586 |

Against the schematic with its old wire estimates (20 fF a stage node, 30 fF a tap) the extracted
ring ran 12 to 17% faster (osc bench before the bias change, doc/notes/ring-extracted-fast.md), so the
ring bias's resistors were raised 1.3 times. The design budget for the extracted ring holds: the highest
band's top at ss is 731.0 MHz (at least 660) and the lowest band's bottom at ff 349.3 MHz (at most
360). `doc/tuning.png` shows both views at each corner (tools/plot_tuning.py, same runs).

At N = 12 the logic picks band 1, k = 2, rt = 2 at tt, band 2, k = 4, rt = 1 at ss and band 0,
k = 1, rt = 3 at ff, and the loop bench runs the transistor loop on those codes. The ring's local
Kvco at the lock level there is 466, 351 and 541 MHz/V at tt, ss and ff on the extracted ring,
against 462, 333 and 532 MHz/V on the wire-loaded schematic with the first bias (model parameter
sets of runs C and A), a ratio of 1.01, 1.05 and 1.02. The local Kvco is 0.97 to 1.12 times the
one the trim table assumed, over every corner and N. The untrimmed loop (k = 2, rt = 1) misses the
bandwidth row at each corner (2.76 MHz at tt, N = 8; 1.36 MHz at ss, N = 12; 3.22 MHz at ff, N = 8)
but keeps its phase margin. At 2.5 times the ring's gain, outside every corner, the untrimmed loop
falls to 49.3 to 51.1 deg, and the trimmed one holds 59.6 to 61.9 deg (model bench).

The project's own rows on the pump bench, same run: the PFD's net charge near lock is 1.06 to
1.13, 1.09 to 1.14 and 1.04 to 1.12 times Icp x skew from 1 to 50 ps at tt, ss and ff (rows 0.8
to 1.25), its reset pulse 193, 241 and 155 ps (150 to 250), its dead zone 1 ps, and the pump's code
error 0.9, 2.5 and 1.0% (at most 5%). The three circuit and logic faults (the divider's swallow
decode, the pump's code legs swapped, the trim table read without N) are caught, each by its own
row.

The output buffer corrects the extracted ring's systematic low duty by sizing (doc/notes/vco-duty.md).
Supply pushing meets its stretch row at every corner.

The random jitter misses its row. The jitter bench estimates 26.4 ps rms at tt from ISF and .noise
through the model's loop, of which the ring's three bias lines give 24.3 ps, the ring's own devices
10.1 ps and the loop's own sources 1.8 ps (commit e234b41, extracted ring; doc/notes/jitter-bias-lines.md).
`doc/phase_noise.png` shows the output phase noise by source, from the same run
(tools/plot_phase_noise.py).

The transistor loop starts settled: bias, pump and ring running, vctrl at its lock level within
30 ppm, the reference 35 ps behind fb. After 26 reference cycles the reference steps by 300 ps,
and the loop runs 1.5 us more. The spread of the skew over the 20 cycles before the step is 14.8,
4.9 and 6.9 ps at tt, ss and ff. `doc/step.png` shows the step response at tt, transistors against
the model (run C's loop bench on the extracted ring, plotted by tools/plot_step.py).

Run C took 48.4 minutes in all: the benches 39.3 and the planted faults 7.1, with the ring's own
configuration beside them. The loop bench took 29, 24 and 33 minutes at tt, ss and ff, over its
20-minute budget, and its transient 24, 20 and 29 minutes, under the specification's 30 minutes a
corner, so the two-run fallback is not used (doc/notes/loop-bench-time.md). In run C the rows
that need the jitter bench or the flow were not built yet and stood in `signoff/pending`, with the
design budgets not yet met, so the main run's last line was SIGNOFF OPEN; the ring's was SIGNOFF
PASS. The corner
crossings (`make crossings`, outside CI) are recorded in doc/notes/corner-crossings.md, from runs
made before the ring was drawn. The model bench over five crossings of process, supply and temperature
(`make grid`, outside CI, on commit b10f0c6) meets the bandwidth, phase margin and lock rows at
every crossing and N, and is recorded in doc/notes/model-grid.md. `doc/lock.png` shows lock from
reset at tt, N = 12: the logic in Icarus around the model on the committed tt parameter set, with
the calibration steps marked (`make lock-plot`, tools/plot_lock.py).

The logic's flow rows come from a later run of the flow bench alone (`signoff sim
signoff/illoc.toml flow` at commit 1cc99cd), after the fb count and the slip were registered. The
logic routes in ORFS on ihp-sg13g2 with no DRC or antenna violation, and OpenSTA on the routed
layout with its parasitics gives a worst setup slack of 2.164 ns (slow Liberty, the fb counter at
200 MHz) and a worst hold slack of 0.103 ns (fast Liberty, an output port). The flow took 492 s of
wall time and 762 s of CPU time with two cores. `doc/flow.png` is its routing picture. With the
registered count, the model bench at tt locks 0.14 to 0.16 us later at each N (19.70 to 20.82 us)
and its other figures are unchanged.

The logic bench's row comes from a later run of that bench alone (`signoff sim signoff/illoc.toml
logic` at commit f3334e6), after the locate step was given a margin of one count. Its new case,
a band that tops out within one count under the target, locks in the next band, and the other
cases give the same codes and lock times as before.

## Commands

    make              # the closed loop on transistors at typical (the loop bench)
    make test         # the layout, pytest, then `signoff run` whole on every configuration in signoff/ (the README's test command; CI runs it)
    make layout       # the ring core's GDS, build/layout/illoc_ring.gds, and doc/layout.png (layout/illoc_ring.py in KLayout)
    make tuning       # the osc bench on the bare schematic and the extracted ring at each corner: doc/tuning.png and a table
    make lint         # the logic through Verilator's lint and Yosys synthesis, no latches
    make reset-test   # the logic in Icarus from reset: no X or Z on any output
    make flow         # the logic through ORFS on ihp-sg13g2 into build/flow, and doc/flow.png
    make trim         # the trim table rtl/illoc_trim_table.svh, generated by the model
    make cases        # each corner's parameter set for the logic bench, from the model bench's block fits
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

## Layout of the repository

`spice/` one cell a file, `illoc_vco.sp` that joins the drawn ring to its bias, and `illoc_top.sp` that wires the blocks (`spice/behavioural/` the behavioural
views) · `layout/` the ring core's layout script · `rtl/` the calibration and lock logic, and the generated trim table · `flow/` the logic's ORFS configuration, SDC, run and timing scripts · `model/` the loop
model · `benches/` the bench scripts, block fits and measurement code · `tools/` the sizing-table
generator and plots · `tests/` pytest and cocotb cases, `cases/`, `fixtures/`, `faults/`, `rtl/`
testbenches · `signoff/` the configurations, the locked limits copy, `pending` · `sweeps/` the
crossings and the ring bias's operating point · `doc/` the design (`design.md`), the logic (`logic.md`), the model
(`model.md`), the loop figures and the pump bench (`benches.md`), the review table (`design_review.rst`) and notes of design failures (`doc/notes/`).
