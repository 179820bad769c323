# layout: the first drawing ran at a third of the schematic

**What failed.** The first drawing of illoc_ring (commit 6eeae38, the five stage tracks n5, n4, n3, n2, n1 side by
side in Metal3 at 0.48 um pitch) passed DRC and LVS. On the ring bench (`signoff sim
signoff/illoc_ring.toml ring --corner tt`) it ran at 386 MHz, where the schematic with no wire
loads ran at 1195 MHz. Magic gave each stage node 33.7 fF of wiring, 12 fF of it to each
neighbouring track.

**Cause.** Neighbouring tracks carried neighbouring stages. In a five-stage ring n(k+1) is 144
degrees away from n(k), so the two swing in nearly opposite directions and the coupling between
them counts almost twice (Miller). The 0.28 um spaces over the 72 um cell made that coupling the
largest load on every node.

**Fix.** The tracks are ordered n4, n2, n5, n3, n1, so that each track's neighbours are two stages
away and only 72 degrees apart, and their pitch is 1.0 um. Each node then carried 22 to 23 fF, with
6 fF to each neighbour, and the ring bench gave 684 MHz at tt with the same bias currents.
