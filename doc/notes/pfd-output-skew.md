# PFD: up/dn skew into the pump

**What failed.** Pump bench, zero input skew, schematic: updn_skew_ps = 13.0 (tt) and 17.2 (ss)
against the 10 ps budget; path_skew_ps gives the same figure (the up and dn rising edges).
The PFD alone into equal 5 fF loads had 0 ps between up and dn and at most 3 ps between up and
upb (throwaway decks under /tmp).

**Cause.** Unequal loads in the pump: up drives 12 um of PMOS gate (steering switch and dummy),
upb 8 um of PMOS, dn 4 um of NMOS, dnb 6 um of NMOS (all L = 0.13 um), so the four output
inverters see loads that differ up to 3:1.

**Fix (open).** Give the four pump inputs equal gate loads (load-balancing gate dummies in
illoc_cp: upb +4 um, dn +8 um, dnb +6 um, or equal switch sizes) and re-run the pump bench.
