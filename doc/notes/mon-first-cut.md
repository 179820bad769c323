# mon: the window monitor's first cuts

**Latched loads.** The first cut took its hysteresis from cross-coupled loads, a diode and a
cross-coupled device of 1.2 to 1.33 times its width on each side of each pair. In DC sweeps both
ways (the cell alone with ideal taps, scratch runs) the low comparator's hysteresis was 14.6 mV at
ss, -40 C but 5.0 mV at ff, 1.14 V, 125 C, and wider or narrower loads only moved the whole range.
At 125 C the loads' threshold is low: with dense loads their diode voltage reached 0.58 V while
the PMOS pair's source sat at 0.59 V, so the pair ran out of room, and with wide loads the on
side's diode voltage fell to 0.17 V, so the off side's diode and its cross device were never
quite off and the latch was soft. The high comparator held 7 to 10 mV, but it too moved steeply
with the width ratio (8 mV at 1.2, 38 mV at 1.5).

**Fix.** The loads are plain diodes in weak inversion, with room at every corner, and a mirror
stage makes the comparison. The hysteresis comes from a fixed fraction of the unit current that is
steered into the load of the side ahead, so it rests on a current ratio and on the pairs' gm/ID.
It grows with temperature, as kT/q does, but within 13 to 26 mV over every corner and crossing
with mismatch.

**Power at a threshold.** Where vctrl rests on a threshold, the mirror stage's output rests near
the output inverter's threshold. With 1 / 0.26 um inverters the monitor then drew 18.4 uW at tt
against 4.7 uW elsewhere (a DC sweep through the fold). The inverters are now 0.6 / 2 and
0.3 / 2 um, and the two comparators' thresholds draw 6.8 and 7.9 uW.

**Steering switches.** The steering switches were first driven by each output and its complement.
Their sources sit near the loads' voltage, so between the two both were off for a while on every
trip, and the steered current's node fell towards vss. The monitor bench's transient stopped there
on a time step too small in 9 of 24 mismatch samples, and still in 3 of 24 with reltol 1e-4 and
50 ns steps. The steering pair now compares the output with the comparator's tap, so one side
always conducts, and every sample of tt, ss, ff and the four crossings runs.

**Power-down leakage.** In pd the long devices, whose threshold is low at ff and 125 C, leaked
about 25 nA/um with their gates at a rail, 0.24 uA in all. One short PMOS header now opens every
branch in pd, and the current there is 44 nA at ff, 1.14 V, 125 C.
