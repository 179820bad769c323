# Divider: design checks on the schematic (spice/illoc_div.sp)

These checks ran on the first divider, with static counters (218 instances). The second pass
and its checks are in div-second-pass.md.

Throwaway decks, not part of sign-off: the divider clocked by a pulse source through two kit
inverters (1/2 um, then 2/4 um, L = 0.13 um), fb loaded by the PFD's 1/2 um input inverter, ck
edges 15% of the period unless said. Corners as the limits file (tt 1.2 V 27 C; ss 1.14 V 125 C,
res/cap wcs; ff 1.26 V -40 C, res/cap bcs); "ff hot" is the ff models at 1.26 V and 125 C, the
worst leakage. Counts are ck rising edges between successive fb rising edges; the first, from
reset, is not a modulus (the swallow counter is loaded at the first terminal count).

## Speed (the budget: exact up to 1.1 x the ring's top; design points 1.1 GHz ss, 1.6 GHz ff)

| corner | ck | S | counts after the first |
|---|---|---|---|
| tt | 600 MHz | 0, 1, 2, 3, 4 | all 8, 9, 10, 11, 12 |
| tt | 2.0 GHz | 1, 4 | all 9; all 12 |
| ss | 1.1 GHz | 4 | all 12 |
| ss | 1.2 GHz, edges 0.35 ns | 4 | all 12 |
| ss | 1.6 GHz | 0, 1, 2, 4 | all exact |
| ss | 2.0 GHz | 3 | all 11 |
| ss | 2.5 GHz | 1 | all 9 |
| ff | 1.6 GHz | 4 | all 12 |
| ff | 2.4 GHz | 0, 1, 2, 4 | all exact |
| ff | 3.2 GHz | 3 | all 11 |
| ff | 4.0 GHz | 1 | all 9 |

No failure was found up to 2.5 GHz at ss and 4 GHz at ff, against 1.1 and 1.6 GHz designed for.
The FO4 table (build/tables/fo4.md: 94 ps ss, 50 ps ff at L = 0.13 um) puts the prescaler's
loop of about four gate delays near 0.4 ns at ss and 0.2 ns at ff, in line with these limits.

## Dynamic nodes at the lowest ring frequency, 125 C

| models | ck | S | counts |
|---|---|---|---|
| ss, 1.14 V, 125 C | 150 MHz | 1, 4 | all 9; all 12 |
| ff, 1.26 V, 125 C | 250 MHz | 2, 4 | all 10; all 12 |

The TSPC nodes were plotted in these runs: no visible droop of a held node over a 3.3 ns clock
phase at ss; at ff hot the first-stage node of the first flip-flop falls to about 0.4 V by
charge sharing while the clock is high, but only after the second stage has evaluated low, so
it does no harm; the held outputs dip about 0.1-0.2 V at the clock's rise where they stay high
(the known TSPC dip), and fb stays within a few mV of its rail.

## Power (divider alone, its own supply source)

| corner | ck | S | power |
|---|---|---|---|
| tt | 600 MHz | 0 to 4 | 75-78 uW (budget 1 mW) |
| ss | 1.6 GHz | 0 to 2 | 177-183 uW |
| ff | 2.4 GHz | 0 to 2 | 345-355 uW |

pd = 1, ck static (either level), DC operating point: 2.1 nA at tt, 12 nA at ss, 0.44 uA at ff
hot: leakage only, no node left floating between the rails.

## The bench

benches/div.py was first run outside signoff with a stand-in five-inverter ring in /tmp (the ring,
spice/illoc_vco.sp, did not exist yet): ratio_n8..ratio_n12 = 8..12 and wrong_moduli = 0 at tt,
ss and ff, about 6 minutes a corner (one frequency run and five runs of about 9 fb periods, 60
steps a ck period). With the ring (`signoff sim signoff/illoc.toml div --corner C`, schematic):
tt fck_mhz = 923.53, ss 704.26, ff 1216, ratio_n8..ratio_n12 = 8..12 and wrong_moduli = 0 at
each corner, 8-9 minutes a corner on a shared machine. tests/faults/div_swallow_zero_decode.patch applied to a
copy of the repository gives wrong_moduli = 4 at tt: N = 9, 10, 11, 12 come out as 8, 9, 10, 11
in every counted period, as the patch predicts.
