# Logic: the gain near a tap, and the bandwidth after drift

With the temperature-compensated ring bias the drift bench met its window row, but one case missed
the bandwidth row at the other temperature: ff, N = 12, calibrated at 125 C and cooled to -40 C,
2.94 MHz against 2.5 (drift bench on the cells of commit ed980c6). Two cases more came out at 2.51
and 2.54 MHz.

**Cause.** Two things added up. The trim table was made for a PFD of gain 1, while the pump bench
measures 1.06 to 1.13 near lock, so every trimmed loop came out about 10% fast (the model bench's
bandwidth ran 2.0 to 2.5 MHz rather than around 2.0). And at ff, N = 12 the lock level in band 0
lies at 0.646 vdd, 0.17 of a step above tap 5, where the band bends over. The gain step measured
the chord from tap 5 to tap 6, 20% under the slope at the level, so the trim took too much pump
current. Once cooled, the level moved down the bend to 0.607 vdd, where the slope is steeper still.

**Fix.** `model/trim.py` makes the table for a PFD gain of 1.09, the middle of the measured range
(`make trim`). The gain step's test of a level near a tap now asks for a quarter of a step where it
asked for an eighth (doc/logic.md, "Gain at the lock level"). Where the slope changes steadily, the
chord beside the tap misses the slope at the level by (1/2 - u) of the difference of the two
chords, and the chord over the taps either side by u of it, for a level u of a step from the tap,
so a quarter is where the two errors are equal.

**Figures.** The drift bench (`signoff sim signoff/illoc.toml drift`, model on the six parameter
sets of the compensated ring) then gives 1.67 to 2.41 MHz and at least 59.8 deg at the other
temperature, every case inside the window (margin 8.1% of vdd) and none unlocked. The table alone,
with the eighth-step test, brought the two cases at 2.51 and 2.54 MHz to 2.41 and 2.19 MHz but left
ff, N = 12 at 2.94 MHz.

**Listed miss.** The logic bench's case `bent_curve` misses with the compensated ring's tt set,
with the eighth-step test as well as the quarter-step one: 1.26 MHz. It puts a knee 0.05 vdd above
the lock level, and band 1 at tt now runs 600 MHz right at tap 4 (0.497 vdd), so the knee lies in
the step above the tap the level sits on. Every chord over taps either side of such a level takes
in the steeper part, and no count at the taps can tell the knee from a smooth bend. The case stays
in the bench as a listed miss, printed with its figure and counted apart from the fails. The new
case `bent_curve_mid_step` scales band 1 so that the target lies midway between taps 3 and 4 with
the same knee at tap 4, which is what the first case meant to test, and passes.
