* illoc_cp, behavioural view
.subckt illoc_cp vdd vss up upb dn dnb ic0 ic1 ic2 cal vcal ib_cp ib_buf vctrl
bup vdd vctrl i=8u*(1+(v(ic0,vss)>0.5*v(vdd,vss))+2*(v(ic1,vss)>0.5*v(vdd,vss))+4*(v(ic2,vss)>0.5*v(vdd,vss)))*(v(up,vss)>0.5*v(vdd,vss))*(1-(v(cal,vss)>0.5*v(vdd,vss)))
bdn vctrl vss i=8u*(1+(v(ic0,vss)>0.5*v(vdd,vss))+2*(v(ic1,vss)>0.5*v(vdd,vss))+4*(v(ic2,vss)>0.5*v(vdd,vss)))*(v(dn,vss)>0.5*v(vdd,vss))*(1-(v(cal,vss)>0.5*v(vdd,vss)))
bcal vctrl vss i=2m*(v(cal,vss)>0.5*v(vdd,vss))*(v(vctrl,vss)-v(vcal,vss))
* diode loads on the reference inputs
rcp vdd ib_cp 60k
rbf vdd ib_buf 60k
.ends illoc_cp
