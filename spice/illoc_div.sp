* illoc_div: feedback divider, N = m from 7 to 15

* N = 2P + S: P = m3 m2 m1 prescaler cycles, the last of them by 3 when S = m0 is set.
* m is sampled once a count, on pc's rising edge at the end of the terminal count (c = 1),
* one ck period T before the fb edge that starts the count it sets. m must be stable from
* T + 0.3 ns before fb rises until T before fb rises; it may change at any other time. So the
* m that logic writes 0.2 ns after fb's edge k sets the count from edge k + 1 to edge k + 2.
* Codes 4 to 6 divide by their value too. Codes 0 to 3 load c = 0, which counts eight
* prescaler cycles, so they divide by 16 + m0. No code stops fb.

.subckt illoc_div vdd vss ck m0 m1 m2 m3 pd fb

* power-down and clock gating
xipd   pd pdb vdd vss illoc_div_inv wn=0.3u wp=0.6u    ; static control, any size does
xgck   pdb ck ckn vdd vss illoc_div_nand2 wn=1u wp=1u  ; ck on the input next to the output; about 2.5 fF on the ring's tap
xbck   ckn cki vdd vss illoc_div_inv wn=2u wp=4u       ; 12 clocked TSPC gates of 0.5-1 um, about 15 fF: fan-out near 4

* 2/3 prescaler
xff1   cki u w u vdd vss illoc_div_tspc_nand           ; Q1 = not u, u+ = NAND(u, w)
xff2   cki u v vdd vss illoc_div_tspc                  ; Q2 = v
xmc    v tc sw w vdd vss illoc_div_nand3 wn=1.5u wp=1u ; w = NOT(v & mc), mc = tc & sw; v, the late input, next to w; three in series at 1.5 um pull down as a pair at 1 um
xrpu   u pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; holds u only while cki is stopped
xrnv   v pd vss vss sg13_lv_nmos w=0.3u l=0.13u        ; holds v only while cki is stopped

* counter clock
xbpc   u pc vdd vss illoc_div_inv wn=1u wp=2u          ; 16 clocked gates, about 14 fF; 3 fF on the dynamic node u

* program counter
* A down counter of prescaler cycles: c = P, P - 1, ..., 1, and on the edge that ends c = 1
* (tc) it loads P from m and the swallow bit sw from m0. TSPC outputs float while pc is low,
* so each drives inverter gates only, never the middle of a stack.
xc0    pc d0 c0q vdd vss illoc_div_tspc                ; c0q = not c0
xc1    pc d1 c1q vdd vss illoc_div_tspc                ; c1q = c1
xc2    pc d2 c2q vdd vss illoc_div_tspc                ; c2q = c2
xsw    pc ds swq vdd vss illoc_div_tspc                ; swq = sw
xrc0   c0q pd vss vss sg13_lv_nmos w=0.3u l=0.13u      ; reset c = 1 and sw = 0, so the first pc edge after pd loads m
xrc1   c1q pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xrc2   c2q pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xrsw   swq pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xi0a   c0q c0 vdd vss illoc_div_inv wn=0.5u wp=1u      ; on the tc path: one inverter to the NAND3
xi0b   c0 c0b vdd vss illoc_div_inv wn=0.3u wp=0.6u    ; the pc rate: smallest
xi1a   c1q c1b vdd vss illoc_div_inv wn=0.5u wp=1u
xi1b   c1b c1 vdd vss illoc_div_inv wn=0.3u wp=0.6u
xi2a   c2q c2b vdd vss illoc_div_inv wn=0.5u wp=1u
xi2b   c2b c2 vdd vss illoc_div_inv wn=0.3u wp=0.6u
xisa   swq swb vdd vss illoc_div_inv wn=0.3u wp=0.6u
xisb   swb sw vdd vss illoc_div_inv wn=0.3u wp=0.6u

* terminal count
* tcb goes straight to the retiming flip-flop, which must see it one cki period after pc rises:
* u, pc, the flip-flop, an inverter and this gate, about seven FO4 (0.7 ns at ss).
xtc    c0 c1b c2b tcb vdd vss illoc_div_nand3 wn=1u wp=1u ; tcb = NOT(c = 1); about 8 fF of gates
xitc   tcb tc vdd vss illoc_div_inv wn=0.5u wp=1u      ; five gates of about 1 um

* next state
* D is the inverse of the next state of each TSPC output. l0 keeps codes 2 and 3 off c = 1,
* where the counter would load every cycle and fb would stay low.
xl0    m1 m2 m3 l0b vdd vss illoc_div_oai21 wn=0.3u wp=0.6u ws=0.6u ; l0b = NOT(m1 & (m2 | m3)); static
xor    c1 c0 ob vdd vss illoc_div_nor2                 ; ob = NOT(c1 | c0)
xio    ob o vdd vss illoc_div_inv wn=0.3u wp=0.6u
xx1    c1 c0b c1b c0 x1 vdd vss illoc_div_aoi22        ; x1 = c1 XNOR c0
xx2    c2 ob c2b o x2 vdd vss illoc_div_aoi22          ; x2 = c2 XNOR (c1 | c0)
xd0    tc l0b tcb c0 d0 vdd vss illoc_div_aoi22        ; next c0 = tc ? l0 : not c0
xd1    tc m2 tcb x1 d1 vdd vss illoc_div_aoi22         ; next c1 = tc ? m2 : x1
xd2    tc m3 tcb x2 d2 vdd vss illoc_div_aoi22         ; next c2 = tc ? m3 : x2
xds    tc m0 tcb sw ds vdd vss illoc_div_aoi22         ; next sw = tc ? m0 : sw

* retiming
* rq = tc one cki edge later, so fb rises at the first cki edge after the terminal count
* ends and needs no flip-flop of its own; its delay from ck is the same for every modulus.
xrt    cki tcb rq vdd vss illoc_div_tspc
xrrq   rq pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; fb = 0 in pd, as tc = 1 there
xbfb   rq fb vdd vss illoc_div_inv wn=2u wp=4u         ; the PFD's 1 um / 2 um input inverter and 30 fF of wire, about 40 fF

.ends illoc_div

* inverter
.subckt illoc_div_inv a y vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends illoc_div_inv

* NAND2, b next to the output
.subckt illoc_div_nand2 a b y vdd vss wn=0.3u wp=0.3u
xna y b m vss sg13_lv_nmos w={wn} l=0.13u
xnb m a vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends illoc_div_nand2

* NAND3, a next to the output, c next to the rail
.subckt illoc_div_nand3 a b c y vdd vss wn=1u wp=1u
xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u
xnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u
xnc m2 c vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends illoc_div_nand3

* NOR2
.subckt illoc_div_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u     ; the pc rate: smallest
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa y a m vdd sg13_lv_pmos w=0.6u l=0.13u
xpb m b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends illoc_div_nor2

* y = NOT(a & (b | c)), a next to the output, b next to the supply
.subckt illoc_div_oai21 a b c y vdd vss wn=0.5u wp=0.6u ws=0.6u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc m c vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c k vdd sg13_lv_pmos w={ws} l=0.13u
xpb k b vdd vdd sg13_lv_pmos w={ws} l=0.13u
.ends illoc_div_oai21

* y = NOT(a & b | c & d)
.subckt illoc_div_aoi22 a b c d y vdd vss
xna y a m1 vss sg13_lv_nmos w=0.5u l=0.13u     ; a whole pc cycle, at least two cki periods, to settle: small
xnb m1 b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnc y c m2 vss sg13_lv_nmos w=0.5u l=0.13u
xnd m2 d vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa k a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb k b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpc y c k vdd sg13_lv_pmos w=0.6u l=0.13u
xpd y d k vdd sg13_lv_pmos w=0.6u l=0.13u
.ends illoc_div_aoi22

* TSPC flip-flop, positive edge, q = not d
.subckt illoc_div_tspc clk d q vdd vss
xp1  n1 d vdd vdd sg13_lv_pmos w=1u l=0.13u     ; 1 um: width buys no speed at L = 0.13 um (fo4.md), only margin against wire
xp1c a clk n1 vdd sg13_lv_pmos w=1u l=0.13u
xn1  a d vss vss sg13_lv_nmos w=0.5u l=0.13u    ; one NMOS against the two PMOS in series
xp2  x clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2a x a n2 vss sg13_lv_nmos w=1u l=0.13u       ; twice stage 3's pull-down, so x falls first and q barely dips
xn2c n2 clk vss vss sg13_lv_nmos w=1u l=0.13u
xp3  q x vdd vdd sg13_lv_pmos w=1u l=0.13u
xn3c q clk n3 vss sg13_lv_nmos w=0.5u l=0.13u
xn3x n3 x vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends illoc_div_tspc

* TSPC flip-flop, positive edge, q = NAND(a, b)
.subckt illoc_div_tspc_nand clk a b q vdd vss
xp1a n1 a vdd vdd sg13_lv_pmos w=1u l=0.13u     ; sizes as illoc_div_tspc
xp1b n1 b vdd vdd sg13_lv_pmos w=1u l=0.13u
xp1c s clk n1 vdd sg13_lv_pmos w=1u l=0.13u
xn1a s a m1 vss sg13_lv_nmos w=1u l=0.13u       ; two in series: twice the single NMOS
xn1b m1 b vss vss sg13_lv_nmos w=1u l=0.13u
xp2  x clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2a x s n2 vss sg13_lv_nmos w=1u l=0.13u
xn2c n2 clk vss vss sg13_lv_nmos w=1u l=0.13u
xp3  q x vdd vdd sg13_lv_pmos w=1u l=0.13u
xn3c q clk n3 vss sg13_lv_nmos w=0.5u l=0.13u
xn3x n3 x vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends illoc_div_tspc_nand
