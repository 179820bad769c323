# layout: one drain finger of each ring switch left open

**What failed.** With the ring's PMOS switches drawn as three fingers of 6 um, the ring's own
configuration (`signoff run signoff/illoc_ring.toml`) failed LVS: 72 PMOS devices in the layout
against 52 in the schematic, 20 of them with a drain on a net of its own. DRC also flagged Metal1
off the 5 nm grid along the vdd rail. The osc bench had run on the same extraction without a
sign of trouble, because a switch with a third of its width idle still works.

**Cause.** `outputs()` in layout/illoc_ring.py joined only the first drain strip of a switch to
the stage track. A three-finger device has two drain strips, so the finger between the second
source and the second drain had its drain floating, while its gate still loaded the input node.
The A header was drawn as six fingers of 40/6 um, which the PCell rounds to 6.665 um, and the rail
strips were drawn to the unrounded height.

**Fix.** Every drain strip of a switch now runs to a Metal1 bar, and the bar carries the via to
the stage track. The A header has eight fingers of 5 um. LVS then matched and DRC was clean. The
ring ran about 10% slower with its full PMOS width, and the bias resistors were retuned
(attempt 5 of doc/notes/ring-noise.md).
