# vco: supply pushing above the stretch limit at ss

**What failed.** The supply bench holds vctrl at the value that gives 600 MHz and steps vdd by
+5% and -5%. On the schematic ring (`signoff sim signoff/illoc.toml supply --corner C`, folders
/tmp/duty/s_tt and /tmp/duty/s_ssff, commit f98ece6) it gave:

| Corner | Band | vctrl (V) | +5% (MHz) | -5% (MHz) | pushing_up_pct | pushing_down_pct | pushing_pct |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.609 | 631.8 | 564.7 | 1.07 | 1.17 | 1.17 |
| ss | 3 | 0.518 | 648.6 | 551.7 | 1.59 | 1.63 | 1.63 |
| ff | 0 | 0.758 | 617.7 | 580.8 | 0.58 | 0.65 | 0.65 |

The stretch row supply_pushing allows 1.5 %/%, so ss misses it. The row gates nothing.

**Likely cause.** This has not been separated by simulation. The A leg, which carries most of the
drive, takes Iref = (vdd - VGS)/R from the supply, and the stage swing is the whole supply. To
first order f then goes as (vdd - VGS)/vdd, a pushing of VGS/(vdd - VGS). That estimate is largest
where VGS is high and vdd low, which is the ss corner, in the same order as the measured figures.

**Where it stands.** After the ring was drawn, its bias resistors raised 1.3 times for the
extracted ring (doc/notes/ring-extracted-fast.md) and the output buffer skewed for duty, the supply
bench on the extracted ring (`signoff sim signoff/illoc.toml supply --corner tt,ss,ff`, folder
/tmp/ysupply, on the cells of commit 7d54690; run C gave the same figures) gave:

| Corner | Band | vctrl (V) | +5% (MHz) | -5% (MHz) | pushing_up_pct | pushing_down_pct | pushing_pct |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0.607 | 630.2 | 566.2 | 1.02 | 1.12 | 1.12 |
| ss | 2 | 0.660 | 640.0 | 559.2 | 1.32 | 1.37 | 1.37 |
| ff | 0 | 0.778 | 615.7 | 582.5 | 0.51 | 0.60 | 0.60 |

The stretch row is met at every corner. At ss calibration now picks band 2 rather than band 3;
how much of the change comes from the band and how much from the new bias was not separated. The
A line still takes its reference from vdd across a resistor. Referring it to the bias block's beta multiplier remains the way to lower
pushing further.
