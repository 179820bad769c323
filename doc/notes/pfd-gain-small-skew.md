# PFD: charge per skew twice Icp near zero skew

**What failed.** In the pump bench at tt (`signoff sim signoff/illoc.toml pump --corner tt`,
lock run, k = 2) the net charge into the filter per ps of input skew was 2.0-2.7 x Icp for
skews of 0.5 to 50 ps, 1.33 x at 200 ps and 1.0 x at 1000 ps (a throwaway run of the same deck).
The up-minus-dn pulse width grew by about 1.9 x the skew: the leading pulse grows by the skew,
and the lagging one shrinks by nearly as much.

**Cause (probable, not yet confirmed by a run).** The reset's AND is a symmetric NOR of the
flip-flops' y nodes with wide (6 um) series PMOS stacks. While only the leading y is low, the
stack PMOS nearest vdd charges its internal node; when the lagging y falls, that node's charge
lifts the NOR output at once, so the reset arrives earlier after the lagging edge the longer
the skew (up to the time the internal node needs to charge, some hundreds of ps).
There is no dead zone (the charge keeps its sign and exceeds Icp*s down to 0.5 ps), but the
gain near lock is about twice the one the loop was designed with.

Pump bench figures (net charge over Icp*s, skews 1-50 ps): tt 1.85-2.32, ss 2.34-2.75,
ff 0.32-3.27; at ff the -1 ps cycle gave only 0.32 x Icp*s, so dead_zone_ps reads 2 there
(1 at tt and ss).

**Fix (open).** Take the AND with no precharged internal node: e.g. a NAND of the q nodes
(narrow NMOS stacks) or a stack whose internal node is reset every cycle, then re-trim the
reset delay for 150-250 ps. The bench prints pfd_gain_max / pfd_gain_min to show it.

## Second pass: the cause, found by a run

**Run.** Throwaway deck, PFD alone (`spice/illoc_pfd.sp` as it stands, first pass), ref and fb
from PWL sources (50 ps edges) through two kit inverters, 15 fF on each of up, upb, dn and dnb,
tt, `tran 2p`, widths and edges at vdd/2 (deck and script under /tmp/pfdcp2, `runold.py`).
Zero skew: up and dn 196-202 ps wide, edges together. fb 50 ps late:

| | up (leading) | dn (lagging) |
|---|---|---|
| rising edge against its own input | 13.6 ps earlier than at zero skew | unchanged |
| width | 256.0 ps | 168.8 ps (27 ps short) |

so the width difference is 87 ps for 50 ps of skew (1.74 x), 1.87 x at 2 ps and 1.06 x at 1 ns.

**Cause.** Not the reset's timing: both flip-flops take the same rsb. Each dynamic y node drives
12 um of the reset NOR's PMOS gates (two 6 um devices in the symmetric pair). The load that y sees
depends on the other side's state. The leading y falls while the other y is high, so its PMOS
gates see no channel path to nr and it switches fast. The lagging y falls into a stack that then
conducts and lifts nr: channel charge plus Miller coupling to the rising nr make it slower. The
reset edge then reaches the lagging output sooner than the leading one: the lagging pulse
shrinks. The precharged inner node only adds a few ps of asymmetry on top.

**Fix direction, tried on a candidate (not installed).** Load the y nodes lightly and the same in
both states: a NOR of 2 um PMOS, the pump drivers behind a small inverter on y. A 28-instance
candidate (`/tmp/pfdcp2/pfd2.sp`) did this: D = vdd TSPC flip-flops of 6 devices (precharge, the
reset NMOS gated by the delayed AND node, the rst NMOS, the y stage), an inverter on y, up through
an always-on transmission gate and upb through an inverter, a 3-device NOR of the y nodes and one
rppd. It gives width differences of 1.05-1.10 x s at +50 ps, 0.96-1.01 x at -50 ps and 1.00 x at
1 ns (tt, ss and ff, same deck, 15 fF loads). So the gain cause is gone. It is not in
`spice/illoc_pfd.sp` because its reset pulse fails. With an rppd of 0.5 x 14 um it gives
258-262 ps tt and 323-327 ps ss. With 0.5 x 10 um and 8 um reset NMOS it gives 260 ps tt, 331 ps ss
and 205 ps ff. The spread is ss/ff = 1.61, and shortening the rppd barely moves it. Most of the loop is gate delay: the reset NMOS is
also the threshold detector and turns on softly, taking 100-120 ps from the delayed node crossing
0.35 V to x falling. Its up-upb skew is -8 to -13 ps (the gate path is faster) against the
10 ps budget.

**Still open.** Put a sharp detector between the rppd and the reset NMOS: a strong-NMOS /
weak-PMOS inverter that trips near Vtn (the first pass's compensation), with rst merged into it.
Make the RC the larger part of the 150-250 ps. Then retune at tt, ss and ff. The count leaves
no spare instance: the detector's 2 devices must come out of the output split or the rst devices.
