* Illoc ring bias: band references, V-to-I converters and clamps

.subckt illoc_ring_bias vdd vss vctrl b0 b1 pd pdb pA nA pB nB pF nF

* pd inverter
xpi pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; logic, L min (fo4.md)
xni pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* A line, band-scaled
xsr r1 pd vdd vdd sg13_lv_pmos w=2u l=0.13u ; under 10 mV drop at 53 uA in band 3
xra r1 nA vss rppd w=0.5u l=61.538u ; 32 kOhm, band 0 bottom near 290 MHz at tt
xrab0 r1 rab0m vss rppd w=0.5u l=123.077u ; 64 kOhm, one band unit
xsab0 rab0m b0 nA vss sg13_lv_nmos w=1u l=0.13u ; on at VGS = vdd - 0.55 V
xrab1 r1 rab1m vss rppd w=0.5u l=61.538u ; 32 kOhm, two band units
xsab1 rab1m b1 nA vss sg13_lv_nmos w=1u l=0.13u
xdna nA nA vss vss sg13_lv_nmos w=1u l=0.26u ; 21 uA/um in band 0, gm/ID about 8.5 (summary.md)
xmpa pA nA vss vss sg13_lv_nmos w=1u l=0.26u
xdpa pA pA vdd vdd sg13_lv_pmos w=3u l=0.26u ; 7 uA/um, gm/ID about 8.5, headers are 4 x

* B and BB line, NMOS V-to-I
xvn pB vctrl sn vss sg13_lv_nmos w=4u l=0.5u ; long for matching and flicker
xrn sn snx vss rppd w=0.5u l=25u ; 13 kOhm, B's share of Kvco in the upper half of the window
xsn snx pdb vss vss sg13_lv_nmos w=2u l=0.13u
xdpb pB pB vdd vdd sg13_lv_pmos w=4u l=0.26u ; one B header
xmnb nB pB vdd vdd sg13_lv_pmos w=4u l=0.26u
xdnb nB nB vss vss sg13_lv_nmos w=1.2u l=0.26u ; one B footer

* AA line, fast-phase weight
xr0 pF r0x vss rppd w=0.5u l=57.692u ; 30 kOhm, sinks about 25 uA, just above Ip at the bottom
xs0 r0x pdb vss vss sg13_lv_nmos w=2u l=0.13u ; pd switch of all three sinks
xrb0 pF rb0m vss rppd w=0.5u l=38.462u ; 20 kOhm, one band unit
xsb0 rb0m b0 r0x vss sg13_lv_nmos w=1u l=0.13u
xrb1 pF rb1m vss rppd w=0.5u l=19.231u ; 10 kOhm, two band units
xsb1 rb1m b1 r0x vss sg13_lv_nmos w=1u l=0.13u
xvp pF vctrl sp vdd sg13_lv_pmos w=8u l=0.5u ; takes Ip out of the sink
xrp vdd sp vss rppd w=0.5u l=38.462u ; 20 kOhm, Ip about 17 uA at 0.25 vdd and 0 near 0.7 vdd
xdpf pF pF vdd vdd sg13_lv_pmos w=4u l=0.26u ; one AA header
xmnf nF pF vdd vdd sg13_lv_pmos w=4u l=0.26u
xdnf nF nF vss vss sg13_lv_nmos w=1.2u l=0.26u ; one AA footer

* pd clamps
xcnA nA pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcnB nB pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcnF nF pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcpA pA pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcpB pB pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcpF pF pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends illoc_ring_bias
