# ring: wide headers pulled the output's duty down to 37%

**What failed.** The ring of attempt 5 in doc/notes/ring-noise.md (commit b81f0f8, headers of 40,
16, 14 and 8 um) met the osc rows, but on the duty bench (`signoff sim signoff/illoc.toml duty
--corner tt,ss,ff -j 3`, 8 mismatch samples) the output read 39.5 to 41.3% at tt, 41.8 to 44.2%
at ss and 37.0 to 38.7% at ff, against 45 to 55%. The supply bench on the same cells gave 1.68 %/%
of pushing at ss, against the stretch row's 1.5 (0.71 at ff).

**Cause.** On the ring's own tap, ckb was high for 60% of the period (first cut 51%). The node n4
rose in 297 ps (20 to 80%) but fell in 403 ps and never got below 0.16 V before the next rise.
The headers were wide for their current, and the charge held on their drains (with the PMOS
switch sources) made every rise strong whatever the header current. The ring was about 70 times
more sensitive to nA than to pA. Doubling the footers' width at the same current made it worse
(61.8%), and halving the PMOS switches moved it only to 59%. Halving the headers' width at the same
current brought the tap to 51.5 to 53.7%.

The pushing came mostly from the A line's current, (vdd - VGS)/R, whose supply sensitivity is
vdd/(vdd - VGS). The nA diode at L = 0.5 um and 22 uA/um had a VGS about 60 mV above the first
cut's.

**Fix.** Headers at half their width (A 20 um, B 8 um, AA 7 um, BB 4 um) with their line diodes,
switches of 12 and 4 um to keep the frequency on the same currents, and the tap buffer's first
inverter at Wp = 2.6 Wn, which moved the tap to 49 to 52% over the bands at tt (short runs of the
ring with a stand-in for the buffer's first stage). The A footers and xdna went to 1.5 times, then
2.25 times their width at the same current, which took the pushing estimate at ss from 1.53 to
1.39 %/% for a 5% step up. The pA line now carries two thirds of the nA line's current, since
the ring hardly feels pA. These are attempts 7 and 8 of doc/notes/ring-noise.md. On the duty
bench the output then read 49.8 to 51.1% at tt, 51.7 to 53.4% at ss and 48.5 to 49.6% at ff, one
ss sample above the 53% budget, so the tap inverter went to Wp = 2.4 Wn. The duty bench then gave
49.4 to 50.7%, 51.3 to 52.9% and 48.1 to 49.2%, and the supply bench 1.00, 1.35 and 0.55 %/%
at tt, ss and ff. With band 0 raised for the bandwidth row (attempt 9), the duty bench gave 49.7
to 51.0%, 51.2 to 53.1% and 48.6 to 49.6%, with one ss sample 0.09% above the budget, and the
supply bench 1.03, 1.35 and 0.49 %/%.
