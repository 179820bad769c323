* illoc_obuf: output buffer, an inverter chain from the ring's tap ckb into the 200 fF pad load.
*
* Ports (architecture, "Blocks and ports"): vdd vss in out
*   in   ckb, already rail to rail from the ring's tap buffer (spice/illoc_vco.sp).
*   out  the clock output, into 200 fF (the bench and illoc_top add the load).
*
* Three inverters, taper about 3 (fo4.md: at L = 0.13 um the delay is nearly flat in width, so
* the taper is set by load: 0.75/1.5 um presents about 5 fF to the tap, 6/12 um drives 200 fF
* with edges near 60 ps at tt). Wp = 2 Wn in every stage puts the trip point near vdd/2
* (fo4.md, L = 0.13 um: rise and fall within 8% at every corner), so the chain adds little duty
* error to what the ring's tap delivers. L = 0.13 um: the block is logic. out is inverted from in.
* Duty restoration beyond balanced stages is not in this cut (doc/notes/vco-duty.md).
.subckt illoc_obuf vdd vss in out
xn1 o1 in vss vss sg13_lv_nmos w=0.75u l=0.13u ; first stage: light load on the tap
xp1 o1 in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; Wp = 2 Wn: trip point near vdd/2
xn2 o2 o1 vss vss sg13_lv_nmos w=2u l=0.13u ; taper about 3
xp2 o2 o1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; Wp = 2 Wn
xn3 out o2 vss vss sg13_lv_nmos w=6u l=0.13u ; drives 200 fF: taper about 3, fanout about 10
xp3 out o2 vdd vdd sg13_lv_pmos w=12u l=0.13u ; Wp = 2 Wn
.ends illoc_obuf
