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

* ---- Output split
* The weak pull-ups on up and dn delay the pulse start more at slow corners than at fast ones,
* which narrows the reset pulse's spread over corners.
xtnu tu  vdd yup vss sg13_lv_nmos w=1.14u l=0.13u
xtpu tu  vss yup vdd sg13_lv_pmos w=1.93u l=0.13u
xnup up  tu  vss vss sg13_lv_nmos w=1.48u l=0.13u   ; up: 10 fF of wire and 2.65 um of the pump's driver gate
xpup up  tu  vdd vdd sg13_lv_pmos w=2u l=0.13u
xnqu qup yup vss vss sg13_lv_nmos w=2u l=0.13u      ; q and upb sized so upb switches with up
xpqu qup yup vdd vdd sg13_lv_pmos w=3.15u l=0.13u
xnub upb qup vss vss sg13_lv_nmos w=1.2u l=0.13u
xpub upb qup vdd vdd sg13_lv_pmos w=2.3u l=0.13u

xtnd td  vdd ydn vss sg13_lv_nmos w=1.14u l=0.13u
xtpd td  vss ydn vdd sg13_lv_pmos w=1.93u l=0.13u
xndn dn  td  vss vss sg13_lv_nmos w=1.48u l=0.13u   ; dn: the same
xpdn dn  td  vdd vdd sg13_lv_pmos w=2u l=0.13u
xnqd qdn ydn vss vss sg13_lv_nmos w=2u l=0.13u
xpqd qdn ydn vdd vdd sg13_lv_pmos w=3.15u l=0.13u
xndb dnb qdn vss vss sg13_lv_nmos w=1.2u l=0.13u
xpdb dnb qdn vdd vdd sg13_lv_pmos w=2.3u l=0.13u

* ---- Reset: both y low, or rst
xnri rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xpri rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpau mid  yup vdd vdd sg13_lv_pmos w=5.73u l=0.13u  ; series pull-up a fraction of the rppd, so the gate part of the delay stays small
xpad both ydn mid vdd sg13_lv_pmos w=5.73u l=0.13u
xrd  both late vss rppd w=0.5u l=7.05u              ; 3.7 kOhm into about 25 fF of gates on late
xnau late yup tail vss sg13_lv_nmos w=1u l=0.13u    ; one pull-down does: both y rise together at the end of the pulse
xnrt tail rstb vss vss sg13_lv_nmos w=1.5u l=0.13u
xprt late rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; rst holds late high: resetb low and x cleared
xnd  resetb late vss vss sg13_lv_nmos w=8.06u l=0.13u ; detector: strong nmos against a weak pmos trips near Vtn
xpd  resetb late vdd vdd sg13_lv_pmos w=0.2u l=0.13u

.ends illoc_pfd
