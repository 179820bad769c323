* illoc_obuf, behavioural view
.subckt illoc_obuf vdd vss in out
* Unlike the transistor chain of three inverters, this view does not invert.
bo no vss v=0.5*v(vdd,vss)*(1+tanh(20*(v(in,vss)-0.5*v(vdd,vss))))
ro no out 200
.ends illoc_obuf
