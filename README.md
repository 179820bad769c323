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

RESULTS_TABLE

## Commands

    make          # the closed loop on transistors at typical: prints hold_ps, ratio, spe_ps, spur_dbc, power_mw
    make test     # pytest, then `signoff run signoff/illoc.toml` whole (the README's test command; CI runs it)

`make tables` writes the sizing tables (build/tables/summary.md, fo4.md) that the cells' comments
cite. `.ci/run` installs what the project uses, builds the tables, runs `make test` and prints
`signoff/pending`.

## Sign-off

The project needs the `signoff` command, the machine's tested sign-off tool (`signoff help`). It
runs the project's benches at the typical, slow and fast corners and holds each figure to the
specification's locked limits (`signoff/illoc.limits.toml`, an equal copy of the locked file).
Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items, `signoff/pending`, which CI prints.

## Layout of the repository

`spice/` one cell a file, and `illoc_top.sp` that wires them (`spice/behavioural/` the behavioural
views) · `benches/` the bench scripts and measurement code · `tools/` the sizing-table
generator · `tests/` pytest cases, `cases/`, `fixtures/`, `faults/` · `signoff/` the
configuration, the locked limits copy, `pending` · `doc/` notes of design failures
(`doc/notes/`), the review table (`doc/review.md`), calibration's description.
