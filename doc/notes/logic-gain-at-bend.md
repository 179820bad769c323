# Logic: the gain chord beside a tap at a bend

**What failed.** After the ring was redesigned for noise and the parameter sets were regenerated
from it (commit b9ac2df), the model bench at tt (`signoff sim signoff/illoc.toml model --corner
tt`) missed the bandwidth row at N = 10: 2.81 MHz against 1.5 to 2.5, with
kvco_local_over_table_n10 = 1.313 and codes 40 (band 0, k = 4, rt = 0). Every other N and corner
met it. The logic bench on the same sets failed three of its cases in the clean-clone CI run of
fb4a033; that run's printed part does not name them.

**Cause.** Band 0 at tt runs 431.1 MHz at tap 4, 500.0 MHz at tap 5 and 545.9 MHz at tap 6, so
the 500 MHz target of N = 10 sits on tap 5. Tap 5's count equals the target, the count margin
(note "Logic: two sequence cases hang on one count of the locate window") passes on to tap 6, and
the gain was measured over taps 5 and 6, where the band bends over (about 307 MHz/V). The loop
then locked at tap 5, where the slope is about 410 MHz/V. The trim took the chord's gain, chose a
pump current a third too high, and the bandwidth came out 30% high. The trim table holds the
bandwidth row only for a gain error within about 20%, and the same can happen whenever a lock
level sits on a tap near a bend. Two cases of the logic bench replaced band 1's curve above
mid-window by a line written against the old ring; on the new ring that line lies below the
measured curve just under mid-window, so the edited curve stepped down where it should rise.

**Fix.** The gain step counts in half windows of 128 cycles. After the two at taps j and j + 1 it
tests from those counts whether the lock level lies within an eighth of a step of either tap, and
if so counts once at the tap beyond it and takes the chord over the two taps either side, centred
on the tap the level sits on; the loop then closes from that tap. Otherwise it counts taps j + 1
and j once more, which gives each tap its 256 cycles as before. A chord over two steps in half
windows gives the same dc as one step in whole ones, so the trim table did not change
(doc/logic.md, "Gain at the lock level"). The logic bench's flat-topped cases now cap the measured
curve with their line, so each still rises and then flattens short of the target.

**Figures.** The model bench at tt, ss and ff (`signoff sim signoff/illoc.toml model --corner
tt,ss,ff -j 3`, logic of commit 9a99372, schematic blocks around the extracted ring) meets the
rows at every N: bandwidth 2.20 to 2.31 MHz at tt, 2.19 to 2.45 at ss and 1.92 to 2.31 at ff;
phase margin 59.6 deg or more; kvco_local_over_table 0.947 to 1.081; lock from reset 17.62 to
21.48 us. At tt, N = 10 now gives codes 22 (band 0, tap 5, k = 2, rt = 2), 2.24 MHz and a ratio of
1.065. The codes at tt, N = 12 (130) did not change, so the jitter bench was not run again. The
sequence testbench passes its 16 cases, among them three lock levels on a tap at a bend (band 0
of the tt set at N = 10, and a parabola through the target at tap 5 searched up and at tap 3
searched down), each with dc within 15% of the slope at the tap. The logic bench gives 29 cases
and no fail; its new case `level_on_tap` scales band 1 so that tap 5 sits on the target where the
band bends, and locks in band 1 at tap 5 in 18.64 us with the trim's gain within 0.85 to 1.15 of
the slope there.

The ss bandwidth at N = 12 (2.45 MHz, ratio 1.081, codes 241) is the row's closest approach to its
upper limit, 2% inside it.
