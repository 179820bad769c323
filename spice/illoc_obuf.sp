* Illoc output buffer with its glitch-free gate

.subckt illoc_obuf vdd vss in oe pd out

* local clock: ck rises as in falls
xckn ck in vss vss sg13_lv_nmos w=0.3u l=0.13u ; least width the kit's logic uses, to keep in's load small
xckp ck in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; fanout near 4 into the flops' clock gates
xcbn ckb ck vss vss sg13_lv_nmos w=0.3u l=0.13u
xcbp ckb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* retimer: two flops on in's falling edge, so en moves only while in is low
xs1 vdd vss oe ck ckb q1 m1 illoc_obuf_flop
xs2 vdd vss q1 ck ckb en m2 illoc_obuf_flop

* gate: o1 stays high while in is low, whatever en does
xgin o1 in gm vss sg13_lv_nmos w=0.6u l=0.13u ; twice the old first stage's NMOS for the stack, so o1 falls as before
xgen gm en vss vss sg13_lv_nmos w=0.6u l=0.13u
xgpi o1 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; as the old first stage: o1's slow edges let stage 2 set the duty
xgpe o1 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* taper into 200 fF
xn2 o2 o1 vss vss sg13_lv_nmos w=2.4u l=0.13u ; Wp = 1.5 Wn lowers the trip, so o1 counts high longer an edge and out's high phase shortens against the tap's high duty
xp2 o2 o1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xn3 o3 o2 vss vss sg13_lv_nmos w=2u l=0.13u ; fanout 3 to the last stage; the gate's extra inversion
xp3 o3 o2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xn4 out o3 vss vss sg13_lv_nmos w=6u l=0.13u ; 200 fF at fanout about 10, edges near 60 ps at tt
xp4 out o3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2

* clears
* They stay below the devices they were added to, because the kit draws mismatch in the deck's order
* and the duty bench's samples then keep their draws. Both flops are cleared while pd is high and in
* is low, so the gate closes in the low phase in which pd rises and the ring's last, shortened
* pulses as its pd holders stop it never reach out. A pd that comes within about 2 ps of the latest
* time that still clears en before in rises can cut the next pulse (doc/notes/obuf-reset-clear.md).
xc1p m1 pd c1 vss sg13_lv_nmos w=0.3u l=0.13u ; pd on top, so m1 sees one off drain while pd is low
xc1c c1 ck vss vss sg13_lv_nmos w=0.3u l=0.13u ; the stack beats the 0.15 um keeper through its gate
xc2p m2 pd c2 vss sg13_lv_nmos w=0.6u l=0.13u ; twice the first's: en falls sooner after pd, through the open slave
xc2c c2 ck vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends illoc_obuf

* Static master-slave flop, q takes d as ck rises. ckb is ck inverted. The master's node m is
* brought out for the clears.
.subckt illoc_obuf_flop vdd vss d ck ckb q m

* master, open while ck is low
xmin m ckb d vss sg13_lv_nmos w=0.3u l=0.13u ; transmission gates at least width: 0.6 ns of a 0.8 ns period at 1.2 GHz to spare
xmip m ck d vdd sg13_lv_pmos w=0.3u l=0.13u
xman mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
xmap mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmfn mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ; keeper, never fights the input gate
xmfp mf mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmkn m ck mf vss sg13_lv_nmos w=0.3u l=0.13u
xmkp m ckb mf vdd sg13_lv_pmos w=0.3u l=0.13u

* slave, open while ck is high
xsin s ck mb vss sg13_lv_nmos w=0.3u l=0.13u
xsip s ckb mb vdd sg13_lv_pmos w=0.3u l=0.13u
xsan q s vss vss sg13_lv_nmos w=0.3u l=0.13u ; drives the next flop or the gate's 0.6 um pair
xsap q s vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xsfn sf q vss vss sg13_lv_nmos w=0.15u l=0.13u
xsfp sf q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xskn s ckb sf vss sg13_lv_nmos w=0.3u l=0.13u
xskp s ck sf vdd sg13_lv_pmos w=0.3u l=0.13u
.ends illoc_obuf_flop
