* illoc_pfd: phase-frequency detector of the Illoc PLL (schematic, sg13_lv devices).
* Ports: vdd vss ref fb rst up upb dn dnb
* ref leading fb gives up pulses, fb leading gives dn pulses; upb = not up, dnb = not dn.
* rst = 1 holds both flip-flops reset (up = dn = 0).
* Structure (architecture, "Blocks and ports"): matched input buffers on ref and fb, two dynamic
* pulsed (TSPC) D flip-flops with D = vdd, a symmetric AND of up and dn through a delay into
* the flip-flops' reset (OR rst), and complementary outputs split with matched delay (an inverter
* pair against a transmission gate and an inverter).

* ---- Inverter (private helper).
.subckt illoc_pfd_inv vdd vss a y wn=0.5u wp=1u l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l={l}
xmp y a vdd vdd sg13_lv_pmos w={wp} l={l}
.ends illoc_pfd_inv

* ---- Pulsed TSPC flip-flop with D = vdd (private helper). Outputs y = not q.
* x precharges high while ck = 0 and r = 0; the rising edge of ck then pulls y low (q high).
* Reset: rsb = 0 pulls y high at once (the fast path that sets the reset pulse) and cuts y's
* pull-down; r = not rsb pulls x low so y stays high until ck falls and rises again.
* Weak keepers hold x and y against leakage at 125 C while ck rests for up to a reference period.
.subckt illoc_pfd_ff vdd vss ck r rsb y
xmp1 a  ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u  ; precharge of x, in series with the reset PMOS
xmp2 x  r  a   vdd sg13_lv_pmos w=1.0u l=0.13u  ; off while r = 1, so reset never fights the precharge
xmn1 x  r  vss vss sg13_lv_nmos w=0.5u l=0.13u  ; reset pull-down of x (off the timing path)
xmp3 y  x  vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; holds y high while x is low after a reset
xmp4 y  rsb vdd vdd sg13_lv_pmos w=2.0u l=0.13u ; fast reset: y high within one PMOS delay of rsb falling
xmn2 y  ck b   vss sg13_lv_nmos w=1.5u l=0.13u  ; clock edge: y low when x is high
xmn3 b  x  c   vss sg13_lv_nmos w=1.5u l=0.13u  ; series with the clock NMOS
xmn4 c  rsb vss vss sg13_lv_nmos w=1.5u l=0.13u ; cuts the pull-down during reset (no fight with xmp4)
xmq  q  y  vss vss sg13_lv_nmos w=0.5u l=0.13u  ; q = not y, drives the keepers and the output split
xpq  q  y  vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xkny y  q  vss vss sg13_lv_nmos w=0.15u l=1u    ; weak keeper of y (leakage only; the strong paths win)
xkpy y  q  vdd vdd sg13_lv_pmos w=0.15u l=1u    ; weak keeper of y
xknx x  y  vss vss sg13_lv_nmos w=0.15u l=1u    ; weak keeper of x (x = not y once ck is high)
xkpx x  y  vdd vdd sg13_lv_pmos w=0.15u l=1u    ; weak keeper of x
.ends illoc_pfd_ff

* ---- Symmetric 2-input NOR: two NOR2s with swapped inputs in parallel, so both flip-flops see the
* same load and the same delay into the reset (private helper).
.subckt illoc_pfd_nor2s vdd vss a b y
xna  y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb  y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa1 y a m1 vdd sg13_lv_pmos w=6.0u l=0.13u  ; series PMOS: the rising edge starts the reset
xpb1 m1 b vdd vdd sg13_lv_pmos w=6.0u l=0.13u
xpb2 y b m2 vdd sg13_lv_pmos w=6.0u l=0.13u
xpa2 m2 a vdd vdd sg13_lv_pmos w=6.0u l=0.13u
.ends illoc_pfd_nor2s

* ---- One side: flip-flop and its complementary output split (private helper).
.subckt illoc_pfd_side vdd vss ck r rsb y o ob
xff  vdd vss ck r rsb y illoc_pfd_ff
* o = not y through three inverters; ob = y through one inverter, a transmission gate and one
* inverter, the gate standing in for the second inverter's delay.
xi0  vdd vss y  q1 illoc_pfd_inv wn=0.6u wp=1.2u
xi1  vdd vss q1 o1 illoc_pfd_inv wn=0.6u wp=1.2u
xi2  vdd vss o1 o  illoc_pfd_inv wn=1.5u wp=3.0u   ; drives a pump switch gate
xtn  o2 vdd q1 vss sg13_lv_nmos w=0.4u l=0.13u    ; always-on transmission gate
xtp  o2 vss q1 vdd sg13_lv_pmos w=0.8u l=0.13u
xi3  vdd vss o2 ob illoc_pfd_inv wn=1.5u wp=3.0u   ; drives a pump switch gate
.ends illoc_pfd_side

.subckt illoc_pfd vdd vss ref fb rst up upb dn dnb
* Matched input buffers (two inverters each, so the flip-flops clock on the rising edge).
xbr1 vdd vss ref refb illoc_pfd_inv wn=0.5u wp=1.0u
xbr2 vdd vss refb ckr illoc_pfd_inv wn=1.0u wp=2.0u
xbf1 vdd vss fb fbb illoc_pfd_inv wn=0.5u wp=1.0u
xbf2 vdd vss fbb ckf illoc_pfd_inv wn=1.0u wp=2.0u
* The two flip-flops with their output splits.
xsu vdd vss ckr r rsb yu up upb illoc_pfd_side
xsd vdd vss ckf r rsb yd dn dnb illoc_pfd_side
* Reset: both y low (up and dn high) -> nr rises -> rppd/cmim delay -> rsb = NOR(nd, rst) falls.
xnor vdd vss yu yd nr illoc_pfd_nor2s
xrd nr nd vss rppd w=0.5u l=22.2u                  ; reset delay: 11.6 kOhm with its own distributed C and rsb's gate sets 150-250 ps (see doc/notes/pfd-reset-corners.md)
xcd nd vss cap_cmim w=1u l=1u                      ; 1.5 fF of cmim beside the gate load: most of the C is corner-tracking passive
xrn1 rsb nd  vss vss sg13_lv_nmos w=2.0u l=0.13u   ; rsb = NOR(nd, rst): strong NMOS against weak PMOS, so it trips near Vtn
xrn2 rsb rst vss vss sg13_lv_nmos w=1.0u l=0.13u
xrp1 rsb nd  rp  vdd sg13_lv_pmos w=0.3u l=0.26u
xrp2 rp  rst vdd vdd sg13_lv_pmos w=0.3u l=0.26u
xri  vdd vss rsb r illoc_pfd_inv wn=0.5u wp=1.0u   ; r = not rsb, for the x nodes
.ends illoc_pfd
