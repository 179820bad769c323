* Illoc oscillator: the drawn ring core and its schematic bias, for decks to .include

.subckt illoc_vco vdd vss vctrl b0 b1 pd ckd ckb
xbias vdd vss vctrl b0 b1 pd pdb pA nA pB nB pF nF illoc_ring_bias
xring vdd vss pd pdb pA nA pB nB pF nF ckd ckb illoc_ring
* the routes from the ring's edge to the divider and the output buffer, not drawn
cwd ckd vss 15f
cwb ckb vss 15f
.ends illoc_vco
