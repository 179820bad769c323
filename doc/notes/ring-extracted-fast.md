# ring: the extracted ring ran faster than the wire-loaded schematic

**What failed.** With the ring drawn and the bias unchanged, the osc bench on the extracted ring
(`signoff sim signoff/illoc.toml osc`, one corner a run) gave the lowest band's bottom at 408 MHz
at ff. That misses the row range_low (at most 400 MHz) and the design's budget of 360 MHz. Every
band end ran 12 to 17% above the schematic with its wire estimates (commit f0e781e, same bias).

| Corner | fmin, schematic (MHz) | fmin, extracted | fmax, schematic | fmax, extracted |
|---|---|---|---|---|
| tt | 279.5 | 312.2 | 922.8 | 1060.8 |
| ss | 223.3 | 251.7 | 703.8 | 799.9 |
| ff | 361.0 | 408.0 | 1215 | 1412.9 |

**Cause.** The schematic's estimate was 20 fF to ground on each stage node. The drawn node carries
22 to 23 fF, but about 12 fF of it couples to the two neighbouring tracks, whose nodes are only 72
degrees away and move the same way for much of each edge, so that part loads the node less than
its value. The drawn junctions also replace the model's pre-layout estimate. How the difference
splits between the two was not measured.

**Fix.** Every resistor of illoc_ring_bias is 1.3 times its first value, which takes about 15% off
every bias current, and the B line's xrn is 1.2 times its first value. With xrn also at 1.3 times,
the overlap of bands 0 and 1 at ff was 24.8%, under the 25% budget. The lower xrn raises the top
of every band and leaves the bottoms where they were. The extracted ring then gave the figures
below (MHz and %, same command on commit a80c5fd; run C, the clean-clone CI of b39b0ee, gave the same
figures).

| Corner | fmin | fmax | overlap |
|---|---|---|---|
| tt | 269.8 | 954.1 | 30.0 |
| ss | 221.1 | 731.0 | 32.8 |
| ff | 349.3 | 1256.7 | 27.9 |
