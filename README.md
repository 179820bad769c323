# Illoc

Illoc is a 400 to 600 MHz clock generator IP for SoCs in IHP SG13G2 1.2 V CMOS: an integer-N
charge-pump PLL from a 50 MHz reference (N = 8 to 12), built around a current-steering
interpolating ring oscillator. The whole loop is hand-written SPICE on sg13_lv devices, sized
from gm/ID and delay tables that `tools/gmid.py` extracts from ngspice sweeps of the kit.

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

Figures of the sign-off run `signoff run signoff/illoc.toml` in a clean clone of commit
cec74e8 (`.ci/run`, 2026-12-20), all on the schematic: every block as sg13_lv transistors and the
kit's rppd and cap_cmim, with estimated wire loads, no layout yet. Corners: tt 1.2 V 27 C; ss
1.14 V 125 C, passives wcs; ff 1.26 V -40 C, passives bcs.

| Row (specification) | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| Frequency coverage: lowest band at 0.25 vdd | at most 400 MHz | 279.3 | 223.3 | 360.7 | osc, schematic |
| Frequency coverage: highest band at 0.75 vdd | at least 600 MHz | 923.7 | 704.5 | 1215.9 | osc, schematic |
| Adjacent bands' overlap | at least 10% | 34.4 | 36.0 | 31.3 | osc, schematic |
| Moduli 8 to 12 that divide wrongly, ring at its top | 0 | 0 | 0 | 0 | div, schematic |
| Bias start-up (later of pd falling and a supply ramp) | at most 2000 ns | 41.4 | 46.2 | 31.0 | bias, schematic |
| Lock on transistors: spread of the phase error, last 20 cycles | at most 20 ps | 0.64 | 1.52 | 2.87 | loop, schematic |
| Count in lock, N = 12 | 11.99 to 12.01 | 12.0000 | 12.0000 | 12.0000 | loop, schematic |
| Static phase error | at most 150 ps | 10.2 | 13.5 | 11.3 | loop, schematic |
| Reference spur at 600 MHz | at most -35 dBc | -58.9 | -78.1 | -71.6 | loop, schematic |
| Power at 600 MHz, output into 200 fF | at most 14 mW (tt) | 1.08 | 0.96 | 1.21 | loop, schematic |
| Bandwidth, phase margin, lock time | 2 MHz +-25%, 55 deg, 30 us | - | - | - | model: not built yet |
| Model against transistor loop | at most 20% | - | - | - | loop and model: not built yet |
| Random jitter | at most 12 ps rms | - | - | - | jitter (an estimate from ISF and .noise): not built yet |
| Output duty cycle with mismatch | 45 to 55% | - | - | - | duty: not built yet |
| Logic bench, cases, slack, routing | - | - | - | - | logic and flow: not built yet |

The loop presets band 1 at tt, band 3 at ss and band 0 at ff (the band calibration's search
takes), k = 2 and rt = 1 at every corner; the local Kvco there is 446, 317 and 529 MHz/V
(loop bench). Other figures of the same run, schematic: ring power 0.56 mW at 600 MHz tt (osc
bench, band 1 at mid-window); bias 47 uW and ib_cp Rb / vdd within 0.22% of 1/8 at every corner
(bias bench). The pump bench (`signoff sim signoff/illoc.toml pump` at each corner on the
cells of cec74e8; no row uses it yet) gives Icp = 23.9 / 24.1 uA up / down at k = 2,
tt, mismatch 2.1 / 3.5 / 1.9% and Icp R / vdd = 0.1608 / 0.1605 / 0.1613 at tt / ss / ff.

The closed loop runs from preset codes and vctrl near lock, with a 100 ps initial phase error; a 300 ps
reference phase step at 0.8 us; the held figures come from the last 20 reference cycles, 1.1 to
1.5 us after the step (benches/loop.py). The loop's transient took 30 to 40 minutes a corner on this
machine (the whole table above, 45 minutes in the clean-clone run), past the 20-minute budget;
the specification's two-run fallback has not been used.
Rows that need the logic, the model, the jitter bench or the duty bench are not built yet and
stand in `signoff/pending`, with the design budgets not yet met; the run's last line is SIGNOFF
OPEN. `doc/tuning.png` holds the tuning curves (the osc bench's runs while the ring was designed, the
ff curves from an earlier 14 ns measuring window of the bench) and `doc/lock.png` the lock transient
at tt (the loop bench's run above, plotted by tools/plot_lock.py).

## Commands

    make              # the closed loop on transistors at typical (the loop bench)
    make test         # pytest, then `signoff run signoff/illoc.toml` whole (the README's test command; CI runs it)
    make lint         # the logic through Verilator's lint and Yosys synthesis, no latches
    make reset-test   # the logic in Icarus from reset: no X or Z on any output
    make trim         # the trim table rtl/illoc_trim_table.svh, generated by the model
    make cases        # each corner's parameter set for the logic bench, from the model bench's block fits
    make crossings    # each block's shortest bench at four corner crossings, outside CI
    make tables       # the sizing tables (build/tables/summary.md, fo4.md) that the cells' comments cite

`.ci/run` installs what the project uses, builds the tables, runs `make lint` and `make test`, and
prints `signoff/pending`. The logic benches run cocotb 2.1 on Icarus Verilog.

## Sign-off

The project needs the `signoff` command, the machine's tested sign-off tool (`signoff help`). It
runs the project's benches at the typical, slow and fast corners and holds each figure to the
specification's locked limits (`signoff/illoc.limits.toml`, an equal copy of the locked file).
Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items, `signoff/pending`, which CI prints.

## Layout of the repository

`spice/` one cell a file, and `illoc_top.sp` that wires them (`spice/behavioural/` the behavioural
views) · `rtl/` the calibration and lock logic, and the generated trim table · `model/` the loop
model · `benches/` the bench scripts, block fits and measurement code · `tools/` the sizing-table
generator and plots · `tests/` pytest and cocotb cases, `cases/`, `fixtures/`, `faults/`, `rtl/`
testbenches · `signoff/` the configuration, the locked limits copy, `pending` · `sweeps/` the
crossings configuration · `doc/` the design (`design.md`), the logic (`logic.md`), the model
(`model.md`), the review table (`design_review.rst`) and notes of design failures (`doc/notes/`).
