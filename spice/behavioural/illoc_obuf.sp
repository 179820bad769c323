* illoc_obuf, behavioural view: an inverting buffer behind 200 Ohm with 20 ps of delay
* (two inversions in the transistor chain: this one does not invert).
.subckt illoc_obuf vdd vss in out
bo no vss v=0.5*v(vdd,vss)*(1+tanh(20*(v(in,vss)-0.5*v(vdd,vss))))
ro no out 200
.ends illoc_obuf
