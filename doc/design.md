# Illoc design

Illoc is an integer-N charge-pump PLL that makes a 400 to 600 MHz clock from a 50 MHz reference,
with N from 8 to 12. It is built in IHP SG13G2 on the sg13_lv devices, for a supply of 1.14 to
1.26 V and a temperature range of -40 to 125 C. The oscillator is a current-steering
interpolating ring. Each analog block is a hand-written SPICE subcircuit in `spice/`, one block a
file, sized from the gm/ID and FO4 tables that `make tables` writes to `build/tables/`.

## The loop

The PFD compares ref with the divider's output fb and drives up or dn pulses into the charge
pump. The pump sources or sinks Icp = 8(k+1) uA into the loop filter for the length of each pulse,
where k is the 3-bit code on ic2 ic1 ic0. The filter's voltage vctrl sets the ring's frequency,
the ring drives the divider from one tap (ckd) and the output buffer from another (ckb), and the
divider closes the loop at N = m.

We designed the loop for a closed-loop -3 dB bandwidth of 2.0 MHz at the middle of the gain range
(Kvco/N = 46 MHz/V). That takes Icp = 24 uA (k = 2), R0 = 8.0 kOhm, C1 = 60 pF and C2 = 3.75 pF,
which put the open-loop crossover near 1.32 MHz with the zero and the pole a factor of 4.1 either
side of it. The ring's gain moves about three-fold along one tuning curve and more across corners,
so calibration measures Kvco where the loop will lock and trims k and the filter's rt code to
match.

One trim table serves all corners because Icp R is a resistor ratio times vdd. The pump's
reference is (vdd/8)/Rb, where Rb is made of the same rppd units as the filter's R, so
Icp R = (k+1) (vdd/8) (R/Rb). Calibration's count difference is proportional to Kvco vdd/8 as well,
and vdd cancels.

`spice/illoc_top.sp` wires the eight blocks with estimated wire loads between them (10 fF on a
short local route, 30 fF on fb across to the PFD and on lo and hi to the logic, 20 fF on vctrl). Decks include it, and it is
never listed as a cell. The PFD's rst is tied to cal, and the logic holds cal high whenever pd is
high, so the PFD stays reset through power-down and calibration alike.

## Ports and controls

Digital controls are 0/vdd levels, and each bus is a set of single ports, LSB first.

| Cell | Ports, in order | Function |
|---|---|---|
| `illoc_bias` | `vdd vss pd cs0 cs1 cs2 vcal ib_cp ib_buf vlo vhi` | beta multiplier, pump reference, vcal ladder and the monitor's taps |
| `illoc_pfd` | `vdd vss ref fb rst up upb dn dnb` | phase-frequency detector |
| `illoc_cp` | `vdd vss up upb dn dnb ic0 ic1 ic2 cal vcal ib_cp ib_buf vctrl` | charge pump with its unity-gain buffer |
| `illoc_lf` | `vdd vss vctrl cal rt0 rt1` | second-order loop filter with trim |
| `illoc_vco` | `vdd vss vctrl b0 b1 pd ckd ckb` | interpolating ring oscillator, a wrapper of the two cells below that decks include |
| `illoc_ring_bias` | `vdd vss vctrl b0 b1 pd pdb pA nA pB nB pF nF` | band references, V-to-I converters and clamps (schematic) |
| `illoc_ring` | `vdd vss pd pdb pA nA pB nB pF nF ckd ckb` | the five stages, tap buffers, dummy loads and pd holders (drawn) |
| `illoc_div` | `vdd vss ck m0 m1 m2 m3 pd fb` | divider by 7 to 15, m taken once a count |
| `illoc_obuf` | `vdd vss in oe pd out` | output gate retimed by in and cleared by pd, and buffer into 200 fF |
| `illoc_mon` | `vdd vss pd vctrl vlo vhi lo hi` | window monitor: lo while vctrl < vlo, hi while vctrl > vhi |

| Control | Cells | Meaning |
|---|---|---|
| `pd` | bias, ring, divider, output buffer, monitor | 1 turns the currents off, holds the ring and divider in a fixed state, closes the output gate and holds the monitor's outputs low |
| `cal` | pump, filter, PFD (rst) | 1 makes the pump's buffer force vctrl to vcal, shorts R and holds the PFD reset |
| `ic2 ic1 ic0` | pump | k, for Icp = 8(k+1) uA |
| `rt1 rt0` | filter | R = R0 x (0.85, 1, 1.15, 1.3) for rt = 0 to 3 |
| `b1 b0` | ring | band 0 to 3, higher is faster |
| `m3 m2 m1 m0` | divider | N = m, 7 to 15 |
| `cs2 cs1 cs0` | bias | vcal = j/8 vdd for j = cs, used for j = 2 to 6 |
| `oe` | output buffer | 1 opens the output gate, three periods of the ring after it rises at most; 0 holds out low |

The bias sinks ib_cp (about 8 uA) and ib_buf (about 10 uA) from diode-connected PMOS devices in
the pump. vcal drives only a MOS gate, so the ladder carries no DC load.

## Control window

vctrl is used from 0.25 to 0.75 vdd, which is 0.285 to 0.855 V at the slow corner. The pump meets
its matching over this window, the ladder's taps 2 to 6 span it, and the oscillator's tuning
curves are measured over it. A lock level outside the window is treated as out of range by
calibration, which then moves to the adjacent band.

## Bias

The bias is a beta multiplier referenced to NMOS, with K = 8 and its rppd resistor on the wide
device's source. It runs at about 2.5 uA a branch at typical (1.8 to 2.8 uA over the corners) and
feeds the pump reference's amplifier and the ib_buf output. The start-up uses a weak, long PMOS
that pulls a node high while no current flows. That node turns on a small NMOS into the PMOS diode
and starts the loop, and once the bias runs, a copy of one branch pulls the node low again. pd
holds the start-up off and pulls both mirror gates to their rails.

The pump reference is ib_cp = (vdd/8)/Rb. A two-stage amplifier forces the ladder's first tap t1
onto the top of Rb through a reference NMOS whose drain is the ib_cp port itself. The current is
then Rb's current whatever the pump does to V(ib_cp), with no mirror in the path. The amplifier has
a PMOS input pair on an NMOS mirror, then an NMOS common-source stage at the mirror's current
density, so the first stage's output sits at the mirror's gate and the systematic offset is nil. It
is compensated by a Miller capacitor with a nulling resistor.

The ladder has eight steps of 47 rppd units from vdd down to a pd switch, with taps t0 to t7. Taps
t2 and t6 are also the ports vlo and vhi, the window monitor's references, which load them with
gates only. Rb is
47 units too and ends in an equal pd switch at the same current, so Rb carries the ladder's current
exactly, vdd/(8 Rb + Ron). A tree of transmission gates (cs0, then cs1, then cs2) picks tap j as
vcal. Long devices in the gates keep the off-leakage small at 125 C.

The resistors of the bias and the filter are built from one rppd unit of w = 2 um and 3.096 um of
body length, 400 Ohm at typical and 27 C (129.2 Ohm/um of body plus 35 Ohm of heads a device). A
resistor of n units is one straight device of n units' body length with one pair of heads. The
first cut used chains of unit devices, but each rppd is an r3_cmc instance and 449 of them slowed
the loop transient by about 20 minutes (doc/notes/lf-bias-resistor-count.md). With one device a resistor,
R0/Rb = 20/47 is a ratio of lengths of one layer, so ib_cp R0 / vdd = 20/(8 x 47) = 0.0532 and the
pump's code multiplies it by k+1. The heads' own temperature coefficient moves the ratio by about
0.14% at the slow and fast corners, worked out from single-device DC runs in the same note.

## PFD

Two flip-flops with D = vdd take ref and fb directly; each has 5 devices. While its clock is
low, a weak PMOS precharges x. The clock's rising edge pulls y low through a stacked pair, and
y low is the side's active state. When both y are low, two series PMOS drive an rppd of 3.7 kOhm
into about 25 fF of gates on late. A detector with a strong NMOS against a weak PMOS trips near
Vtn and drops resetb, which pulls both y high. late also clears x, so y cannot fall again before
the clock has been low. rst pulls late high and holds the PFD reset. The reset pulse is 191 ps at
tt, 238 ps at ss and 153 ps at ff (pump bench, schematic, run T of the review table).

Each side splits y into a pulse and its complement: the pulse goes through a transmission gate
and an inverter, the complement through two inverters, so each pair switches together. Every
output drives the same load, its 10 fF wire estimate in the top and one of the pump's local
drivers (2.65 um of gate), so both sides take one set of sizes and up and dn have equal widths at
zero skew. The weak pull-ups on up and dn delay the pulse's start more at slow corners than at
fast ones, which narrows the reset pulse's spread. With the top's wire loads the pump bench
measures a net charge (same run) of 1.04 to 1.15 x Icp x skew from 1 to 50 ps at every corner,
with a dead zone of 1 ps and up/dn skews of 0.7 to 2.4 ps. The cell has 30 devices.

## Charge pump

The pump switches its code once, in the reference path. The bias sinks ib_cp from a PMOS diode,
and a PMOS bank mirrors it as one always-on unit and legs of 1, 2 and 4 units. Each leg reaches
the bank node through an NMOS series switch driven by ic0, ic1 or ic2, so the bank carries
(k + 1) ib_cp with no inverters. That current flows into a stacked NMOS diode (a cascode diode over
the mirror diode), which the sink and an NMOS copy mirror 1:1. The copy feeds a wide-swing PMOS
diode that the source mirrors 1:1, so the source's reference is a replica of the sink's. The PMOS
cascode gate comes from a quarter of the code current in a narrow diode, so it follows the code.

The steering switches always carry the current, into vctrl while up or dn is high and otherwise into
vbuf, which a unity-gain buffer holds at vctrl. Half-size dummies in the opposite phase cancel the
switches' channel charge on vctrl. The pump drives the switches' gates itself, two inverters a line
beside them, so their edges do not follow the wire from the PFD: the first inverter loads each of
up, upb, dn and dnb with 2.65 um of gate, the second drives 12 um of PMOS or 6 um of NMOS gate (the
switch, its dummy or a gate-load dummy) with edges of 31 to 43 ps (20 to 80%) at ss, within 1 ps of
that with twice the top's wire estimate (a scratch tuning deck on the schematic). The switches are
fully on well before the reset pulse ends, so the net charge near lock stays near Icp x skew
(doc/notes/pfd-wire-load.md). The buffer is a folded cascode with an NMOS and a PMOS input pair,
because the window reaches beyond either pair alone. With cal = 1 its input switches from vctrl to
vcal, every buffer current rises twelvefold, and its output is switched onto vctrl, so it settles C1
and C2 quickly. The output switch is 64 um a side, because near the upper taps at ss, -40 C its NMOS
half is nearly off, and its Ron is in series with C1 + C2. The cell has 73 device instances.

The code switches have the least headroom. Their gates are at vdd and their sources at the bank
node, two NMOS Vgs above vss, which reaches 0.73 V at ss, 1.14 V, -40 C and k = 7. They are drawn
32 um a unit at L = 2 um, whose threshold lies below that of L = 1 um at the same W/L, and they
drop 22 mV there. The NMOS mirrors have the least room at the opposite crossing. At ff, 1.14 V,
125 C and k = 0, ngate is only 0.11 V, about 3 kT/q, so the mirror devices are not quite saturated,
and the sink and the copy must see the reference's own drain voltage. The cascode diode's Vds is
its own Vgs, and it needs more Vgs than the cascodes above the sink and the copy, whose drains are
high. It is therefore drawn twice their width, and every cascode is 4 um long to keep its DIBL
small. With equal widths the sink and the copy ran 5 to 7% high at k = 0 there. The sink runs short
of room at the window's low end instead. At 0.25 vdd its cascode is in triode and the sink
mirror's drain sits about 0.1 V below ngate, so the mirrors are 4 um long to keep that step small
(CP: code switches out of headroom at ss, -40 C, and CP: code error and cal settling at the
corner crossings).

| Figure | tt | ss | ff | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---:|---:|---:|---:|---:|
| Icp up at 0.5 vdd, k = 0 / 7 (uA) | 7.81 / 62.79 | 6.59 / 52.97 | 9.25 / 74.39 | 6.75 / 53.91 | 8.15 / 65.03 |
| Worst Icp(k) / ((k + 1) Icp(0)) - 1, 0.25 to 0.75 vdd (%) | +1.10 | +1.70 | +1.13 | -2.20 | -2.37 |
| Worst up/dn mismatch (%) | 2.04 | 2.89 | 1.73 | 3.46 | 4.05 |
| Buffer offset (mV) | 2.91 | 4.85 | 1.99 | 7.75 | 6.24 |
| Cal settling to 1 mV (ns) | 154 | 213 | 112 | 248 | 124 |

The figures come from the pump bench on the schematic (`signoff sim signoff/illoc.toml pump` at
tt, ss and ff, and `signoff sim sweeps/crossings.toml pump` at ss_cold and ff_hot_low), on commit
086231c, with the local drivers; the cells before the drivers gave the same figures.
The worst code error is dn at k = 3 or 4 and 0.32 to 0.35 vdd at tt, ss and ff, dn at k = 7 and 0.25 vdd at ss, -40 C, and up at k = 7 and
0.75 vdd at ff, 125 C, where the source runs short of room. Pump power in the lock run is 0.24 to
0.26 mW at tt, ss and ff.

## Loop filter

The filter is a series branch of R and C1 from vctrl to vss with C2 across it. R0 is 20 rppd units
(8.0 kOhm), C1 is eight cap_cmim of 7.50 pF, and C2 is 3.75 pF. The branch is built as
vctrl, C1, n1, R, vss rather than the usual order. It has the same impedance at vctrl, but it puts
R's nodes near vss, where only the ripple of C1's current crosses them. The trim and cal switches
are then NMOS devices with the full vdd on their gates, and their Ron holds over the corners and
the whole window. A transmission gate at vctrl = 0.5 vdd and 1.14 V would be nearly off. C1's bottom
plate carries the larger substrate parasitic, so it is placed on vctrl, where the parasitic only
adds to C2.

R is a chain of 17, 3 and 6 units from n1 to vss. Switch s0 shorts the 3-unit step while rt0 is
0, and s1 shorts the 6-unit step while rt1 is 0. The switches' Ron (30 to 50 Ohm) is part of R and
is counted in R by the benches that measure it.

| rt1 rt0 | R | Value |
|---|---|---|
| 0 0 | 17 units + Ron(s0) + Ron(s1) | 0.85 R0 |
| 0 1 | 20 units + Ron(s1) | R0 |
| 1 0 | 23 units + Ron(s0) | 1.15 R0 |
| 1 1 | 26 units | 1.3 R0 |

With cal = 1 a third switch shorts n1 to vss, so the pump's buffer charges C1 directly. When
calibration ends, the loop therefore starts with C1 at the forced level instead of charging it
through R.

## Ring oscillator

The ring follows the interpolating ring of "A 1V 18GHz Clock Generator in a 65nm PD-SOI
Technology" (ISSCC, paper 17.6, Fig. 17.6.1). It has five inverting stages, and node n_k of stage
k is driven by four current-starved inverters. A_k and B_k take the slow phase n_(k-1), as in a
plain ring. AA_k and BB_k take the fast phase n_(k-3), which in a five-stage ring has the right
polarity and leads n_(k-1) by two stage delays. Moving current from the slow pair to the fast pair
moves the node's phase towards the fast input, and that is how vctrl tunes the ring.

Each inverter is a header PMOS and a footer NMOS, which set the current, around a switch pair
at L = 0.13 um. Four mirrored bias lines feed the legs. Currents are each header's or footer's
share at tt, band 1, vctrl = 0.5 vdd (the ring bias's operating point,
`signoff sim sweeps/ring_bias.toml ring_bias_op`).

| Leg | Input | Current | Header / footer (um), L |
|---|---|---|---|
| A | slow | fixed, Iref = (vdd - VGS)/R less the temperature sink, scaled by the band; 386 uA a footer | 20 / 32.4, 0.5 um |
| B | slow | In = (vctrl - VGS)/Rn from an NMOS V-to-I, rising in the upper half of the window; 50 uA | 8 / 4.8, 0.26 um |
| AA | fast | I_F = V(pF)/R0 - Ip(vctrl), from a sink less a PMOS V-to-I, rising from the bottom of the window; 90 uA a header, 67 uA a footer, since the temperature sink takes from nF | 7 / 5, 0.5 um |
| BB | fast | the B line at half width | 4 / 2.4, 0.26 um |

At the bottom of the window in band 0, A drives alone. As vctrl rises, the PMOS V-to-I takes less
current Ip = (vdd - vctrl - |VGS|)/Rp out of the AA sink, so AA gains weight and the phase
interpolates towards the fast input. We used a PMOS there because an NMOS V-to-I is still below
threshold at the bottom of the window at the fast, cold corner. In the upper half, where Ip has run
out, the NMOS V-to-I blends B into A and BB adds fast drive alongside.

The band bits add current to A's reference and to the AA sink together (b0 one unit, b1 two
units), so a band raises the slow drive and the fast weight at once. The fast side must stay below
about 0.6 of the slow side (AA + BB against A + B) in each band over the whole window. When the two come close, the fast
inputs alone form a second ring and the oscillator falls into that ring's mode, with the phases
running backwards at about 40% of the frequency (doc/notes/vco-wrong-mode.md).

The ring core is drawn (see Layout below), and every bench simulates its extracted netlist. The
wrapper illoc_vco adds 15 fF on ckd and on ckb for the routes to the divider and the output
buffer, which stay schematic. Each node drives one two-inverter buffer. Node n1 feeds ckd to the divider, n4 feeds ckb
to the output buffer, and n2, n3 and n5 drive identical dummies with open outputs. Each stage
thus sees the same load. With pd high, switches open the resistor branches, clamps pull the NMOS bias
lines to vss and the PMOS lines to vdd, and the nodes are held with n1, n2 and n4 low and n3 and n5
high. Both taps then rest low. The one stage held against both of its inputs is stage 2, whose tap is
a dummy, so ckb's last pulse before the ring stops is stretched, never cut short
(doc/notes/obuf-gate-pd-stop.md). The ring then restarts the same way each time pd falls.

The switches are 12 um (PMOS) and 4 um (NMOS), each of two fingers. The ring runs on four times
the first cut's current for its noise, and the switches give the nodes the capacitance that
keeps the bands where they were on that current. The ring and its bias draw 2.50 mW at tt in
band 1 at mid-window (osc bench), against 3 mW in the power budget.

The headers are narrow for their current (12 to 13 uA/um at L = 0.5 um). A wide header's drain, with
the switch's source, holds charge that makes every rise fast whatever the header's current, so
the node falls more slowly than it rises and the tap's duty moves up. Headers twice as wide put
the tap at 60% and the output at 37 to 44% (doc/notes/ring-duty-wide-headers.md). The tap
buffer's first inverter has Wp = 2.4 Wn, which sets its trip a little above vdd/2 for the
remaining asymmetry. The A footers are wide instead (13 uA/um), since the A line's current is
(vdd - VGS)/R and a low VGS keeps the supply pushing down.

| Bench (extracted ring) | tt | ss | ff | Row |
|---|---|---|---|---|
| duty, output at 600 MHz, 8 mismatch samples (%) | 50.0 to 51.3 | 48.9 to 50.2 | 51.0 to 52.4 | 45 to 55 (budget 47 to 53) |
| supply pushing at 600 MHz (%/%) | 1.03 | 1.35 | 0.49 | at most 1.5 (stretch) |
| gate, shortest pulse on out over every oe and pd case (%) | 49.14 | 49.52 | 48.35 | at least 45 |
| gate, edges on out while closed or in pd | 0 | 0 | 0 | 0 |
| div, moduli that divide wrongly at the ring's top | | | 0 (1190 MHz) | 0 |

The figures come from the clean-clone CI run of commit 519e19b (run F of the review table), the
first with the output gate. The same cells give the same figures in run G, and in run I, after the
benches' cuts of doc/notes/ci-cost.md, every one within 0.05 of these. Calibration's band
at 600 MHz is 1 at tt, 2 at ss and 0 at ff. The output buffer's clears at pd came later, and the
Output buffer section gives the gate and duty figures with them.

### Temperature

Calibration trims the loop at one temperature, and the die may then cross the whole range. The
ring bias therefore holds each band's frequency at mid-window within 5% of its 27 C value from
-40 to 125 C at each corner's process and supply (tempco bench, the project's own row). Two effects
had to be cancelled. At a fixed line current the stages run faster hot, 6 to 8% from 27 to 125 C
at tt and ss, 3% at ff, because the switches' threshold falls. And the B line's V-to-I gains about
36 uA over the range at every corner, since its overdrive at mid-window is small.

Each line resistor is now rppd in series with rsil. rsil's +3100 ppm/K takes the line current
down as the die heats (94% of band 0's A resistor, 87% of the band units, 25% of Rn, 49 and 32% of
the AA resistors). That share moves ss and ff alike, but the ring itself drifts about 5 points more
at ss than at ff. Two undegenerated NMOS sinks, on nA (5.55 um) and nF (2.84 um) at L = 0.68 um,
take that difference. Their gate sg sits at 0.488 vdd, between the zero-tempco VGS of ss (about
0.62 V) and that of ff (about 0.51 V). At ss the sinks' current rises as the die heats, and at ff
it falls, so the lines lose current hot at ss and gain it at ff. sg comes from two 8 kOhm rppd with
a pd switch at the top, which settles within a nanosecond of pd falling and whose noise is
part of the jitter estimate. The A resistor is shorter to give the line back what the sink takes.
The attempts that led here, with their figures, are in doc/notes/ring-bias-tempco.md.

The sinks take about a quarter of the A current and half of the AA footers' current at tt, so
the ring's power at 600 MHz rose from 2.50 to 2.80 mW (osc bench at tt, band 1, mid-window).

### Noise

The ring's random jitter is an estimate from its ISF and .noise, with each bias line one source
common to every stage, taken through the loop at tt (doc/notes/ring-noise.md, where each attempt
is recorded). In the jitter bench of the clean-clone CI run of commit a7ed899 (extracted ring) its
own devices give 3.67 ps of thermal and 2.55 ps of flicker jitter, and the three bias lines 2.37
(A), 3.49 (B) and 2.90 ps (AA). With the loop's own sources the total is 6.98 ps, where the first
cut gave 26.4 ps (commit e234b41). The lines matter more than their size
suggests, because each one feeds all five stages and its noise moves every stage's delay
together. That is why each line carries more current than the leg it copies: the nA line 0.75 of
an A footer's current, B and AA three times a header's. Line current lowers both the white and
the flicker part of a line's noise, and costs less power than raising the ring's own current.

Headers and footers of A and AA, and their line devices, are at L = 0.5 um, which brings a
device's flicker about 4 dB down at the same current. Longer devices were tried. At L = 1 um the
lines' gate area grew 12 to 25 times, the lines settled too slowly after pd, and the ring was not
yet running 14 ns later. The B line stays at L = 0.26 um for the same reason, since its current is
small over the lower half of the window. The two V-to-I devices keep about the first cut's gate
area, because vctrl drives them through 10 kOhm in the benches and a larger load slows the
ring's settling after each vctrl step. With these sizes the period at 0.4 to 0.75 vdd settles to
0.1 ps within 12 ns of pd falling, as the first cut did.

The architecture's noise budget is not met (ring thermal and flicker at most 2 ps each, the
lines together at most 2 ps), and `signoff/pending` lists it. The thermal parts fall only with
power, and halving them would take about four times the ring's current.

## Layout

`layout/illoc_ring.py` draws illoc_ring in SG13G2 from the kit's PCells, and `make layout` writes
build/layout/illoc_ring.gds with it. The bias (illoc_ring_bias) stays schematic.

Each stage is a group of seven columns: the legs A, B, AA and BB, the two inverters of the tap
buffer and the pd holder. A leg's column holds, from the top, the header, the PMOS switch, the NMOS
switch and the footer, so each drain meets the next device's source through a short Metal1 bar.
Every device's gates are joined by a poly bar with its contact at the left end. The headers and
PMOS switches sit in one NWell under the vdd rail, which covers an ntap1 row, and a ptap1 row lies
under the vss rail at the bottom. Wide devices are drawn as fingers (the A footer as six of
5.4 um, the PMOS switches as two of 6 um), and LVS merges them. Every drain finger of a switch
runs to one Metal1 bar that carries the via to its stage track. A finger left off that bar still
oscillates but fails LVS (doc/notes/layout-switch-fingers.md). The rows' heights follow the
tallest finger of each row, set in `LEGS` and `SWITCH` at the top of the script.

The five stage nodes are Metal3 tracks that run the whole width of the cell between the PMOS and
NMOS rows, so every node carries the same wire. Metal2 lines drop from them to the switch gates and
drains. The tracks are ordered n4, n2, n5, n3, n1 at 1 um pitch, so that neighbours are two stages
apart and swing only 72 degrees apart. With neighbouring stages side by side the coupling counted
almost twice and the first drawing ran at a third of the schematic
(doc/notes/layout-track-coupling.md). The bias lines pA, pB and pF run in Metal3 over the headers,
nA, nB and nF over the footers, and pd and pdb beside the stage tracks.

| Figure | Value |
|---|---|
| Cell | 91.95 x 36.20 um (3329 um2) |
| Devices | 105, matched by LVS with 12 ports |
| Wiring on each stage node | 31.5 to 33.1 fF |
| Wiring on ckd, ckb | 1.6 fF each |
| Wiring, whole cell | 309 fF |

The wiring figures are Magic's capacitance extraction of this layout, as the benches simulate it
(`signoff extract signoff/illoc_ring.toml illoc_ring`).

![illoc_ring layout](layout.png)

The image is written by `make layout` (layout/illoc_ring.py) from the same drawing.

The ring bias's resistors are tuned on the extracted ring, so that the bands stay close to the
first cut's and band 1's gain at tt stays within 5% of it (489 against 465 MHz/V). Band 1 runs at
600 MHz at vctrl = 0.575 V at tt, where the first cut needed 0.607 V. The osc bench gives these
band ends on the extracted ring (MHz at vctrl = 0.25 and 0.75 vdd,
`signoff sim signoff/illoc.toml osc --corner tt,ss,ff -j 3` on the cells of this design). The
first cut's ends are in doc/notes/ring-extracted-fast.md.

| Corner | Band 0 | Band 1 | Band 2 | Band 3 | Least overlap |
|---|---|---|---|---|---|
| tt | 275.9 to 546.0 | 459.3 to 726.5 | 575.7 to 838.1 | 665.1 to 920.6 | 32.4% |
| ss | 243.9 to 457.6 | 384.3 to 592.1 | 463.9 to 666.7 | 521.5 to 719.6 | 35.3% |
| ff | 334.7 to 673.1 | 570.3 to 912.5 | 734.9 to 1069.6 | 861.5 to 1189.5 | 30.4% |

The design budget for the extracted ring holds: the lowest band's bottom at ff is 334.7 MHz (at
most 360), the highest band's top at ss 719.6 MHz (at least 660), and every overlap at least 25%.
The fast side stays at 0.24 to 0.27 of the slow side (AA + BB against A + B footer currents) at
band 3, 0.75 vdd, at every corner, well below the wrong mode's 0.6.

Calibration and the trim table rest on the ring's gain where the loop locks. On the model bench
with this ring (`signoff sim signoff/illoc.toml model --corner tt,ss,ff -j 3`) the local Kvco at
the lock level is 0.89 to 1.05 times the gain the trim table assumes, over the three corners and
N = 8 to 12 (the first cut gave 0.97 to 1.12). The bandwidth after trim is 1.91 to 2.31 MHz, the
phase margin 59.6 to 62.1 deg and the lock from reset 19.6 to 20.6 us. Band 0's A resistor is
shorter than the other resistors' scaling would give, since with band 0 about 8% lower the
locks at 500 MHz (tt) and 600 MHz (ff) sat near band 0's top, where the curve bends, and the
bandwidth reached 2.55 and 2.60 MHz.

`signoff/illoc_ring.toml` signs the drawn core off on its own: DRC, LVS, extraction and one row,
the extracted ring at band 1 and vctrl = 0.5 vdd, fed by mirrors of the bias currents at tt
(`benches/ring.sp`). It ran at 612.5, 601.3 and 612.9 MHz at tt, ss and ff against 400 to 800 MHz
(`signoff run signoff/illoc_ring.toml` on the cells of this design).
Its planted fault leaves out the via from one leg's gate line to its stage track, and LVS catches it.

## Divider

The divider takes its modulus N from the 4-bit input m (m0 the LSB), from 7 to 15, and the
logic can change it every fb cycle. ck is gated by pd in a NAND2 and buffered into cki, the only
fast clock. A TSPC 2/3 prescaler divides cki by 2, or by 3 while its modulus control mc is high,
and its output pc clocks a 3-bit down counter c of TSPC flip-flops. A count runs c = P, P - 1,
..., 1 with P = m3 m2 m1, and the prescaler swallows one extra ck pulse in the last of those
cycles (c = 1, the terminal count tc) when the stored bit sw is set, so a count takes
N = 2P + sw periods of ck. For example, m = 1011 loads P = 5 and sw = 1, and the count is
2 + 2 + 2 + 2 + 3 = 11.

On the pc edge that ends the terminal count, the counter loads P from m and sw from m0, through
a multiplexer at each flip-flop's input. So m is sampled once a count, on one edge, and a change
of m at any other time does nothing. A retiming flip-flop on cki takes tc, and fb is its inverted
output, so fb rises at the first cki edge after the terminal count ends. fb's rising edge
therefore follows a ck edge by a fixed delay for every modulus (269, 379 and 206 ps at tt, ss
and ff at 600 MHz), and it needs no flip-flop of its own.

| m | N | Note |
|---|---|---|
| 7 to 15 | m | the working range |
| 4 to 6 | m | not used by the logic |
| 0 to 3 | 16 + m0 | the counter loads 0 and counts eight cycles, so fb never stops |

The sampling edge lies one ck period T before the fb edge that starts the count it sets. m must
be stable from T + 0.3 ns before fb rises until T before fb rises. The logic's flip-flops on fb
change m from about 0.2 ns after fb's edge k, so that value sets the count from edge k + 1 to
edge k + 2, which is the one-cycle-ahead step of the fractional modulator. The window was
found by stepping m from 7 to 8 at a swept time before an fb edge, with a pulse clock at 1.1 times
the ring's top (scratch runs, schematic): at ss the new value was taken with the change 0.21 ns
before T and missed at 0.16 ns, where the count came out mixed, and at ff 0.11 and 0.06 ns.
A change at T - 0.02 ns before fb was left for the next count and did not disturb the count in
progress at either corner.

The counter's flip-flops drive only inverter gates, because a TSPC output floats while pc is low
and a floating gate in the middle of a stack is kicked by its neighbours. The static copies c, cb
and sw feed the decode: tcb = NAND(c0, c1b, c2b) goes straight to the retiming flip-flop, which
must see it one cki period after pc rises (about seven FO4, 0.7 ns at ss), and each next state is
an AOI22 multiplexer between the load value and the decrement (two XNORs). mc = tc & sw joins
the prescaler's own gate as w = NAND3(v, tc, sw). Codes 2 and 3 would load c = 1 and keep the
counter loading every cycle with fb stuck low, so the load value of c0 is m1 & (m2 | m3), which
turns them into c = 0.

pd stops cki and holds u = 1, v = 0, c = 1, sw = 0 and fb = 0 through small reset devices. With
c = 1 the first pc edge after pd falls loads m, so the first count already uses m, and the first
fb edge comes on the second ck edge. With pd high the divider draws 2.6 nA at tt, 16 nA at ss and
0.53 uA at ff and 125 C (DC operating point, ck at either level), and only inner nodes of stacks
that are off sit between the rails.

The divider has 174 devices, all at L = 0.13 um, where the FO4 table shows the delay nearly flat
in width, so widths are set by the load each node drives. It draws 82 to 84 uW at tt, 71 to 72 uW
at ss and 113 to 114 uW at ff at 600 MHz (pulse clock, m = 7, 12 and 15, its own supply, scratch
runs, schematic). In scratch runs with a pulse clock, every count of a 24-cycle sequence of every
modulus from an ideal register was exact at 1.1 times the ring's top (1024, 775 and 1383 MHz at
tt, ss and ff), at 1.6 GHz at ss and 2.4 GHz at ff, and at 190 MHz at ss and at the ff models at
125 C (the slowest band's bottom at ss is 195 MHz). Every code from 0 to 15 gave the counts of the
table above at tt and 1024 MHz.

In the div bench the extracted ring at the top of band 3 clocks the divider, and an ideal
register on fb's rising edge (d_dff flip-flops, about 0.29 ns from fb to m) writes two fixed
sequences, 37 fb cycles in all. Every modulus from 7 to 15 repeats in three cycles, and the
sequences jump both ways between 7 and 15. Every cycle counted exactly at tt, ss and ff
(`wrong_moduli`, `wrong_moduli_wide` and `wrong_switched` 0, ck at 930.1, 696.9 and 1257 MHz;
build/div_tt, div_ss and div_ff, the cells of commit 130a22e, schematic divider, extracted ring).

With this divider at tt, on the cells of commit 2114bc9, the loop bench gave a spread of 6.59 ps,
a count of 11.9997, a static phase error of 5.79 ps, a spur of -54.8 dBc, 3.44 mW and agree_pct
10.4% (build/loop_tt), the jitter bench 8.06 ps with the divider's part 0.09 ps
(build/jitter_tt), the model bench 2.02 to 2.20 MHz and 61.2 to 62.1 deg on a fitted divider
delay of 266 ps (build/model_tt), and the osc bench 241.5 to 930.5 MHz (build/osc_tt).

## Output buffer

The buffer passes ckb to the 200 fF load through a gate, so that out stays low while the logic
holds oe low (calibration, relock and pd) and every pulse on out is a whole phase of the ring. oe is
retimed by two static master-slave flip-flops clocked on in's falling edge, so their output en
moves only while in is low. en and in meet in a NAND2 whose output o1 stays high while in is low,
whatever en does, so the gate opens and closes between two pulses. The second flip-flop gives a
metastable first one a whole period to settle. While the ring is stopped, in rests low because pd
holds n4 low, so out rests low as well.

| oe | out |
|---|---|
| rises | follows in from the next low phase of in after two falling edges of in, within three periods |
| falls | low from the next low phase of in after two falling edges of in, within three periods |
| held high, pd rises | a pulse under way ends whole, then low |
| held high, pd falls | low until the third period of the restarted ring, then follows in |
| falls as pd rises (reset) | a pulse under way ends whole, then low through pd and the restart until oe rises again |

pd has a port of its own on the buffer, the last input before out as on the ring and the divider.
While pd is high and in is low, a stack of two NMOS devices (pd, ck) pulls each flip-flop's master
low: 0.3 um on the first, 0.6 um on the second, whose slave is open in that phase, so en falls in
the low phase in which pd rises and stays low through pd and the restart. Both stacks are gated by
ck, so neither acts while in is high. The clear must come in that same low phase: the ring's pd
holders stop it within a period or so, and at ff its next high pulse was cut to 39% before a
falling edge of in let the second flip-flop take the first's cleared output (the first cut, which
cleared only the first flip-flop, doc/notes/obuf-reset-clear.md). The price is a race: a pd that
rises within about 2 ps of the last moment that still clears en before in rises drops en as in
rises, and cuts that pulse (`obuf_pd_window` in the pending list). None of the clear's devices is on
in, whose load stays as it was.

out is in phase with in. The tap comes out of the extracted ring 1 to 2% above 50% duty at
600 MHz, and the buffer corrects it by sizing. The NAND's in side has the drive of a 0.3 / 0.6 um
inverter, so o1's edges are slow, and the second stage has Wp = 1.5 Wn, which puts its trip point
below vdd/2. o1 then counts high a little longer on each edge, which shortens out's high phase. A
2 / 4 um inverter takes the gate's extra inversion, and the last stage drives 200 fF at a fanout of
about 10. The load on the ring's tap is the NAND's input and the flip-flops' 0.3 / 0.6 um clock
inverter, 2.1 um of gate against the 0.9 um of the old first stage. The flip-flops are built of
0.3 um transmission gates and inverters with 0.15 um keepers, which leaves more than half of the
0.8 ns period at the ring's highest frequency (about 1.2 GHz at ff in the band search).

On the duty bench (extracted ring, 8 mismatch samples at 600 MHz) the output reads 50.0 to 51.3% at
tt, 48.9 to 50.2% at ss and 51.0 to 52.4% at ff, against 49.7 to 51.0%, 51.2 to 53.1% and 48.6 to
49.6% with the old inverting chain (runs F and E). With the clears it reads 50.04 to 51.32%, 48.87
to 50.19% and 51.04 to 52.35%, the same within 0.05. The gate bench (see the benches document) reads
a shortest pulse of 48.42, 49.74 and 47.21% of a period at tt, ss and ff over its oe, pd and reset
cases, with no edge on out while the gate is closed, pd is high or a reset holds it closed
(`signoff sim signoff/illoc.toml gate --corner tt,ss,ff` on commit 18cd1d1, extracted ring). The
duty figures with the clears come from a `signoff sim` run on commit 31ba78e, extracted ring.
The correction is fixed and does not track a duty error that moves with band or supply.

## Window monitor

Calibration picks the band at one temperature, and the lock level then drifts as the die warms or
cools. The window monitor, `illoc_mon`, tells the logic when vctrl has left the control window, so
that the loop can be recalibrated before it loses lock. It holds two continuous-time comparators:
lo is high while vctrl is below vlo, and hi while vctrl is above vhi. vlo and vhi are the bias
ladder's taps t2 and t6 (2/8 and 6/8 vdd), the same taps that calibration forces vctrl to, so the
window follows vdd as the calibration targets do. vctrl and the taps drive only gates, and nothing
in the cell is clocked, so vctrl sees no kickback.

Each comparator is a differential pair with diode loads, then a mirror stage that compares the two
load currents at a node that swings from rail to rail, then an inverter. The low tap needs a PMOS
pair, because at ss and 1.14 V it sits at 0.285 V, where an NMOS pair would be off. The high tap
(0.855 V at ss) has an NMOS pair. The pairs run at about 0.15 uA/um, deep in weak inversion, so
their offset is threshold mismatch alone. Their gates are 3 um2 each, about the most that keeps vctrl's
load under 50 fF at the rails. The loads are 16 um2 for matching and stay in weak inversion, which
leaves the pairs their headroom at 1.14 V. In the mirror stage the diode that copies one side is
sized so that its drain sits near the inverter's threshold, where the comparison is made, so both
mirror devices see the same drain voltage and DIBL adds no offset.

For hysteresis a small current is steered into the load of whichever side is ahead, and the pair
must overcome it before the output changes back. It is a third of a unit on the high side, an
eighth of the tail, and a quarter of a unit on the low side, a tenth of its tail, because the PMOS
pair runs at a lower gm/ID. Each is made of unit devices in series, which keep the unit's threshold
over the corners. A pair steers it by comparing the comparator's own output with its tap (hi with
vhi, lo with vlo), so one side of the steering pair always conducts. The hysteresis is about
4 (Ih / Itail) / (gm/ID), which grows with temperature as gm/ID falls in weak inversion, from 14 mV
(ss, -40 C) to 23 mV (ff, 1.14 V, 125 C) in the nominal runs. It is 16 to 25 mV over the sign-off
corners with mismatch.

The monitor has its own bias rather than a current from `illoc_bias`, which would have needed a
port and a wire across. A PMOS of 0.3/30 um with its gate on pd feeds the NMOS unit, so pd stops
it with no switch and it needs no start-up. Its current moves from 0.22 to 0.54 uA over the
corners, which moves the power and the speed, but the thresholds rest on the taps and on device
ratios. In pd one PMOS header opens every branch, and two NMOS clamp lo and hi low. At ff and
125 C the long devices leak about 25 nA/um with their gates at a rail, over 0.2 uA in all, which
the header's short channel cuts to 44 nA.

| Part | Devices, W/L (um) | At tt |
|---|---|---|
| Reference and units | PMOS 0.3/30 with gate on pd; NMOS and PMOS units 1/2 | 0.35 uA |
| Tails | two units each | 0.9 uA (NMOS), 0.8 uA (PMOS) |
| Input pairs | NMOS 3/1 (high tap), PMOS 3/1 (low tap) | 0.15 uA/um |
| Loads and their copies | PMOS 4/4 (high), NMOS 4/4 (low) | weak inversion |
| Mirror stage | NMOS 0.3/24 (high), PMOS 1.5/8 (low) | |
| Hysteresis | three NMOS units in series, steered by NMOS 0.5/0.13; five PMOS units, PMOS 1/0.13 | 0.12 uA, 0.09 uA |
| Output inverters | PMOS 0.6/2, NMOS 0.3/2 | |
| pd | PMOS header 4/0.13, 2 mV at 4 uA; NMOS clamps 0.3/0.13 | |

The output inverters are long. Where vctrl rests on a threshold, the mirror stage's output rests
near the inverter's own threshold, and the inverter then draws 1.8 uA at tt and 3.4 uA at ff; with
1 / 0.26 um devices it drew 11 uA. The cell has 41 devices. The monitor bench (see the benches
document) gives these figures on the schematic, from ramps of vctrl through each tap with the
bias's real taps (`signoff sim signoff/illoc.toml monitor --corner tt,ss,ff`, nominal and 8
mismatch samples at each, on commit 8db8568). Thresholds are in mV from their tap.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| lo on / off, nominal | -11.4 / +7.7 | -12.2 / +9.2 | -11.7 / +6.5 |
| hi on / off, nominal | +10.7 / -8.8 | +13.3 / -9.5 | +9.3 / -8.0 |
| Worst threshold from its tap, 8 samples (limit 25) | 17.2 | 19.7 | 15.9 |
| Hysteresis lo, hi, 8 samples (10 to 30) | 18.5-20.3, 18.4-21.1 | 20.8-22.5, 21.9-24.6 | 17.5-19.7, 16.2-18.9 |
| Power, worst with samples (uW, at most 20) | 8.9 | 5.4 | 14.7 |
| Load on vctrl: window, whole range (fF, at most 50) | 20.0, 41.0 | 18.4, 37.9 | 21.6, 43.4 |
| Current in pd, 10 us after pd (nA) | 0.08 | 8.6 | below 1 |
| Longest output delay after a step of vctrl or pd (us) | 0.33 | 0.48 | 0.25 |

The offsets' spread over the samples is 2.6 to 2.8 mV rms for lo and 3.4 to 3.7 mV rms for hi, the
NMOS pair's threshold mismatch being the larger. At the four corner crossings, with 8 samples
each (`signoff sim sweeps/crossings.toml monitor --corner ss_cold,ff_hot_low,ss_bcs,ff_wcs`), the
worst threshold lies 22.5 mV from its tap (ff, 1.14 V, 125 C), the hysteresis spans 13.2 to
25.9 mV and the power reaches 14.7 uW. The first cut and its failures are in
doc/notes/mon-first-cut.md.

The loop carries the monitor on vctrl, in the settling run and the check runs alike. In the one
transistor run at tt (the loop bench before its two-run form, `signoff sim signoff/illoc.toml loop
--corner tt` on the cells of commit 8db8568) the spur reads -56.6 dBc, the
hold 9.3 ps, the static phase error 14.9 ps and the power 3.114 mW. The same run with the monitor
left out of the top gave -57.7 dBc, 8.7 ps, 14.7 ps and 3.110 mW, so the monitor adds 4.6 uW. The
spur figure moves far more than 1 dB with the transient's time step alone (-90 dBc at 50 steps a
ring period against -60 dBc at 35, at tt), so the two runs do not tell a spur of the monitor's.

## Calibration and start-up

The calibration logic runs at the reference rate (cycles of 20 ns) and sets the codes with this
sequence. The divider stays at N = 8 through calibration, and counts are compared with targets
scaled by 8/N.

| Step | Action | Cycles |
|---|---|---|
| 1 | Reset with pd = 1 and cal = 1. Codes go to band 1, k = 2, rt = 1, cs = 4. | - |
| 2 | pd = 0. The bias starts and the pump's buffer forces vctrl to 0.5 vdd with R shorted. | at least 120 |
| 3 | Band search. fb is counted over 24 cycles in each band at 0.5 vdd, and the band whose lock level, from its count error weighed by its step per tap, lies nearest 0.5 vdd is taken (doc/logic.md). | 4 x 31 |
| 4 | Locate. Counts at the middle tap (3 or 5) and the outer tap (2 or 6) on the target's side find the two adjacent taps that bracket the target. A target beyond the window moves the search to the adjacent band. | about 120 |
| 5 | Local gain. The two bracketing taps are counted for 256 cycles each, and their difference dc is proportional to Kvco vdd/8 at the lock level. | 2 x 272 |
| 6 | Trim. (k, rt) comes from the table indexed by dc x 8/N for the target N. | 1 |
| 7 | N takes the target and cal falls, with vctrl at the lower bracketing tap, and the loop acquires. | up to 250 |
| 8 | Lock. The slip between free-running fb and ref counters, the fb count sampled on ref's falling edge, stays within one count either way for 128 cycles. lock and oe rise, and the output gate opens. | 128 |

Step 2 must cover the bias's start (its row allows 2 us) and the buffer's settling of C1 and C2.
cal_fail is raised when no band holds the target, when dc is below the table's least entry (a
dead ring), or when the loop has not locked 500 cycles after step 7.

Loss of lock is a slip that reaches two counts either way after lock. The sticky `lol` bit is status for software only. With
`relock` set, the sequencer restarts at step 2 on each unlatched loss-of-lock event, so a second
loss restarts it even though lol is still high. After three restarts without a lock held for 1024
cycles it sets cal_fail. The lock detector is disarmed during calibration. The fb counter runs in
the fb domain and crosses to the reference domain in Gray code through a two-flop synchroniser.
The S register holds 0 to 4 and refuses 5 to 7.

The loop model takes its parameters from transistor runs of the blocks at each corner. Besides the
tuning curves, pump currents, R, C, the PFD's reset width and the divider's delay, it takes vcal at
each tap, the buffer's settling of C1 and C2 with cal = 1 after start-up and after a tap step, and
the bias's start time. Its bench trims at each N from 8 to 12 and reports the worst bandwidth and
phase margin.

## Behavioural views

`spice/behavioural/` holds a behavioural view of each cell with the same ports. The first loop was
closed on them. The loop bench's settling run uses views of its own for the ring and the divider,
in the phase domain (doc/benches.md, Loop bench). Note that the behavioural output
buffer gates in with oe directly, without the two-edge retiming or the clears (pd simply holds out
low), the behavioural ring ignores the band bits, and the behavioural monitor has no hysteresis.

## Results

The README's results table holds the figures of the latest sign-off run, with the bench and source
of each. Open items and unmet budgets stand in `signoff/pending`, and the design failures met so far
are described in `doc/notes/`.
