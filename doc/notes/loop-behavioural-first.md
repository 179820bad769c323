# The first closed loop, on behavioural views (typical)

Run: `benches/loop.py` at tt (1.2 V, 27 C) with `ILLOC_VIEWS=bias,pfd,cp,lf,vco,div,obuf`, every
block from `spice/behavioural/` (ideal pump currents of 24 uA, R = 8.0 kOhm, C1 = 60 pF, C2 =
3.75 pF, a linear ring of 552 MHz/V, XSPICE dividers and flip-flops); before any transistor cell.
Figures of that run (behavioural, not schematic): hold 3.3 ps, ratio 12.0000, static phase error
3.7 ps, spur -81 dBc; after the 300 ps reference step the skew overshoots to +47 ps and then
decays with a time constant of about 0.5 us (the zero at fc/4.1, 0.32 MHz), about 4 ps off its
earlier value 1.5 us after the step.

What it showed, and what changed:
- The operating point failed (singular matrix): vctrl and C1's node have no DC path but the
  pump's current sources. Cause: a loop filter is floating at DC. Fix: the bench gives `.ic` on
  vctrl (and the transistor filter's R gives C1's node its path).
- `.func on(n)` inside a subcircuit read `v(n)` as a node named n, not the argument. Fix: the
  behavioural views write each level test out.
- The first run started with a 20 ns down pulse: the divider's first fb edge came long before
  the first reference edge, and 24 uA into C2 alone moved vctrl by about 130 mV before C1 took
  it, so the ring fell to 526 MHz and the loop needed 2 us to recover. Fix: the bench holds cal
  for the first 0.5 ns (calibration's hand-over, which clears the PFD), and places the first
  reference edge 200 ps ahead of fb's first edge after that, found from a run of the ring and
  divider alone at the preset vctrl. The loop then settled in about 1 us.
