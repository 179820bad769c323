* illoc_bias, behavioural view
.subckt illoc_bias vdd vss pd cs0 cs1 cs2 vcal ib_cp ib_buf vlo vhi
bcal vcal vss v=v(vdd,vss)*((v(cs0,vss)>0.5*v(vdd,vss))+2*(v(cs1,vss)>0.5*v(vdd,vss))+4*(v(cs2,vss)>0.5*v(vdd,vss)))/8
bcp ib_cp vss i=8u*(1-(v(pd,vss)>0.5*v(vdd,vss)))
bbf ib_buf vss i=10u*(1-(v(pd,vss)>0.5*v(vdd,vss)))
* ladder taps: vdd in pd, as the ladder's switch opens
blo vlo vss v=v(vdd,vss)*(0.25+0.75*(v(pd,vss)>0.5*v(vdd,vss)))
bhi vhi vss v=v(vdd,vss)*(0.75+0.25*(v(pd,vss)>0.5*v(vdd,vss)))
.ends illoc_bias
