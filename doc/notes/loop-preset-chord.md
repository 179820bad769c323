# Loop bench: the preset stepped round its target at ff

With the divider of modulus 7 to 15, the loop bench failed at ff in the clean-clone CI of e1f2ac1
(run Q) before its settling run. The preset, which finds the vctrl at which the transistor ring and
divider run at 600 MHz within 30 ppm, read -2589, -38, -78, -45 and +53 ppm in its five tune runs
and gave up. Near the level the tune runs' frequency scatters by about 50 ppm for vctrl steps of
tens of uV, in either direction, so Newton steps on the gain fitted over 0.12 V land at random
within that scatter. A rerun with the tune runs lengthened from 80 to 140 ns read -82, +55 and
-79 ppm, so a longer run does not remove it.

The preset now takes the chord of its last two tune runs as the gain when the chord lies between
0.3 and 5 times the fitted gain, and the fitted gain otherwise. In run R (commit b6d19dc) the ff
preset read -2589, -38, -78 and +9 ppm. The chord from -38 to -78 ppm was negative, so the fitted
gain was taken there, and the fourth run landed inside 30 ppm. The scatter is still as large as the
tolerance, so the preset can still miss at ff. A preset judged on the mean of several fb periods in
the settling run, or a tolerance set from the scatter, would remove that, and neither is done yet.
At tt and ss the second run lands within 30 ppm, as before.
