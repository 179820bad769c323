* illoc_mon, behavioural view
.subckt illoc_mon vdd vss pd vctrl vlo vhi lo hi
* Plain comparators with no hysteresis; both outputs low in pd.
blo no_lo vss v=0.25*v(vdd,vss)*(1+tanh(200*(v(vlo,vss)-v(vctrl,vss))))*(1-tanh(20*(v(pd,vss)-0.5*v(vdd,vss))))
bhi no_hi vss v=0.25*v(vdd,vss)*(1+tanh(200*(v(vctrl,vss)-v(vhi,vss))))*(1-tanh(20*(v(pd,vss)-0.5*v(vdd,vss))))
rlo no_lo lo 1k
rhi no_hi hi 1k
.ends illoc_mon
