# ring: random jitter of the ring and its bias lines

**What failed.** The first cut of the ring (commit 8aa3693) gave 26.3 ps rms of random jitter
from its own sources alone, through the loop at tt, against the specification's 12 ps for the
whole PLL. The bias lines made most of it (line AA 19.8 ps, line B 11.9 ps, line A 7.7 ps), then
the ring's own flicker (7.4 ps) and thermal noise (6.9 ps).

**Cause.** The six line devices (`xdpf xmnf xdnf`, `xdpb xmnb xdnb`, `xdna xmpa xdpa`) feed all
five stages in common, so their noise moves every stage's delay together and no stage averages
it out. They were about 1 um2 each at L = 0.26 um and gm/ID of 8 to 11, on 14 to 32 uA. Most of
the lines' jitter was flicker, with white corners of 4 to 8 MHz in their frequency noise. The
diode at the head of each line reaches both the P and the N side of its legs, so its noise counts
twice in amplitude. Inside the ring, the headers and footers made 79% of the thermal part and 76%
of the flicker part. The whole ring and bias drew 0.48 mW, where the architecture allows 3 mW.

**How the figures were made.** Each attempt ran the osc bench on the extracted ring
(`signoff sim signoff/illoc.toml osc --corner tt,ss,ff -j 3`). The ring-noise code of the jitter
bench (`ring_sources` of harness/ring_noise.py, not yet merged) then ran on that run's header and
netlist at tt, band 1, 600 MHz, from a scratch driver outside the project. Its sources were taken
through the sampled loop of `model.smallsignal.loop_at` on tests/cases/params_tt.json (band 1,
k = 2, rt = 2, N = 12, f-3dB 2.12 MHz), integrated from 10 kHz to 25 MHz. The loop is the same in
every row, so the rows compare the ring alone. Every figure is an estimate from the ISF and
.noise, not a measured jitter. Power is the osc bench's `p_vco_b1_mw` (ring and bias, band 1,
middle of the window, tt).

## Attempts

Jitter in ps rms through the loop at tt, extracted ring.

| # | Change | Ring thermal | Ring flicker | Line A | Line B | Line AA | All | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| 0 | first cut | 6.90 | 7.40 | 7.67 | 11.88 | 19.75 | 26.32 | 0.48 |
| 1 | headers, footers and lines at L = 1 um | no figures | | | | | | 1.40 |
| 2 | ring current 4 times, switches 18 / 6 um, L = 0.5 um | no figure | no figure | 2.97 | 3.38 | 4.07 | | 2.28 |
| 3 | B line and legs back at L = 0.26 um, small V-to-I | 3.62 | 2.70 | 2.50 | 5.44 | 3.76 | 8.39 | 2.28 |
| 4 | B and AA lines at 3 times a header's current | 4.54 | 3.00 | 2.14 | 3.40 | 2.92 | 7.36 | 2.44 |
| 5 | every switch finger joined, resistors retuned | 3.88 | 2.72 | 2.32 | 3.27 | 2.65 | 6.75 | 2.86 |
| 6 | A footers and the A line's NMOS at L = 1 um | 4.27 | 2.72 | 1.48 | 3.32 | 2.90 | 6.88 | 2.72 |
| 7 | headers at half width, switches 12 / 4 um, tap inverter's trip raised | 3.75 | 2.85 | 2.59 | 3.97 | 3.26 | 7.44 | 2.49 |
| 8 | A footers and xdna 2.25 times wider, pA line at two thirds of nA | 3.98 | 2.92 | 2.56 | 4.04 | 3.32 | 7.63 | 2.44 |
| 9 | band 0's A resistor shorter | 3.86 | 2.85 | 2.61 | 3.85 | 3.19 | 7.41 | 2.50 |

The osc bench's rows for the same runs (fmin at ff, fmax at ss, least overlap of the three
corners, band 1's gain at tt) and the vctrl at which band 1 runs at 600 MHz at tt:

| # | fmin (MHz) | fmax (MHz) | Overlap (%) | Kvco, band 1 (MHz/V) | vctrl at 600 MHz (V) |
|---|---|---|---|---|---|
| 0 | 349.3 | 731.0 | 27.9 | 465.4 | 0.607 |
| 2 | 309.2 | 713.6 | 29.4 | 472.0 | 0.550 |
| 3 | 305.8 | 721.1 | 37.4 | 480.5 | 0.632 |
| 4 | 321.4 | 709.5 | 47.5 | 474.4 | 0.559 |
| 5 | 327.8 | 688.0 | 46.0 | 488.4 | 0.564 |
| 6 | 325.1 | 685.5 | 47.5 | 508.4 | 0.543 |
| 7 | 338.4 | 703.6 | 32.2 | 508.9 | 0.576 |
| 8 | 300.5 | 715.4 | 28.8 | 489.6 | 0.603 |
| 9 | 334.7 | 719.6 | 30.4 | 488.5 | 0.575 |

Attempt 9 is the design. Attempt 5 had the least jitter but failed the duty row, and attempt 6
came out 0.13 ps worse than 5 and moved Kvco further from the first cut's.

**1.** Headers, footers and line devices went to L = 1 um at 1.5 times their width, which takes
the flicker of a device at the same current about 10 dB down (single-device .noise runs), and the
ring's switches doubled. The extracted ring ran 1.7 to 2 times too fast (band 1 at 767 to
1481 MHz at tt), since the wiring on each node did not grow with the devices. With every bias
resistor 1.9 times higher, the noise code's vctrl search found the ring not yet running 14 ns
after pd fell: the lines' gate area had grown 12 to 25 times, and L = 1 um was dropped.

**2.** Ring currents four times the first cut's, switches 18 um (PMOS) and 6 um (NMOS) so that
600 MHz needs that current, every header, footer and line device at L = 0.5 um, lines at 0.5 (A)
and 2 (B, AA) times a leg's current, and the V-to-I devices six times wider at L = 0.5 um. The
lines came down to 6.1 ps together, but the ring's own figures were unusable. The kick fit left
0.38 ps of residual against 0.002 ps before, and the period still drifted by 0.9 ps at the noise
code's settling time of 12 ns. Two things held the ring back after pd. The V-to-I gates, six
times larger, loaded vctrl behind the benches' 10 kOhm source (about 3 ns), and the B line, with
little current in the lower half of the window and twice the gate area, settled slowly.

**3.** The B line, the B and BB headers and footers went back to L = 0.26 um, and the V-to-I
devices to L = 0.26 um with about the first cut's gate area. At 0.4 to 0.75 vdd the period then
moved by less than 0.1 ps after 12 ns, as in the first cut. At 0.25 vdd both drift by tens of ps,
since the B line starts with almost no current there. The A line went to 0.75 of an A leg's
current. The kick fit was clean again (linearity 1.003, residual 0.002 ps).

**4.** B and AA lines at three times a header's current, with their resistors and V-to-I devices
scaled to keep the curves. Line B fell from 5.4 to 3.4 ps. Band 1 now reaches 600 MHz lower in
the window (0.56 V against 0.63 V), where the ring's own thermal part is larger.

**5.** The sign-off run of the ring's own configuration then failed LVS: each three-finger PMOS
switch had its second drain strip unconnected, so attempts 2 to 4 ran on two thirds of the drawn
PMOS (doc/notes/layout-switch-fingers.md). With the drawing mended the ring ran about 10% slower,
and every resistor was retuned, which raised the power to 2.86 mW and lowered every source.

**6.** The A footers and the A line's NMOS at L = 1 um. The footer, not the header, sets the A
legs' current (the ring is about 70 times more sensitive to nA than to pA), and it made a third of the
ring's thermal noise. Line A fell from 2.3 to 1.5 ps, but the ring ran faster on less power, the
retuned ring drew 2.72 mW, and the ring's own thermal part rose by as much as line A fell.

**7.** The duty bench on attempt 5 read 37 to 44% at the output, and the supply bench 1.68 %/%
at ss (doc/notes/ring-duty-wide-headers.md). The headers went to half their width at the same
current, the switches to 12 and 4 um to keep the bands, and the tap buffer's first inverter to
Wp = 2.6 Wn. The tap came back to 50 to 53%. The ring then needed less power for 600 MHz, and the
narrower line diodes of the P side run at a higher density, so lines B and AA rose.

**8.** The A footers and xdna at 2.25 times their width for a lower VGS, which takes the supply
pushing at ss down, and xmpa at two thirds of xdna, since pA hardly matters. The resistors were
retuned so that band 1 reaches 600 MHz at 0.603 V with 490 MHz/V, as in the first cut. The
design then took Wp = 2.4 Wn in the tap inverter for the duty budget at ss, and the same runs on
those cells gave the same jitter to 0.01 ps (vctrl 0.602 V) and the same osc rows to 0.4 MHz.

**9.** The model bench on attempt 8 missed the bandwidth row: 2.55 MHz at tt, N = 10, and 2.60 MHz
at ff, N = 12. Both locked in band 0 near its top, where the curve bends, and the local Kvco there
was 1.16 and 1.19 times the gain the trim table assumed (0.97 to 1.12 in the first cut). Band 0's A
resistor went from 110 to 95 um, which lifts band 0 by about 8% and the other bands by 2 to 4%.
The model bench then gave 1.91 to 2.31 MHz, with the local Kvco at 0.89 to 1.05 times the table's.

## Where it stands

The ring's sources come to 7.41 ps, against 12 ps for the whole PLL (stretch 9 ps). The
architecture's noise budget is not met: the ring's own thermal part is 3.86 ps and its flicker
2.85 ps (budget 2 each), and the lines together 5.64 ps (budget 2). The thermal parts fall only
with power. Halving the ring's thermal jitter needs about four times the ring's current, where
the ring and bias draw 2.50 mW of their 3 mW. Larger line devices settle too slowly for the
benches and for a start within 12 ns after pd, since a line's time constant grows with L squared.
The 0.50 mW left in the budget could go to line current (attempt 4 took 1.0 ps off attempt 3 for 0.16 mW), but
each change of the lines moves the tap's duty and was not tried again.

The remaining parts by device (attempt 9, shares of each source at 1 MHz):

| Source | Largest devices |
|---|---|
| Ring thermal | A footers 25%, A headers 16%, B headers 11%, AA footers 9% |
| Ring flicker | BB headers 26%, AA headers 22%, AA footers 15%, A footers 9% |
| Line A | xdna 75%, xdpa 12%, xmpa 10% |
| Line B | xdpb 73%, xmnb 10%, xdnb 9% |
| Line AA | xdpf 45%, xmnf 27%, xdnf 23% |
