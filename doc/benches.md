# Benches

## Loop figures

`benches/measure.py` reads the loop's figures from simulated edges. Every time is in seconds, and a
waveform that does not hold what a figure needs raises an error rather than give a value.

| Figure | Definition |
|---|---|
| skew | sampled once a reference cycle: fb's rising edge minus the rising edge of ref that it belongs to (positive when fb lags) |
| hold | spread (largest minus least) of the skew over the last 20 reference cycles |
| spe | magnitude of the skew's mean over the same cycles |
| ratio | output frequency over reference frequency over the same window |
| spur | from the output's edge times: a phase modulation at fref of peak beta radians gives sidebands of beta/2, so spur = 20 log10(beta / 2) dBc |

## Pump bench

The pump bench (`benches/pump.py`) runs the bias, the PFD, the pump with its buffer and the
filter, wired as in the loop. ref and fb come from PWL sources with 50 ps edges through two kit
inverters each, and so does every digital control. Each cell has its own supply source, so that
its power can be read.

| Run | What it does |
|---|---|
| lock | cal = 1 forces vctrl to 0.5 vdd, then cal falls. Four zero-skew cycles settle the buffer. Then fb skews of ±1, ±2, ±5, ±20 and ±50 ps follow, each between two zero-skew cycles, with reltol 1e-4 and chgtol 1e-16. |
| dc | The switch inputs are held static (up only, dn only, idle) at every code, with vctrl swept over 0.25 to 0.75 vdd. |
| cal | With cal = 1, vcal steps by 0.15 V (cs 4 to 5), and then ref and fb run 5 ns apart for 20 cycles with the PFD in rst. |
| rfilt | The filter alone at rt = 1, AC at 20 MHz: R = 1 / Re(Y). |

Each skew cycle's charge is taken against the mean of the zero-skew cycles on either side, because
the charge drifts by about Icp x 1 ps a cycle after cal falls.

| Figure | Meaning |
|---|---|
| `reset_ps` | width at 50% of vdd of the up and dn pulses at zero skew, the larger of the two |
| `updn_skew_ps` | largest \|t(up) - t(dn)\| over both edges at zero skew, and of each complementary pair |
| `path_skew_ps` | \|(ref to up) - (fb to dn)\| at zero skew |
| `pfd_gain_min`, `pfd_gain_max` | least and largest net charge over Icp x skew (Icp the k = 2 mean of up and dn) |
| `dead_zone_ps` | least tested skew from which every tested skew gives at least half its proportional charge, of the right sign |
| `icp_up_ua_k0`..`k7`, `icp_dn_ua_k0`..`k7` | pump current at vctrl = 0.5 vdd |
| `mismatch_pct` | worst \|Iup - Idn\| / mean over the window and every code |
| `code_error_pct` | worst \|Icp(k) / ((k + 1) Icp(0)) - 1\| over the window, codes 1 to 7, up and dn |
| `offset_mv` | worst buffer offset, idle over the window and at the end of the cal run |
| `cal_settle_ns` | from the cs step until vctrl stays within 1 mV of its final value |
| `cal_overshoot_mv` | largest excursion of vctrl past its final value |
| `cal_charge_mv` | largest move of vctrl while ref and fb run with cal = 1 |
| `icpr_over_vdd` | Icp(k = 2) x R(rt = 1) / vdd |
| `cp_instances` | device instances of illoc_cp after flattening, m= on a kit device counted once |
| `pfd_power_mw`, `cp_power_mw`, `bias_power_mw` | mean supply power of each cell over the locked cycles |

## Duty and supply benches

Both benches (`benches/duty.py`, `benches/supply.py`) run the ring through `illoc_vco` and the
output buffer into 200 fF. `ckd` drives a bench-side copy of the divider's input, the NAND2 clock
gate (1 um devices, its other input high) and the 2/4 um inverter behind it. vctrl comes through
10 kOhm, and the band bits and pd through 1 kOhm from the supply. pd falls at 0.5 ns, and edges
before 6 ns are start-up.

They share the search in `benches/tune.py`, which repeats calibration's rule on transistors:

1. One run steps the four bands at vctrl = 0.5 vdd, 10 ns of edges each after a 2 ns settle, and
   the band whose frequency is nearest 600 MHz is taken.
2. Short runs (8 ns of edges) in that band move vctrl by secant steps inside 0.25 to 0.75 vdd
   until the frequency is within 0.3% of 600 MHz. A target beyond the window moves the search
   to the adjacent band, as calibration's locate step does.

Every run of one sample uses the same deck with only the sources' values changed. The header's
`.option seed` fixes ngspice's random draws, and the kit draws mismatch device by device in the
deck's order, so every run of a sample sees the same devices. At tt, band 1 and vctrl = 0.62 V,
the header of sample 1 gave 599.8182 MHz in a 14 ns and in a 30 ns run. The header of sample 2
gave 591.7693 MHz in the same deck (/tmp/duty/repeat).

The duty bench then runs 1.1 x 101 periods at the vctrl found and measures every whole period
after start-up, at least 100 of them. The supply bench runs 16 ns of edges at the nominal supply and at +5% and -5%,
with vctrl held in volts and the band bits at the stepped supply.

| Figure | Meaning |
|---|---|
| `duty_pct` | time above vdd/2 over the period, summed over the whole periods between the first and last rising crossing |
| `f_mhz`, `band`, `vctrl_v` | frequency of the measured run, the band and vctrl that the search found |
| `search_runs` | runs of the search, the band scan included |
| `f_up_mhz`, `f_down_mhz` | frequency at +5% and -5% supply |
| `pushing_up_pct`, `pushing_down_pct` | \|percent change of f / percent change of vdd\| for each step |
| `pushing_pct` | the larger of the two |

A sample takes 80 to 100 s of one core, and the supply bench 50 to 60 s.
