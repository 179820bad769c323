# CP: buffer offset and cal settling

**What failed.** Pump bench (`signoff sim signoff/illoc.toml pump`), schematic:
- tt: offset_mv = 20.0 (budget 10): vbuf - vctrl runs from +8.9 mV at 0.25 vdd to -11.7 mV at
  0.75 vdd (k = 2, idle), and vctrl ends 20 mV short of vcal = 0.75 V (0.625 vdd after the
  step) with cal = 1; cal_settle_ns = 350 (budget 320).
- ss: offset_mv = 32.8, cal_settle_ns = 528.
No ringing: cal_overshoot_mv 0.0004 (tt), 0.02 (ss).

**Cause.** The buffer is two 5-transistor OTAs in parallel (PMOS and NMOS input pairs, for the
0.25-0.75 vdd window) with short devices (pairs L = 0.26 um, mirror loads L = 0.5 um). Their DC
gain (tens) leaves a systematic error of the output's distance from the mirror-diode voltage
over the gain, which reaches 10-30 mV near the window's ends, where one pair is off; the long
tail of the cal step is the same low gain (the last millivolts settle slowly through the
output conductance). With the 30 x boost in cal the pair and load devices run at low gm/ID and
high gds, which lowers the gain further.

**Fix (open).** Longer input and load devices (L = 0.5-1 um) or a cascoded load (folded cascode
with complementary inputs) for a DC gain above 200, keeping the boost; then re-run the pump
bench at tt, ss and ff.

**Status.** Fixed in the second pass (cp-second-pass.md) with a folded-cascode buffer. The pump
bench gave offset_mv 2.9, 4.8 and 2.2 and cal_settle_ns 186, 263 and 130 at tt, ss and ff.
