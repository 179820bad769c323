* illoc_vco, behavioural view
.subckt illoc_vco vdd vss vctrl b0 b1 pd ckd ckb
* b0 and b1 select nothing here. The 2e9 (1 - r^2) term holds the x, y pair on the unit circle.
bfx vss x i=1p*(-2*pi*(600e6+552e6*(v(vctrl,vss)-0.6))*v(y,vss)*(v(pd,vss)<0.5*v(vdd,vss)) + 2e9*(1-v(x,vss)^2-v(y,vss)^2)*v(x,vss))
bfy vss y i=1p*( 2*pi*(600e6+552e6*(v(vctrl,vss)-0.6))*v(x,vss)*(v(pd,vss)<0.5*v(vdd,vss)) + 2e9*(1-v(x,vss)^2-v(y,vss)^2)*v(y,vss) + 1e9*(time<0.2n))
cx x vss 1p
cy y vss 1p
rx x vss 1e12
ry y vss 1e12
* rail-to-rail outputs
bckd nd vss v=0.5*v(vdd,vss)*(1+tanh(12*v(x,vss)))
bckb nb vss v=0.5*v(vdd,vss)*(1+tanh(12*v(x,vss)))
rd nd ckd 100
rb nb ckb 100
.ends illoc_vco
