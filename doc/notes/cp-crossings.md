# CP: code error and cal settling at the corner crossings

**What failed.** Two pump figures missed at the corner crossings (pump bench, schematic,
`signoff sim sweeps/crossings.toml pump --corner ss_cold,ff_hot_low -j 2` rerun on the cells of
10e5d3b, which gave the figures of the last recorded run to the last digit):
- At ff_hot_low (ff, 1.14 V, 125 C, bcs passives) code_error_pct was 8.06 against the 5% row. The
  worst point is up at k = 7 and 0.75 vdd, but at mid-window every code read 4 to 6% low against
  (k + 1) Icp(0), so the fault lay in Icp(0).
- At ss_cold (ss, 1.14 V, -40 C, wcs passives) cal_settle_ns was 338 against the 320 ns budget
  (16 reference cycles).

**Cause of the code error.** We took operating points at ff_hot_low with up on and vctrl at 0.5
vdd, with zero-volt sources in the reference path (own deck with the bias and the pump). At k = 0
the cascode diode carried 8.24 uA and the copy 8.79 uA, 6.6% more. At k = 7 they carried 66.08 and
66.27 uA, 0.3% apart. The NMOS threshold is lowest at ff and 125 C, so ngate was only 0.091 V at
k = 0, about 2.6 kT/q, and the mirror devices' current still depended on their drain voltage. The
cascode diode's Vds is its own Vgs, 70 mV there, so it was not saturated either. It needed more Vgs
than the sink's and copy's cascodes, whose drains sit at 0.4 to 0.8 V, where DIBL lowers their
threshold. copym sat 22 mV and sinkm 16 mV above ngate, and the copy ran 6.6% and the sink 5.2%
above the reference at k = 0. At k = 7 ngate is 0.23 V and the mirrors are saturated. A further 1%
at k = 0 came from leakage of the three off code switches into bank (8.16 uA from the unit, 8.24 uA
through the diode).

A second and smaller part does not come from the reference. At 0.75 vdd and k = 7 the source loses
2 to 3% for want of room at 1.14 V and 125 C, at ss_bcs as well as at ff_hot_low. It remains after
the fix.

**Cause of the slow settling.** With cal = 1 the buffer takes its feedback from vbuf, and vctrl
follows through the output transmission gate. C1 + C2 therefore settle through the buffer's 1/gm in
series with the gate's Ron. Near the tap (0.71 V) at ss, 1.14 V and -40 C the gate's NMOS half has
0.43 V of gate drive and is nearly off. We drew 5 uA from vctrl in DC with cal = 1 at tap 5 (own
deck). The gate's Ron was 422 Ohm at ss_cold, against 185 Ohm at tt and 272 Ohm at ss, and the
buffer's 1/gm was 407, 370 and 438 Ohm. The tail of the step had a time constant of about 58 ns at
ss_cold, half of it from the gate.

**Swept in DC and not kept.** Before the bench runs we swept every code over the window with the
pump bench's own DC deck (its run_dc, in own folders). The worst code error at three crossings:

| Change from the cells of 10e5d3b | ff_hot_low (%) | ss_cold (%) | ss_bcs (%) | Why it was not kept |
|---|---:|---:|---:|---|
| None | 8.06 | 2.67 | 3.56 | |
| NMOS mirrors 48 um | 4.55 | 19.6 | 3.52 | ngate and bank rose at ss_cold, and the code switches starved the legs |
| Three cascodes 64 um | 6.92 | 11.2 | 3.63 | the same |
| Three cascodes L = 4 um | 6.75 | 3.51 | 3.45 | too little alone |
| Cascode diode 256 um (L = 2 um) | 5.58 | 1.76 | 2.48 | mismatch 5.43% at ff_hot_low |
| Cascode diode 256 um and all three cascodes L = 4 um | 2.91 | 2.07 | 2.24 | mismatch 5.24% at ff_hot_low (dn low at k = 0, 0.25 vdd) |
| Legs into ngate past the cascode diode, mirrors 48 um and L = 8 um | 8.81 | 0.91 | 7.92 | the cascodes carry k + 1 units and the diode one, so copym fell 94 mV below ngate at k = 7 |
| Mirrors 64 um, diode 192 um, cascodes L = 4 um | 3.27 | 5.15 | 2.62 | the diode's higher Vgs raised bank at ss_cold, and the code switches starved |
| The fix below with the code switches as before | 2.32 | 2.45 | 2.22 | the switches dropped 70 mV at ss_cold and k = 7, near the edge of the row above |

The mismatch budget is 5%. In the sixth row, ngate was 91 mV at ff_hot_low. At k = 0 the
sink's drain moved from 77 to 85 mV over the window and its current by 4%, so dn fell short at the
window's low end. With 64 um mirrors ngate is 111 mV there, and the sink's current moves by 3%.

**Fix.** Six changes of size, no new devices (55 instances as before):

| Device | Before | After | Reason |
|---|---|---|---|
| xnstack | 128 um, L = 2 um | 256 um, L = 4 um | twice the cascodes' width, so its lower Vgs holds sinkm and copym 5 to 18 mV below ngate at k = 0 at every corner and crossing |
| xsinkc, xcopyc | 128 um, L = 2 um | 128 um, L = 4 um | less DIBL at their high drains, so their Vgs follows the diode's |
| xnref, xsink, xcopy | 96 um, L = 4 um | 64 um, L = 4 um | ngate 20 mV higher at ff_hot_low (0.111 V), nearer saturation, while the wider diode keeps bank at ss_cold where it was |
| xpcasn | 16 um, L = 2 um | 12 um, L = 2 um | keeps the PMOS cascode bias's share of the code current with the narrower mirror, so pcas stays within 3 mV of its former level (tt, ss_cold and ff_hot_low) |
| xcode1, xcode2, xcode4 | 16, 32, 64 um, L = 1 um | 32, 64, 128 um, L = 2 um | bank at ss_cold and k = 7 is 0.727 V (0.719 V before). At the same W/L, L = 2 um has the lower threshold: the switch drops 22 mV there, against 70 mV for 16 um a unit at L = 1 um |
| xoutn, xoutp | 32 um each | 64 um each | the gate's Ron at ss_cold falls from 422 to 210 Ohm; equal widths still cancel their channel charge |

**Results.** Pump bench, schematic. Before: the cells of 10e5d3b (`signoff sim signoff/illoc.toml
pump --corner tt,ss,ff -j 2` and `signoff sim sweeps/crossings.toml pump` at the four crossings).
After: the same runs on the cells of the commit that adds this note.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---:|---:|---:|---:|---:|---:|---:|
| code_error_pct, before | 0.88 | 2.46 | 1.01 | 2.67 | 8.06 | 3.56 | 1.02 |
| code_error_pct, after | 1.10 | 1.70 | 1.13 | 2.20 | 2.37 | 2.61 | 1.16 |
| cal_settle_ns, before | 186 | 264 | 130 | 338 | 142 | 204 | 180 |
| cal_settle_ns, after | 154 | 213 | 112 | 248 | 124 | 162 | 159 |
| mismatch_pct, before | 2.05 | 2.26 | 1.75 | 3.76 | 3.94 | 3.55 | 1.50 |
| mismatch_pct, after | 2.04 | 2.89 | 1.73 | 3.46 | 4.05 | 3.80 | 1.48 |
| offset_mv, before | 2.91 | 4.84 | 1.99 | 8.22 | 6.25 | 6.08 | 1.71 |
| offset_mv, after | 2.91 | 4.85 | 1.99 | 7.75 | 6.24 | 6.03 | 1.72 |
| updn_skew_ps, before | 2.01 | 2.93 | 3.03 | 5.67 | 6.76 | 2.94 | 2.99 |
| updn_skew_ps, after | 2.03 | 2.94 | 3.04 | 5.66 | 6.76 | 2.95 | 2.99 |
| pfd_gain_min / max, before | 1.058 / 1.127 | 1.090 / 1.140 | 1.041 / 1.118 | 1.048 / 1.169 | 1.066 / 1.154 | 1.096 / 1.165 | 1.040 / 1.144 |
| pfd_gain_min / max, after | 1.054 / 1.121 | 1.086 / 1.143 | 1.037 / 1.113 | 1.042 / 1.161 | 1.063 / 1.143 | 1.092 / 1.158 | 1.036 / 1.118 |
| reset_ps, before and after | 193.1 | 241.1 | 155.05 | 249.2 | 170.6 | 225.8 | 170.3 |
| icp_up_ua_k0 / k7, after | 7.81 / 62.79 | 6.59 / 52.97 | 9.25 / 74.39 | 6.75 / 53.91 | 8.15 / 65.03 | 8.04 / 64.53 | 7.58 / 61.05 |
| icpr_over_vdd, before | 0.1603 | 0.1602 | 0.1611 | 0.1580 | 0.1612 | 0.1603 | 0.1610 |
| icpr_over_vdd, after | 0.1581 | 0.1575 | 0.1591 | 0.1564 | 0.1561 | 0.1577 | 0.1590 |
| cp_power_mw, after | 0.235 | 0.238 | 0.246 | 0.177 | 0.284 | 0.301 | 0.197 |

The dead zone is 1 ps everywhere, before and after. The worst code error is now dn at k = 3 to 5
and 0.32 to 0.35 vdd at tt, ss, ff and ff_wcs, dn at k = 7 and 0.25 vdd at ss_cold, and up at k = 7
and 0.75 vdd at ff_hot_low and ss_bcs, the source's loss at the top of the window. Icp at k = 2
(icpr_over_vdd) is 1.0 to 1.7% lower than before, because the copy and the sink now run a little
below the reference, and 3.2% lower at ff_hot_low, where it ran high. The pump power at ss_bcs was
0.302 mW before and is 0.301 mW, just over the 0.3 mW budget at that crossing, which is not a
sign-off corner.

Model bench, `signoff sim signoff/illoc.toml model --corner tt,ss,ff`, one corner after another,
before (the cells of 10e5d3b) and after, N = 8 to 12:

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bandwidth, before (MHz) | 2.04 to 2.47 | 2.10 to 2.33 | 2.19 to 2.37 | 1.5 to 2.5 |
| Bandwidth, after (MHz) | 2.02 to 2.45 | 1.91 to 2.31 | 1.93 to 2.36 | 1.5 to 2.5 |
| Phase margin, before (deg) | 61.7 to 62.0 | 61.0 to 61.8 | 60.7 to 62.0 | at least 55 |
| Phase margin, after (deg) | 61.7 to 62.0 | 59.2 to 61.8 | 60.6 to 62.0 | at least 55 |
| Lock, before (us) | 17.6 to 21.7 | 17.8 to 20.6 | 17.7 to 20.6 | at most 30 |
| Lock, after (us) | 17.7 to 21.7 | 17.8 to 20.5 | 17.7 to 20.6 | at most 30 |

The block fits differ from before only in the pump's currents (1.4 to 2.7% lower at ss), the PFD's
gain and the cal settling. With them calibration's counts moved, and it chose other codes at ss for
N = 8 to 11 (band, k and rt of 1 1 3, 1 1 3, 1 2 3 and 2 2 3, against 1 2 0, 1 2 1, 1 2 2 and 2 3
1) and at ff for N = 12 (0 1 2 against 0 2 0). The least bandwidths, 1.91 MHz at ss, N = 9 and 1.93
MHz at ff, N = 12, are two of those cases. At ff, N = 12 the count lay on a step of the trim table
before this change too (the datasheet's calibration figures).

Not run: the loop and jitter benches, Monte Carlo mismatch, an extracted view, and the start from
pd (the reference's topology is unchanged). The NMOS mirrors have two thirds of their former area,
so their random mismatch rises by about a fifth and their flicker noise power by half. If all of
the pump's 0.64 ps of jitter (run I) came from their flicker, it would rise to 0.78 ps, inside its
1 ps budget.
