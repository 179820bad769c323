* illoc_lf, behavioural view
.subckt illoc_lf vdd vss vctrl cal rt0 rt1
br vctrl nc1 i=v(vctrl,nc1)/((v(cal,vss)>0.5*v(vdd,vss))*10+(v(cal,vss)<=0.5*v(vdd,vss))*8k*(0.85+0.15*((v(rt0,vss)>0.5*v(vdd,vss))+2*(v(rt1,vss)>0.5*v(vdd,vss)))))
cc1 nc1 vss 60p
cc2 vctrl vss 3.75p
.ends illoc_lf
