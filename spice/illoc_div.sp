* illoc_div: feedback divider, N = 8 + S

.subckt illoc_div vdd vss ck s0 s1 s2 pd fb

* power-down and clock gating
xipd   pd pdb vdd vss illoc_div_inv wn=0.3u wp=0.6u    ; static control, any size does
xgck   pdb ck ckn vdd vss illoc_div_nand2 wn=1u wp=1u  ; ck on the input next to the output; about 2.5 fF on the ring's tap
xbck   ckn cki vdd vss illoc_div_inv wn=2u wp=4u       ; 12 clocked TSPC gates of 0.5-1 um, about 15 fF: fan-out near 4

* 2/3 prescaler
xff1   cki u w u vdd vss illoc_div_tspc_nand           ; Q1 = not u, u+ = NAND(u, w)
xff2   cki u v vdd vss illoc_div_tspc                  ; Q2 = v
xmc    v sl2 mlow w vdd vss illoc_div_oai21 wn=1u wp=1u ws=0.5u ; w = NOT(v & mc), mc = sl2 | mlow; v, the late input, next to w at 1 um
xrpu   u pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; holds u only while cki is stopped
xrnv   v pd vss vss sg13_lv_nmos w=0.3u l=0.13u        ; holds v only while cki is stopped

* counter clock
xbpc   u pc vdd vss illoc_div_inv wn=0.5u wp=1u        ; keeps the counters' 8 clocked gates off the dynamic node u

* program counter and retiming
* The retiming flip-flop closes the program counter's loop (p0+ = not rq, p1+ = not p0, and
* rq = not p1 one cki edge later), so the counter has four states and fb needs no flip-flop
* of its own. fb rises at the first cki edge after p1 rises.
xp0    pc rq p0 vdd vss illoc_div_tspc
xp1    pc p0 p1 vdd vss illoc_div_tspc
xrt    cki p1 rq vdd vss illoc_div_tspc
xrp0   p0 pd vss vss sg13_lv_nmos w=0.3u l=0.13u       ; reset p0 p1 rq = 0 0 1 and fb = 0; small, they only hold the nodes
xrp1   p1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xrrq   rq pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbfb   rq fb vdd vss illoc_div_inv wn=2u wp=4u         ; the PFD's 1 um / 2 um input inverter and 30 fF of wire, about 40 fF

* S latch
* p1 and rq are both high only from p1's rise to rq's fall, one cki period at the start of
* each count, and neither edge can glitch. The latch shuts a cki period before the prescaler
* first reads mc. pd holds it open, so the held nodes are driven and the first count has S.
xlen   pd p1 rq loadb vdd vss illoc_div_aoi21
xlin   loadb load vdd vss illoc_div_inv wn=0.3u wp=0.6u
xl0n   s0 load sl0 vss sg13_lv_nmos w=0.3u l=0.13u     ; 3 fF of gate charged well within the window
xl0p   s0 loadb sl0 vdd sg13_lv_pmos w=0.3u l=0.13u
xl1n   s1 load sl1 vss sg13_lv_nmos w=0.3u l=0.13u
xl1p   s1 loadb sl1 vdd sg13_lv_pmos w=0.3u l=0.13u
xl2n   s2 load sl2 vss sg13_lv_nmos w=0.3u l=0.13u
xl2p   s2 loadb sl2 vdd sg13_lv_pmos w=0.3u l=0.13u
xib1   sl1 sl1b vdd vss illoc_div_inv wn=0.3u wp=0.6u    ; static, drives two 0.5-0.6 um gates

* swallow decode
* mc = 1 in all four cycles for s2, in the two with p1 = 0 for s1, and in the one with
* p0 = p1 = 1 for s0. sl0 and sl2 are held on gates whose sources sit on the rails, because
* a held node in the middle of a stack rides on the switching channel there and can lose half
* its level in one count. sl1 is wanted inverted, so it gets an inverter of its own.
xk1    sl0 p0 p1 k1b vdd vss illoc_div_nand3           ; k1b = NOT(sl0 & p0 & p1)
xk2    k1b p1 sl1b mlow vdd vss illoc_div_oai21 wn=0.5u wp=0.6u ws=0.6u ; mlow = sl1 & not p1 | sl0 & p0 & p1; two cki periods to settle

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

* NAND3, a next to the rails
.subckt illoc_div_nand3 a b c y vdd vss
xnc y c m1 vss sg13_lv_nmos w=0.5u l=0.13u      ; the counters' rate: two cki periods to settle
xnb m1 b m2 vss sg13_lv_nmos w=0.5u l=0.13u
xna m2 a vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends illoc_div_nand3

* y = NOT(a & (b | c)), a next to the output, b next to the supply
.subckt illoc_div_oai21 a b c y vdd vss wn=0.5u wp=0.6u ws=0.6u
xna y a m vss sg13_lv_nmos w={wn} l=0.13u
xnb m b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc m c vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c k vdd sg13_lv_pmos w={ws} l=0.13u
xpb k b vdd vdd sg13_lv_pmos w={ws} l=0.13u
.ends illoc_div_oai21

* y = NOT(a | b & c)
.subckt illoc_div_aoi21 a b c y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u     ; the counters' rate at most: small
xnb y b m1 vss sg13_lv_nmos w=0.5u l=0.13u      ; two in series
xnc m1 c vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa y a m2 vdd sg13_lv_pmos w=0.6u l=0.13u
xpb m2 b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpc m2 c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends illoc_div_aoi21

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
