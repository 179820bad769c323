# Resistors as chains of unit devices made the loop transient too slow

What failed: the first bias and filter built every resistor of the pump's reference path from a
unit rppd device (w = 2 um, l = 2.825 um, 400 Ohm): 47 units for Rb, 47 for each of the vcal
ladder's 8 steps and 26 for the filter's R, 449 rppd instances in all. Each rppd is an r3_cmc
(OSDI) instance. A ring of 11 inverters with 400 such resistors beside it took 41.5 s for 100 ns
of transient against 7.2 s without (own throwaway run at tt), so the loop's 3.9 us transient would
have taken about 20 minutes more.

Cause: the unit chain bought exact matching of the contact heads between Rb and R, at a cost in
simulation time that the closed loop can't carry; matching the heads is worth little (35 Ohm of
heads against 400 Ohm a unit).

Fix: each resistor is one straight device with the body length of n units (129.2 Ohm/um at w =
2 um, tt; 35 Ohm of heads a device): Rb and each ladder step 145.26 um, the filter's R 52.37 +
9.018 + 18.31 um. The ratio R0/Rb is then a ratio of lengths of one layer. Its drift from the
heads' own temperature coefficient, worked out from the kit's resistances at res_typ 27 C, res_wcs
125 C and res_bcs -40 C (own DC runs of single devices), is -0.13% at ss and +0.14% at ff against
the +-3% budget (DR-2). 13 rppd instances remain for the two blocks.
