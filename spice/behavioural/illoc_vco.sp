* illoc_vco, behavioural view: a quadrature oscillator whose frequency follows a tuning line.
* Kept for the specification's two-run fallback (the settling run with behavioural oscillator
* and dividers, fitted to the oscillator bench at that corner) and for the first loop.
* f = f0 + kv*(vctrl - v0) for the band given by the parameters; b0, b1 select nothing here.
* The pair x, y turns at w = 2 pi f; the term a*(1 - r^2) holds the radius at 1.
.subckt illoc_vco vdd vss vctrl b0 b1 pd ckd ckb f0=600e6 v0=0.6 kv=552e6 cq=1e-12
.param a=2e9
bfx vss x i={cq}*(-2*pi*(f0+kv*(v(vctrl,vss)-v0))*v(y,vss)*(v(pd,vss)<0.5*v(vdd,vss)) + a*(1-v(x,vss)^2-v(y,vss)^2)*v(x,vss))
bfy vss y i={cq}*( 2*pi*(f0+kv*(v(vctrl,vss)-v0))*v(x,vss)*(v(pd,vss)<0.5*v(vdd,vss)) + a*(1-v(x,vss)^2-v(y,vss)^2)*v(y,vss) + 1e9*(time<0.2n))
cx x vss {cq}
cy y vss {cq}
rx x vss 1e12
ry y vss 1e12
* Rail-to-rail square outputs with about 30 ps edges at 600 MHz.
bckd nd vss v=0.5*v(vdd,vss)*(1+tanh(12*v(x,vss)))
bckb nb vss v=0.5*v(vdd,vss)*(1+tanh(12*v(x,vss)))
rd nd ckd 100
rb nb ckb 100
.ends illoc_vco
