* illoc_vco: current-steering interpolating ring oscillator (five stages of A, B, AA, BB).
*
* Ports (architecture, "Blocks and ports"): vdd vss vctrl b0 b1 pd ckd ckb
*   vctrl  control voltage, window 0.25-0.75 vdd; it reaches two MOS gates only (xvn, xvp).
*   b1 b0  band 0..3 (higher is faster); b0 adds one unit, b1 two units of drive.
*   pd     1 = every current off, ring stopped in a fixed state; 0 = run.
*   ckd    tap of node n1 through two inverters, rail to rail, to the divider.
*   ckb    tap of node n4 through two inverters, rail to rail, to the output buffer.
*
* Reading of the technique (ISSCC paper 17.6, "A 1V 18GHz Clock Generator in a 65nm PD-SOI
* Technology", Fig. 17.6.1), as drawn here:
*   - Node n_k of stage k is driven by four current-starved inverters. A_k and B_k take the
*     slow phase n_(k-1) (the plain ring); AA_k and BB_k take the fast phase n_(k-3), which in a
*     five-stage inverting ring has the right polarity and leads n_(k-1) by two stage delays.
*     Each node therefore carries the inputs of A and B of the next stage and of AA and BB of
*     the stage three further on: four inverter inputs on every node, plus one tap or dummy.
*   - Each inverter is a header PMOS and a footer NMOS (the current sources, L = 0.26 um) around
*     a switch pair (L = 0.13 um). Four mirrored bias lines set the legs' currents:
*       A   fixed: Iref = (vdd - VGS)/R from an rppd resistor; A alone drives at the window's
*           bottom in band 0 (the ring in fanout of four of the paper).
*       AA  fast-phase weight  I_F = V(pF)/R0 - Ip(vctrl): a PMOS V-to-I with rppd degeneration
*           takes Ip = (vdd - vctrl - |VGS|)/Rp out of a resistive sink, so as vctrl rises the
*           current is steered into AA and the phase moves from the slow input towards the fast
*           one (interpolation). It acts from the bottom of the window, where an NMOS V-to-I is
*           still below threshold at the fast cold corner.
*       B   slow-phase drive  I_n = (vctrl - VGS)/Rn: an NMOS V-to-I with rppd degeneration
*           blends B into A in the upper half of the window, where Ip has run out;
*       BB  the same line at half width: fast-phase drive rising with B.
*     So the slow pair (A, B) and the fast pair (AA, BB) share each stage's load, and vctrl
*     moves weight from the first to the second and adds drive on top.
*   - Bands: b0 adds one unit and b1 two units both to Iref (A) and to the AA sink (R0), so a
*     band raises the slow drive and the fast weight together. The slow side is kept stronger
*     than the fast side (AA + BB below about 0.6 of A + B) everywhere: with the fast side
*     as strong as the slow one the ring falls into the fast path's own mode, the phases run
*     backwards at about 40% of the frequency (doc/notes/vco-wrong-mode.md).
*   - pd: one inverter makes pdb; switches open every resistor branch, clamps pull the NMOS
*     bias lines to vss and the PMOS lines to vdd, and the ring's nodes are held odd low, even
*     high (one defect at n1), so the ring restarts the same way every time pd falls.
*
* Loads: 20 fF wire estimate on each stage node and 30 fF on each tap (cw..., architecture,
* "Tuning budget"). Every node drives one two-inverter buffer: n1 and n4 the taps, n2, n3, n5
* identical dummies whose outputs are left open.
*
* Sizing tables: build/tables/summary.md (tools/gmid.py), build/tables/fo4.md. Figures quoted
* in the comments come from the osc bench (benches/osc.py) on this schematic.
.subckt illoc_vco vdd vss vctrl b0 b1 pd ckd ckb

* ---- power-down
xpi pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; logic inverter, L min (fo4.md: L = 0.13 um for logic)
xni pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ; logic inverter

* ---- A: reference current, band-scaled. Iref = (vdd - VGS(nA))/R, about 21 uA at tt band 0
xsr r1 pd vdd vdd sg13_lv_pmos w=2u l=0.13u ; pd switch; 2 um keeps its drop under 10 mV at 53 uA (band 3)
xra r1 nA vss rppd w=0.5u l=61.538u ; 32 kOhm (123 squares): band 0 bottom near 290 MHz at tt
xrab0 r1 rab0m vss rppd w=0.5u l=123.077u ; 64 kOhm: b0 adds one half-unit of Iref (band unit)
xsab0 rab0m b0 nA vss sg13_lv_nmos w=1u l=0.13u ; band switch, on at VGS = vdd - 0.55 V
xrab1 r1 rab1m vss rppd w=0.5u l=61.538u ; 32 kOhm: b1 adds two band units
xsab1 rab1m b1 nA vss sg13_lv_nmos w=1u l=0.13u ; band switch
xdna nA nA vss vss sg13_lv_nmos w=1u l=0.26u ; 21 uA/um at band 0: gm/ID about 8.5 (summary.md, nmos L=0.26)
xmpa pA nA vss vss sg13_lv_nmos w=1u l=0.26u ; copies Iref into the PMOS diode
xdpa pA pA vdd vdd sg13_lv_pmos w=3u l=0.26u ; 7 uA/um: gm/ID about 8.5 (summary.md, pmos L=0.26); headers 12 um = x4

* ---- B (and BB): NMOS V-to-I, In = (vctrl - VGS)/Rn, 0 to about 25 uA over the window at tt
xvn pB vctrl sn vss sg13_lv_nmos w=4u l=0.5u ; gate on vctrl; L = 0.5 um for matching and flicker
xrn sn snx vss rppd w=0.5u l=25u ; 13 kOhm: B's share of the Kvco in the upper half of the window
xsn snx pdb vss vss sg13_lv_nmos w=2u l=0.13u ; pd switch
xdpb pB pB vdd vdd sg13_lv_pmos w=4u l=0.26u ; diode, equal to one B header (ratio 1)
xmnb nB pB vdd vdd sg13_lv_pmos w=4u l=0.26u ; copies In into the NMOS diode
xdnb nB nB vss vss sg13_lv_nmos w=1.2u l=0.26u ; diode, equal to one B footer (ratio 1)

* ---- AA: fast-phase weight, I_F = V(pF)*(1/R0 + b0/Rb0 + 2*b1/Rb0) - Ip(vctrl), clipped at 0
xr0 pF r0x vss rppd w=0.5u l=57.692u ; 30 kOhm: sink about 25 uA, just above Ip at the bottom (AA nearly off in band 0)
xs0 r0x pdb vss vss sg13_lv_nmos w=2u l=0.13u ; pd switch for all three sinks
xrb0 pF rb0m vss rppd w=0.5u l=38.462u ; 20 kOhm: b0 adds one unit of fast weight
xsb0 rb0m b0 r0x vss sg13_lv_nmos w=1u l=0.13u ; band switch
xrb1 pF rb1m vss rppd w=0.5u l=19.231u ; 10 kOhm: b1 adds two units
xsb1 rb1m b1 r0x vss sg13_lv_nmos w=1u l=0.13u ; band switch
xvp pF vctrl sp vdd sg13_lv_pmos w=8u l=0.5u ; gate on vctrl; takes Ip out of the sink
xrp vdd sp vss rppd w=0.5u l=38.462u ; 20 kOhm: Ip about 17 uA at 0.25 vdd falling to 0 near 0.7 vdd
xdpf pF pF vdd vdd sg13_lv_pmos w=4u l=0.26u ; diode, equal to one AA header (ratio 1)
xmnf nF pF vdd vdd sg13_lv_pmos w=4u l=0.26u ; copies I_F into the NMOS diode
xdnf nF nF vss vss sg13_lv_nmos w=1.2u l=0.26u ; diode, equal to one AA footer (ratio 1)

* ---- pd clamps: NMOS lines to vss, PMOS lines to vdd (no leg can conduct)
xcnA nA pd vss vss sg13_lv_nmos w=0.5u l=0.13u ; clamp
xcnB nB pd vss vss sg13_lv_nmos w=0.5u l=0.13u ; clamp
xcnF nF pd vss vss sg13_lv_nmos w=0.5u l=0.13u ; clamp
xcpA pA pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; clamp
xcpB pB pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; clamp
xcpF pF pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; clamp

* ---- ring. Leg sizes, the same in every stage:
*   switches  PMOS 1.5 um / NMOS 0.5 um at L = 0.13 um: they only switch (the sources set the
*             current), and at L = 0.26 um their gate load slowed band 3 below its target;
*             3:1 balances the weaker PMOS (summary.md: pmos ID/W about a quarter of nmos).
*   A         header 12 um, footer 4 um (x4 of the A diodes): 85 uA at tt band 0.
*   B, AA     header 4 um, footer 1.2 um (x1 of their diodes).
*   BB        header 2 um, footer 0.6 um: half of B, keeps the fast side below the slow side.
* stage 1: slow input n5, fast input n3
xhA1 hA1 pA vdd vdd sg13_lv_pmos w=12u l=0.26u ; A header
xpA1 n1 n5 hA1 vdd sg13_lv_pmos w=1.5u l=0.13u ; A switch
xnA1 n1 n5 fA1 vss sg13_lv_nmos w=0.5u l=0.13u ; A switch
xfA1 fA1 nA vss vss sg13_lv_nmos w=4u l=0.26u ; A footer
xhB1 hB1 pB vdd vdd sg13_lv_pmos w=4u l=0.26u ; B header
xpB1 n1 n5 hB1 vdd sg13_lv_pmos w=1.5u l=0.13u ; B switch
xnB1 n1 n5 fB1 vss sg13_lv_nmos w=0.5u l=0.13u ; B switch
xfB1 fB1 nB vss vss sg13_lv_nmos w=1.2u l=0.26u ; B footer
xhAA1 hAA1 pF vdd vdd sg13_lv_pmos w=4u l=0.26u ; AA header
xpAA1 n1 n3 hAA1 vdd sg13_lv_pmos w=1.5u l=0.13u ; AA switch
xnAA1 n1 n3 fAA1 vss sg13_lv_nmos w=0.5u l=0.13u ; AA switch
xfAA1 fAA1 nF vss vss sg13_lv_nmos w=1.2u l=0.26u ; AA footer
xhBB1 hBB1 pB vdd vdd sg13_lv_pmos w=2u l=0.26u ; BB header
xpBB1 n1 n3 hBB1 vdd sg13_lv_pmos w=1.5u l=0.13u ; BB switch
xnBB1 n1 n3 fBB1 vss sg13_lv_nmos w=0.5u l=0.13u ; BB switch
xfBB1 fBB1 nB vss vss sg13_lv_nmos w=0.6u l=0.26u ; BB footer
cw1 n1 vss 20f ; estimated wire load of a stage node (architecture, Tuning budget)
xta1n t1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; tap buffer, first inverter (small: light node load)
xta1p t1 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; tap buffer, Wp = 2 Wn (fo4.md: rise and fall within 8%)
xtb1n ckd t1 vss vss sg13_lv_nmos w=1u l=0.13u ; tap buffer, second inverter
xtb1p ckd t1 vdd vdd sg13_lv_pmos w=2u l=0.13u ; tap buffer, second inverter
xz1 n1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ; pd holds n1 low (least width: 0.3 fF on the node)
* stage 2: slow input n1, fast input n4
xhA2 hA2 pA vdd vdd sg13_lv_pmos w=12u l=0.26u ; A header
xpA2 n2 n1 hA2 vdd sg13_lv_pmos w=1.5u l=0.13u ; A switch
xnA2 n2 n1 fA2 vss sg13_lv_nmos w=0.5u l=0.13u ; A switch
xfA2 fA2 nA vss vss sg13_lv_nmos w=4u l=0.26u ; A footer
xhB2 hB2 pB vdd vdd sg13_lv_pmos w=4u l=0.26u ; B header
xpB2 n2 n1 hB2 vdd sg13_lv_pmos w=1.5u l=0.13u ; B switch
xnB2 n2 n1 fB2 vss sg13_lv_nmos w=0.5u l=0.13u ; B switch
xfB2 fB2 nB vss vss sg13_lv_nmos w=1.2u l=0.26u ; B footer
xhAA2 hAA2 pF vdd vdd sg13_lv_pmos w=4u l=0.26u ; AA header
xpAA2 n2 n4 hAA2 vdd sg13_lv_pmos w=1.5u l=0.13u ; AA switch
xnAA2 n2 n4 fAA2 vss sg13_lv_nmos w=0.5u l=0.13u ; AA switch
xfAA2 fAA2 nF vss vss sg13_lv_nmos w=1.2u l=0.26u ; AA footer
xhBB2 hBB2 pB vdd vdd sg13_lv_pmos w=2u l=0.26u ; BB header
xpBB2 n2 n4 hBB2 vdd sg13_lv_pmos w=1.5u l=0.13u ; BB switch
xnBB2 n2 n4 fBB2 vss sg13_lv_nmos w=0.5u l=0.13u ; BB switch
xfBB2 fBB2 nB vss vss sg13_lv_nmos w=0.6u l=0.26u ; BB footer
cw2 n2 vss 20f ; estimated wire load of a stage node (architecture, Tuning budget)
xta2n t2 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; dummy buffer, first inverter (small: light node load)
xta2p t2 n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; dummy buffer, Wp = 2 Wn (fo4.md: rise and fall within 8%)
xtb2n u2 t2 vss vss sg13_lv_nmos w=1u l=0.13u ; dummy buffer, second inverter
xtb2p u2 t2 vdd vdd sg13_lv_pmos w=2u l=0.13u ; dummy buffer, second inverter
xz2 n2 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; pd holds n2 high
* stage 3: slow input n2, fast input n5
xhA3 hA3 pA vdd vdd sg13_lv_pmos w=12u l=0.26u ; A header
xpA3 n3 n2 hA3 vdd sg13_lv_pmos w=1.5u l=0.13u ; A switch
xnA3 n3 n2 fA3 vss sg13_lv_nmos w=0.5u l=0.13u ; A switch
xfA3 fA3 nA vss vss sg13_lv_nmos w=4u l=0.26u ; A footer
xhB3 hB3 pB vdd vdd sg13_lv_pmos w=4u l=0.26u ; B header
xpB3 n3 n2 hB3 vdd sg13_lv_pmos w=1.5u l=0.13u ; B switch
xnB3 n3 n2 fB3 vss sg13_lv_nmos w=0.5u l=0.13u ; B switch
xfB3 fB3 nB vss vss sg13_lv_nmos w=1.2u l=0.26u ; B footer
xhAA3 hAA3 pF vdd vdd sg13_lv_pmos w=4u l=0.26u ; AA header
xpAA3 n3 n5 hAA3 vdd sg13_lv_pmos w=1.5u l=0.13u ; AA switch
xnAA3 n3 n5 fAA3 vss sg13_lv_nmos w=0.5u l=0.13u ; AA switch
xfAA3 fAA3 nF vss vss sg13_lv_nmos w=1.2u l=0.26u ; AA footer
xhBB3 hBB3 pB vdd vdd sg13_lv_pmos w=2u l=0.26u ; BB header
xpBB3 n3 n5 hBB3 vdd sg13_lv_pmos w=1.5u l=0.13u ; BB switch
xnBB3 n3 n5 fBB3 vss sg13_lv_nmos w=0.5u l=0.13u ; BB switch
xfBB3 fBB3 nB vss vss sg13_lv_nmos w=0.6u l=0.26u ; BB footer
cw3 n3 vss 20f ; estimated wire load of a stage node (architecture, Tuning budget)
xta3n t3 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; dummy buffer, first inverter (small: light node load)
xta3p t3 n3 vdd vdd sg13_lv_pmos w=1u l=0.13u ; dummy buffer, Wp = 2 Wn (fo4.md: rise and fall within 8%)
xtb3n u3 t3 vss vss sg13_lv_nmos w=1u l=0.13u ; dummy buffer, second inverter
xtb3p u3 t3 vdd vdd sg13_lv_pmos w=2u l=0.13u ; dummy buffer, second inverter
xz3 n3 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ; pd holds n3 low (least width: 0.3 fF on the node)
* stage 4: slow input n3, fast input n1
xhA4 hA4 pA vdd vdd sg13_lv_pmos w=12u l=0.26u ; A header
xpA4 n4 n3 hA4 vdd sg13_lv_pmos w=1.5u l=0.13u ; A switch
xnA4 n4 n3 fA4 vss sg13_lv_nmos w=0.5u l=0.13u ; A switch
xfA4 fA4 nA vss vss sg13_lv_nmos w=4u l=0.26u ; A footer
xhB4 hB4 pB vdd vdd sg13_lv_pmos w=4u l=0.26u ; B header
xpB4 n4 n3 hB4 vdd sg13_lv_pmos w=1.5u l=0.13u ; B switch
xnB4 n4 n3 fB4 vss sg13_lv_nmos w=0.5u l=0.13u ; B switch
xfB4 fB4 nB vss vss sg13_lv_nmos w=1.2u l=0.26u ; B footer
xhAA4 hAA4 pF vdd vdd sg13_lv_pmos w=4u l=0.26u ; AA header
xpAA4 n4 n1 hAA4 vdd sg13_lv_pmos w=1.5u l=0.13u ; AA switch
xnAA4 n4 n1 fAA4 vss sg13_lv_nmos w=0.5u l=0.13u ; AA switch
xfAA4 fAA4 nF vss vss sg13_lv_nmos w=1.2u l=0.26u ; AA footer
xhBB4 hBB4 pB vdd vdd sg13_lv_pmos w=2u l=0.26u ; BB header
xpBB4 n4 n1 hBB4 vdd sg13_lv_pmos w=1.5u l=0.13u ; BB switch
xnBB4 n4 n1 fBB4 vss sg13_lv_nmos w=0.5u l=0.13u ; BB switch
xfBB4 fBB4 nB vss vss sg13_lv_nmos w=0.6u l=0.26u ; BB footer
cw4 n4 vss 20f ; estimated wire load of a stage node (architecture, Tuning budget)
xta4n t4 n4 vss vss sg13_lv_nmos w=0.5u l=0.13u ; tap buffer, first inverter (small: light node load)
xta4p t4 n4 vdd vdd sg13_lv_pmos w=1u l=0.13u ; tap buffer, Wp = 2 Wn (fo4.md: rise and fall within 8%)
xtb4n ckb t4 vss vss sg13_lv_nmos w=1u l=0.13u ; tap buffer, second inverter
xtb4p ckb t4 vdd vdd sg13_lv_pmos w=2u l=0.13u ; tap buffer, second inverter
xz4 n4 pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; pd holds n4 high
* stage 5: slow input n4, fast input n2
xhA5 hA5 pA vdd vdd sg13_lv_pmos w=12u l=0.26u ; A header
xpA5 n5 n4 hA5 vdd sg13_lv_pmos w=1.5u l=0.13u ; A switch
xnA5 n5 n4 fA5 vss sg13_lv_nmos w=0.5u l=0.13u ; A switch
xfA5 fA5 nA vss vss sg13_lv_nmos w=4u l=0.26u ; A footer
xhB5 hB5 pB vdd vdd sg13_lv_pmos w=4u l=0.26u ; B header
xpB5 n5 n4 hB5 vdd sg13_lv_pmos w=1.5u l=0.13u ; B switch
xnB5 n5 n4 fB5 vss sg13_lv_nmos w=0.5u l=0.13u ; B switch
xfB5 fB5 nB vss vss sg13_lv_nmos w=1.2u l=0.26u ; B footer
xhAA5 hAA5 pF vdd vdd sg13_lv_pmos w=4u l=0.26u ; AA header
xpAA5 n5 n2 hAA5 vdd sg13_lv_pmos w=1.5u l=0.13u ; AA switch
xnAA5 n5 n2 fAA5 vss sg13_lv_nmos w=0.5u l=0.13u ; AA switch
xfAA5 fAA5 nF vss vss sg13_lv_nmos w=1.2u l=0.26u ; AA footer
xhBB5 hBB5 pB vdd vdd sg13_lv_pmos w=2u l=0.26u ; BB header
xpBB5 n5 n2 hBB5 vdd sg13_lv_pmos w=1.5u l=0.13u ; BB switch
xnBB5 n5 n2 fBB5 vss sg13_lv_nmos w=0.5u l=0.13u ; BB switch
xfBB5 fBB5 nB vss vss sg13_lv_nmos w=0.6u l=0.26u ; BB footer
cw5 n5 vss 20f ; estimated wire load of a stage node (architecture, Tuning budget)
xta5n t5 n5 vss vss sg13_lv_nmos w=0.5u l=0.13u ; dummy buffer, first inverter (small: light node load)
xta5p t5 n5 vdd vdd sg13_lv_pmos w=1u l=0.13u ; dummy buffer, Wp = 2 Wn (fo4.md: rise and fall within 8%)
xtb5n u5 t5 vss vss sg13_lv_nmos w=1u l=0.13u ; dummy buffer, second inverter
xtb5p u5 t5 vdd vdd sg13_lv_pmos w=2u l=0.13u ; dummy buffer, second inverter
xz5 n5 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ; pd holds n5 low (least width: 0.3 fF on the node)

cwd ckd vss 30f ; estimated wire load of the divider tap
cwb ckb vss 30f ; estimated wire load of the output tap
.ends illoc_vco
