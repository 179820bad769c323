# vco: duty cycle at the ring's output tap

**What failed.** In the sweeps of the chosen ring (throwaway decks under /tmp/vco, with a
two-inverter stand-in for the output buffer into 200 fF), the output's duty cycle read 50.4 to
51.7% at tt, 50.9 to 52.6% at ss and 50.4 to 51.8% at ff over the four bands; at ss, band 3, it
is outside the buffer's budget of 50 +- 1.5% (architecture, "Blocks and ports"), before mismatch.

**Cause.** The duty rises with band, that is with the fast-phase (AA) weight; the ring's node
spends longer above the tap inverter's trip point than below it. The buffer (spice/illoc_obuf.sp)
is a balanced chain and passes that error on; it restores nothing.

**Fix (open).** Either set the tap's first inverter trip point from a replica of the ring's own
switching level, or give illoc_obuf a self-biased, AC-coupled first stage (cap_cmim into an
inverter with an rppd feedback resistor) so that its trip point follows the mean of the tap.
Neither is built yet; the duty bench (not written) is the check.

**Runs.** /tmp/vco sweeps of the chosen sizes (v10), all bands, vctrl 0.25 to 0.75 vdd, tt ss ff.
