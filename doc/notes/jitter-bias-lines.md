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

**Fix.** The fix lies in the ring and its bias: line devices of larger area at the same or lower
gm/ID, more line current where the power allows, and larger headers and footers in the ring. A
low-pass on the band-set A line's gates was not used, because the band search counts from 80 ns
after a band change and a filter far below the loop's bandwidth would take microseconds to settle.
The loop-side sources need no change for the limit.

**Result.** The ring and its bias were redesigned for noise (nine attempts, each recorded in
doc/notes/ring-noise.md): four times the ring's current, headers and footers of A and AA at
L = 0.5 um, and bias lines at 0.75 to 3 times their legs' current. The jitter bench at tt on the
cells of commit b9ac2df now estimates 6.98 ps rms (the row is 12 ps, its stretch 9 ps), with the
ring's thermal and flicker parts at 3.67 and 2.55 ps, the lines at 2.37 (A), 3.49 (B) and 2.90 ps
(AA), and the filter resistor at 1.44 ps. The design's own noise budget of 4 ps is still missed and
stands in `signoff/pending`.
