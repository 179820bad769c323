* Illoc loop

.subckt illoc_top vdd vss ref pd cal b0 b1 ic0 ic1 ic2 rt0 rt1 m0 m1 m2 m3 cs0 cs1 cs2 oe out fb vctrl lo hi

* cells
* The PFD's rst is driven by cal. The logic holds cal high whenever pd is high, so the PFD stays
* reset through calibration and power-down alike.
xbias vdd vss pd cs0 cs1 cs2 vcal ib_cp ib_buf vlo vhi illoc_bias
xpfd  vdd vss ref fb cal up upb dn dnb illoc_pfd
xcp   vdd vss up upb dn dnb ic0 ic1 ic2 cal vcal ib_cp ib_buf vctrl illoc_cp
xlf   vdd vss vctrl cal rt0 rt1 illoc_lf
xvco  vdd vss vctrl b0 b1 pd ckd ckb illoc_vco
xdiv  vdd vss ckd m0 m1 m2 m3 pd fb illoc_div
xobuf vdd vss ckb oe pd out illoc_obuf
xmon  vdd vss pd vctrl vlo vhi lo hi illoc_mon

* wire estimates, no layout yet
cw_up   up   vss 10f
cw_upb  upb  vss 10f
cw_dn   dn   vss 10f
cw_dnb  dnb  vss 10f
cw_fb   fb   vss 30f
cw_vctl vctrl vss 20f
cw_vcal vcal vss 10f
cw_vlo  vlo  vss 10f
cw_vhi  vhi  vss 10f
cw_lo   lo   vss 30f
cw_hi   hi   vss 30f
.ends illoc_top
