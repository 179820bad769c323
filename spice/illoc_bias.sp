* illoc_bias: Illoc bias -- beta multiplier with start-up, the pump reference and the vcal ladder.
*
* Ports: vdd vss pd cs0 cs1 cs2 vcal ib_cp ib_buf
*   pd = 1      every current off (ladder, reference, beta multiplier, start-up, ib_cp, ib_buf).
*   ib_cp       SINKS the pump reference I = (vdd/8)/Rb, about 8 uA (the pump ties it to a
*               diode-connected PMOS to vdd).
*   ib_buf      SINKS about 10 uA from the beta multiplier (a diode-connected PMOS in the pump).
*   vcal        j/8 * vdd, j = cs2 cs1 cs0 (cs0 the LSB), from the ladder through a mux of
*               transmission gates; it drives only a MOS gate (no DC load). Used for j = 2..6.
*
* The rppd unit (the same as the loop filter's R, spice/illoc_lf.sp): w = 2 um, 400 Ohm a unit
*   at typical, 27 C (R0 = 8.0 kOhm = 20 units). Each resistor of n units is one straight device
*   of n units' body length and one pair of heads (see spice/illoc_lf.sp for why).
* Rb = 47 units (18.8 kOhm); each of the ladder's 8 steps is also 47 units, so the ladder and Rb
* carry the same current vdd/(8 Rb) = 7.98 uA at 1.2 V, and each ends in an equal pd switch:
*   tap1 = vdd (Rb + Ron)/(8 Rb + Ron), I = tap1/(Rb + Ron) = vdd/(8 Rb + Ron).
* So ib_cp * R0 / vdd = 20/(8 * 47) = 0.05319, a ratio of lengths (design review DR-2); the
* pump's code (k+1) multiplies it. The reference transistor's drain is the ib_cp port itself: the
* amplifier holds its source at tap1, so the current is the current in Rb whatever V(ib_cp) is
* (a regulated cascode; no mirror in the path).
*
* Helpers: illoc_bias_r47 (47 units),
* illoc_bias_inv (control inverter), illoc_bias_tg (transmission gate of the vcal mux).

.subckt illoc_bias_r47 a b vss
xr a b vss rppd w=2u l=145.26u ; 47 units in one straight device: 18.80 kOhm at tt (129.2 Ohm/um x 145.26 um + 35 Ohm of heads); (vdd/8)/Rb = 8 uA at 1.2 V
.ends illoc_bias_r47

.subckt illoc_bias_inv vdd vss a y
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; control inverter: static logic, no timing need
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ; control inverter
.ends illoc_bias_inv

.subckt illoc_bias_tg vdd vss a b s sb
xmn a s b vss sg13_lv_nmos w=0.5u l=0.26u ; mux switch: no DC current (vcal drives a gate); l = 0.26 cuts the off-leakage at 125 C
xmp a sb b vdd sg13_lv_pmos w=1u l=0.26u ; mux switch, pmos half for the upper taps
.ends illoc_bias_tg

.subckt illoc_bias vdd vss pd cs0 cs1 cs2 vcal ib_cp ib_buf

* ---- pd and its complement
xipd vdd vss pd pdb illoc_bias_inv

* ---- beta multiplier (about 2.5 uA a branch), NMOS referenced, Rs on the wide device's source
xmn1 vbn vbn vss vss sg13_lv_nmos w=1u l=1u ; BM diode, K = 1; l = 1 um for gds and matching
xmn2 vbp vbn nrs vss sg13_lv_nmos w=8u l=1u ; BM, K = 8 (moderate inversion at 0.3 uA/um)
xrs nrs vss vss rppd w=0.5u l=110u ; Rs about 56 kOhm: 2.45 uA a branch at tt (1.8 to 2.8 uA over the corners, bias bench: ib_buf/4)
xmp1 vbn vbp vdd vdd sg13_lv_pmos w=2u l=1u ; BM PMOS mirror, l = 1 um for supply rejection
xmp2 vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ; BM PMOS diode
* start-up: X high while no current flows pulls vbp down; the bias's own current then pulls X low
xmsu x pd vdd vdd sg13_lv_pmos w=0.3u l=30u ; start-up pull-up: weak (0.2 to 0.5 uA over the corners), off in pd
xmsd x vbn vss vss sg13_lv_nmos w=1u l=1u ; start-up sense: a copy of the BM branch, 2.5 uA >> pull-up
xms vbp x vss vss sg13_lv_nmos w=0.5u l=0.13u ; start-up kick into the PMOS diode
xmsx x pd vss vss sg13_lv_nmos w=0.3u l=0.13u ; pd: start-up held off
* pd: beta multiplier off
xmpd1 vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; pd: PMOS gates to vdd
xmpd2 vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ; pd: NMOS gates to vss

* ---- ladder: 8 steps of 47 units, taps t0..t7, with the pd switch at the bottom
xl8 vdd t7 vss illoc_bias_r47
xl7 t7 t6 vss illoc_bias_r47
xl6 t6 t5 vss illoc_bias_r47
xl5 t5 t4 vss illoc_bias_r47
xl4 t4 t3 vss illoc_bias_r47
xl3 t3 t2 vss illoc_bias_r47
xl2 t2 t1 vss illoc_bias_r47
xl1 t1 t0 vss illoc_bias_r47
xmsl t0 pdb vss vss sg13_lv_nmos w=10u l=0.13u ; ladder pd switch: Ron about 45 Ohm (0.24% of a step: vcal 0.36 mV high, bias bench tt); equal to xmsb

* ---- pump reference: the amplifier forces tap1 (vdd/8) across Rb
xrb vs nb vss illoc_bias_r47
xmsb nb pdb vss vss sg13_lv_nmos w=10u l=0.13u ; Rb pd switch, equal to xmsl and at the same current: Ron cancels
xmf ib_cp og vs vss sg13_lv_nmos w=8u l=0.5u ; reference transistor, drain = ib_cp: 1 uA/um, gm/ID about 20 (build/tables/summary.md nmos L = 0.5: 1.24 uA/um at 20, VGS 0.30 V tt), so og stays low (0.40-0.52 V) and V(ib_cp) can fall to 0.5 V
* amplifier, two stages: PMOS pair (inputs at 0.15 V) on an NMOS mirror, then an NMOS common source
* at the same current density as the mirror, so o1 sits at od and the systematic offset is nil;
* Miller compensation with a nulling resistor. t1 on the mirror's output side: og rises with t1.
xmp5 tail vbp vdd vdd sg13_lv_pmos w=2u l=1u ; amplifier tail, 1x the BM branch (2.5 uA)
xmp3 od vs tail vdd sg13_lv_pmos w=8u l=1u ; input pair: 0.16 uA/um, beyond gm/ID = 20 (summary.md pmos L = 0.5: 0.39 uA/um at 20, tt); l = 1 um for matching
xmp4 o1 t1 tail vdd sg13_lv_pmos w=8u l=1u ; input pair
xmn3 od od vss vss sg13_lv_nmos w=1u l=2u ; load mirror: l = 2 um for gain
xmn4 o1 od vss vss sg13_lv_nmos w=1u l=2u ; load mirror
xmn9 og o1 vss vss sg13_lv_nmos w=2u l=2u ; second stage: 2 x xmn3 at 2 x its current (same density: o1 = od)
xmp9 og vbp vdd vdd sg13_lv_pmos w=2u l=1u ; second-stage load, 1x the BM branch (2.5 uA)
xcc o1 nz cap_cmim w=16u l=16u ; Miller capacitor, about 0.39 pF: loop unity gain 4.6-8.7 MHz, phase margin 72-76 deg (own AC runs, tt ss ff and ss -40 C)
xrz nz og vss rppd w=0.5u l=40u ; nulling resistor, about 20 kOhm (about 1/gm of xmn9): zero to the left half-plane
xmog og pd vss vss sg13_lv_nmos w=0.5u l=0.13u ; pd: reference transistor off

* ---- ib_buf: 4x the BM branch (about 10 uA), cascoded
xmp6 vcn vbp vdd vdd sg13_lv_pmos w=2u l=1u ; cascode bias branch, 1x
xmn6 vcn vcn vss vss sg13_lv_nmos w=0.5u l=4u ; cascode bias diode: long, so vcn = Vgs + about 0.25 V
xmn7 nbx vbn vss vss sg13_lv_nmos w=4u l=1u ; ib_buf mirror, 4 x xmn1
xmn8 ib_buf vcn nbx vss sg13_lv_nmos w=4u l=0.5u ; ib_buf cascode
xmpd3 vcn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ; pd: cascode gate to vss

* ---- vcal mux: tree of transmission gates, cs0 then cs1 then cs2
xic0 vdd vss cs0 cs0b illoc_bias_inv
xic1 vdd vss cs1 cs1b illoc_bias_inv
xic2 vdd vss cs2 cs2b illoc_bias_inv
xic0a vdd vss cs0b cs0a illoc_bias_inv
xic1a vdd vss cs1b cs1a illoc_bias_inv
xic2a vdd vss cs2b cs2a illoc_bias_inv
xg00 vdd vss t0 m0 cs0b cs0a illoc_bias_tg
xg01 vdd vss t1 m0 cs0a cs0b illoc_bias_tg
xg02 vdd vss t2 m1 cs0b cs0a illoc_bias_tg
xg03 vdd vss t3 m1 cs0a cs0b illoc_bias_tg
xg04 vdd vss t4 m2 cs0b cs0a illoc_bias_tg
xg05 vdd vss t5 m2 cs0a cs0b illoc_bias_tg
xg06 vdd vss t6 m3 cs0b cs0a illoc_bias_tg
xg07 vdd vss t7 m3 cs0a cs0b illoc_bias_tg
xg10 vdd vss m0 n0 cs1b cs1a illoc_bias_tg
xg11 vdd vss m1 n0 cs1a cs1b illoc_bias_tg
xg12 vdd vss m2 n1 cs1b cs1a illoc_bias_tg
xg13 vdd vss m3 n1 cs1a cs1b illoc_bias_tg
xg20 vdd vss n0 vcal cs2b cs2a illoc_bias_tg
xg21 vdd vss n1 vcal cs2a cs2b illoc_bias_tg

.ends illoc_bias
