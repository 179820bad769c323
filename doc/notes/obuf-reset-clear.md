# obuf: clearing the retimer at pd

**What failed.** The first cut cleared both flip-flops while pd was high and in was low: a
two-NMOS stack (pd, ck) on each master node. In a scratch run of the buffer alone at tt with an
ideal 600 MHz in (folder build/scratch/obuf), oe fell and pd rose together at steps before one of
in's rising edges. With pd 117.40 to 117.79 ps ahead of that edge, out's high pulse started late
and lasted 15% down to 0.4% of a period. At 117.3 ps it was still 46.0%, and from 117.80 ps on
there was none.

**Cause.** The clear reaches en through the second flip-flop's open slave, about 120 ps of gates.
A clear that starts near the end of in's low phase drops en while in rises, and the NAND then cuts
the pulse. The window is well under a picosecond wide at tt, so the gate bench's eight phases
would almost never land in it. Still, nothing lets a half-done clear settle before it reaches the
gate, which is the same fault as an asynchronous clear while in is high, only rarer.

**Fix.** Only the first flip-flop takes the level clear (pd and ck). Its output then has half a
period to settle before the second flip-flop's master samples it, as oe does, and en falls on a
falling edge of in. The second flip-flop is cleared by a pulse as pd falls instead, when the ring
has been at rest with in low through all of pd. The same sweep with the fix gave whole pulses on
both sides of the step, which fell between 119.435 and 119.437 ps.

The first cut of that pulse drove a three-NMOS stack of 0.3 um from a slow inverter with a
0.15 / 2 um NMOS, straight onto the stack's top gate. Its pulse was about 150 ps at tt, and m2
only dipped to 0.97 V, so en stayed high. The stack is now 0.6 um, and the slow node (a 0.15 / 4 um
PMOS pulling up) is squared by one inverter. That gives a pulse of 0.65, 1.0 and 1.6 ns at ff, tt
and ss, with en low 0.4 ns after pd falls at ss (scratch runs, 1 kOhm source on pd). The ring's
first edge comes 2.3, 2.7 and 2.9 ns after pd falls (the gate bench's free run, extracted ring).

The first duty run with the clears read 49.1 to 51.5% at tt against 50.0 to 51.3% before. The
clears stood between the flip-flops and the NAND, and the kit draws mismatch device by device in
the deck's order, so every device below them had a new draw. With the clears moved to the end of
the cell the same bench reads 50.04 to 51.32%. The clears change nothing on in.

The gate bench's reset cases find the old fault. With the buffer of commit 259c1bd (a pd port
added and left open), reset_edges was 14 at tt, and out followed the restart from the ring's first
edge (build/scratch/oldgate).

**Second failure.** The clean-clone CI of cf6bd9b read gate_min_pulse 39.18% at ff, against 45%
(`signoff sim signoff/illoc.toml gate --corner ff` gave the same figure). The short pulse came in the
pd and reset cases at phase 5/8, 1.2 ns after pd rose: `in` itself was 40.1% high there. pd rose
while `in` was low, the ring's next low phase stretched to 70% and its next high phase was cut to 40%
as the ring's pd holders (0.3 um on its stage nodes) pulled the node down under a ring still
running. With only the first flip-flop cleared, en fell at `in`'s next falling edge, after that
pulse. With the holders' gates tied off in a scratch copy of the same deck, `in` stopped high
with no short pulse (a scratch run, not kept). The ring bias of dd2505f and ed980c6 slows
the ring's stop at ff, which brought the cut pulse in; at tt and ss it stays whole.

**Second fix.** The second flip-flop takes the same level clear as the first (pd and ck, 0.6 um
devices), as the review's FR-5 asks: en now falls in the low phase in which pd rises, before the
ring can cut a pulse. The pulse as pd falls is gone, since en is cleared through all of pd with
`in` low. `signoff sim signoff/illoc.toml gate --corner tt,ss,ff` then read min_pulse 48.42, 49.74 and
47.21%, closed_edges 0 and reset_edges 0 at every corner (schematic buffer, extracted ring).

**What it costs.** The race of the first cut comes back: a pd that rises just before `in` rises
can drop en while `in` is already high. The buffer alone, with an ideal 600 MHz `in` and pd and oe
stepped together at 0.05 ps steps (race sweep, scratch), cut the next pulse below 45% only when pd
rose 62.25 to 63.10 ps before `in` at tt, 44.65 to 44.80 ps at ff and 85.6 to 87.4 ps at ss; outside
those windows the pulse was whole (at least 46.3%) or absent. The widest window, 1.9 ps at ss, is
about 1.1e-3 of a period, so that share of pd events that come at a random phase leaves one short
pulse on out. It is the metastable window of an asynchronous control and this gate can't close it:
only a ring that stops after the gate has closed can (pd to the ring through the retimer). That
stays open in `signoff/pending` as `obuf_pd_window`.

**Open.** pd must stay high until the ring is at rest, about 5 ns: the logic holds pd for at least
a reference cycle.
