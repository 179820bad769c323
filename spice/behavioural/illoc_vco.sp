* illoc_vco, behavioural view: a quadrature oscillator whose frequency follows a tuning line.
* Kept for the specification's two-run fallback (the settling run with behavioural oscillator
* and dividers, fitted to the oscillator bench at that corner) and for the first loop.
* f = 600 MHz + 552 MHz/V (vctrl - 0.6 V), the loop's design point; b0, b1 select nothing here.
* The pair x, y turns at w = 2 pi f; the term 2e9 (1 - r^2) holds the radius at 1.
.subckt illoc_vco vdd vss vctrl b0 b1 pd ckd ckb
bfx vss x i=1p*(-2*pi*(600e6+552e6*(v(vctrl,vss)-0.6))*v(y,vss)*(v(pd,vss)<0.5*v(vdd,vss)) + 2e9*(1-v(x,vss)^2-v(y,vss)^2)*v(x,vss))
bfy vss y i=1p*( 2*pi*(600e6+552e6*(v(vctrl,vss)-0.6))*v(x,vss)*(v(pd,vss)<0.5*v(vdd,vss)) + 2e9*(1-v(x,vss)^2-v(y,vss)^2)*v(y,vss) + 1e9*(time<0.2n))
cx x vss 1p
cy y vss 1p
rx x vss 1e12
ry y vss 1e12
* Rail-to-rail square outputs with about 30 ps edges at 600 MHz.
bckd nd vss v=0.5*v(vdd,vss)*(1+tanh(12*v(x,vss)))
bckb nb vss v=0.5*v(vdd,vss)*(1+tanh(12*v(x,vss)))
rd nd ckd 100
rb nb ckb 100
.ends illoc_vco
