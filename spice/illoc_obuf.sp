* Illoc output buffer

.subckt illoc_obuf vdd vss in out
xn1 o1 in vss vss sg13_lv_nmos w=0.75u l=0.13u ; about 5 fF on the ring's tap
xp1 o1 in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; Wp = 2 Wn puts the trip point near vdd/2 (fo4.md)
xn2 o2 o1 vss vss sg13_lv_nmos w=2u l=0.13u ; taper about 3
xp2 o2 o1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xn3 out o2 vss vss sg13_lv_nmos w=6u l=0.13u ; 200 fF at fanout about 10, edges near 60 ps at tt
xp3 out o2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
.ends illoc_obuf
