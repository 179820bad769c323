# CP: second pass (55 instances, folded-cascode buffer)

## What was built

The code is now switched once, in the reference path. The ib_cp diode (xref) feeds a PMOS bank of
one always-on unit and legs of 1, 2 and 4 units, each leg behind an NMOS switch driven by ic0, ic1
or ic2 directly. The bank's 8(k+1) uA flows into a stacked NMOS diode (xnstack over xnref), which the
sink and an NMOS copy mirror 1:1. The copy feeds a wide-swing PMOS diode that the source mirrors
1:1. Because the NMOS devices run in weak inversion, where this kit's NMOS threshold is low, the
plain stacked cascode still leaves the sink within 0.3 V of vss, and its cascode gate follows the
code current with no bias of its own. The PMOS cascode gate (pcas) comes from a quarter of the code
current in a narrow diode, so it follows the code too. Nothing in the pump reference depends on a
bias made from its own output, so the zero-current state of cp-start-deadlock.md is gone, and the
weak start-up sink was dropped.

The buffer is a folded cascode with NMOS and PMOS input pairs (the NMOS pair covers the window's
upper part, the PMOS pair the lower). Its bottom mirror biases itself: the cascodes have a longer L,
hence a lower threshold, than the mirror devices under them, which leaves 0.10 to 0.12 V across the
mirror with all four gates on one node. The PMOS cascode gate is ib_buf itself, 0.09 to 0.15 V below
the bias diode's gate through a 10 kOhm rppd. While cal = 1, xboost opens and takes xbiasb off the
ib_buf diode, so every buffer current rises twelvefold (about 1.0 mA from the pump supply during
calibration, against 0.24 mW in lock). Two transmission gates pick vctrl or vcal for the input, and
a third, with equal NMOS and PMOS widths, puts vbuf onto vctrl.

The cell has 55 device instances after flattening (88 before). The pump bench now prints this count
as cp_instances.

## Results

Schematic, pump bench, `signoff sim signoff/illoc.toml pump --corner tt` (and `ss`, `ff`), run from
the worktree root on the final netlist. The ratio row is the largest |Icp(k) / ((k + 1) Icp(0)) - 1|
over k = 0 to 7, up and down.

| Figure | tt | ss | ff | Target |
|---|---:|---:|---:|---|
| cp_instances | 55 | 55 | 55 | 55 or fewer |
| mismatch_pct | 2.56 | 2.77 | 2.12 | 5 or less |
| offset_mv | 2.91 | 4.84 | 2.18 | 10 or less |
| cal_settle_ns | 186 | 263 | 130 | 320 or less |
| cal_overshoot_mv | 0.0000005 | 0.00001 | 0.00000005 | a few mV at most |
| cal_charge_mv | 0.00006 | 0.00004 | 0.00008 | below 0.1 |
| icp_up_ua_k2 / icp_dn_ua_k2 | 23.97 / 23.87 | 20.31 / 20.22 | 28.34 / 28.19 | |
| ratio error, up / down (%) | 0.53 / 0.70 | 0.87 / 0.34 | 0.72 / 0.85 | 2 or less |
| icpr_over_vdd | 0.16036 | 0.16032 (-0.02%) | 0.16116 (+0.50%) | within 3% of tt |
| cp_power_mw (k = 2, lock run) | 0.236 | 0.239 | 0.247 | 0.3 or less |
| dead_zone_ps | 1 | 1 | 1 | |
| pfd_gain_min / max | 2.01 / 2.43 | 2.31 / 3.26 | 0.81 / 2.94 | |

Start from pd was checked on an own throwaway deck (bias, PFD, pump and filter, pd falling at
10 ns, k = 2, cal = 0 and cal = 1, 2 us, tt, ss and ff). ib_cp and ib_buf reached their settled
values and the pump current followed at every corner.

The other taps were checked on own throwaway decks built with the bench's own cal code. A step
from tap 3 to tap 2 settled in 244 ns at ss with 8.5 mV offset. A step from tap 4 to tap 6 settled
in 214 ns (tt), 269 ns (ss) and 177 ns (ff), with 5.5, 12.5 and 3.3 mV offset. At tap 6 and ss the
output sits 0.29 V below vdd, which is not enough room for the top sources and their cascodes at
the boosted current. The bench measures tap 5, where the figure is 4.8 mV. Tap 6 at ss stays open.

Not run: Monte Carlo mismatch (the offset and mismatch above are systematic only), the loop bench,
and any extracted view.

## Failures met

**Wide single fingers are mis-modelled.** A PMOS diode of 64 um in one finger needed 0.6 V where
the same density at 8 um needed 0.37 V (own DC runs, tt). The per-width behaviour of sg13_lv
devices changes above about 10 um a finger. We split every wide device with ng so that no finger
exceeds 8 um. The filter's 16 um switches, the output buffer's 12 um PMOS and the ring's 12 um
headers are single fingers too.

**Wide-swing NMOS reference with a fixed cascode bias.** At ss, k = 0, the reference mirror's Vgs
was only 0.18 V, below the 0.29 V that the fixed cascode gate asked of its drain. The reference
cascode fell into triode, and the sink copied 16% high. We replaced it with the stacked NMOS
reference described above.

**Code switches starved the bank.** With 1/2/4 um switches at L = 0.13 um, the legs' drains sat
0.45 V above the summing node at k = 7 (the switches' sources are near 0.6 V, with body effect), and
Icp per unit fell 5%. We went to 2/4/8 um at L = 0.26 um, whose threshold is lower.

**PMOS reference cascode in triode at low codes.** With the PMOS cascode gate taken from the
buffer's bias, vdd - vcp was largest at ss, where the PMOS threshold is lowest, and the reference
cascode had 30 mV across it at k = 0. A plain PMOS diode reference instead cost a 2.4% up-down
offset from its larger Vsd. We added the pcas leg, which follows the code.

**Droop with code.** At low codes the NMOS copy and sink see more drain voltage than the stacked
reference, and their mirrors are only just saturated in weak inversion, so the cascodes' DIBL
shows. Icp(0) came out 1.3 to 2.4% high against Icp(7)/8. We made the always-on unit 2% narrower
than a leg, which leaves 0.9% at worst.

**Slow calibration.** The first cut of this buffer took 461 ns (tt) and 648 ns (ss). An rppd from
vctrl to the buffer input dragged the vcal ladder toward vctrl, and the output switch (300 to
600 Ohm) added its own RC with 64 pF. We went to a transmission gate for the vctrl input, a larger
output gate, a larger boost and an NMOS pair of larger W/L.

**Zero-skew charge drifting after cal.** The first bench run of the new pump gave pfd_gain from 0.36
to 4.0 and dead_zone_ps 2 at tt. The charge of the first zero-skew cycle differed from the later ones
by 0.09 fC, because the buffer was still recovering from the boost 20 ns after cal fell. Its slow
parts were the PMOS cascode gate behind the 10 kOhm, the bottom mirror's large gate node, the output
switch's unbalanced charge on vctrl, and the input pair's gate load hanging on vctrl. We made the
bias, top and cascode devices short (L = 0.26 um), the bottom mirror smaller, the output switch
widths equal and the input pair shorter. The first cycle now differs from the next two by
0.002 fC at tt, 0.039 fC at ss and 0.019 fC at ff (own cut of the lock run, 140 ns), where the
previous pump gave 0.002, 0.032 and 0.006 fC. At ff the later cycles keep drifting by about
0.012 fC a cycle as the filter settles, which is what pulls pfd_gain_min to 0.81 there.
