* Illoc ring bias: band references, V-to-I converters and clamps

.subckt illoc_ring_bias vdd vss vctrl b0 b1 pd pdb pA nA pB nB pF nF
* Every line carries 0.75 to 3 times the current of a ring leg it mirrors to. The lines feed
* all five stages in common, so their noise is frequency noise that no stage averages out, and
* line current is the cheapest way to lower it (doc/notes/ring-noise.md).
* Each line resistor is rppd in series with rsil, whose +3100 ppm/K takes the line current down
* as the die heats. At a fixed current the ring itself runs faster hot, more at ss than at ff, and
* the two sinks on sg add the difference (doc/notes/ring-bias-tempco.md).

* pd inverter
xpi pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; logic, L min (fo4.md)
xni pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* A line, band-scaled
xsr r1 pd vdd vdd sg13_lv_pmos w=24u l=0.13u ; 55 mV drop at 470 uA in band 3
xra r1 ra vss rppd w=6.7u l=3.87u ; with xras about 2.5 kOhm, 94% rsil: band 0 carries the sink's share
xras ra nA vss rsil w=1u l=335.96u
xrab0 r1 rab0p vss rppd w=6.7u l=17.64u ; with xrab0s about 5.3 kOhm, one band unit, 87% rsil
xrab0s rab0p rab0m vss rsil w=1u l=660.32u
xsab0 rab0m b0 nA vss sg13_lv_nmos w=12u l=0.13u ; on at VGS = vdd - 0.5 V
xrab1 r1 rab1p vss rppd w=6.7u l=8.82u ; about 2.6 kOhm, two band units
xrab1s rab1p rab1m vss rsil w=1u l=330.16u
xsab1 rab1m b1 nA vss sg13_lv_nmos w=12u l=0.13u
xdna nA nA vss vss sg13_lv_nmos w=24.3u l=0.5u ; 13 uA/um in band 1, gm/ID about 8.5 (summary.md); 0.75 of an A footer's current, since nA is the ring's most sensitive line
xmpa pA nA vss vss sg13_lv_nmos w=16.2u l=0.5u ; two thirds of xdna, since the ring hardly feels pA
xdpa pA pA vdd vdd sg13_lv_pmos w=15u l=0.5u ; 13 uA/um, gm/ID about 5, the A headers' density

* B and BB line, NMOS V-to-I
xvn pB vctrl sn vss sg13_lv_nmos w=16u l=0.26u ; gate area near the first cut's, since more load on vctrl slows the ring's settling after each vctrl step and after pd
xrn sn rnp vss rppd w=6.3u l=19.23u ; with xrns about 1.0 kOhm, sets B's share of Kvco in the upper half of the window; 25% rsil, since more would cut Kvco hot
xrns rnp snx vss rsil w=1u l=37.79u
xsn snx pdb vss vss sg13_lv_nmos w=24u l=0.13u
xdpb pB pB vdd vdd sg13_lv_pmos w=24u l=0.26u ; three B headers, 5.6 uA/um at 0.5 vdd, gm/ID about 9.5
xmnb nB pB vdd vdd sg13_lv_pmos w=24u l=0.26u
xdnb nB nB vss vss sg13_lv_nmos w=14.4u l=0.26u ; three B footers, 9.6 uA/um, gm/ID about 12

* AA line, fast-phase weight
xr0 pF r0p vss rppd w=6u l=41.05u ; with xr0s about 3.5 kOhm, sinks just above Ip at the bottom; 49% rsil
xr0s r0p r0x vss rsil w=1u l=243.21u
xs0 r0x pdb vss vss sg13_lv_nmos w=24u l=0.13u ; pd switch of all three sinks
xrb0 pF rb0p vss rppd w=6u l=29.19u ; about 1.9 kOhm, one band unit, 32% rsil
xrb0s rb0p rb0m vss rsil w=1u l=83.86u
xsb0 rb0m b0 r0x vss sg13_lv_nmos w=12u l=0.13u
xrb1 pF rb1p vss rppd w=6u l=14.60u ; about 0.9 kOhm, two band units
xrb1s rb1p rb1m vss rsil w=1u l=41.93u
xsb1 rb1m b1 r0x vss sg13_lv_nmos w=12u l=0.13u
xvp pF vctrl sp vdd sg13_lv_pmos w=24u l=0.26u ; takes Ip out of the sink; short, as xvn, for vctrl's load
xrp vdd sp vss rppd w=6u l=42.74u ; about 1.9 kOhm, Ip falls to 0 near 0.7 vdd
xdpf pF pF vdd vdd sg13_lv_pmos w=21u l=0.5u ; three AA headers, 12 uA/um, gm/ID about 5
xmnf nF pF vdd vdd sg13_lv_pmos w=21u l=0.5u
xdnf nF nF vss vss sg13_lv_nmos w=15u l=0.5u ; three AA footers, 16 uA/um, gm/ID about 8

* temperature sinks
xsgs sgt pd vdd vdd sg13_lv_pmos w=8u l=0.13u ; pd switch, Ron near 0.7% of xsgt
xsgt sgt sg vss rppd w=1u l=31.25u ; sg = 0.488 vdd, about 8 kOhm over 8 kOhm: fast after pd, and low enough in noise for the sinks' gm
xsgb sg vss vss rppd w=1u l=30.5u
xkA nA sg vss vss sg13_lv_nmos w=5.55u l=0.68u ; at ff sg sits above this device's zero-tempco VGS and its current falls hot, at ss below it and its current rises hot
xkF nF sg vss vss sg13_lv_nmos w=2.84u l=0.68u ; the same on the AA line, about half of its current

* pd clamps
xcnA nA pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcnB nB pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcnF nF pd vss vss sg13_lv_nmos w=0.5u l=0.13u
xcpA pA pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcpB pB pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcpF pF pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends illoc_ring_bias
