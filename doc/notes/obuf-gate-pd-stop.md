# obuf: the output gate and the ring's stop at pd

**What failed.** With the output gate in place, pd held ckb high: the ring's holders kept n4 high,
and ckb is n4 through two inverters. With oe open, out then rested high for as long as pd stayed
high, and the logic's drop of oe at pd can't help, because the retimer has no clock once the ring
stops. That was seen in a scratch run of the ring, its bias and the buffer at tt (pd at 20.3 ns,
ckb high from there on).

The first fix turned the holders' pattern round the ring by three stages (n1, n3 and n4 low, n2
and n5 high), so that both taps rest low. On the gate bench (extracted ring, folder
build/scratch/gate_ssff) it gave a high pulse of 26.5% of a period on out at ff when pd rose at
phase 3/8, and at ss an edge 5.13 ns after pd rose at phase 2/8, past the bench's 5 ns allowance
(closed_edges 2). tt read 49.17% and 0.

**Cause.** An odd ring can't be held with every stage agreeing with its inputs, so one stage is
always held against both of them. The rotation put that stage on n4, the ckb tap. After pd the
NMOS footer lines collapse within about 1 ns, and the PMOS header lines take 2 to 4 ns. Stage 4's
inputs were both low by then, so its still-live headers pulled n4 up against the 0.3 um holder.
n4 rose to 0.75 V at ff, enough for the tap buffer, and fell back as the headers died, which left a
short pulse on ckb. At ss the same pull held n4 near the tap's trip point for long enough to make
an edge 5.1 ns late.

**Fix.** The pattern was turned by one more stage: n1, n2 and n4 low, n3 and n5 high. It is the
original pattern moved round by one stage, so the ring starts after pd exactly as before. Stage 2
is now the one held against both inputs, and its tap is a dummy. n4's stage has one input low and
one high at rest, so only its weaker fast legs pull against the holder. Both taps rest low. The
layout script draws the holders to match, and the ring's configuration still passes DRC, LVS and
extraction (`signoff run signoff/illoc_ring.toml`). On the gate bench (folder build/scratch/gate_b
for ss and ff) the pulses that follow pd only stretch: min_pulse_pct 49.52% at ss and 48.35% at
ff, closed_edges 0 and rest_high 0 at both, and the last edge on out comes at most 4.62 ns after pd
(ss, phase 2/8).

**Open.** The 5 ns allowance for pd comes from the bias lines' collapse at ss (3.9 ns) and leaves
about 0.4 ns at ss. The flip-flops keep their state while the ring is stopped, so after a pd that
came while the gate was open, out follows the ring's first one or two periods at the next start
unless oe has been low for two edges of in before pd rose. The ring's first pulses after pd are
whole (about 50% of a period on the gate bench's restarts).

The retimer is now cleared at pd, so out stays low after a reset until oe rises again
(doc/notes/obuf-reset-clear.md).
