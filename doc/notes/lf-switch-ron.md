# lf: transmission gates at vctrl could not meet Ron <= 2% of R

**What failed.** The first filter put R on top (vctrl - R - C1 - vss) with transmission gates
(nmos 12 um, pmos 24 um, l 0.13 um) for the trim and cal switches, all at the level of vctrl. With
vctrl at 0.5 vdd the cal switch read 421 Ohm at tt, 626 Ohm at ss and 1725 Ohm at ss -40 C
(1.14 V), against Ron <= 2% of 0.85 R0 = 136 Ohm; the trim taps moved R by up to 10%.

**Cause.** At 1.14 V and mid-rail both halves of a gate have little or no overdrive (Vth near
0.5 V cold), and the control window puts every switch there.

**Fix.** The series branch is built C1 over R: vctrl - C1 - n1 - R - vss, the same impedance at
vctrl. R's nodes then sit at vss (only the ripple of C1's current crosses them), and each switch
is one NMOS (16 um / 0.13 um) with the full vdd on its gate: cal switch 35-66 Ohm, trim switches
30-50 Ohm at tt, ss, ff and ss -40 C; trim ratios 0.855, 1.149, 1.294 of R(rt = 1) at tt (0.856 /
1.149 / 1.293 at ss, 0.855 / 1.150 / 1.294 at ff). C1's bottom plate is on vctrl so its substrate
parasitic only adds to C2. Impedance at vctrl within 0.7% of the ideal R0-C1-C2 from 10 kHz to
100 MHz (tt).

**Left open.** n1 swings by the C1 current times R: a few mV in lock, but up to Icp R (0.2 V at
k = 2, rt = 1; 0.67 V at k = 7, rt = 3) during acquisition; below about -0.4 V an off switch
starts to conduct and shortens R for that moment. The loop bench's acquisition is where it shows.

**Runs.** Throwaway DC decks (n1 exposed as a port) and an AC deck at tt, ss, ff, ss -40 C (/tmp).
