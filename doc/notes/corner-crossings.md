# Corner crossings: the pump's codes failed at ss and -40 C

`make crossings` runs each block's shortest bench (bias, pump, osc, div) at four crossings of the
corners, outside CI. The ring core is simulated from its extracted layout (Magic, capacitance
only), and every other block is schematic.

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
`sweeps/crossings.toml` at the crossings. At ff_hot_low it read 8.1%, because the sink and the
copy ran 5 to 7% above the pump's reference at k = 0, and with cal the buffer settled C1 and C2 in
338 ns at ss_cold against the 320 ns budget. Both were fixed in the pump's sizes (the note "CP: code
error and cal settling at the corner crossings"). The code error is now 2.4% at ff_hot_low and the
settling 248 ns at ss_cold.

## Figures on the drawn ring

Runs: the crossings' bias, pump, div and osc benches (`signoff sim sweeps/crossings.toml BENCH
--corner ss_cold,ff_hot_low,ss_bcs,ff_wcs`, as `make crossings` runs them) on commit 519e19b for
osc and div, with the extracted ring, the output gate and the ring's pd holders of that commit.
bias ran on commit f6a4787, whose bias cell is that of 519e19b. pump ran on commit 086231c, with
the pump's local drivers and the top's wire estimates on the PFD's outputs
(doc/notes/pfd-wire-load.md).

| Figure | Limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Lowest band bottom (MHz) | at most 400 | 171.7 | 378.9 | 280.2 | 287.3 |
| Highest band top (MHz) | at least 600 | 637.4 | 1065.9 | 769.8 | 1074.9 |
| Adjacent bands' overlap (%) | at least 10 | 31.1 | 31.2 | 39.1 | 28.0 |
| Moduli 8 to 12 that divide wrongly | 0 | 0 | 0 | 0 | 0 |
| Divider's clock, the ring's top (MHz) | | 637.3 | 1065.8 | 769.6 | 1074.9 |
| Bias start (ns) | at most 2000 | 66.8 | 23.8 | 24.2 | 40.0 |
| ib_cp Rb / vdd against 1/8 (%) | | -0.24 | -0.24 | -0.22 | -0.11 |
| vcal error (mV) | | 0.31 | 0.40 | 0.52 | 0.29 |
| PFD reset pulse (ps) | 150 to 250 | 248.6 | 162.6 | 221.1 | 169.6 |
| PFD gain, least and largest | 0.8 to 1.25 | 1.01, 1.10 | 1.07, 1.13 | 1.09, 1.17 | 1.04, 1.13 |
| PFD dead zone (ps) | at most 1 | 1 | 1 | 1 | 1 |
| Pump code error (%) | at most 5 | 2.2 | 2.4 | 2.6 | 1.2 |
| Pump mismatch (%) | budget 5 | 3.5 | 4.1 | 3.8 | 1.5 |
| Buffer offset (mV) | budget 10 | 7.7 | 6.2 | 6.0 | 1.7 |
| cal settling of C1 + C2 (ns) | budget 320 | 248 | 124 | 162 | 159 |
| Up/dn skew (ps) | budget 10 | 2.3 | 0.9 | 2.4 | 0.8 |

Every row of the specification that these benches measure holds at every crossing, and so does
every budget of the table. The figure closest to its bound is the reset pulse at ss_cold, 1.4 ps
inside its 250 ps limit. The pump's power in the lock run is 0.309 mW at ss_bcs, over its 0.3 mW
budget (`budget_cp_power` in `signoff/pending`), and 0.18 to 0.29 mW at the other crossings.

On the drawn ring the two coverage rows come closest at the temperature ends. The lowest band's
bottom at ff_hot_low is 378.9 MHz, 21 MHz inside its row, and the highest band's top at ss_cold is
637.4 MHz, 37 MHz inside. Against the schematic runs before the ring was drawn and redesigned, the
top at ss_cold fell by 13 MHz and the bottom at ss_cold by 20 MHz.

The crossings do not run the model or loop benches, so the bandwidth and lock rows are not
judged there.

The monitor bench joined the crossings with the window monitor (`signoff sim sweeps/crossings.toml
monitor --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs`, 8 mismatch samples at each, commit 8db8568).
Its four rows hold at every crossing. The thresholds come closest to their limit at ff_hot_low,
22.5 mV from the tap against 25, where the hysteresis is also widest (up to 25.9 mV). The hysteresis
is narrowest at ss_cold, 13.2 mV against 10, since it follows kT/q. The power reaches 14.7 uW at
ff_wcs, and the current in pd 47 nA at ff_hot_low, where the header's own leakage dominates.

| Monitor, worst of 8 samples | Limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Worst threshold from its tap (mV) | at most 25 | 14.3 | 22.5 | 19.8 | 15.8 |
| Hysteresis, both comparators (mV) | 10 to 30 | 13.2 to 16.5 | 21.5 to 25.9 | 20.8 to 24.6 | 16.2 to 19.7 |
| Power (uW) | at most 20 | 6.9 | 8.0 | 5.4 | 14.7 |

## With the temperature-compensated ring bias

Run: `make crossings` on commit 78961c3 (bias, pump, osc, div and monitor at the four crossings,
the extracted ring with the compensated ring bias, the output gate with both flops cleared in pd).
The bias and monitor cells are those of the runs above and the pump cell the one before its local
drivers, and their figures came out the same within the last digit given: bias start 66.8, 23.8, 24.2 and 40.0 ns; code error 2.2, 2.4, 2.6 and
1.2%; cal settling 248, 124, 162 and 159 ns; the monitor's worst trip error 22.5 mV (ff_hot_low),
hysteresis 13.2 to 25.9 mV, power at most 14.7 uW, pd current at most 47 nA. The ring and the
divider moved with the bias:

| Figure | Limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| Lowest band bottom (MHz) | at most 400 | 195.7 | 303.6 | 248.7 | 208.7 |
| Highest band top (MHz) | at least 600 | 676.9 | 1039.7 | 762.5 | 1100.3 |
| Adjacent bands' overlap (%) | at least 10 | 32.9 | 30.2 | 38.2 | 33.6 |
| Moduli 8 to 12 that divide wrongly | 0 | 0 | 0 | 0 | 0 |
| Divider's clock, the ring's top (MHz) | | 676.8 | 1039.6 | 762.2 | 1100.3 |

Every row holds at every crossing. With the bands held over temperature, ss at -40 C is now the
slow end of the range: its highest band's top, 676.9 MHz, lies under the ring budget's 700 MHz, as
does ss at 125 C in the sign-off run (697.4 MHz, `budget_ring_range`).
