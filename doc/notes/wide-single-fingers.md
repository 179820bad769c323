# Single fingers over 10 um

**What failed.** While the pump was redesigned (throwaway decks on the schematic, tt), the
sg13_lv devices gave different currents for the same width once a single finger passed about
10 um. At the same current per um, a 64 um single-finger PMOS diode needed 0.60 V where 8 um
fingers needed 0.37 V, a 20 um PMOS needed 0.48 V as one finger and 0.42 V as four, and a 16 um
NMOS switch's resistance moved by 4% between one and two fingers.

**Cause.** The PSP model's geometry scaling is fitted for finger widths up to about 10 um; a wider
single finger is outside it, so its figures are not to be trusted.

**Fix.** Every device wider than 10 um is split with the kit's `ng` parameter: the pump's banks
were drawn that way, and the filter's trim and cal switches (16 um), the output buffer's last
PMOS (12 um) and the ring's A headers (12 um) now have `ng=2`. The ring's figures after the change
are in the osc bench's runs of the commit that made it.
