* illoc_lf: Illoc loop filter -- the series branch R + C1 from vctrl to vss, C2 from vctrl to vss.
*
* Ports: vdd vss vctrl cal rt0 rt1
*   R = R0 x (0.85, 1, 1.15, 1.3) for rt = rt1 rt0 = 0..3, R0 = 8.0 kOhm (20 unit segments).
*   cal = 1 shorts R, so the pump's buffer charges C1 directly.
*   C1 = 60 pF (8 units of 7.50 pF), C2 = 3.75 pF, cap_cmim.
*
* The series branch is built C1 over R: vctrl - C1 - n1 - R - vss. It has the same impedance at
* vctrl as vctrl - R - C1 - vss, and it puts R's nodes at vss (only the ripple of the C1 current
* crosses them), so the trim and cal switches are NMOS switches with the full vdd on their gates:
* their Ron holds at every corner and every vctrl, where a transmission gate at vctrl = 0.5 vdd
* and 1.14 V is nearly off. C1's bottom plate (MINUS, the plate with the larger parasitic to the
* substrate) is on vctrl, where its parasitic only adds to C2.
*
* The rppd unit (shared with the bias's Rb and ladder, spice/illoc_bias.sp): w = 2 um, and a
*   length of 3.096 um of body a unit, 400 Ohm at typical, 27 C (129.2 Ohm/um of body and 35 Ohm
*   of contact heads a device at w = 2 um, tt). R0 = 20 units = 8.0 kOhm. Each resistor is one
*   straight device, n units long, plus one pair of heads: one device instead of n in series,
*   since each rppd is an r3_cmc instance and 449 of them slowed the loop transient by about
*   20 minutes (doc/notes/lf-bias-resistor-count.md). The bias's Rb is 47 units of the same
*   construction, so Icp R / vdd = (k+1) (R/Rb)/8 is a ratio of lengths of one layer (DR-2); the
*   heads, with their own temperature coefficient, move the ratio by 0.14% at ss and ff.
* R chain: n1 - 17 units - na - 3 units - nb - 6 units - vss.
*   Switch s0 shorts na-nb while rt0 = 0, s1 shorts nb-vss while rt1 = 0:
*   rt = 0: 17 units + Ron(s0) + Ron(s1); 1: 20 + Ron(s1); 2: 23 + Ron(s0); 3: 26 units.
*   The trim switches' resistance is part of R (it is counted in R by the benches that measure R).
*   cal = 1: switch sc shorts n1-vss.
*
* Helpers: illoc_lf_inv (control inverter), illoc_lf_c1u (one eighth of C1).

.subckt illoc_lf_inv vdd vss a y
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ; control inverter: static, drives 16 um of switch gate; FO4 69 ps tt, 97 ps ss at this size (build/tables/fo4.md L = 0.13)
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ; control inverter
.ends illoc_lf_inv

.subckt illoc_lf_c1u p m
xc p m cap_cmim w=70.65u l=70.65u ; one eighth of C1: 7.50 pF (1.5 fF/um2 x 4991 um2 + perimeter)
.ends illoc_lf_c1u

.subckt illoc_lf vdd vss vctrl cal rt0 rt1

* ---- C1 (8 x 7.50 pF): top plates on n1, bottom plates on vctrl; C2
xc1a n1 vctrl illoc_lf_c1u
xc1b n1 vctrl illoc_lf_c1u
xc1c n1 vctrl illoc_lf_c1u
xc1d n1 vctrl illoc_lf_c1u
xc1e n1 vctrl illoc_lf_c1u
xc1f n1 vctrl illoc_lf_c1u
xc1g n1 vctrl illoc_lf_c1u
xc1h n1 vctrl illoc_lf_c1u
xc2 vctrl vss cap_cmim w=49.95u l=49.95u ; C2 = 3.75 pF (1.5 fF/um2 x 2495 um2 + perimeter)

* ---- R: 26 units with the trim taps, n1 to vss
xra n1 na vss rppd w=2u l=52.37u ; 17 units: 6.80 kOhm at tt (129.2 Ohm/um x 52.37 um + 35 Ohm of heads)
xrb na nb vss rppd w=2u l=9.018u ; 3 units: 1.20 kOhm at tt, the rt0 step (0.15 R0)
xrc nb vss vss rppd w=2u l=18.31u ; 6 units: 2.40 kOhm at tt, the rt1 step (0.30 R0)

* ---- trim and cal switches, gates from the controls through inverters
xi0 vdd vss rt0 rt0b illoc_lf_inv
xi1 vdd vss rt1 rt1b illoc_lf_inv
xic vdd vss cal calb illoc_lf_inv
xica vdd vss calb cala illoc_lf_inv
xs0 na rt0b nb vss sg13_lv_nmos w=16u l=0.13u ; trim switch (3 units): full vdd on the gate; Ron 30-50 Ohm (0.4-0.6% of R0) at tt ss ff and ss -40 C (own DC runs)
xs1 nb rt1b vss vss sg13_lv_nmos w=16u l=0.13u ; trim switch (6 units), as xs0
xsc n1 cala vss vss sg13_lv_nmos w=16u l=0.13u ; cal switch: shorts R; Ron 35-66 Ohm for n1 from -0.1 to 0.2 V (at most 1% of 0.85 R0) at tt ss ff and ss -40 C (own DC runs)

.ends illoc_lf
