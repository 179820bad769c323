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

Every figure in the two tables below comes from run T of doc/design_review.rst, the clean-clone
`.ci/run` of commit 5940cb3 (2026-12-24). Both
configurations end in SIGNOFF PASS: every row of `signoff/illoc.toml`
is met at every corner, and its four planted faults are caught; `signoff/illoc_ring.toml` passes
DRC, LVS, extraction, its row and its fault. The ring core is drawn, and the osc, div, duty, supply,
gate, tempco, loop and jitter benches simulate its extracted netlist (Magic, capacitance only). The
other blocks are schematic: sg13_lv transistors and the kit's rppd, rsil and cap_cmim, with
estimated wire loads between the blocks. The model's rows come from the loop model, fed by block
fits from transistor runs at the same corner. Corners: tt 1.2 V 27 C; ss 1.14 V 125 C, passives
wcs; ff 1.26 V -40 C, passives bcs. `doc/datasheet.md` gives the same figures with the ports,
registers and calibration sequence.

| Row (specification) | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Frequency coverage: lowest band at 0.25 vdd (MHz) | at most 400 | 241.5 | 194.8 | 311.2 | osc, extracted ring |
| Frequency coverage: highest band at 0.75 vdd (MHz) | at least 600 | 930.5 | 697.4 | 1257.0 | osc, extracted ring |
| Adjacent bands' overlap (%) | at least 10 | 30.1 | 33.3 | 25.9 | osc, extracted ring |
| Moduli 8 to 12 that divide wrongly, ring at its top | 0 | 0 | 0 | 0 | div, extracted ring |
| Bias start-up (ns) | at most 2000 | 41.4 | 46.2 | 31.0 | bias, schematic |
| Bandwidth after trim, N = 8 to 12 (MHz) | 1.5 to 2.5 | 1.97-2.15 | 1.90-2.06 | 1.75-2.20 | model |
| Phase margin after trim, N = 8 to 12 (deg) | at least 55 | 61.4-62.1 | 61.5-62.1 | 60.0-62.0 | model |
| Lock from reset, N = 8 to 12 (us) | at most 30 | 17.7-21.7 | 17.6-20.5 | 17.6-20.6 | model, logic in Icarus |
| Lock: spread of the phase error, last 20 cycles (ps) | at most 20 | 1.4 | 0.6 | 5.1 | loop, settling run |
| Count in lock, N = 12 | 11.99 to 12.01 | 12.0003 | 12.0012 | 12.0003 | loop, check runs on transistors, extracted ring |
| Static phase error (ps) | at most 150 | 12.4 | 26.3 | 7.6 | loop, settling run |
| Reference spur at 600 MHz (dBc) | at most -35 | -64.0 | -62.7 | -55.4 | loop, check runs on transistors, extracted ring |
| Power at 600 MHz, output into 200 fF (mW) | at most 14 (tt) | 3.45 | 3.13 | 3.97 | loop, check runs on transistors, extracted ring |
| Model against the loop on a 300 ps step (%) | at most 20 | 6.4 | 10.7 | 10.2 | loop's settling run and model |
| Output duty cycle, 8 mismatch samples (%) | 45 to 55 | 50.0-51.8 | 47.9-50.2 | 51.5-53.5 | duty, extracted ring |
| Supply pushing at 600 MHz, stretch row (%/%) | at most 1.5 | 0.71 | 1.35 | 0.38 | supply, extracted ring |
| Logic bench: cases that fail, cases | 0, at least 8 | 0 of 56 | | | logic, model and Icarus |
| Random jitter, 10 kHz to 25 MHz at 600 MHz (ps rms), row and stretch row | at most 12, stretch 9 (tt) | 8.18 | | | jitter, estimate from ISF and .noise with each bias line one source common to every stage, extracted ring |
| Routed logic: worst setup / hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.375 / 0.106 | | | flow, routed layout with its parasitics |
| Routed logic: routing DRC and antenna violations | 0 | 0 | | | flow, routed layout |

The loop rows come from the specification's two runs, since one transistor run of the whole loop
takes over its 30 minutes a corner on this machine (doc/benches.md, Loop bench): the settling run
has every block on transistors but the ring and the divider, which a behavioural view fitted at
the corner replaces; the check runs are ten reference cycles of the whole loop on transistors,
started in lock 25 ps either side of the settled skew, whose gap closed from 43.7, 46.8 and 37.9 ps
to 14.3, 1.8 and 0.1 ps at tt, ss and ff. The one transistor run is `make loop-full`, outside CI;
at tt it gave a spread of 8.0 ps, a count of 12.0001, a static phase error of 12.9 ps, a spur of
-70.0 dBc, 3.42 mW and agree_pct 13.3% (`signoff sim signoff/illoc.toml loop --corner tt` on
cf6bd9b, extracted ring, 44.4 minutes). `make loop-full` on commit 28d79cd, the cells of run K,
met every loop row at tt, ss and ff in the one run (spread 12.0, 2.7 and 13.7 ps, static phase
error 14.0, 22.8 and 27.7 ps, spur -77.0, -62.8 and -64.9 dBc, agree_pct 12.8, 14.1 and 11.3%),
with transients of 23.6, 21.1 and 29.6 minutes (doc/notes/loop-bench-time.md).

The project's own rows in the same run:

| Row | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Output gate: shortest pulse on out over eight oe, pd and reset phases (% of the period) | at least 45 | 48.4 | 49.7 | 47.2 | gate, extracted ring |
| Output gate: edges on out while the gate is closed or pd is high | 0 | 0 | 0 | 0 | gate, extracted ring |
| Output gate: edges on out after a reset, until oe rises again | 0 | 0 | 0 | 0 | gate, extracted ring |
| Each band's frequency at 0.5 vdd from -40 to 125 C against 27 C, worst (%) | at most 5 | 2.11 | 4.18 | 3.68 | tempco, extracted ring |
| Window monitor: trip error, 8 mismatch samples (mV) | at most 25 | 17.2 | 19.7 | 15.8 | monitor, schematic |
| Window monitor: hysteresis (mV) | 10 to 30 | 18.4-21.1 | 20.8-24.6 | 16.2-19.7 | monitor, schematic |
| Window monitor: power (uW), gate load on vctrl (fF) | at most 20, at most 50 | 8.9, 41.4 | 5.4, 38.2 | 14.7, 43.9 | monitor, schematic |
| Lock level's least distance from the window's edge after drifting between -40 and 125 C, N = 8 to 12 both ways (% of vdd) | at least 0 | 8.74, none unlocked | | | drift, model on parameter sets at -40 and 125 C |
| Bandwidth and phase margin after that drift, codes trimmed at the first end | 1.5 to 2.5 MHz, at least 55 deg | 1.59-2.40, 59.6 | | | drift, model |
| Monitor's trip ahead of the lock loss in a forced excursion (reference cycles), retrack cases that miss | at least 1, 0 | 172, 0 | | | drift, model and Icarus |
| PFD net charge near lock over Icp x skew, 1 to 50 ps, with the top's wire loads | 0.8 to 1.25 | 1.06-1.12 | 1.08-1.15 | 1.04-1.10 | pump, schematic |
| PFD reset pulse (ps) | 150 to 250 | 191 | 238 | 153 | pump, schematic |
| Pump code error (%) | at most 5 | 1.10 | 1.70 | 1.13 | pump, schematic |
| Moduli 7 to 15 that divide wrongly, ring at its top; fb cycles counted wrongly with m switched on fb, of 37 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | div, extracted ring |
| Fractional mode: mean count error over 2^16 cycles at five words (ppm); cycles where the RTL's modulator differs from the model's | at most 1, 0 | 0, 0 | | | frac, rtl/illoc_mash.sv in Icarus |
| Fractional spur, 99th percentile of 400 draws at 0.4% of a period 3 sigma, worst of 64 fractions (dBc) | at most -40 | -42.91 (-34.93 at 1%) | | | frac, model on the tt set |
| Random jitter at 575 MHz with the modulator's quantisation in tenths (ps rms) | at most 12 | 9.97 (41.93 with whole-period steps) | | | jitter, estimate from ISF and .noise with each bias line one source common to every stage, extracted ring, plus a white quantiser through the model's loop |
| Bandwidth and phase margin after trim at N = 8.99, 10.5 and 11.99, tt, ss and ff | 1.5 to 2.5 MHz, at least 55 deg | 1.84-2.20, 60.7 | | | logic, model |

The PFD's dead zone is 1 ps at every corner (at most 1). The four circuit and logic faults (the
divider's swallow gate reading the counter's lowest bit, the pump's code legs swapped, the trim
table read without N, the modulator's second carry dropped) are caught, each by its own row: the two circuit faults by copies of the divide and code error rows at tt
alone (`divide_tt`, `cp_code_error_tt`), since a fault reruns its row at each of the row's corners
and both gave the same miss at every corner in run K.

The ring's bands hold their frequency over temperature: every line current of `illoc_ring_bias`
has an rsil part of the opposite coefficient in series with its rppd, and two sinks on a divider
tap take the difference between ss and ff (doc/notes/ring-bias-tempco.md). Each band's frequency
at vctrl = 0.5 vdd, from the tempco bench of run N (extracted ring, each corner's process and
supply, the bench's own -40, 27 and 125 C; `tools/tempco_table.py`):

| Corner | Band | -40 C (MHz) | 27 C (MHz) | 125 C (MHz) | Change cold (%) | Change hot (%) |
|---|---|---|---|---|---|---|
| tt | 0 | 409.1 | 401.4 | 403.4 | +1.9 | +0.5 |
| tt | 1 | 612.5 | 602.2 | 604.8 | +1.7 | +0.4 |
| tt | 2 | 734.9 | 722.9 | 722.9 | +1.7 | +0.0 |
| tt | 3 | 829.3 | 812.1 | 807.1 | +2.1 | -0.6 |
| ss | 0 | 309.1 | 307.6 | 320.5 | +0.5 | +4.2 |
| ss | 1 | 449.5 | 449.5 | 467.1 | +0.0 | +3.9 |
| ss | 2 | 514.2 | 529.9 | 550.6 | -3.0 | +3.9 |
| ss | 3 | 580.2 | 592.3 | 610.6 | -2.1 | +3.1 |
| ff | 0 | 511.5 | 496.0 | 490.0 | +3.1 | -1.2 |
| ff | 1 | 793.7 | 768.0 | 749.0 | +3.3 | -2.5 |
| ff | 2 | 967.4 | 935.5 | 907.1 | +3.4 | -3.0 |
| ff | 3 | 1096.9 | 1058.0 | 1020.5 | +3.7 | -3.5 |

So the loop that calibration sets up at one temperature end keeps lock at the other: the drift
bench (calibrated at -40 or 125 C around the model, then taken to the other end over 40 us, ss, tt
and ff, N = 8 to 12) keeps every lock level at least 8.74% of vdd inside the window, against -29.0%
and one case of 20 that lost lock with the first bias. The window monitor (`illoc_mon`, on the
bias's taps 2/8 and 6/8 vdd) reports a level that leaves the window to the logic, which sets
`win_lo` or `win_hi` and `warn` after 64 reference cycles outside and, with `retrack` set,
recalibrates before lock is lost: in a forced excursion past the compensated range the monitor
tripped 172 reference cycles before the lock loss and every retrack case relocked (doc/logic.md).

`out` stays low until lock: the logic raises `oe` with `lock`, and the buffer's gate retimes it by
the ring's own clock, so the gate opens and closes only while the ring's output is low. pd clears
both retimer flops while the ring's output is low, so the gate closes in the low phase in which pd
rises and stays closed through pd and the next start until `oe` rises again. A pd within about
2 ps of the last moment that still closes the gate before the next rising edge can cut that pulse
(`obuf_pd_window` in `signoff/pending`, doc/notes/obuf-reset-clear.md).

The drawn ring core signs off on its own (`signoff run signoff/illoc_ring.toml`, same run): DRC
clean in the kit's KLayout deck, LVS matched, 3329 um2 (91.95 x 36.20 um). Its planted layout
fault, one leg's input via left out, is caught by LVS. `doc/layout.png` is a picture of the cell,
written by `make layout` (layout/illoc_ring.py). The ring's pd holders were turned one stage round
for the output gate, so that both taps rest low in pd (doc/notes/obuf-gate-pd-stop.md).

The extracted ring ran at 0.91 to 1.01 of the bare schematic, which has no wiring at all (`make
tuning`, osc bench on the cells of commit a7ed899, before the output gate and the temperature
compensation). `doc/tuning.png` shows both views at each corner from those runs
(tools/plot_tuning.py). With the compensated bias the extracted ring's range is 241.5 to 930.5,
194.8 to 697.4 and 311.2 to 1257.0 MHz at tt, ss and ff (run K). The ring budget's lowest band
bottom at ff holds (311.2 MHz, at most 340); the highest band's top at ss misses 700 MHz by 2.6
(`budget_ring_range` in `signoff/pending`), and the duty at ff, 51.5 to 53.5%, misses the buffer
budget's 47 to 53 by 0.5 points (`budget_duty`).

At N = 12 the logic picks band 1, k = 2, rt = 1 at tt, band 3, k = 3, rt = 1 at ss and band 0,
k = 1, rt = 3 at ff, and the loop bench runs on those codes. The ring's local Kvco at the lock
level there is 532, 409 and 609 MHz/V, and over every corner and N it is 0.955 to 1.123 times the
one the trim table took from the measured gain (model benches, run T).

The random jitter is an estimate from ISF and .noise through the model's loop at tt (ngspice has
no periodic noise analysis): 8.18 ps rms, of which the ring's own devices give 4.00 ps (thermal)
and 2.92 ps (flicker), its three bias lines, each taken as one source common to every stage,
2.44, 4.19 and 3.31 ps, the ring bias's temperature-compensating devices 2.06 ps, the filter
resistor 1.74 ps, the pump 0.81 ps and the PFD, divider and reference together 0.18 ps (jitter
bench, run T; the reference's phase noise is assumed, doc/benches.md). The first cut of the ring
gave 26.4 ps, and the ring was redesigned for it (doc/notes/jitter-bias-lines.md,
doc/notes/ring-noise.md). `doc/phase_noise.png` shows the output phase noise by source, from run
E's jitter folder, before the temperature compensation (tools/plot_phase_noise.py).
`doc/step.png` shows the step response at tt, the one transistor run against the model (run E's
loop bench, plotted by tools/plot_step.py, before the output gate).

The logic routes in ORFS on ihp-sg13g2 with no DRC or antenna violation, and OpenSTA on the routed
layout with its parasitics gives a worst setup slack of 0.375 ns (slow Liberty) and a worst hold
slack of 0.106 ns (fast Liberty) in run T, as in run Q, with the fractional mode's logic (2.215 and 0.100 ns in
run K, before it). The fractional mode doubled the routed logic, and its detailed routing took
19.8 of the flow bench's 33.7 minutes in run Q (doc/notes/flow-route-time.md). Metal2 is derated to 0.6 in global routing, which halved
the detailed routing's time (doc/notes/flow-route-time.md). `doc/flow.png` is its routing picture
(`make flow` on the logic with the band rule and the derated Metal2, before the window monitor's
logic). `doc/lock.png` shows lock from reset at tt, N = 12: the logic in Icarus around the model on
the committed tt parameter set, with the calibration steps marked (`make lock-plot`,
tools/plot_lock.py, before the band rule; at tt the band rule keeps the same band).

Run U, the clean-clone `.ci/run` of commit d820ef7 (run T's benches with the review's mends,
2026-12-24), took 23.1 minutes of wall time and 152.0 CPU-minutes on 8 cores, from the packages'
install to the last line (`make cost` in that run), with nothing else on the machine. That is
within the 30 minutes and 180 CPU-minutes that CI aims at. Both configurations end in SIGNOFF
PASS, with 54 of 54 rows met, 4 of 4 faults caught and every figure of run T. The loop bench took
9.6 minutes at its slowest corner, within its 20-minute budget, and the benches' wall times add
up to 150.0 minutes with the faults and the ring deck, within the 200 that the project keeps to
for a two-core machine. It is the last CI run; the commits after it change documents only.

| Bench (runs) | Longest wall (min) | Wall summed (min) | CPU (min) |
|---|---|---|---|
| loop (3) | 9.6 | 24.8 | 31.1 |
| flow (1) | 13.2 | 13.2 | 19.7 |
| jitter (1) | 5.6 | 5.6 | 15.0 |
| duty (24) | 2.6 | 36.0 | 14.7 |
| osc (3) | 3.2 | 9.3 | 13.6 |
| div (3) | 5.2 | 15.2 | 12.7 |
| gate (3) | 3.5 | 10.0 | 9.7 |
| pump (3) | 3.3 | 9.6 | 5.9 |
| tempco (3) | 0.9 | 2.6 | 5.5 |
| drift, supply, monitor (24), logic, bias, model, frac | 2.7 | 14.7 | 11.5 |
| planted faults (4) | 2.7 | 5.5 | 8.9 |
| illoc_ring's ring deck (3) | 1.2 | 3.4 | not printed |

Run T, the clean-clone `.ci/run` of commit 5940cb3 (the same benches before the review's mends),
also ran alone and took 31.2 minutes and 205.0 CPU-minutes, with the benches' wall times adding
up to 201.8 minutes, so two lone runs of the same work differ by about a third. The 30-minute and
180-CPU-minute aims are met in run U with 23% and 16% to spare, which such a spread can use up.

Run S, the clean-clone `.ci/run` of commit 49864b1, before the pump's local drivers, was green in
53.9 minutes of wall and 363.8 CPU-minutes, and run R (commit b6d19dc, the fractional mode) in
54.0 minutes and 348.9 CPU-minutes, with the benches' wall times adding up to 345.6 minutes; the
flow bench took 31.0 and 34.8 minutes there.

Run O, the clean-clone `.ci/run` of commit 5dd7dff, before the fractional mode, took 33.2 minutes
of wall time and 219.4 CPU-minutes.

Run P, the clean-clone `.ci/run` of commit 0893535 (run O's benches with the review's mends: the
loop's two forms share one start, the ngspice version is read once), gave every figure of run O
again, both configurations in SIGNOFF PASS, in 34.0 minutes of wall and 227.0 CPU-minutes, with the
loop bench at 13.8, 12.5 and 15.0 minutes and the benches' wall times adding up to 226.6 minutes.

The model, loop and jitter benches share the block fits' decks, which run once at each corner and
count in whichever bench reached them first, and every bench but those three and the flow runs at
a lower priority (doc/benches.md, Run times). The loop bench took 13.0, 12.1 and 14.1 minutes at tt, ss and ff, within its
20-minute budget. The benches' wall times add up to 216.3 minutes with the faults and the ring
deck, over the 200 that the project keeps to for a two-core machine. Against run K (49.3 minutes,
327.6 CPU-minutes) the cuts are the shared fits, the duty bench's 20 periods, the div bench's three
counted periods, the faults' rows at tt and the tempco bench's shorter window: run M (the first
three) took 42.3 minutes and 271.2 CPU-minutes, and run N (all five, before the priorities) 36.4
minutes and 248.0 CPU-minutes, with the loop bench at 22.3, 18.4 and 24.9 minutes. Runs K and L,
of the same code, differed by 10% in CPU time.

The corner crossings (`make crossings` on commit 78961c3, outside CI) are recorded in
doc/notes/corner-crossings.md: bias, pump, osc, div and the window monitor at four crossings of
process, supply and temperature, with the extracted ring and the compensated ring bias. Every row
of the specification and of the project's own that they measure holds at each crossing; the
highest band's top at ss and -40 C, 676.9 MHz, is under the ring budget's 700 MHz. The pump bench
at those crossings with the pump's local drivers keeps the PFD's gain within 1.01 to 1.17 and its
reset pulse within 162.6 to 248.6 ps. The model bench over all thirteen crossings of tt, ss and ff
with 1.14 and 1.26 V and -40 and 125 C (`make grid` on commit 0952d65, outside CI) met the
bandwidth, phase margin and lock rows at every crossing and N (1.75 to 2.39 MHz, at least 59.5
deg, at most 21.7 us), and is recorded in doc/notes/model-grid.md.

## Commands

    make              # the loop bench at typical (the settling run and the check runs on transistors), its progress shown as it runs
    make loop-full    # the loop in one transistor run at tt, ss and ff, outside CI (about 45 minutes a corner here)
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
    make grid         # the model bench at N = 8 to 12 over thirteen crossings of process, supply and temperature, outside CI: build/grid/table.md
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
both ended in SIGNOFF PASS. It has not been run on this design. In run K both configurations end
in SIGNOFF PASS; the items in `signoff/pending` (four design budgets, the output gate's pd race
window and the fractional mode's review items) are the project's own keys, which the tool does not
judge.

## Layout of the repository

`spice/` one cell a file, `illoc_vco.sp` that joins the drawn ring to its bias, and `illoc_top.sp` that wires the blocks (`spice/behavioural/` the behavioural
views) · `layout/` the ring core's layout script · `rtl/` the calibration and lock logic, and the generated trim and band tables · `flow/` the logic's ORFS configuration, SDC, run and timing scripts · `model/` the loop
model · `benches/` one script a bench of `signoff/illoc.toml` (the model and loop benches share
`loop.py`, which also runs the one-run transistor loop) · `harness/` the code that the benches share: the ngspice runner, measurements, block fits, the logic's co-simulation and
the noise estimates · `tools/` the sizing-table generator and plots · `tests/` pytest and cocotb cases, `cases/`, `fixtures/`, `faults/`, `rtl/`
testbenches · `signoff/` the configurations, the locked limits copy, `pending` · `sweeps/` the
crossings, the drift bench's temperature ends, the ring bias's operating point and the one-run transistor loop · `doc/` the design (`design.md`), the logic (`logic.md`), the model
(`model.md`), the loop figures and the pump bench (`benches.md`), the review table (`design_review.rst`) and notes of design failures (`doc/notes/`).
