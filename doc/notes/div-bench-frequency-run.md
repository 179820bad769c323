# div bench: the frequency run was too short for the ring at ss

What failed: `signoff sim signoff/illoc.toml div --corner ss` exited 1 with "the ring gave 5 ck
edges in 10 ns: it does not oscillate". The ring did oscillate.

Cause: the bench's first run (div_fck), which measures the ring's frequency to set the time step
and the length of the counting runs, lasted 10 ns and used only the edges of its second half,
needing five. The ring at the top of band 3 at ss runs at about 704 MHz (1.42 ns a period) and
gives its first ck edge about 3.8 ns after pd falls: three or four edges fell in 5-10 ns.

Fix: benches/div.py runs the frequency run for 20 ns and counts the edges after 5 ns (about ten at
704 MHz; five or more down to about 270 MHz); the divider now leaves power-down at 5 ns, after the
ring's first edges. The same command then ran at ss: wrong_moduli = 0, fck_mhz = 704.26.
