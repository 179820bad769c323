* illoc_pfd, behavioural view
.subckt illoc_pfd vdd vss ref fb rst up upb dn dnb
.model pfd_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.model pfd_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model pfd_and d_and(rise_delay=180p fall_delay=10p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
aadc [ref fb rst vss vdd] [dref dfb drst dzero one] pfd_adc
aand [qu qd] both pfd_and
aor [both drst] clr pfd_or
aup one dref dzero clr qu qub pfd_ff
adn one dfb dzero clr qd qdb pfd_ff
adac [qu qub qd qdb] [nu nub nd ndb] pfd_dac
bup up vss v=v(nu)*v(vdd,vss)/1.2
bupb upb vss v=v(nub)*v(vdd,vss)/1.2
bdn dn vss v=v(nd)*v(vdd,vss)/1.2
bdnb dnb vss v=v(ndb)*v(vdd,vss)/1.2
.ends illoc_pfd
