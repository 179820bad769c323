# CP: code switches out of headroom at ss, -40 C

**What failed.** At the ss_cold crossing (ss devices, 1.14 V, -40 C, wcs passives) the pump
current stopped following the code. The pump bench gave 6.82, 12.17, 16.19, 17.77, 22.5, 23.2,
24.4 and 25.0 uA up for k = 0 to 7 at 0.5 vdd, against (k + 1) x 6.94 uA (ib_cp there), with
mismatch_pct 4.1. At tt, ss and ff the currents were linear in k. (Schematic,
`signoff sim sweeps/crossings.toml pump --corner ss_cold` on the cells of e261131.)

**Cause.** DC operating points at ss_cold, up on, vctrl = 0.5 vdd, found it in the code
switches. Their gates sit at vdd and their sources at bank, which is the top of the stacked NMOS
diode and so two NMOS Vgs above vss. Bank climbs from 0.57 V at k = 0 to 0.66 V at k = 7, which
leaves the 2/4/8 um switches (L = 0.26 um) a Vgs of 0.48 V against a threshold of 0.46 V with body
effect. They could not pass their legs' current, and the legs' drains rose to within 40 to 60 mV of
vdd, so the PMOS legs fell into triode. At k = 7 the 4-unit leg carried 12.9 uA instead of
27.6 uA.

With the switches widened, a second and smaller loss showed at the window's low end. At
vctrl = 0.25 vdd the sink's cascode is in triode, and the sink mirror's drain falls to about 0.25 V
while the reference diode holds ngate at 0.34 to 0.36 V (k = 7). With L = 2 um the mirror lost
6% over that step, so dn fell 5.4% short of Icp(0) x 8.

**Fix.** Two changes, no new devices (55 instances as before):

| Device | Before | After | Reason |
|---|---|---|---|
| xcode1, xcode2, xcode4 | 2, 4, 8 um, L = 0.26 um | 16, 32, 64 um, L = 1 um, 8 um fingers | L = 1 um has a threshold 90 mV lower than 0.26 um at ss, -40 C, and 16 um a unit passes the leg with bank at 0.72 V |
| xnref, xsink, xcopy | 64 um, L = 2 um | 96 um, L = 4 um, 8 um fingers | lower output conductance where the sink's drain drops below ngate |

We kept the mirrors' W/L close to the old one on purpose. At ff, 125 C, 1.14 V (ff_hot_low) ngate
is only 0.09 V at k = 0, so the reference diode is not saturated and the copy and sink run 6 to 7%
above ib_cp. A wider mirror (128 um, L = 4 um) cut the cold error by another 0.3% but pushed that
figure to 10%. A self-cascode reference (the mirror and cascode on one gate) was also swept in DC.
It held the mirror's drain low at every corner but spread 2 to 3% across the window at low
currents, and at 125 C and 75 uA it lost 4 to 15% with its drain at 0.25 V.

**Results.** Pump bench, schematic, on the cells of this change. The ratio error is the worst
Icp(k) / ((k + 1) Icp(0)) - 1 over the window 0.25 to 0.75 vdd, up and dn. It is taken from the
bench's DC sweeps (21 points a code).

| Figure | ss_cold before | ss_cold | tt | ss | ff |
|---|---:|---:|---:|---:|---:|
| icp_up_ua_k0 / k7 | 6.82 / 24.98 | 6.83 / 54.38 | 7.93 / 63.56 | 6.77 / 53.73 | 9.37 / 75.26 |
| ratio error, worst (%) | -56.0 | -3.8 | -1.6 | -2.5 | +1.1 |
| mismatch_pct | 4.11 | 3.76 | 2.05 | 2.26 | 1.75 |
| offset_mv | 5.12 | 8.22 | 2.91 | 4.84 | 1.99 |
| cal_settle_ns | 338 | 338 | 186 | 264 | 130 |
| pfd_gain_min / max | 1.05 / 1.17 | 1.05 / 1.13 | 1.06 / 1.13 | 1.09 / 1.14 | 1.04 / 1.12 |
| reset_ps | 249 | 249 | 193 | 241 | 155 |

At ss_cold the worst case is dn at k = 7 and 0.25 vdd. Against (k + 1) x ib_cp the currents lie
1.1 to 5.6% low over every code and the whole window. About 1.5% of that is the always-on unit, which is drawn 2% narrow for the
tt droop. The idle offset rose at ss_cold because the steering currents at k = 7 are now twice as
large, and any up/dn difference flows into the buffer's output.

At tt, ss and ff the mismatch fell from 2.56, 2.77 and 2.12% to the figures above, and offset,
cal settling, the PFD rows and the pump power (0.24 to 0.25 mW) are unchanged.

Run: `signoff sim sweeps/crossings.toml pump --corner ss_cold` and
`signoff sim signoff/illoc.toml pump --corner tt` (and ss, ff). The other crossings were checked in
DC only (own decks with the bias and the pump, every code, five points over the window):
the ratio error stays at 1.2% (ff_wcs) and 3.6% (ss_bcs) as before, with mismatch 1.50% and
3.55% (1.83% and 3.41% before). ff_hot_low keeps its k = 0 excess of 6.8 to 7.2% over ib_cp
(6.2 to 6.7% before). Not run: the loop bench, Monte Carlo, any extracted view.

**Status.** The code switches are now 32, 64 and 128 um at L = 2 um and the NMOS mirrors 64 um,
with a cascode diode twice the cascodes' width, to fix the code error at ff, 1.14 V, 125 C
(CP: code error and cal settling at the corner crossings).
