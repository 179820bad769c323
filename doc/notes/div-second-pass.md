# Divider, second pass: 218 instances down to 98

The divider in `spice/illoc_div.sp` keeps the TSPC 2/3 prescaler of the first pass and replaces
its static counters (five transmission-gate flip-flops with NOR resets, an XOR, two muxes and a
decrement decode) with three TSPC flip-flops, a three-bit S latch and a small swallow decode.
It flattens to 98 device instances, against 218 before. The ports are unchanged.

## How it works

The program counter is a two-bit Johnson counter clocked by the prescaler's output pc
(p0+ = not rq, p1+ = not p0). The retiming flip-flop on cki (rq = not p1, one cki edge later)
closes the counter's loop, so fb needs no flip-flop of its own. fb, the inverse of rq, rises at
the first cki edge after p1 rises. The four prescaler cycles of a count run through
(p0, p1) = (0, 1), (1, 1), (1, 0), (0, 0).

S is binary weighted over those four cycles. With s2 set the prescaler divides by 3 in every
cycle, with s1 set in the two cycles where p1 = 0, and with s0 set in the cycle where
p0 = p1 = 1. S of the four cycles then swallow a pulse, and one count takes 8 + S ck periods. Every term is decoded from p0 and
p1, which change right after pc rises and so settle two cki periods before the prescaler reads
mc.

The S latch is three transmission gates. It is open while p1 and rq are both high, which happens
only from p1's rise to rq's fall in the first cycle of each count. Neither edge of that window can
glitch, and it shuts one cki period before the prescaler first reads mc, so S is taken once a
count at the counter's terminal count. pd holds the latch open, so the held nodes are driven in
power-down and the first count already uses S.

pd = 1 stops cki low and holds u = 1, v = 0, p0 = p1 = 0 and rq = 1 (fb = 0) through five small
reset devices, so nothing switches and no gate input floats.

| Group | Parts | Instances |
|---|---|---|
| Power-down and clock gating | pd inverter, NAND2, cki inverter | 8 |
| Prescaler | TSPC with NAND2, TSPC, OAI21 for w, two resets | 28 |
| Counter clock | inverter | 2 |
| Program counter and retiming | three TSPC, three resets, fb inverter | 32 |
| S latch | AOI21 and inverter for the window, three transmission gates, inverter for sl1 | 16 |
| Swallow decode | NAND3, OAI21 | 12 |
| Total | | 98 |

Instances were counted with a throwaway script that flattens the netlist, each MOS once.

## Sign-off bench

All figures below come from the schematic, from `signoff sim signoff/illoc.toml div --corner C`
on commit 05401b2. The ring clocks the divider at the top of band 3.

| Corner | fck_mhz | ratio_n8 to ratio_n12 | wrong_moduli | Bench time |
|---|---|---|---|---|
| tt | 923.54 | 8, 9, 10, 11, 12 | 0 | 5 min 21 s |
| ss | 704.26 | 8, 9, 10, 11, 12 | 0 | 5 min 27 s |
| ff | 1216 | 8, 9, 10, 11, 12 | 0 | 5 min 11 s |

The same command on the first divider took 7 min 38 s at tt on the same machine. In the bench's
waveforms the first fb edge comes one or two ck edges after pd falls, and every period from the
first is exact at all three corners. The loop's first period is therefore no longer short. fb's
rising edge follows a ck rising edge by 336 ps at tt, 475 ps at ss and 248 ps at ff, each within
1 ps over the 45 fb edges of a corner. (The tt and ss waveforms are those of the same command
run just before that commit, which changed only comments.)

## Design checks

These runs are throwaway decks, not part of sign-off, on the schematic. The divider is clocked
by a pulse source (edges 15% of the period) through 500 ohm and two kit inverters (1/2 um), fb
is loaded by the PFD's 1/2 um input inverter and 30 fF, and the divider has its own supply
source. Models and supplies are those of the corners (tt 1.2 V 27 C, ss 1.14 V 125 C, ff 1.26 V
-40 C), with 60 time steps a ck period. "ff hot" is the ff models at 1.26 V and 125 C. Counts are
ck rising edges between successive fb rising edges, six or more periods for each S = 0 to 4.

**Speed.** The budget is exact division up to 1.1 times the ring's top at each corner, which is
1016 MHz at tt, 775 MHz at ss and 1338 MHz at ff with the ring tops of the bench above.

| Corner | ck (MHz) | Result |
|---|---|---|
| tt | 1016, 2400 | every period exact for every S |
| ss | 775, 1600, 2000, 2400 | every period exact for every S |
| ff | 1338, 2400, 3200 | every period exact for every S |
| ff | 4000 | exact after the first period, which is one short |

No failure was found up to 2.4 GHz at ss and 4 GHz at ff, about three times the budget.

**Dynamic nodes at the lowest rates.** At 220 MHz, ss and ff hot both divide exactly for every
S. Node levels were sampled just before each ck rising edge, where the logic reads them. The
counter and prescaler outputs p0, p1, rq and u stay within 0.09 V of their rails, and v
overshoots its high rail by up to 0.11 V. The held S nodes stay within 0.15 V at ss (high at
least 0.99 V of 1.14 V) and within 0.16 V at ff hot.
Between samples, sl2 held low dips to -0.27 V at ss when the w gate's middle node falls, and
comes back.

**Power**, the divider's own supply at 600 MHz over S = 0 to 4: 65 to 71 uW at tt, 58 to 63 uW
at ss and 75 to 81 uW at ff, against 1 mW.

**Power-down.** With pd = 1 and ck held at either level, the operating point draws 1.5 nA at tt,
9 nA at ss and 0.29 uA at ff hot. The only nodes between 15% and 85% of vdd are inner nodes of
series stacks between two devices that are off, which drive no gate.

**S changed while running.** At tt and 600 MHz, S was stepped through 15 values every 37.3 ns,
which is no multiple of any period. Each of the 33 periods counted 8 plus either the old or the
new S, with no mixed count.

## Closed loop

`signoff sim signoff/illoc.toml loop --corner tt` ran twice at the same time on the shared
machine, once on this branch after commit 05401b2 and once on a scratch worktree of 445fce8 with
the first divider, every other cell the same. Both are schematic runs.

| Figure | First divider | This divider |
|---|---|---|
| hold_ps | 0.640 | 2.245 |
| ratio | 12 | 12 |
| spe_ps | 10.22 | 13.83 |
| spur_dbc | -58.91 | -62.52 |
| power_mw | 1.0805 | 1.0667 |
| Closed-loop transient, wall time | 43 min 28 s | 31 min 39 s |
| Whole bench, wall time | 46 min 3 s | 33 min 13 s |

The divider's cut saves about 12 minutes of the tt transient. The loop still needs the other
cells' cuts to reach 20 minutes. hold_ps and spe_ps moved within their limits (20 ps and 150 ps),
and we did not look into why.

## Planted fault

`tests/faults/div_swallow_zero_decode.patch` now puts rq in p0's place on the NAND3 of the
one-cycle term. rq and p1 are never both high when mc is read, so the odd swallow never happens.
Applied to a scratch worktree of commit 05401b2, `signoff sim signoff/illoc.toml div --corner tt`
gave ratio_n9 = 8, ratio_n11 = 10 and wrong_moduli = 2, so the row misses as it should.

## Failures met

**Held S bits on the swallow gate's own inputs.** The first two candidates (94 instances) held
S on the inputs of one 14-device gate for w. At ss and 220 MHz they still divided exactly, but
sl0, held high, spent much of each count at 0.65 to 0.76 V, and sl1 and sl2, held low, swung to
-0.3 V. The held devices sat in the middle of series stacks, and a held gate whose channel is on
rides with the stack's inner nodes, because that channel is most of the held node's capacitance.
We now hold sl1 on an inverter's gate and decode with sl1b, and hold sl0 and sl2 only on devices
whose sources are on the rails (the NAND3's rail end and the w gate's bottom pair). The same
check then gave the levels above. In the third candidate a dynamic p0 was also kicked up to
0.18 V by a stack of three PMOS, until p0's device was moved to the supply end.

**rq in the swallow decode.** The earlier candidates decoded one term from rq, because only rq
gave the complement of p1: the odd cycle as p0 = rq = 1 in the first, the s1 pair as rq = 1 in
the second, and the odd cycle as p0 = rq = 0 in the third (100 instances, all three bits through
inverters). rq changes one cki period before mc is read, so rq's edge, the decode and the w gate
had to settle within one cki period. The terms on rq came out one short at ss at 1.6 GHz
(third), 1.9 GHz (first) and 2.2 GHz (second), and at ff at 3.2 GHz (third), while all were
exact at the budget's 775 and 1338 MHz. Now p1 alone selects the s1 pair (p1 = 0), and a NAND3 on the true sl0 decodes
the odd cycle as p0 = p1 = 1, so rq is out of the decode. The limit moved beyond 2.4 GHz at ss
and 4 GHz at ff, and the count fell from 100 to 98 because sl0 and sl2 need no inverters.

## Not run

No mismatch or extracted runs were made, and the loop bench ran at tt only.
