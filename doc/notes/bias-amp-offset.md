# bias: the pump reference's amplifier had a systematic offset of 2.4% at ss

**What failed.** The first cut forced tap1 (vdd/8) across Rb with a single-stage amplifier (PMOS
pair on an NMOS mirror, output straight onto the reference transistor's gate). Its output sat 75 mV
below the mirror's diode at ss (125 C) and 60 mV above it at ff (-40 C), and the finite gain turned
that into an input offset: V(Rb) - tap1 = +3.4 mV at ss, -2.0 mV at ff, -1.9 mV at ss -40 C, i.e.
ib_cp off by +2.4% / -1.3% from (vdd/8)/Rb, against a budget of +-3% of typical for
ib_cp x R_filter / vdd over every corner (design review DR-2).

**Cause.** A one-stage amplifier whose output node does not sit at its mirror's diode voltage: the
reference transistor's gate is vdd/8 + Vgs(8 uA), the diode is Vgs(1.25 uA), and the two move apart
differently over process and temperature.

**Fix.** Two stages: the pair's output o1 drives an NMOS common source at the mirror's current
density (2 x width at 2 x current), so o1 sits at the diode's voltage at every corner and the
systematic offset vanishes; Miller capacitor (0.39 pF cap_cmim) with a nulling rppd (about
20 kOhm). Offset after the fix: -0.1 to -0.3 mV at tt, ss, ff and ss -40 C; loop gain 53-59 dB,
unity gain 4.6-8.7 MHz, phase margin 72-76 deg.

**Runs.** Throwaway operating-point and AC loop-gain decks at tt, ss, ff and ss -40 C (/tmp, own
headers); afterwards the bias bench: ib_cp_rb_err_pct = -0.16 (tt), -0.22 (ss), -0.11 (ff).
