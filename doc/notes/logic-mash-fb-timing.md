# Logic: the modulator's adds against the fb period

The first cut of `illoc_mash` ran the first accumulator a cycle ahead of the second, so no fb path
chained the two 16-bit adds, and it matched `model/mash.py` bit for bit in Icarus. Its second
stage still held the second accumulator's 16-bit add, the cycle's length, the split into modulus
and move and the pointer's add modulo 10 in one fb cycle. In a trial synthesis of the whole logic
(Yosys and ABC on the kit's slow Liberty, ideal clocks, OpenSTA with `flow/illoc_ctrl.sdc`) that
path took 7.25 ns against the 5 ns fb period, a slack of -2.59 ns. ORFS hands ABC the reference's
20 ns period, so the adds come out as ripple adders of about 0.25 ns a bit.

**Cause.** fb is clocked at 200 MHz for the calibration's top rate, and a 16-bit ripple add with
the logic behind it does not fit. The modulator does not run at that rate (fb is near 50 MHz while
the loop is closed), but its registers are on the same clock and STA times them as such.

**Fix.** Each accumulator is cut into two 8-bit slices, the high slice a cycle behind the low one,
so every fb path holds one 8-bit add at most. The first accumulator's low slice runs three cycles
ahead of the output, and while run is low the slices are preset to the state that the first three
cycles leave (3 R and 2 R from the word's rest R, one 8-bit add), so the module keeps its interface:
the k-th edge with run high still gives cycle k. The word's parts are delayed to match, so a word
changed while running is taken exactly as the model takes it, on the fifth fb edge after it.

**Figures.** The same trial synthesis then gave 0.21 ns of slack on fb, on the path to the `m`
port with a 4 ns output budget; the budget of the divider's ports became 2.5 ns (half the fb
period, doc/logic.md, Layout flow). The Icarus test against the model (tests/test_mash_rtl.py, ten
words of 3000 cycles) passed before and after the change.
