# PFD, third pass: the reset window with 15 ps margin does not fit the corners

**Task.** Replace the PFD with one whose gain ((up width - dn width) / skew) is 1 within 10 % from
5 ps to 1 ns of skew, whose reset pulse is 150-250 ps with at least 15 ps of margin at tt, ss and
ff, with up/upb, dn/dnb and ref/fb skews within 10 ps, rst holding the outputs low, and at most 36
device instances (the cell in `spice/illoc_pfd.sp` has 68 MOS, 1 rppd and 1 cap_cmim).
Nothing was installed: `spice/illoc_pfd.sp` is unchanged.

**Runs.** These runs come from the schematic. The decks are throwaway, under /tmp/pfd3: `n1.sp`
and `n2.sp` are the candidates, `run.py` and `tune.py` the scripts. The PFD alone is fed from PWL
sources with 50 ps edges through two kit inverters. Loads: up has 8 um + 4 um pmos gates, upb
8 um pmos, dn 4 um + 2 um nmos, dnb 4 um nmos, all L = 0.13 um, plus 10 fF on each output.
5 ns cycles, `tran 1p`. The first cycle is a warm-up and is dropped, because its y nodes start
from the operating point.
- `n1.sp` (34 instances): the flip-flops of the second-pass candidate. The reset acts on y
  directly through a PMOS gated by rsb, with a series NMOS cutting y's pull-down. A 4-device NOR
  of the y nodes feeds an rppd. rsb comes from a strong-NMOS / weak-PMOS inverter on the rppd's
  far end, and rst is one NMOS on rsb.
- `n2.sp` (32 instances): the same parts, with the reset through x: an inverter
  rsb -> r drives the x pull-downs.

**What failed: the reset window.** Widths at zero skew (up / dn):

| candidate and sizes, rppd length | tt | ss | ff | ss/ff |
|---|---|---|---|---|
| n1: NOR pmos 1 um, y pull-down 4 um, reset pmos 3 um, detector nmos 2 um, rppd 0.5 x 6 um | 231 / 229 | 314 / 312 | 173 / 173 | 1.81 |
| n1: NOR pmos 2 um, y pull-down 8 um, reset pmos 6 um, detector nmos 6 um, rppd 0.5 x 6 um | 222 / 219 | 294 / 289 | 172 / 170 | 1.70 |
| n1: as the row above, rppd 0.5 x 30 um | - | 495 | 334 | 1.49 |
| n2: NOR pmos 2 um, y pull-down 4 um, detector nmos 2 um, rppd 0.5 x 20 um | - | 356 / 341 | 206 / 199 | 1.72 |
| n2: as the row above, rppd 0.5 x 40 um | - | 448 / 435 | 272 / 266 | 1.64 |

The window 150-250 ps less 15 ps on each side is 165-235 ps, which allows an ss/ff ratio of at
most 1.42. None of the candidates came close.

**Cause.** Three ss/ff ratios set the bound:
- Gates: 1.9. FO4 is 92 / 48 ps at ss / ff (build/tables/fo4.md). In n1 the gate part of the
  loop alone was about 130 ps at ff and 240 ps at ss.
- rppd: 1.26. An rppd of 0.5 x 40 um measures 22.9 / 20.5 / 18.3 kOhm at ss / tt / ff
  (/tmp/pfd3/rc_*.sp, op).
- rppd with cap_cmim: about 1.5 at a fixed fraction of vdd. The 50 % point of that rppd into a
  5 x 5 um cmim came at 759 / 436 ps at ss / ff.

Take a delay element with a ratio of 1.26 (rppd into gate capacitance) and gates in the loop with a
ratio of 1.9. For 165 ps at ff and no more than 235 ps at ss, the gate part of the loop at ff must
be at most (235 - 1.26 x 165) / (1.9 - 1.26), which is 43 ps. That is less than one FO4 at ff. The
smallest loop (AND, threshold detector, reset device) has three stages, plus the difference
between the output chain's rise and fall. A cmim in the delay makes the bound tighter still.

Two ways round this were tried, and neither works:
- Threshold compensation, with a detector tripping below Vtn. Its trip point is 0.25 V at ss and
  0.32 V at ff (8 um nmos against a 0.15 x 2 um pmos, DC sweep in /tmp/pfd3/det_*.sp). Even that
  cuts the RC part's ratio only to about 1.0-1.1. With those sizes the pmos no longer holds rsb
  high against the nmos leakage at ss (125 C): rsb sat at 0.2 V and the PFD stayed reset.
- A slower rising edge than falling edge in the output chain. The width loses a gate term that
  scales with the corner. The arithmetic above needs a net gate term of about -16 ps at ff, so the
  rising edge of up would have to come about 150 ps later at ff. That is not a usable pump drive.

**What failed: gain at 5 ps.** The strict gain (wu - wd) / s needs the widths at zero skew to match
within 0.5 ps at every corner. The up and dn loads differ (12 um pmos against 6 um nmos gates),
so each side's output devices must be sized on its own:
- n1 (first row of the table), with the up side's q inverter, transmission gate and upb inverter
  sized for its load at tt, gave offsets (wu - wd at zero skew) of +1.8 / +2.0 / +0.7 ps at
  tt / ss / ff. That alone puts the strict gain at +-5 ps at 0.73-1.53 (tt 1.47 / 0.76,
  ss 1.53 / 0.73, ff 1.25 / 0.95).
- With the same sizes, n2's offset is +15 ps at ss and +7 ps at ff.

The slope about zero skew, ((wu - wd) at s minus (wu - wd) at 0) / s, comes to 1.08-1.13 in the
same n1 at tt, ss and ff, s = +-5 and +-20 ps. It falls as the y edge gets
sharper and the NOR pmos narrower: 1.20 with 2 um / 2 um, 1.12 with 2 um / 4 um, 1.07-1.10 with
1 um / 4 um at tt. The cause is the one in `pfd-gain-small-skew.md`: the series stack of the
AND is faster from the lagging input when the leading input has settled. n1 kept the skews within
10 ps: up/upb and dn/dnb from -9.5 ps (ss) to +1.4 ps, ref/fb path under 2 ps, at tt, ss and ff.
rst = 1 held up = dn = 0 and upb = dnb = vdd in the one n1 run that tested it (tt, first sizing).

**Fix (open, for the lead).**
- The reset window needs one of two changes. Either a delay that is compensated against the
  corners, for example a starved stage biased from the bias block (a new port), or a wider
  window or margin (a budget change).
- The gain at 5 ps needs one of two things. Either a definition about the lock point (the slope
  of the width difference, or (charge(+s) - charge(-s)) / (2 Icp s)), or pump loads that are the
  same on up and dn, so that the static width offset can be held below 0.5 ps.
