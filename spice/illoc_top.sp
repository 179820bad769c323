* illoc_top: the Illoc loop, the seven cells wired with the estimated wire loads between them.
* Included by decks, never listed as a cell. Digital controls come from the logic (rtl/) as
* 0/vdd levels; vctrl is brought out for observation only.
* The PFD's rst is cal: the logic holds cal = 1 whenever pd = 1 (calibration step 1), so the
* PFD is held reset while cal or pd (DR-10).
.subckt illoc_top vdd vss ref pd cal b0 b1 ic0 ic1 ic2 rt0 rt1 s0 s1 s2 cs0 cs1 cs2 out fb vctrl
xbias vdd vss pd cs0 cs1 cs2 vcal ib_cp ib_buf illoc_bias
xpfd  vdd vss ref fb cal up upb dn dnb illoc_pfd
xcp   vdd vss up upb dn dnb ic0 ic1 ic2 cal vcal ib_cp ib_buf vctrl illoc_cp
xlf   vdd vss vctrl cal rt0 rt1 illoc_lf
xvco  vdd vss vctrl b0 b1 pd ckd ckb illoc_vco
xdiv  vdd vss ckd s0 s1 s2 pd fb illoc_div
xobuf vdd vss ckb out illoc_obuf
* Estimated wire loads between blocks (no layout yet): 10 fF a short local route, 30 fF the
* divider's output across to the PFD, 20 fF on the pump-to-filter-to-ring control line.
cw_up   up   vss 10f
cw_upb  upb  vss 10f
cw_dn   dn   vss 10f
cw_dnb  dnb  vss 10f
cw_fb   fb   vss 30f
cw_vctl vctrl vss 20f
cw_vcal vcal vss 10f
.ends illoc_top
