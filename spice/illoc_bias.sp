* Illoc bias

.subckt illoc_bias_r47 a b vss
xr a b vss rppd w=2u l=145.26u ; 47 filter units as one device, 18.80 kOhm at tt, so (vdd/8)/Rb is 8 uA
.ends illoc_bias_r47

.subckt illoc_bias_inv vdd vss a y
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static control, no timing need
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends illoc_bias_inv

.subckt illoc_bias_tg vdd vss a b s sb
xmn a s b vss sg13_lv_nmos w=0.5u l=0.26u ; long to cut the off-leakage at 125 C, vcal drives only a gate
xmp a sb b vdd sg13_lv_pmos w=1u l=0.26u ; PMOS half for the upper taps
.ends illoc_bias_tg

.subckt illoc_bias vdd vss pd cs0 cs1 cs2 vcal ib_cp ib_buf vlo vhi

* pd inverter
xipd vdd vss pd pdb illoc_bias_inv

* beta multiplier
xmn1 vbn vbn vss vss sg13_lv_nmos w=1u l=1u ; K = 1, long for gds and matching
xmn2 vbp vbn nrs vss sg13_lv_nmos w=8u l=1u ; K = 8, moderate inversion at 0.3 uA/um
xrs nrs vss vss rppd w=0.5u l=110u ; about 56 kOhm, 2.45 uA a branch at tt (1.8 to 2.8 uA over the corners)
xmp1 vbn vbp vdd vdd sg13_lv_pmos w=2u l=1u ; long for supply rejection
xmp2 vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u

* start-up
xmsu x pd vdd vdd sg13_lv_pmos w=0.3u l=30u ; weak pull-up, 0.2 to 0.5 uA over the corners
xmsd x vbn vss vss sg13_lv_nmos w=1u l=1u ; copy of a branch, 2.5 uA overcomes the pull-up
xms vbp x vss vss sg13_lv_nmos w=0.5u l=0.13u ; kick into the PMOS diode
xmsx x pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* power-down
xmpd1 vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmpd2 vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* ladder
* Taps t2 and t6 are the ports vlo and vhi, the window monitor's references, which load them
* with MOS gates only.
xl8 vdd t7 vss illoc_bias_r47
xl7 t7 vhi vss illoc_bias_r47
xl6 vhi t5 vss illoc_bias_r47
xl5 t5 t4 vss illoc_bias_r47
xl4 t4 t3 vss illoc_bias_r47
xl3 t3 vlo vss illoc_bias_r47
xl2 vlo t1 vss illoc_bias_r47
xl1 t1 t0 vss illoc_bias_r47
xmsl t0 pdb vss vss sg13_lv_nmos w=10u l=0.13u ; Ron about 45 Ohm, 0.24% of a step, equal to xmsb

* pump reference
xrb vs nb vss illoc_bias_r47
xmsb nb pdb vss vss sg13_lv_nmos w=10u l=0.13u ; same size and current as xmsl, so the two Ron cancel
xmf ib_cp og vs vss sg13_lv_nmos w=8u l=0.5u ; 1 uA/um near gm/ID 20 keeps og at 0.40-0.52 V, so ib_cp may fall to 0.5 V

* error amplifier
xmp5 tail vbp vdd vdd sg13_lv_pmos w=2u l=1u ; one branch, 2.5 uA
xmp3 od vs tail vdd sg13_lv_pmos w=8u l=1u ; 0.16 uA/um, past gm/ID 20, long for matching
xmp4 o1 t1 tail vdd sg13_lv_pmos w=8u l=1u ; t1 on the mirror's output side, so og rises with t1
xmn3 od od vss vss sg13_lv_nmos w=1u l=2u ; long for gain
xmn4 o1 od vss vss sg13_lv_nmos w=1u l=2u
xmn9 og o1 vss vss sg13_lv_nmos w=2u l=2u ; twice xmn3 at twice its current, so o1 sits at od with no systematic offset
xmp9 og vbp vdd vdd sg13_lv_pmos w=2u l=1u ; one branch, 2.5 uA
xcc o1 nz cap_cmim w=16u l=16u ; about 0.39 pF, unity gain 4.6-8.7 MHz with 72-76 deg margin (AC runs at tt, ss, ff, ss -40 C)
xrz nz og vss rppd w=0.5u l=40u ; about 20 kOhm, near 1/gm of xmn9, moves the zero to the left half-plane
xmog og pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* ib_buf, four branches cascoded
xmp6 vcn vbp vdd vdd sg13_lv_pmos w=2u l=1u
xmn6 vcn vcn vss vss sg13_lv_nmos w=0.5u l=4u ; long, so vcn sits about 0.25 V above Vgs
xmn7 nbx vbn vss vss sg13_lv_nmos w=4u l=1u ; 4 x xmn1
xmn8 ib_buf vcn nbx vss sg13_lv_nmos w=4u l=0.5u
xmpd3 vcn pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* code inverters
xic0 vdd vss cs0 cs0b illoc_bias_inv
xic1 vdd vss cs1 cs1b illoc_bias_inv
xic2 vdd vss cs2 cs2b illoc_bias_inv
xic0a vdd vss cs0b cs0a illoc_bias_inv
xic1a vdd vss cs1b cs1a illoc_bias_inv
xic2a vdd vss cs2b cs2a illoc_bias_inv

* vcal mux, cs0 first
xg00 vdd vss t0 m0 cs0b cs0a illoc_bias_tg
xg01 vdd vss t1 m0 cs0a cs0b illoc_bias_tg
xg02 vdd vss vlo m1 cs0b cs0a illoc_bias_tg
xg03 vdd vss t3 m1 cs0a cs0b illoc_bias_tg
xg04 vdd vss t4 m2 cs0b cs0a illoc_bias_tg
xg05 vdd vss t5 m2 cs0a cs0b illoc_bias_tg
xg06 vdd vss vhi m3 cs0b cs0a illoc_bias_tg
xg07 vdd vss t7 m3 cs0a cs0b illoc_bias_tg
xg10 vdd vss m0 n0 cs1b cs1a illoc_bias_tg
xg11 vdd vss m1 n0 cs1a cs1b illoc_bias_tg
xg12 vdd vss m2 n1 cs1b cs1a illoc_bias_tg
xg13 vdd vss m3 n1 cs1a cs1b illoc_bias_tg
xg20 vdd vss n0 vcal cs2b cs2a illoc_bias_tg
xg21 vdd vss n1 vcal cs2a cs2b illoc_bias_tg

.ends illoc_bias
