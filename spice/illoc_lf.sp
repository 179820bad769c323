* Illoc loop filter

.subckt illoc_lf_inv vdd vss a y
xmp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ; drives 16 um of switch gate, FO4 69 ps tt and 97 ps ss (fo4.md, L = 0.13)
xmn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends illoc_lf_inv

.subckt illoc_lf_c1u p m
xc p m cap_cmim w=70.65u l=70.65u ; 7.50 pF, one eighth of C1 (1.5 fF/um2 x 4991 um2 plus perimeter)
.ends illoc_lf_c1u

.subckt illoc_lf vdd vss vctrl cal rt0 rt1

* C1 and C2
* C1 sits above R, and its bottom plates go on vctrl. The bottom plate carries the larger
* substrate parasitic, which then only adds to C2.
xc1a n1 vctrl illoc_lf_c1u
xc1b n1 vctrl illoc_lf_c1u
xc1c n1 vctrl illoc_lf_c1u
xc1d n1 vctrl illoc_lf_c1u
xc1e n1 vctrl illoc_lf_c1u
xc1f n1 vctrl illoc_lf_c1u
xc1g n1 vctrl illoc_lf_c1u
xc1h n1 vctrl illoc_lf_c1u
xc2 vctrl vss cap_cmim w=49.95u l=49.95u ; 3.75 pF (1.5 fF/um2 x 2495 um2 plus perimeter)

* R with trim taps
xra n1 na vss rppd w=2u l=52.37u ; 17 units, 6.80 kOhm at tt
xrb na nb vss rppd w=2u l=9.018u ; 3 units, the rt0 step of 0.15 R0
xrc nb vss vss rppd w=2u l=18.31u ; 6 units, the rt1 step of 0.30 R0

* control inverters
xi0 vdd vss rt0 rt0b illoc_lf_inv
xi1 vdd vss rt1 rt1b illoc_lf_inv
xic vdd vss cal calb illoc_lf_inv
xica vdd vss calb cala illoc_lf_inv

* trim and cal switches
xs0 na rt0b nb vss sg13_lv_nmos w=16u l=0.13u ng=2 ; Ron 30-50 Ohm, 0.4-0.6% of R0 over the corners (DC runs)
xs1 nb rt1b vss vss sg13_lv_nmos w=16u l=0.13u ng=2
xsc n1 cala vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ; Ron 35-66 Ohm for n1 from -0.1 to 0.2 V, at most 1% of 0.85 R0 (DC runs)

.ends illoc_lf
