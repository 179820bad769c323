* Illoc output buffer

.subckt illoc_obuf vdd vss in out
xn1 o1 in vss vss sg13_lv_nmos w=0.3u l=0.13u ; small, so o1's edges are slow enough for stage 2 to set the duty
xp1 o1 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; Wp = 2 Wn, trip near vdd/2 (fo4.md)
xn2 o2 o1 vss vss sg13_lv_nmos w=2.4u l=0.13u ; Wp = 1.5 Wn lowers the trip, so o1 counts high 9 to 17 ps longer an edge against the tap's 1 to 2% low duty
xp2 o2 o1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xn3 out o2 vss vss sg13_lv_nmos w=6u l=0.13u ; 200 fF at fanout about 10, edges near 60 ps at tt
xp3 out o2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
.ends illoc_obuf
