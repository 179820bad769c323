* illoc_pfd: phase-frequency detector of the Illoc PLL (schematic, sg13_lv devices)

* ---- Flip-flop with D = vdd (private helper)
.subckt illoc_pfd_ff vdd vss ck late resetb y
xpx  x ck     vdd vdd sg13_lv_pmos w=0.3u l=0.26u   ; weak: x has the low half period to precharge, and it fights xnx while rst holds late high
xnx  x late   vss vss sg13_lv_nmos w=3u l=0.13u     ; clears x within the reset pulse at ss, so y cannot fall again before ck has been low
xnck y ck     s   vss sg13_lv_nmos w=6.35u l=0.13u  ; evaluate pair for about 25 fF on y
xnev s x      vss vss sg13_lv_nmos w=6.35u l=0.13u  ; next to vss, so x does not follow s down when ck rises
xpr  y resetb vdd vdd sg13_lv_pmos w=11.65u l=0.13u ; last gate of the reset loop, and it wins against the evaluate pair until x is cleared
.ends illoc_pfd_ff

.subckt illoc_pfd vdd vss ref fb rst up upb dn dnb

* ---- Flip-flops
xfup vdd vss ref late resetb yup illoc_pfd_ff
xfdn vdd vss fb  late resetb ydn illoc_pfd_ff

* ---- Output split, up side
* up is a transmission gate and an inverter from y, upb two inverters, so each pair switches
* together with sharp edges. The gates pass the falling y more slowly than the rising one:
* the pulse start lags by a gate delay, which narrows the pulse more at ss than at ff.
xtnu tu  vdd yup vss sg13_lv_nmos w=1.14u l=0.13u
xtpu tu  vss yup vdd sg13_lv_pmos w=1.93u l=0.13u
xnup up  tu  vss vss sg13_lv_nmos w=1.48u l=0.13u   ; up: 12 um of pump pmos gates
xpup up  tu  vdd vdd sg13_lv_pmos w=2.9u l=0.13u
xnqu qup yup vss vss sg13_lv_nmos w=1.3u l=0.13u
xpqu qup yup vdd vdd sg13_lv_pmos w=2.03u l=0.13u
xnub upb qup vss vss sg13_lv_nmos w=1.06u l=0.13u   ; upb: 8 um of pump pmos gate
xpub upb qup vdd vdd sg13_lv_pmos w=1.53u l=0.13u

* ---- Output split, dn side
xtnd td  vdd ydn vss sg13_lv_nmos w=0.31u l=0.13u
xtpd td  vss ydn vdd sg13_lv_pmos w=1.22u l=0.13u
xndn dn  td  vss vss sg13_lv_nmos w=0.6u l=0.13u    ; dn: 4 um of pump nmos gate
xpdn dn  td  vdd vdd sg13_lv_pmos w=1.83u l=0.13u
xnqd qdn ydn vss vss sg13_lv_nmos w=0.9u l=0.13u
xpqd qdn ydn vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xndb dnb qdn vss vss sg13_lv_nmos w=1.38u l=0.13u   ; dnb: 6 um of pump nmos gates
xpdb dnb qdn vdd vdd sg13_lv_pmos w=1.7u l=0.13u

* ---- Reset: both y low, or rst
xnri rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xpri rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpau mid  yup vdd vdd sg13_lv_pmos w=5.73u l=0.13u  ; series pull-up a fraction of the rppd, so the gate part of the delay stays small
xpad both ydn mid vdd sg13_lv_pmos w=5.73u l=0.13u
xrd  both late vss rppd w=0.5u l=6.58u              ; 3.4 kOhm into about 25 fF of gates on late
xnau late yup tail vss sg13_lv_nmos w=1u l=0.13u    ; one pull-down does: both y rise together at the end of the pulse
xnrt tail rstb vss vss sg13_lv_nmos w=1.5u l=0.13u
xprt late rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; rst holds late high: resetb low and x cleared
xnd  resetb late vss vss sg13_lv_nmos w=8.06u l=0.13u ; detector: strong nmos against a weak pmos trips near Vtn
xpd  resetb late vdd vdd sg13_lv_pmos w=0.2u l=0.13u

.ends illoc_pfd
