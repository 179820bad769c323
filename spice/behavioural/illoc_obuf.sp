* illoc_obuf, behavioural view
.subckt illoc_obuf vdd vss in oe pd out
* oe gates in directly here, with none of the transistor view's two-edge retiming, and pd holds out low.
bo no vss v=0.125*v(vdd,vss)*(1+tanh(20*(v(in,vss)-0.5*v(vdd,vss))))*(1+tanh(20*(v(oe,vss)-0.5*v(vdd,vss))))*(1-tanh(20*(v(pd,vss)-0.5*v(vdd,vss))))
ro no out 200
.ends illoc_obuf
