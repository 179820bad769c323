* Illoc window monitor

.subckt illoc_mon vdd vss pd vctrl vlo vhi lo hi

* power-down
* Every branch starts on vddi. In pd this one short PMOS, whose threshold is the highest of the
* kit's lengths, opens them all: at ff and 125 C the long devices leak about 25 nA/um with their
* gates at a rail, over 0.2 uA in all. pd needs no inverter, and the outputs are clamped low.
xon  vddi pd   vdd vdd sg13_lv_pmos w=4u l=0.13u ; 2 mV at the cell's 4 uA
xclo lo   pd   vss vss sg13_lv_nmos w=0.3u l=0.13u
xchi hi   pd   vss vss sg13_lv_nmos w=0.3u l=0.13u

* reference
* Our own reference rather than a current from illoc_bias: a long PMOS with its gate on pd, so it
* stops in pd with no switch and needs no start-up. Its current moves from 0.22 to 0.54 uA over
* the corners, but the trip points rest on the taps and on device ratios, not on the current.
xref vbn  pd   vddi vdd sg13_lv_pmos w=0.3u l=30u ; 0.35 uA at tt
xdn  vbn  vbn  vss  vss sg13_lv_nmos w=1u l=2u    ; the NMOS unit, 0.35 uA/um at L = 2 um, weak inversion (summary.md: gm/ID 20 at 1.24 uA/um at L = 0.5 um)
xmp  vbp  vbn  vss  vss sg13_lv_nmos w=1u l=2u
xdp  vbp  vbp  vddi vdd sg13_lv_pmos w=1u l=2u    ; the PMOS unit

* high tap: NMOS pair, hi = 1 while vctrl > vhi
xht  sh   vbn   vss  vss sg13_lv_nmos w=2u l=2u   ; two units, 0.9 uA at tt with its drain above the unit's
xh1  ha   vctrl sh   vss sg13_lv_nmos w=3u l=1u   ; 0.15 uA/um, far past gm/ID 20 (summary.md), so gm/ID sits near its weak-inversion top; 3 um2 keeps vctrl's load under 50 fF
xh2  hb   vhi   sh   vss sg13_lv_nmos w=3u l=1u
xhda ha   ha    vddi vdd sg13_lv_pmos w=4u l=4u   ; weak inversion keeps ha high enough for the pair at 1.14 V; 16 um2 for matching
xhdb hb   hb    vddi vdd sg13_lv_pmos w=4u l=4u
xh6  hc   ha    vddi vdd sg13_lv_pmos w=4u l=4u
xh7  ho   hb    vddi vdd sg13_lv_pmos w=4u l=4u
xh8  hc   hc    vss  vss sg13_lv_nmos w=0.3u l=24u ; strong inversion puts hc near the inverter's threshold, where ho trips, so xh6 and xh7 see equal drains
xh9  ho   hc    vss  vss sg13_lv_nmos w=0.3u l=24u
xhip hi   ho    vddi vdd sg13_lv_pmos w=0.6u l=2u  ; long, since with vctrl resting on a threshold ho rests near this inverter's own; it then draws 1.8 uA at tt, 3.4 uA at ff
xhin hi   ho    vss  vss sg13_lv_nmos w=0.3u l=2u

* high tap hysteresis
* A third of a unit, an eighth of the tail, goes to the side that is ahead, so the pair must
* overcome it to trip back. Three units in series give the third and keep the unit's threshold
* over the corners, where a narrow device would not. The pair that steers it compares hi with
* vhi, so one side always conducts: with hi and its complement the stack's drain fell to vss
* between them on every trip, and the transient's time step collapsed there.
xhh1 hh1  vbn   vss  vss sg13_lv_nmos w=1u l=2u
xhh2 hh2  vbn   hh1  vss sg13_lv_nmos w=1u l=2u
xhh3 hh   vbn   hh2  vss sg13_lv_nmos w=1u l=2u
xhsa ha   hi    hh   vss sg13_lv_nmos w=0.5u l=0.13u
xhsb hb   vhi   hh   vss sg13_lv_nmos w=0.5u l=0.13u

* low tap: PMOS pair, lo = 1 while vctrl < vlo; an NMOS pair would be off at 0.285 V
xlt  sl   vbp   vddi vdd sg13_lv_pmos w=2u l=2u   ; two units, 0.8 uA at tt
xl1  la   vctrl sl   vdd sg13_lv_pmos w=3u l=1u   ; 0.14 uA/um, past gm/ID 20 (summary.md); 3 um2 as xh1
xl2  lb   vlo   sl   vdd sg13_lv_pmos w=3u l=1u
xlda la   la    vss  vss sg13_lv_nmos w=4u l=4u   ; weak inversion keeps la low enough for the pair at 1.14 V; 16 um2 for matching
xldb lb   lb    vss  vss sg13_lv_nmos w=4u l=4u
xl6  lc   lb    vss  vss sg13_lv_nmos w=4u l=4u
xl7  lx   la    vss  vss sg13_lv_nmos w=4u l=4u
xl8  lc   lc    vddi vdd sg13_lv_pmos w=1.5u l=8u  ; lc near the inverter's threshold, where lx trips, so xl6 and xl7 see equal drains
xl9  lx   lc    vddi vdd sg13_lv_pmos w=1.5u l=8u
xlip lo   lx    vddi vdd sg13_lv_pmos w=0.6u l=2u  ; long, as xhip
xlin lo   lx    vss  vss sg13_lv_nmos w=0.3u l=2u

* low tap hysteresis
* A quarter of a unit from five in series, a tenth of the tail, steered by lo against vlo. The
* PMOS pair runs at a lower gm/ID, so it needs less than the high side for the same hysteresis.
xlh1 lh1  vbp   vddi vdd sg13_lv_pmos w=1u l=2u
xlh2 lh2  vbp   lh1  vdd sg13_lv_pmos w=1u l=2u
xlh3 lh3  vbp   lh2  vdd sg13_lv_pmos w=1u l=2u
xlh4 lh4  vbp   lh3  vdd sg13_lv_pmos w=1u l=2u
xlh5 lh   vbp   lh4  vdd sg13_lv_pmos w=1u l=2u
xlsa la   vlo   lh   vdd sg13_lv_pmos w=1u l=0.13u
xlsb lb   lo    lh   vdd sg13_lv_pmos w=1u l=0.13u

.ends illoc_mon
