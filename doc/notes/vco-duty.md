# vco: duty cycle at the ring's output tap

**What failed.** In the sweeps of the chosen ring (throwaway decks under /tmp/vco, with a
two-inverter stand-in for the output buffer into 200 fF), the output's duty cycle read 50.4 to
51.7% at tt, 50.9 to 52.6% at ss and 50.4 to 51.8% at ff over the four bands; at ss, band 3, it
is outside the buffer's budget of 50 +- 1.5% (architecture, "Blocks and ports"), before mismatch.

**Cause.** The duty rises with band, that is with the fast-phase (AA) weight; the ring's node
spends longer above the tap inverter's trip point than below it. The buffer (spice/illoc_obuf.sp)
is a balanced chain and passes that error on; it restores nothing.

**Duty bench.** The duty bench now measures the output of the real three-inverter buffer, which
inverts the tap, at 600 MHz in the band that calibration picks, with the 8 mismatch samples of
the row. It was run as `signoff sim signoff/illoc.toml duty --corner C -j 3` for C = tt, ss and ff
(schematic ring, folders /tmp/duty/d_tt, d_ss and d_ff, commit f98ece6).

| Corner | Band | duty_pct, samples 1 to 8 | Least | Largest |
|---|---|---|---|---|
| tt | 1 | 49.93 48.80 50.55 48.67 48.51 48.97 49.75 48.54 | 48.51 | 50.55 |
| ss | 3 | 48.61 47.55 49.14 47.57 47.70 47.76 48.29 47.78 | 47.55 | 49.14 |
| ff | 0 | 50.58 49.54 51.10 49.32 48.95 49.61 50.39 49.18 | 48.95 | 51.10 |

Every sample holds the design budget of 47 to 53%, so no duty correction was added to the
buffer. The buffer's own budget is not met, though. The mean at ss is 48.1%, outside 50 +- 1.5%,
and with a spread of about 0.6% between samples the ss corner has only about one sigma of room
above 47%.

**Open.** The extracted ring has not been through the duty bench yet. If it moves the ss duty
down by more than half a percent, the buffer needs the correction after all. The candidates are
a trip point set from a replica of the ring's switching level, or a self-biased, AC-coupled first
stage (cap_cmim into an inverter with an rppd feedback resistor) whose trip point follows the
tap's mean.

**Runs.** /tmp/vco sweeps of the chosen sizes (v10), all bands, vctrl 0.25 to 0.75 vdd, tt ss ff.
Duty bench as above.
