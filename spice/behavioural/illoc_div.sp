* illoc_div, behavioural view
.subckt illoc_div vdd vss ck s0 s1 s2 pd fb
* Only the bridges' 30 ps of delay here. The loop bench fits the transistor divider's own
* delay on top.
.model div_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
aadc [ck] [dck] div_adc
.model fd8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=1p fall_delay=1p)
.model fd9 d_fdiv(div_factor=9 high_cycles=4 i_count=0 rise_delay=1p fall_delay=1p)
.model fd10 d_fdiv(div_factor=10 high_cycles=5 i_count=0 rise_delay=1p fall_delay=1p)
.model fd11 d_fdiv(div_factor=11 high_cycles=5 i_count=0 rise_delay=1p fall_delay=1p)
.model fd12 d_fdiv(div_factor=12 high_cycles=6 i_count=0 rise_delay=1p fall_delay=1p)
a8 dck d8 fd8
a9 dck d9 fd9
a10 dck d10 fd10
a11 dck d11 fd11
a12 dck d12 fd12
adac [d8 d9 d10 d11 d12] [o8 o9 o10 o11 o12] div_dac
bs sv vss v=(v(s0,vss)>0.5*v(vdd,vss))+2*(v(s1,vss)>0.5*v(vdd,vss))+4*(v(s2,vss)>0.5*v(vdd,vss))
bsel nf vss v=v(vdd,vss)/1.2*((v(sv)<0.5)*v(o8)+(abs(v(sv)-1)<0.5)*v(o9)+(abs(v(sv)-2)<0.5)*v(o10)+(abs(v(sv)-3)<0.5)*v(o11)+(v(sv)>3.5)*v(o12))
rf nf fb 100
.ends illoc_div
