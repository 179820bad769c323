# The loop as the blocks were swapped in (typical)

Each run is `benches/loop.py` at tt (1.2 V, 27 C) with the blocks named in `ILLOC_VIEWS` taken
from `spice/behavioural/` and the rest from `spice/` as transistors (schematic, estimated wire
loads). Development runs in /tmp, started by hand with the tt header; not sign-off runs. Figures:
hold, static phase error (spe) and spur from the last 20 reference cycles, the skew's mean over
the 20 cycles before the 300 ps step.

| Transistor blocks (the rest behavioural) | hold ps | spe ps | spur dBc | skew before step ps | note |
|---|---|---|---|---|---|
| none | 2.1 | 4.9 | -71 | -2 | the first loop (doc/notes/loop-behavioural-first.md) |
| bias | 2.4 | 7.8 | -71 | -810 | the behavioural pump's cal forcing followed the transistor ladder's vcal = vdd in pd: a 19 mV kick at the start; the transistor pump is unbiased in pd |
| lf | 2.1 | 4.2 | -75 | -15 | |
| obuf | 2.6 | 4.0 | -79 | -6 | |
| pfd | 4.4 | 6.8 | -61 | -2 | |
| cp | 10.5 | 9.4 | -69 | -83 | a slow drift of the skew over the first 0.8 us from the pump's own start |
| bias, pfd, cp, lf, obuf | 8.5 | 19.8 | -66 | 20 | an earlier timing of the bench (3.9 us run, settle 2 us) |
| all seven | 6.5 | 3.7 | -88 | -2160 | the pump's reference did not start for 600 ns (doc/notes/cp-start-deadlock.md); locked after it did |

The runs of the divider alone among behavioural blocks and of every block but the ring were cut
off by their own time-out (50 minutes) before they ended, and were not repeated; the whole loop
on transistors then came next, and its figures after the pump's start-up fix are the bench's
(README, "Results").
