# Random jitter: the ring's bias lines miss the limit by twice

**Failure.** The jitter bench estimates 26.4 ps rms at tt from 10 kHz to 25 MHz, against the
specification's 12 ps (`signoff sim signoff/illoc.toml jitter --corner tt` on the cells of e234b41,
the extracted ring in band 1 at 600.06 MHz, k = 2, rt = 2, loop bandwidth 2.12 MHz). The figure is
an estimate from ISF and .noise. The three bias lines of `illoc_ring_bias` give 24.3 ps of it
together, and the ring's own devices 10.1 ps. Every loop-side source together gives 1.8 ps.

| Source | rj (ps) | Largest devices (share of the source at 1 MHz) |
|---|---|---|
| line_aa | 19.75 | xdpf 58%, xmnf 22%, xdnf 18% |
| line_b | 11.88 | xdpb 66%, xmnb 16%, xdnb 14% |
| line_a | 7.67 | xdna 50%, xdpa 27%, xmpa 22% |
| ring_flicker | 7.40 | the AA header on pF (4/0.26 um) 30%, the AA footer on nF 25% |
| ring_thermal | 6.90 | the AA header 19%, the AA footer 12% |
| resistor | 1.60 | |
| pump | 0.76 | |

**Cause.** Each line's diode and mirror (1 to 4 um by 0.26 um) set the current of all five stages'
headers or footers, so their noise moves every stage together and adds in amplitude. The ring is
also very sensitive to the AA line: 1.1 GHz/V on pF and on nF, against 0.4 to 0.6 GHz/V on the A
and B lines. The AA line's frequency noise falls as 1/f up to about 1 MHz, so its devices' flicker
sets it up to the loop's bandwidth, where the loop stops suppressing the ring's noise
(doc/phase_noise.png).

**Fix.** The fix lies in the ring bias: line devices of many times the area at the same or lower
gm/ID, more line current where the power allows, a low-pass on the band-set A line's gates, and
larger headers and footers in the ring. It is not made in this change, which leaves every circuit
as it was. The loop-side sources need no change for the limit. The filter resistor alone gives
1.6 ps against its 1.5 ps share of the noise budget, at the trim code that holds bandwidth at tt.

The row stays in `signoff/pending` with this figure until the bias lines are redesigned.
