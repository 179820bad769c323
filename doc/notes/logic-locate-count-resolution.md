# Logic: two sequence cases hang on one count of the locate window

**What failed.** After the fb count and the slip were registered (commit a5b956c), the sequence
testbench (`tests/rtl/illoc_sequence_tb.sv`, Icarus) failed two of its 14 cases. In the band-move
case the search stayed in band 1 and ended in FAILED with dc = 2, where band 2, cs = 2 was
expected. In the band-gap case, met from below, it failed in band 1 instead of band 2. The logic
bench (27 cases around the model) still passed.

**Cause.** Both cases give band 1 a flat top: 585 MHz at tap 5 and 590 MHz at tap 6, 1.7% under
the 600 MHz target at N = 12. The locate window counts 32 reference cycles at N = 8, so it expects
47.2 fb edges at tap 6 against a target of 48. One count is 2.1%, and whether the window holds 47
or 48 edges depends on where the fb edges fall against its ends. Registering the count and the
slip moved each window one cycle later and the behavioural ring's phase with it. Tap 6 now reads
48 (it read 47 before), which meets the target, so taps 5 and 6 are taken as the bracket. Their
gain count gives dc = 2, below the trim table, and calibration fails. A monitor on `window_done`,
run against both versions of the logic, shows that every window counts the same stretch of ring
time after its new code, and only the quantisation moved.

**Fix (open).** The logic meets its own rule here: a band is left only when its outer tap falls
short by at least one count. The two cases ask for more resolution than a 32-cycle window has.
Either their band 1 top moves at least one count below the target (580 MHz or less), or the
locate step needs a margin of one count before it accepts a bracket at the outer tap. The cases
are kept as they are and listed as misses in the logic document until one of the two is chosen.
The logic bench's adjacent_band case, whose band 1 ends 3% short, passes.
