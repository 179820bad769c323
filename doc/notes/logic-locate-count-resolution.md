# Logic: two sequence cases hang on one count of the locate window

**What failed.** After the fb count and the slip were registered (commit a5b956c), the sequence
testbench (`tests/rtl/illoc_sequence_tb.sv`, Icarus) failed two of its 14 cases. In the band-move
case the search stayed in band 1 and ended in FAILED with dc = 2, where band 2, cs = 2 was
expected. In the band-gap case, met from below, it failed in band 1 instead of band 2. The logic
bench (26 cases around the model and the reset test) still passed.

**Cause.** Both cases give band 1 a flat top: 585 MHz at tap 5 and 590 MHz at tap 6, 1.7% under
the 600 MHz target at N = 12. The locate window counts 32 reference cycles at N = 8, so it expects
47.2 fb edges at tap 6 against a target of 48. One count is 2.1%, and whether the window holds 47
or 48 edges depends on where the fb edges fall against its ends. Registering the count and the
slip moved each window one cycle later and the behavioural ring's phase with it. Tap 6 now reads
48 (it read 47 before), which meets the target, so taps 5 and 6 are taken as the bracket. Their
gain count gives dc = 2, below the trim table, and calibration fails. A monitor on `window_done`,
run against both versions of the logic, shows that every window counts the same stretch of ring
time after its new code, and only the quantisation moved.

**Fix.** A tap now brackets the target only when its count passes the target by a whole count
(49 or more against 48 searching up, 47 or less searching down). At the outer tap a count that
only reaches the target moves the search to the adjacent band, and calibration is left to find
the target there. Only the outer tap of the last band the search may use (band 3 up, band 0 down,
or a band entered by a move from the other side) still accepts a count equal to the target,
because there is nowhere left to go. We chose this over the second way out, moving on when dc
falls below the trim table with the bracket at the outer tap, because a band top whose dc just
clears the table's least entry would have passed the trim and then timed out in ACQUIRE with the
target beyond the window. The margin asks the count to show that the tap really passes the target.

A first version put the margin on the outer tap alone. It fixed both cases, but a third case,
band 1 flat within one count of the target from tap 5 up (597 and 599 MHz), then took taps 4 and 5
as the bracket, measured dc = 11 and failed in the trim. The middle tap therefore needs the same
margin, and a count within one of the target there sends the search on to the outer tap.

**Figures.** The sequence testbench (Icarus, commit b739bc8) passes all 15 of its cases. The band
move case locks in band 2 at tap 2 with dc = 39 after 1225 cycles (24.5 us), against FAILED after
1754 cycles before. Its locate windows count 46 and 48 at band 1's taps 5 and 6, then 49 and 45 at
band 2's taps 3 and 2. The band gap met from below now fails in band 2, as the case expects. The
new case of taps within one count locks in band 1 at tap 5 after moving down from band 2, whose
tap 2 counts 48 at 605 MHz (24.2 us), locks the flat band 1 in band 2 (24.8 us, the longest), and
keeps band 3's top tap on the target at 600 MHz (count 48, no band above). The logic bench
(`signoff sim signoff/illoc.toml logic --out build/logic-run`) gives 28 cases and no fail. Its new
case `top_within_count`, band 1 rising to 0.7% under the target at tap 6, locks in band 2 in 23.08
us, where the logic of commit b686327 ended in cal_fail in band 1. The other 26 cases around the
model gave the same codes and lock times on both versions of the logic.
