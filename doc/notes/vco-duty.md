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

**Extracted ring.** With the ring drawn and its bias raised 1.3 times, the duty bench on the
extracted ring (`signoff sim signoff/illoc.toml duty --corner tt,ss,ff -j 3`, folder /tmp/xduty,
commit 347ef95) read 47.79 to 50.09% at tt, 46.97 to 49.45% at ss and 48.51 to 50.62% at ff. The
limit of 45 to 55% was met, but ss sample 5 fell below the 47% budget, and every corner's mean sat
1 to 2% low (calibration now picks band 2 at ss).

**Fix.** The error is mostly systematic, so the buffer corrects it by sizing. Its first stage is
now small (0.3 / 0.6 um), so o1's edges are slow, and its second stage has Wp = 1.5 Wn instead of
2 Wn, so its trip point sits below vdd/2 and o1 counts high a little longer on each edge. That
raises the output's duty, and more at ss, where the edges are slowest and the error was largest.
Three sizings were tried without mismatch (`--samples 0`, folders /tmp/obuf/a, b and c): a second
stage at Wp = Wn gave 51.5, 52.4 and 51.4% at tt, ss and ff; Wp = 1.5 Wn gave 50.0, 50.3 and 50.3%;
Wp = 1.3 Wn gave 50.5, 51.0 and 50.6%. Wp = 1.5 Wn was kept. With the 8 mismatch samples
(folder /tmp/yduty, on the cells of commit 7d54690; run C gave the same figures):

| Corner | Band | duty_pct, samples 1 to 8 | Least | Largest |
|---|---|---|---|---|
| tt | 1 | 49.26 51.55 49.69 50.23 48.62 50.73 51.32 51.23 | 48.62 | 51.55 |
| ss | 2 | 49.23 52.24 49.41 50.21 48.61 51.09 51.72 51.97 | 48.61 | 52.24 |
| ff | 0 | 49.91 51.77 50.36 50.49 49.17 50.91 51.40 51.06 | 49.17 | 51.77 |

Every sample holds the 47 to 53% budget. The spread between samples grew (sigma 1.1, 1.4 and 0.8%
against 0.8, 0.9 and 0.7% before), since the smaller first stage matches less well and its slower
edge turns the second stage's threshold mismatch into more time. The correction is fixed by
sizing and does not track a duty error that moves with band or supply.

**Runs.** /tmp/vco sweeps of the chosen sizes (v10), all bands, vctrl 0.25 to 0.75 vdd, tt ss ff.
Duty bench as above.
