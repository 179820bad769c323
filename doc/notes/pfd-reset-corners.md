# PFD: reset pulse across corners

**What failed.** The first PFD (flip-flop reset through x, then y, then q; AND of q through
two inverters) gave up/dn pulses of 313 ps (tt), 440 ps (ss) and 227 ps (ff) at zero input skew,
against the budget of 150-250 ps at every corner (architecture, "Blocks and ports"). Its loop
was all gates, and gate delay moves about 1.9x from ff (1.26 V, -40 C) to ss (1.14 V, 125 C).
Throwaway decks under /tmp (PFD alone, 5 fF loads, kit inverter drivers), tt/ss/ff.

**Cause.** A reset pulse set by gates alone cannot hold a 1.67:1 window when gates move 1.9:1.
rppd and cap_cmim move less (R 0.9-1.12, C 0.9-1.1 at the res/cap corners, RC 0.80-1.24 of
typical), but the gates in the loop still add their own spread.

**Fix.** The reset acts on y directly (one PMOS, with a series NMOS cutting y's pull-down),
the AND is a symmetric NOR of the two y nodes, and the delay is an rppd (0.5 x 22.2 um) into
the gate of a strong-NMOS/weak-PMOS NOR that trips near Vtn (lower at 125 C, which shortens
the delay where the gates are slow). Gate part of the loop trimmed by a wide NOR pull-up.
Throwaway runs then gave 197 / 246 / 152 ps (tt / ss / ff) with 5 fF loads; the pump bench
(`signoff sim signoff/illoc.toml pump --corner tt|ss|ff`) gives reset_ps = 198.0 / 246.2 /
152.9 into the real pump. Within the budget, with 3-4 ps of margin at ss and ff: any change to
the reset path or the pump's input loads needs the three corners again.
