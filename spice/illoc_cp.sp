* illoc_cp: charge pump of the Illoc PLL with its unity-gain buffer (schematic, sg13_lv devices).
* Ports: vdd vss up upb dn dnb ic0 ic1 ic2 cal vcal ib_cp ib_buf vctrl
* Icp = 8*(k+1) uA for k = ic2 ic1 ic0: sourced into vctrl while up = 1, sunk while dn = 1; otherwise
* the current is steered into vbuf, which a unity-gain buffer holds at vctrl. cal = 1 switches the
* buffer's input to vcal and its output onto vctrl. The bias sinks 8 uA from ib_cp and about 10 uA
* from ib_buf, each through a diode-connected PMOS here.
* Source and sink are wide-swing cascode mirrors; the sink's reference leg copies the source's
* output leg (mirror and cascode at the same drain voltages), so up and dn match by construction.

* ---- Inverter for the code bits (private helper).
.subckt illoc_cp_inv vdd vss a y
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends illoc_cp_inv

.subckt illoc_cp vdd vss up upb dn dnb ic0 ic1 ic2 cal vcal ib_cp ib_buf vctrl
* ---- Code and cal inverters.
xi0 vdd vss ic0 ic0b illoc_cp_inv
xi1 vdd vss ic1 ic1b illoc_cp_inv
xi2 vdd vss ic2 ic2b illoc_cp_inv
xic vdd vss cal calb illoc_cp_inv

* ---- Pump reference: 8 uA sunk by the bias through this PMOS diode (wide-swing cascoded).
xpr  pr  ib_cp vdd vdd sg13_lv_pmos w=6u l=1u      ; PMOS unit: 8 uA near gm/ID 10 at L = 1 um (long for output resistance)
xprc ib_cp vcp pr  vdd sg13_lv_pmos w=6u l=0.5u    ; cascode of the reference, so its mirror sees the output leg's Vsd
* PMOS cascode bias vcp: 8 uA from an NMOS unit into a narrow PMOS diode.
xpcb vcp vcp vdd vdd sg13_lv_pmos w=1.3u l=1u      ; W/L 1/4.6 of the unit: vcp sits about one Vdsat below the unit's gate
xncb vcp nb  vss vss sg13_lv_nmos w=2u l=1u        ; NMOS unit current into the vcp diode
xsuv vcp vdd vss vss sg13_lv_nmos w=0.15u l=20u    ; start-up: a weak sink holds vcp low while no current flows, so the cascoded diode conducts from pd (doc/notes/cp-start-deadlock.md)
* NMOS reference: a PMOS output leg (mirror + cascode) into the wide-swing NMOS diode.
xpn  pn  ib_cp vdd vdd sg13_lv_pmos w=6u l=1u      ; copy of the pump's source leg
xpnc nb  vcp  pn  vdd sg13_lv_pmos w=6u l=0.5u
xnnc nb  vcn  nn  vss sg13_lv_nmos w=2u l=0.5u     ; cascode of the NMOS reference (diode taken at its drain)
xnn  nn  nb   vss vss sg13_lv_nmos w=2u l=1u       ; NMOS unit: 8 uA at L = 1 um
* NMOS cascode bias vcn: 8 uA from a PMOS unit into a narrow NMOS diode.
xpvn pvn ib_cp vdd vdd sg13_lv_pmos w=6u l=1u
xpvnc vcn vcp pvn vdd sg13_lv_pmos w=6u l=0.5u
xnvn vcn vcn vss vss sg13_lv_nmos w=0.45u l=1u     ; W/L 1/4.4 of the NMOS unit: vcn about one Vdsat above the unit's gate

* ---- Source: 1 unit always on, then 1, 2, 4 units switched at the gate by ic0, ic1, ic2.
* each leg has its own cascode of the same density as the reference's, so every mirror sees the
* reference's Vsd and Icp steps by exact unit ratios
xps0 ps0 ib_cp vdd vdd sg13_lv_pmos w=6u l=1u
xps1 ps1 pg1   vdd vdd sg13_lv_pmos w=6u l=1u
xps2 ps2 pg2   vdd vdd sg13_lv_pmos w=6u l=1u m=2
xps4 ps4 pg4   vdd vdd sg13_lv_pmos w=6u l=1u m=4
xpc0 sp  vcp   ps0 vdd sg13_lv_pmos w=6u l=0.5u
xpc1 sp  vcp   ps1 vdd sg13_lv_pmos w=6u l=0.5u
xpc2 sp  vcp   ps2 vdd sg13_lv_pmos w=6u l=0.5u m=2
xpc4 sp  vcp   ps4 vdd sg13_lv_pmos w=6u l=0.5u m=4
* gate switches: the leg's gate to ib_cp while the bit is 1, to vdd (off) while 0
xpt1n pg1 ic0 ib_cp vss sg13_lv_nmos w=0.5u l=0.13u
xpt1p pg1 ic0b ib_cp vdd sg13_lv_pmos w=0.5u l=0.13u
xpo1  pg1 ic0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpt2n pg2 ic1 ib_cp vss sg13_lv_nmos w=0.5u l=0.13u
xpt2p pg2 ic1b ib_cp vdd sg13_lv_pmos w=0.5u l=0.13u
xpo2  pg2 ic1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpt4n pg4 ic2 ib_cp vss sg13_lv_nmos w=0.5u l=0.13u
xpt4p pg4 ic2b ib_cp vdd sg13_lv_pmos w=0.5u l=0.13u
xpo4  pg4 ic2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* ---- Sink: the same, from nb.
xns0 ns0 nb  vss vss sg13_lv_nmos w=2u l=1u
xns1 ns1 ng1 vss vss sg13_lv_nmos w=2u l=1u
xns2 ns2 ng2 vss vss sg13_lv_nmos w=2u l=1u m=2
xns4 ns4 ng4 vss vss sg13_lv_nmos w=2u l=1u m=4
xnc0 sn  vcn ns0 vss sg13_lv_nmos w=2u l=0.5u
xnc1 sn  vcn ns1 vss sg13_lv_nmos w=2u l=0.5u
xnc2 sn  vcn ns2 vss sg13_lv_nmos w=2u l=0.5u m=2
xnc4 sn  vcn ns4 vss sg13_lv_nmos w=2u l=0.5u m=4
xnt1n ng1 ic0 nb vss sg13_lv_nmos w=0.5u l=0.13u
xnt1p ng1 ic0b nb vdd sg13_lv_pmos w=0.5u l=0.13u
xno1  ng1 ic0b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnt2n ng2 ic1 nb vss sg13_lv_nmos w=0.5u l=0.13u
xnt2p ng2 ic1b nb vdd sg13_lv_pmos w=0.5u l=0.13u
xno2  ng2 ic1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnt4n ng4 ic2 nb vss sg13_lv_nmos w=0.5u l=0.13u
xnt4p ng4 ic2b nb vdd sg13_lv_pmos w=0.5u l=0.13u
xno4  ng4 ic2b vss vss sg13_lv_nmos w=0.5u l=0.13u

* ---- Steering switches (current always flows: to vctrl while up/dn, else to vbuf), with dummies.
xsup  vctrl upb sp vdd sg13_lv_pmos w=8u l=0.13u      ; up = 1: source into vctrl
xsupi vbuf  up  sp vdd sg13_lv_pmos w=8u l=0.13u      ; up = 0: source into vbuf
xsdn  vctrl dn  sn vss sg13_lv_nmos w=4u l=0.13u      ; dn = 1: sink from vctrl
xsdni vbuf  dnb sn vss sg13_lv_nmos w=4u l=0.13u      ; dn = 0: sink from vbuf
xdup  vctrl up  vctrl vdd sg13_lv_pmos w=4u l=0.13u   ; dummy, half of xsup, opposite phase: cancels its channel charge on vctrl
xddn  vctrl dnb vctrl vss sg13_lv_nmos w=2u l=0.13u   ; dummy, half of xsdn

* ---- Unity-gain buffer: PMOS-input and NMOS-input 5-transistor OTAs in parallel (the window
* 0.25-0.75 vdd is beyond either pair alone), output vbuf fed back to both inverting inputs.
* Input: vctrl while cal = 0, vcal while cal = 1.
xmin1 inp calb vctrl vss sg13_lv_nmos w=1u l=0.13u
xmip1 inp cal  vctrl vdd sg13_lv_pmos w=2u l=0.13u
xmin2 inp cal  vcal  vss sg13_lv_nmos w=1u l=0.13u
xmip2 inp calb vcal  vdd sg13_lv_pmos w=2u l=0.13u
* Tail bias from ib_buf: PMOS diode (10 uA), a PMOS leg into an NMOS diode for the NMOS tail.
xpb  ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u   ; 10 uA diode
xpbn nbt ib_buf vdd vdd sg13_lv_pmos w=4u l=1u      ; 10 uA into the NMOS tail diode
xnbt nbt nbt vss vss sg13_lv_nmos w=1.5u l=1u       ; NMOS tail reference
* PMOS pair: tail 10 uA, plus 30 x 10 uA while cal = 1 (gate switched).
xpt0 tp ib_buf vdd vdd sg13_lv_pmos w=4u l=1u
xptb tp pgb vdd vdd sg13_lv_pmos w=4u l=1u m=30     ; boost while cal = 1: settles 63.75 pF in 320 ns
xpgbn pgb cal ib_buf vss sg13_lv_nmos w=0.5u l=0.13u
xpgbp pgb calb ib_buf vdd sg13_lv_pmos w=0.5u l=0.13u
xpgbo pgb cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpp1 pa inp  tp vdd sg13_lv_pmos w=20u l=0.26u      ; PMOS pair
xpp2 vbuf vbuf tp vdd sg13_lv_pmos w=20u l=0.26u
xpl1 pa pa vss vss sg13_lv_nmos w=6u l=0.5u         ; NMOS mirror load (diode on the + side)
xpl2 vbuf pa vss vss sg13_lv_nmos w=6u l=0.5u
* NMOS pair: tail 10 uA, plus 30 x while cal = 1.
xnt0 tn nbt vss vss sg13_lv_nmos w=1.5u l=1u
xntb tn ngb vss vss sg13_lv_nmos w=1.5u l=1u m=30
xngbn ngb cal nbt vss sg13_lv_nmos w=0.5u l=0.13u
xngbp ngb calb nbt vdd sg13_lv_pmos w=0.5u l=0.13u
xngbo ngb calb vss vss sg13_lv_nmos w=0.5u l=0.13u
xnp1 na inp  tn vss sg13_lv_nmos w=10u l=0.26u      ; NMOS pair
xnp2 vbuf vbuf tn vss sg13_lv_nmos w=10u l=0.26u
xnl1 na na vdd vdd sg13_lv_pmos w=16u l=0.5u        ; PMOS mirror load
xnl2 vbuf na vdd vdd sg13_lv_pmos w=16u l=0.5u
* Output: vbuf holds the idle branch; a 1 pF cmim keeps it steady while the current steers and
* sets the buffer's dominant pole in lock (the mirror poles sit well above gm/1 pF).
xcb vbuf vss cap_cmim w=25.8u l=25.8u               ; 1.0 pF
* cal = 1: vbuf onto vctrl (the filter shorts its R meanwhile).
xcn vctrl cal  vbuf vss sg13_lv_nmos w=10u l=0.13u
xcp vctrl calb vbuf vdd sg13_lv_pmos w=20u l=0.13u
.ends illoc_cp
