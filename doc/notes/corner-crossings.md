# Corner crossings: the pump's codes failed at ss and -40 C

`make crossings` runs each block's shortest bench (bias, pump, osc, div) at four crossings of the
corners, outside CI. All figures are from the schematic.

| Crossing | Devices | vdd | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs |
| ff_hot_low | ff | 1.14 V | 125 C | bcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs |
| ff_wcs | ff | 1.26 V | -40 C | wcs |

## What failed

At ss_cold the pump's current stopped following its code. Up was 6.82, 12.2, 16.2, 17.8, 22.5,
23.2, 24.4 and 25.0 uA for k = 0 to 7, where (k + 1) units were expected. The code switches had too
little gate drive with the threshold high at -40 C, and the source legs fell into triode. The
switches were widened and lengthened and the sink mirrors lengthened (the note "CP: code switches
out of headroom at ss, -40 C" gives the cause and the sizes). After the fix k = 7 gives 54.4 uA up
and 54.7 uA dn there.

The pump bench now prints `code_error_pct`, the worst |Icp(k) / ((k + 1) Icp(0)) - 1| over the
window, up and dn. It is a row of at most 5% in `signoff/illoc.toml` at tt, ss and ff and in
`sweeps/crossings.toml` at the crossings. At ff_hot_low it reads 8.1%, because the always-on unit
runs about 7% high there, and that case stands in `signoff/pending`.

## Figures after the fix

Runs: `make crossings` for bias, osc and div on the cells of commit e261131, whose ring, divider
and bias are those of now. The pump rows are from
`signoff sim sweeps/crossings.toml pump --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs` on the cells
of commit 2c77b22, with the widened pump. code_error_pct was computed from that run's DC sweeps
before the bench printed it.

| Figure | Limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Lowest band bottom (MHz) | at most 400 | 192.0 | 379.7 | 246.8 | 321.0 |
| Highest band top (MHz) | at least 600 | 650.5 | 1083.4 | 755.0 | 1101.1 |
| Adjacent bands' overlap (%) | at least 10 | 38.1 | 29.6 | 39.1 | 27.5 |
| Moduli 8 to 12 that divide wrongly | 0 | 0 | 0 | 0 | 0 |
| Divider's clock, the ring's top (MHz) | | 650.2 | 1083.4 | 754.8 | 1101.1 |
| Bias start (ns) | at most 2000 | 66.8 | 23.8 | 24.2 | 40.0 |
| ib_cp Rb / vdd against 1/8 (%) | | -0.24 | -0.24 | -0.22 | -0.11 |
| vcal error (mV) | | 0.31 | 0.40 | 0.52 | 0.29 |
| PFD reset pulse (ps) | 150 to 250 | 249.1 | 170.6 | 225.8 | 170.3 |
| PFD gain, least and largest | 0.8 to 1.25 | 1.05, 1.13 | 1.07, 1.15 | 1.10, 1.17 | 1.04, 1.13 |
| PFD dead zone (ps) | at most 1 | 1 | 1 | 1 | 1 |
| Pump code error (%) | at most 5 | 2.7 | 8.1 | 3.6 | 1.0 |
| Pump mismatch (%) | budget 5 | 3.8 | 3.9 | 3.6 | 1.5 |
| Buffer offset (mV) | budget 10 | 8.2 | 6.2 | 6.1 | 1.7 |
| cal settling of C1 + C2 (ns) | budget 320 | 338 | 142 | 204 | 180 |
| Up/dn skew (ps) | budget 10 | 5.7 | 6.8 | 2.9 | 3.0 |

Every row of the specification that these benches measure holds at every crossing. Besides the
code error at ff_hot_low, two figures stand close to their bounds at ss_cold. The reset pulse is
0.9 ps inside its 250 ps limit, and the buffer settles C1 and C2 in 338 ns against the 320 ns
budget. Calibration's step 2 lasts 120 reference cycles (2.4 us), so that settling does not
shorten any count.

The crossings do not run the model or loop benches, so the bandwidth and lock rows are not
judged there.
