* Illoc ring bias: band references, V-to-I converters and clamps

.subckt illoc_ring_bias vdd vss vctrl b0 b1 pd pdb pA nA pB nB pF nF

* pd inverter
xpi pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; logic, L min (fo4.md)
xni pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* A line, band-scaled
xsr r1 pd vdd vdd sg13_lv_pmos w=24u l=0.13u ; under 10 mV drop at 53 uA in band 3
xra r1 nA vss rppd w=6.2u l=110u ; 41.6 kOhm, band 0 bottom near 350 MHz at ff on the extracted ring; like every resistor here but xrn, 1.3 x its first value (doc/notes/ring-extracted-fast.md)
xrab0 r1 rab0m vss rppd w=6.2u l=160u ; 83.2 kOhm, one band unit
xsab0 rab0m b0 nA vss sg13_lv_nmos w=12u l=0.13u ; on at VGS = vdd - 0.55 V
xrab1 r1 rab1m vss rppd w=6.2u l=80u ; 41.6 kOhm, two band units
xsab1 rab1m b1 nA vss sg13_lv_nmos w=12u l=0.13u
xdna nA nA vss vss sg13_lv_nmos w=10.8u l=0.5u ; 16 uA/um in band 0, gm/ID about 10 (summary.md)
xmpa pA nA vss vss sg13_lv_nmos w=10.8u l=0.5u
xdpa pA pA vdd vdd sg13_lv_pmos w=30u l=0.5u ; 6 uA/um in band 0, gm/ID about 9, headers are 4 x

* B and BB line, NMOS V-to-I
xvn pB vctrl sn vss sg13_lv_nmos w=16u l=0.26u ; long for matching and flicker
xrn sn snx vss rppd w=9.8u l=30u ; 15.6 kOhm, B's share of Kvco in the upper half of the window, 1.2 x its first value so that bands 0 and 1 overlap by 25% at ff
xsn snx pdb vss vss sg13_lv_nmos w=24u l=0.13u
xdpb pB pB vdd vdd sg13_lv_pmos w=48u l=0.26u ; one B header
xmnb nB pB vdd vdd sg13_lv_pmos w=48u l=0.26u
xdnb nB nB vss vss sg13_lv_nmos w=14.4u l=0.26u ; one B footer

* AA line, fast-phase weight
xr0 pF r0x vss rppd w=6u l=94u ; 39 kOhm, sinks just above Ip at the bottom
xs0 r0x pdb vss vss sg13_lv_nmos w=24u l=0.13u ; pd switch of all three sinks
xrb0 pF rb0m vss rppd w=6u l=50u ; 26 kOhm, one band unit
xsb0 rb0m b0 r0x vss sg13_lv_nmos w=12u l=0.13u
xrb1 pF rb1m vss rppd w=6u l=25u ; 13 kOhm, two band units
xsb1 rb1m b1 r0x vss sg13_lv_nmos w=12u l=0.13u
xvp pF vctrl sp vdd sg13_lv_pmos w=24u l=0.26u ; takes Ip out of the sink
xrp vdd sp vss rppd w=6u l=50u ; 26 kOhm, Ip falls to 0 near 0.7 vdd
xdpf pF pF vdd vdd sg13_lv_pmos w=42u l=0.5u ; one AA header
xmnf nF pF vdd vdd sg13_lv_pmos w=42u l=0.5u
xdnf nF nF vss vss sg13_lv_nmos w=15u l=0.5u ; one AA footer

* pd clamps
xcnA nA pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcnB nB pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcnF nF pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcpA pA pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcpB pB pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcpF pF pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends illoc_ring_bias
