* Illoc ring core: five interpolating stages, tap buffers, dummy loads and pd holders

.subckt illoc_ring vdd vss pd pdb pA nA pB nB pF nF ckd ckb
* Keep AA + BB below about 0.6 of A + B in every band. A fast side as strong as the slow
* side throws the ring into the fast path's own mode at about 40% of the frequency
* (doc/notes/vco-wrong-mode.md).

* stage 1, slow input n5, fast input n3
xhA1 hA1 pA vdd vdd sg13_lv_pmos w=20u l=0.5u ; A header, 13 uA/um at 250 uA in band 1, gm/ID about 5 (summary.md); narrow, since a wide header's drain holds charge that speeds the rise and pulls the duty up
xpA1 n1 n5 hA1 vdd sg13_lv_pmos w=12u l=0.13u ng=2 ; switches at L min, sized for the node capacitance that gives 600 MHz on the scaled currents
xnA1 n1 n5 fA1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ; a third of the PMOS, whose ID/W is a quarter
xfA1 fA1 nA vss vss sg13_lv_nmos w=32.4u l=0.5u ; 13 uA/um, gm/ID about 8.5; the A legs' current is set here, and the low VGS keeps supply pushing down
xhB1 hB1 pB vdd vdd sg13_lv_pmos w=8u l=0.26u ; 5.6 uA/um at 0.5 vdd, gm/ID about 9.5; B stays at L = 0.26 um, since its current is small over the window's lower half and a larger gate load settles too slowly there
xpB1 n1 n5 hB1 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnB1 n1 n5 fB1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfB1 fB1 nB vss vss sg13_lv_nmos w=4.8u l=0.26u ; 9.6 uA/um, gm/ID about 12
xhAA1 hAA1 pF vdd vdd sg13_lv_pmos w=7u l=0.5u ; 12 uA/um, gm/ID about 5, L = 0.5 um as A
xpAA1 n1 n3 hAA1 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnAA1 n1 n3 fAA1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfAA1 fAA1 nF vss vss sg13_lv_nmos w=5u l=0.5u ; 16 uA/um, gm/ID about 8
xhBB1 hBB1 pB vdd vdd sg13_lv_pmos w=4u l=0.26u ; half of B
xpBB1 n1 n3 hBB1 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnBB1 n1 n3 fBB1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfBB1 fBB1 nB vss vss sg13_lv_nmos w=2.4u l=0.26u
xta1n t1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; tap buffer, small for a light node load
xta1p t1 n1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; Wp = 2.4 Wn puts the trip above vdd/2, since the node falls more slowly than it rises
xtb1n ckd t1 vss vss sg13_lv_nmos w=1u l=0.13u
xtb1p ckd t1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xz1 n1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ; least width; pd holds n1, n2 and n4 low, n3 and n5 high

* stage 2, slow input n1, fast input n4
xhA2 hA2 pA vdd vdd sg13_lv_pmos w=20u l=0.5u
xpA2 n2 n1 hA2 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnA2 n2 n1 fA2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfA2 fA2 nA vss vss sg13_lv_nmos w=32.4u l=0.5u
xhB2 hB2 pB vdd vdd sg13_lv_pmos w=8u l=0.26u
xpB2 n2 n1 hB2 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnB2 n2 n1 fB2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfB2 fB2 nB vss vss sg13_lv_nmos w=4.8u l=0.26u
xhAA2 hAA2 pF vdd vdd sg13_lv_pmos w=7u l=0.5u
xpAA2 n2 n4 hAA2 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnAA2 n2 n4 fAA2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfAA2 fAA2 nF vss vss sg13_lv_nmos w=5u l=0.5u
xhBB2 hBB2 pB vdd vdd sg13_lv_pmos w=4u l=0.26u
xpBB2 n2 n4 hBB2 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnBB2 n2 n4 fBB2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfBB2 fBB2 nB vss vss sg13_lv_nmos w=2.4u l=0.26u
xta2n t2 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; dummy buffer, output open
xta2p t2 n2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xtb2n u2 t2 vss vss sg13_lv_nmos w=1u l=0.13u
xtb2p u2 t2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xz2 n2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* stage 3, slow input n2, fast input n5
xhA3 hA3 pA vdd vdd sg13_lv_pmos w=20u l=0.5u
xpA3 n3 n2 hA3 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnA3 n3 n2 fA3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfA3 fA3 nA vss vss sg13_lv_nmos w=32.4u l=0.5u
xhB3 hB3 pB vdd vdd sg13_lv_pmos w=8u l=0.26u
xpB3 n3 n2 hB3 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnB3 n3 n2 fB3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfB3 fB3 nB vss vss sg13_lv_nmos w=4.8u l=0.26u
xhAA3 hAA3 pF vdd vdd sg13_lv_pmos w=7u l=0.5u
xpAA3 n3 n5 hAA3 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnAA3 n3 n5 fAA3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfAA3 fAA3 nF vss vss sg13_lv_nmos w=5u l=0.5u
xhBB3 hBB3 pB vdd vdd sg13_lv_pmos w=4u l=0.26u
xpBB3 n3 n5 hBB3 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnBB3 n3 n5 fBB3 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfBB3 fBB3 nB vss vss sg13_lv_nmos w=2.4u l=0.26u
xta3n t3 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; dummy buffer, output open
xta3p t3 n3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xtb3n u3 t3 vss vss sg13_lv_nmos w=1u l=0.13u
xtb3p u3 t3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xz3 n3 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* stage 4, slow input n3, fast input n1
xhA4 hA4 pA vdd vdd sg13_lv_pmos w=20u l=0.5u
xpA4 n4 n3 hA4 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnA4 n4 n3 fA4 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfA4 fA4 nA vss vss sg13_lv_nmos w=32.4u l=0.5u
xhB4 hB4 pB vdd vdd sg13_lv_pmos w=8u l=0.26u
xpB4 n4 n3 hB4 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnB4 n4 n3 fB4 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfB4 fB4 nB vss vss sg13_lv_nmos w=4.8u l=0.26u
xhAA4 hAA4 pF vdd vdd sg13_lv_pmos w=7u l=0.5u
xpAA4 n4 n1 hAA4 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnAA4 n4 n1 fAA4 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfAA4 fAA4 nF vss vss sg13_lv_nmos w=5u l=0.5u
xhBB4 hBB4 pB vdd vdd sg13_lv_pmos w=4u l=0.26u
xpBB4 n4 n1 hBB4 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnBB4 n4 n1 fBB4 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfBB4 fBB4 nB vss vss sg13_lv_nmos w=2.4u l=0.26u
xta4n t4 n4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xta4p t4 n4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xtb4n ckb t4 vss vss sg13_lv_nmos w=1u l=0.13u
xtb4p ckb t4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xz4 n4 pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* stage 5, slow input n4, fast input n2
xhA5 hA5 pA vdd vdd sg13_lv_pmos w=20u l=0.5u
xpA5 n5 n4 hA5 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnA5 n5 n4 fA5 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfA5 fA5 nA vss vss sg13_lv_nmos w=32.4u l=0.5u
xhB5 hB5 pB vdd vdd sg13_lv_pmos w=8u l=0.26u
xpB5 n5 n4 hB5 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnB5 n5 n4 fB5 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfB5 fB5 nB vss vss sg13_lv_nmos w=4.8u l=0.26u
xhAA5 hAA5 pF vdd vdd sg13_lv_pmos w=7u l=0.5u
xpAA5 n5 n2 hAA5 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnAA5 n5 n2 fAA5 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfAA5 fAA5 nF vss vss sg13_lv_nmos w=5u l=0.5u
xhBB5 hBB5 pB vdd vdd sg13_lv_pmos w=4u l=0.26u
xpBB5 n5 n2 hBB5 vdd sg13_lv_pmos w=12u l=0.13u ng=2
xnBB5 n5 n2 fBB5 vss sg13_lv_nmos w=4u l=0.13u ng=2
xfBB5 fBB5 nB vss vss sg13_lv_nmos w=2.4u l=0.26u
xta5n t5 n5 vss vss sg13_lv_nmos w=0.5u l=0.13u ; dummy buffer, output open
xta5p t5 n5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xtb5n u5 t5 vss vss sg13_lv_nmos w=1u l=0.13u
xtb5p u5 t5 vdd vdd sg13_lv_pmos w=2u l=0.13u
xz5 n5 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends illoc_ring
