* illoc_div, behavioural view
.subckt illoc_div vdd vss ck m0 m1 m2 m3 pd fb
* Only the bridges' 30 ps of delay here. The loop bench fits the transistor divider's own
* delay on top. m is read continuously, not once a count, and a code below 7 gives 7.
.model div_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
aadc [ck] [dck] div_adc
.model fd7 d_fdiv(div_factor=7 high_cycles=3 i_count=0 rise_delay=1p fall_delay=1p)
.model fd8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=1p fall_delay=1p)
.model fd9 d_fdiv(div_factor=9 high_cycles=4 i_count=0 rise_delay=1p fall_delay=1p)
.model fd10 d_fdiv(div_factor=10 high_cycles=5 i_count=0 rise_delay=1p fall_delay=1p)
.model fd11 d_fdiv(div_factor=11 high_cycles=5 i_count=0 rise_delay=1p fall_delay=1p)
.model fd12 d_fdiv(div_factor=12 high_cycles=6 i_count=0 rise_delay=1p fall_delay=1p)
.model fd13 d_fdiv(div_factor=13 high_cycles=6 i_count=0 rise_delay=1p fall_delay=1p)
.model fd14 d_fdiv(div_factor=14 high_cycles=7 i_count=0 rise_delay=1p fall_delay=1p)
.model fd15 d_fdiv(div_factor=15 high_cycles=7 i_count=0 rise_delay=1p fall_delay=1p)
a7 dck d7 fd7
a8 dck d8 fd8
a9 dck d9 fd9
a10 dck d10 fd10
a11 dck d11 fd11
a12 dck d12 fd12
a13 dck d13 fd13
a14 dck d14 fd14
a15 dck d15 fd15
adac [d7 d8 d9 d10 d11 d12 d13 d14 d15] [o7 o8 o9 o10 o11 o12 o13 o14 o15] div_dac
bm mv vss v=(v(m0,vss)>0.5*v(vdd,vss))+2*(v(m1,vss)>0.5*v(vdd,vss))+4*(v(m2,vss)>0.5*v(vdd,vss))+8*(v(m3,vss)>0.5*v(vdd,vss))
bsel nf vss v=v(vdd,vss)/1.2*((v(mv)<7.5)*v(o7)+(abs(v(mv)-8)<0.5)*v(o8)+(abs(v(mv)-9)<0.5)*v(o9)
+ (abs(v(mv)-10)<0.5)*v(o10)+(abs(v(mv)-11)<0.5)*v(o11)+(abs(v(mv)-12)<0.5)*v(o12)
+ (abs(v(mv)-13)<0.5)*v(o13)+(abs(v(mv)-14)<0.5)*v(o14)+(abs(v(mv)-15)<0.5)*v(o15))
rf nf fb 100
.ends illoc_div
