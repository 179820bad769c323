* illoc_div: feedback divider, N = 8 + S for S = s2 s1 s0 = 0..4 (s0 the LSB).
*
* Ports (architecture, blocks and ports): vdd vss ck s0 s1 s2 pd fb
*   ck  the ring's divider tap (ckd), rail to rail; fb rises once every N rising ck edges.
*   pd = 1 holds every flip-flop reset (fb = 0) and gates ck off, so nothing switches.
*
* Structure
*   - ck is gated by pd (NAND2) and buffered into cki, the only fast clock.
*   - 2/3 prescaler: two dynamic TSPC flip-flops on cki. Q1 = not u, Q2 = v.
*       Q1+ = NOR(Q1, Q2 & mc), Q2+ = Q1:  mc = 0 divides by 2, mc = 1 by 3.
*     The first flip-flop carries the NAND of u and w in its first stage,
*     w = NOT(v & mc) is one static gate. Both flip-flops invert (output = not D).
*     mc is sampled at the cki edge that ends the state Q1 Q2 = 0 1, two cki
*     periods after Q1 rose, so the counters below have two cki periods to settle.
*   - pc = Q1 (one rising edge a prescaler cycle) clocks static flip-flops:
*       program counter p1 p0 (4 prescaler cycles, terminal count tc = p1 & p0);
*       swallow counter c2 c1 c0, loaded with S at the terminal count only, then
*       counted down to 0 and held there; mc = (c != 0).
*     The prescaler divides by 3 in the S cycles with c != 0 and by 2 in the other
*     4 - S, so one count of P takes 2*4 + S = 8 + S cki periods.
*   - fb: p1 (one rising edge every 4 prescaler cycles) retimed by a TSPC flip-flop
*     on cki, so the edge of fb follows a ck edge by a fixed delay.
*
* Sizes: L = 0.13 um (the kit's least) everywhere: the block is logic. The FO4 table
* (build/tables/fo4.md) gives 67 / 94 / 50 ps at tt / ss / ff for L = 0.13 um against
* 169 / 236 / 126 ps at L = 0.26 um, nearly flat in width (Wn 0.5 to 4 um). The
* prescaler's loop (three TSPC stages and the mc gate, about four FO4) then closes in
* about 0.4 ns at ss and 0.2 ns at ff, against 0.91 ns (1.1 GHz) and 0.63 ns (1.6 GHz),
* the design points for the budget "divides exactly up to 1.1 x the ring's top"
* (Illoc architecture, "Blocks and ports"). Since width buys no speed, widths are set
* by the load each node drives: 1 um for the TSPC devices on the fast clock (so that a
* few fF of drawn wire stay a small part of each node), 0.3 um / 0.6 um for the
* counters at the prescaler's rate (1/2 to 1/3 of ck), larger only for clock and fb
* drivers.

.subckt illoc_div vdd vss ck s0 s1 s2 pd fb

* ---- power-down and clock gating
xipd   pd pdb vdd vss illoc_div_inv wn=0.3u wp=0.6u    ; static control, any size does
xgck   pdb ck ckn vdd vss illoc_div_nand2 wn=1u wp=1u  ; ck on the input next to the output; the ring tap's load, about 2.5 fF, kept small
xbck   ckn cki vdd vss illoc_div_inv wn=2u wp=4u       ; drives 12 clocked 0.5-1 um TSPC gates, about 15 fF: fan-out near 4 (fo4.md)

* ---- 2/3 prescaler (TSPC, clocked by cki)
xff1   cki u w u vdd vss illoc_div_tspc_nand            ; Q1 = not u; u+ = NAND(u, w)
xff2   cki u v vdd vss illoc_div_tspc                  ; Q2 = v = not u one cki later
xmcw   v c0 c1 c2 w vdd vss illoc_div_oai31            ; w = NOT(v & (c0 | c1 | c2)) = NOT(v & mc)
* reset: u = 1 (Q1 = 0) and v = 0 with cki held low, where the TSPC outputs are not driven
xrpu   u pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; pd reset of u; small, it only holds the node
xrnv   v pd vss vss sg13_lv_nmos w=0.3u l=0.13u        ; pd reset of v; small, it only holds the node

* ---- prescaler output and the counters' clock
xbpc   u pc vdd vss illoc_div_inv wn=0.5u wp=1u        ; pc = Q1; a light load on the dynamic node u
xbpcb  pc pcb vdd vss illoc_div_inv wn=0.5u wp=1u      ; pcb for the transmission-gate flip-flops; each of pc, pcb drives 20 gates of 0.3 um

* ---- program counter P: p1 p0 counts 0..3
xfp0   p0b pc pcb pd p0 p0b vdd vss illoc_div_dffr     ; p0 toggles
xxp1   p1 p1b p0 p0b dp1 vdd vss illoc_div_xor2        ; dp1 = p1 ^ p0
xfp1   dp1 pc pcb pd p1 p1b vdd vss illoc_div_dffr     ; static flip-flops: the counters hold at any ring frequency
xtcn   p1 p0 tcb vdd vss illoc_div_nand2 wn=0.3u wp=0.3u ; terminal count, low active: p = 3
xtc    tcb tc vdd vss illoc_div_inv wn=0.3u wp=0.6u    ; slow path: the prescaler's rate, half a ck period or more of slack

* ---- swallow counter: c = S at the terminal count, else c - 1 down to 0 and held
xis2   s2 s2b vdd vss illoc_div_inv wn=0.3u wp=0.6u    ; static control from the logic
xdc2   tcb s2b dc2 vdd vss illoc_div_nor2              ; dc2 = tc & s2 (c2 is set by a load only)
xfc2   dc2 pc pcb pd c2 c2b vdd vss illoc_div_dffr
* count down from 1..4: next c1 = c2 | c1 & c0, next c0 = c2 | c1 & not c0
xd1a   c1 c0 d1a vdd vss illoc_div_nand2 wn=0.3u wp=0.3u
xd1    c2b d1a dec1 vdd vss illoc_div_nand2 wn=0.3u wp=0.3u ; dec1 = c2 | c1 & c0
xd0a   c1 c0b d0a vdd vss illoc_div_nand2 wn=0.3u wp=0.3u
xd0    c2b d0a dec0 vdd vss illoc_div_nand2 wn=0.3u wp=0.3u ; dec0 = c2 | c1 & not c0
xm1    tc tcb s1 dec1 dc1 vdd vss illoc_div_mux2       ; dc1 = tc ? s1 : dec1
xfc1   dc1 pc pcb pd c1 c1b vdd vss illoc_div_dffr
xm0    tc tcb s0 dec0 dc0 vdd vss illoc_div_mux2       ; dc0 = tc ? s0 : dec0
xfc0   dc0 pc pcb pd c0 c0b vdd vss illoc_div_dffr

* ---- fb: p1 retimed on cki, then the driver for the PFD's input inverter
xfrt   cki p1 rq vdd vss illoc_div_tspc                ; rq = not p1 at a cki rising edge
xrrq   rq pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; pd reset: rq = 1, fb = 0
xbfb   rq fb vdd vss illoc_div_inv wn=2u wp=4u         ; fb drives the PFD's 1 um / 2 um input inverter and 30 fF of wire: about 40 fF

.ends illoc_div

* ---------------------------------------------------------------- helpers
* Static CMOS inverter; sizes given by each instance.
.subckt illoc_div_inv a y vdd vss wn=0.3u wp=0.6u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u      ; width from the instance
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u      ; width from the instance, twice the NMOS as in fo4.md
.ends illoc_div_inv

* Static NAND2 (b is the input nearer the output in the NMOS stack).
.subckt illoc_div_nand2 a b y vdd vss wn=0.3u wp=0.3u
xna y b m vss sg13_lv_nmos w={wn} l=0.13u       ; two in series: width from the instance
xnb m a vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u     ; one PMOS pulls up alone: same width as each NMOS
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends illoc_div_nand2

* Static NOR2, slow path logic and the flip-flops' reset.
.subckt illoc_div_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u     ; small: the prescaler's rate at most
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa m a vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; two PMOS in series: twice the NMOS width
xpb y b m vdd sg13_lv_pmos w=0.6u l=0.13u
.ends illoc_div_nor2

* y = a ^ b from both polarities (a ab b bb): NAND(NAND(a, bb), NAND(ab, b)).
.subckt illoc_div_xor2 a ab b bb y vdd vss
x1 a bb m1 vdd vss illoc_div_nand2              ; 0.3 um NAND2s: the prescaler's rate
x2 ab b m2 vdd vss illoc_div_nand2
x3 m1 m2 y vdd vss illoc_div_nand2
.ends illoc_div_xor2

* y = sel ? a : b, static: NAND(NAND(sel, a), NAND(selb, b)).
.subckt illoc_div_mux2 sel selb a b y vdd vss
x1 sel a m1 vdd vss illoc_div_nand2             ; 0.3 um NAND2s: the prescaler's rate
x2 selb b m2 vdd vss illoc_div_nand2
x3 m1 m2 y vdd vss illoc_div_nand2
.ends illoc_div_mux2

* y = NOT(a & (b | c | d)): the prescaler's mc gate. a (= v) is on the fast path:
* one NMOS in the pull-down stack next to the output, one PMOS in the pull-up.
* b, c, d (the swallow count) settle within two ck periods and may be slow.
.subckt illoc_div_oai31 a b c d y vdd vss
xna y a m vss sg13_lv_nmos w=1u l=0.13u         ; fast input: 1 um like the TSPC devices it feeds
xnb m b vss vss sg13_lv_nmos w=1u l=0.13u       ; in series with xna: as wide, so v's fall is not slowed
xnc m c vss vss sg13_lv_nmos w=1u l=0.13u
xnd m d vss vss sg13_lv_nmos w=1u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u       ; w rises through this one device when v falls
xpb y b p1 vdd sg13_lv_pmos w=1u l=0.13u        ; three in series, slow inputs only
xpc p1 c p2 vdd sg13_lv_pmos w=1u l=0.13u
xpd p2 d vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends illoc_div_oai31

* Positive-edge TSPC flip-flop, inverting: q = not d after a rising clk edge.
* Stage 1 (a = not d while clk = 0), stage 2 (x precharged while clk = 0,
* x = not a while clk = 1), stage 3 (q = not x while clk = 1, held while clk = 0).
* Widths: 1 um on the fast clock (fo4.md: delay flat in width, so width only buys
* margin against drawn wire); 0.5 um for the pull-downs that must lose to x's
* discharge at the clock's rise, which keeps q's dip small where q stays high.
.subckt illoc_div_tspc clk d q vdd vss
xp1  n1 d vdd vdd sg13_lv_pmos w=1u l=0.13u     ; stage 1 pull-up, two PMOS in series
xp1c a clk n1 vdd sg13_lv_pmos w=1u l=0.13u
xn1  a d vss vss sg13_lv_nmos w=0.5u l=0.13u    ; stage 1 pull-down, one NMOS: half the PMOS pair
xp2  x clk vdd vdd sg13_lv_pmos w=1u l=0.13u    ; precharge of x
xn2a x a n2 vss sg13_lv_nmos w=1u l=0.13u       ; evaluate of x: wider than stage 3's pull-down
xn2c n2 clk vss vss sg13_lv_nmos w=1u l=0.13u
xp3  q x vdd vdd sg13_lv_pmos w=1u l=0.13u      ; q's pull-up
xn3c q clk n3 vss sg13_lv_nmos w=0.5u l=0.13u   ; q's pull-down, half of x's, for the small dip
xn3x n3 x vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends illoc_div_tspc

* TSPC flip-flop with NAND2 in its first stage: q = NAND(a, b) after a rising clk edge.
* Sizes as illoc_div_tspc; the NAND's two series NMOS are 1 um each.
.subckt illoc_div_tspc_nand clk a b q vdd vss
xp1a n1 a vdd vdd sg13_lv_pmos w=1u l=0.13u     ; stage 1 pull-up: a or b low, through the clocked PMOS
xp1b n1 b vdd vdd sg13_lv_pmos w=1u l=0.13u
xp1c s clk n1 vdd sg13_lv_pmos w=1u l=0.13u
xn1a s a m1 vss sg13_lv_nmos w=1u l=0.13u       ; stage 1 pull-down: a and b high, two in series
xn1b m1 b vss vss sg13_lv_nmos w=1u l=0.13u
xp2  x clk vdd vdd sg13_lv_pmos w=1u l=0.13u    ; precharge of x
xn2a x s n2 vss sg13_lv_nmos w=1u l=0.13u       ; evaluate of x: wider than stage 3's pull-down
xn2c n2 clk vss vss sg13_lv_nmos w=1u l=0.13u
xp3  q x vdd vdd sg13_lv_pmos w=1u l=0.13u      ; q's pull-up
xn3c q clk n3 vss sg13_lv_nmos w=0.5u l=0.13u   ; q's pull-down, half of x's, for the small dip
xn3x n3 x vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends illoc_div_tspc_nand

* Static transmission-gate master-slave flip-flop, positive edge, with reset
* (rst = 1: q = 0, qb = 1). The NOR2s carry the reset. Static, so it holds at any
* clock rate and temperature; 0.3 um gates: it runs at the prescaler's rate.
.subckt illoc_div_dffr d clk clkb rst q qb vdd vss
* master: transparent while clk = 0
xtmn d clkb m vss sg13_lv_nmos w=0.3u l=0.13u   ; input gate
xtmp d clk m vdd sg13_lv_pmos w=0.3u l=0.13u
xnm  m rst mn vdd vss illoc_div_nor2
xim  mn mf vdd vss illoc_div_inv
xfmn mf clk m vss sg13_lv_nmos w=0.3u l=0.13u   ; feedback gate, closes while clk = 1
xfmp mf clkb m vdd sg13_lv_pmos w=0.3u l=0.13u
* slave: transparent while clk = 1
xtsn mn clk s vss sg13_lv_nmos w=0.3u l=0.13u   ; master to slave
xtsp mn clkb s vdd sg13_lv_pmos w=0.3u l=0.13u
xns  s rst q vdd vss illoc_div_nor2
xis  q qb vdd vss illoc_div_inv
xfsn qb clkb s vss sg13_lv_nmos w=0.3u l=0.13u  ; feedback gate, closes while clk = 0
xfsp qb clk s vdd sg13_lv_pmos w=0.3u l=0.13u
.ends illoc_div_dffr
