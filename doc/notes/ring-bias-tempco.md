# Ring bias: holding each band's frequency over temperature

Calibration picks the band and the lock level at one temperature, and the die may then cross the
whole range without recalibrating. With the first ring bias the bands ran 15 to 33% faster at
125 C than at -40 C at ss, with vctrl held (doc/notes/band-drift.md), and the drift bench lost lock.
The fix is in `illoc_ring_bias` alone. The ring core, its layout and the other blocks did not change.

## Where the drift came from

Every line current is a voltage over a resistor less a VGS. In the first bias the A line's
diode sits near its zero-tempco density, so the A current hardly moved. The B line's V-to-I at
0.5 vdd has a small overdrive and rose by about 36 uA over the range at every corner, and the AA
line fell by 5 to 10%. The larger part, though, is the ring itself. A run of the extracted ring on
bench-side mirrors fed fixed currents (tt, band 1 currents) gave, from -40 to 125 C:

| Corner | -40 C | 125 C |
|---|---|---|
| tt | -5.5% | +6.2% |
| ss | -5.8% | +8.0% |
| ff | -3.6% | +3.2% |

At a fixed current the stages run faster hot because the switches' threshold falls, and the
effect is larger where the switches have the least overdrive (ss at 1.14 V). So the line currents
have to fall as the die heats, and by more at ss than at ff.

## Attempts

Each attempt was run on the extracted ring and the candidate bias at tt, ss and ff, band by band,
with vctrl at 0.5 vdd and the temperature stepped inside one deck (scratch decks of the same form
as the tempco bench). The figure is the worst change from 27 C over the four bands and both ends.

| Attempt | Change | Worst (%) | Case |
|---|---|---|---|
| first bias | rppd only | 12.9 (ss band 0 did not start the scratch deck's window) | ss band 1, 125 C |
| 1 | 30% of every line resistor in rsil (+3100 ppm/K) | 11.7 | ss band 0, 125 C |
| 2 | 60% rsil | 6.6 | ss band 0 +6.6, ff band 3 -5.3 |
| 3 | 50% rsil and a degenerated second diode on nA | 7.4 | ss band 0, 125 C |
| 4 | 50% rsil and a degenerated sink on nA from a vdd divider | 7.1 to 7.5 | ss band 0, 125 C |
| 5 | 50% rsil and an undegenerated sink on nA at 0.42 to 0.48 vdd | ss band 0 stopped | the sink took most of the line (ff band 0 diode down to 16 uA) |
| 6 | 81% rsil on A, 44% B, 42% AA, sink 4.4 um on nA at 0.53 vdd, A resistor 0.63 of before | 4.83 | ss band 0, 125 C |
| 7 | attempt 6 with a sink on nF too, and other rsil shares | 4.46 | ss band 0, 125 C |
| 8 | attempt 7 with every line current 1.17 times higher (as built) | 4.18 | ss band 0, 125 C |

The rsil share alone moves ss and ff together: the gap between ss band 0 and ff band 0 at 125 C
stayed at about 11.8 points at 30% and at 60%, more than the 10 points that ±5% allows. A
degenerated sink behaves as one more resistor and does not change that gap either.

What does change it is an undegenerated NMOS whose gate sits at a fixed fraction of vdd between
the zero-tempco VGS of ss (about 0.62 V at L = 0.5 um) and that of ff (about 0.51 V). At ff its
gate is above that point and its current falls as the die heats, so the line gains current hot.
At ss it is below and its current rises hot, so the line loses current. Attempt 5 put the sink in
without giving the line back the current it takes, and the line nearly stopped. From attempt 6 on,
the A resistor is shortened so that the diode keeps its current at tt.

The sizes of attempts 6 and 7 came from a search over a model of the ring linearised in the three
line currents (ring runs on fixed mirror currents, each line stepped by 10%, at each corner,
band and temperature), fed with the bias's DC currents at each temperature and corrected to the
last full run. The model read about 1 point low at ss and 125 C, so each candidate was run in full
before it was kept. A third candidate with larger sinks read 3.7% in the model, but it left the
AA line of band 0 at ff with 30 uA and band 0 at ss under 270 MHz, and was not taken.

Attempt 7 put band 0 at 367 MHz at tt (431 before), and the model bench then missed the bandwidth
row at tt, N = 9 (2.57 MHz). The lock level of 450 MHz had moved onto the bend at the top of band
0, where the gain over the bracketing taps reads 20% under the local gain. Attempt 8 scales every
line resistor down and both sinks up by 1.17, which moves the bands back up and keeps each line's
share. The model bench then meets its rows at every N (bandwidth 2.04 to 2.47 MHz at tt).

## As built

| Part | Size | Reason |
|---|---|---|
| A line resistors | 94% (base), 87% and 87% (band units) of their 27 C value in rsil | the line falls hot |
| B line's Rn | 25% rsil | more would cut Kvco hot |
| AA line resistors | 49% (base), 32% (band units) rsil | |
| sinks on nA and nF | 5.55 and 2.84 um, L = 0.68 um, gate at sg | the ss against ff difference |
| sg | 0.488 vdd from two 8 kOhm rppd, pd switch at the top | fast after pd, low noise |

The scratch deck gives 2.1% at tt, 4.2% at ss and 3.7% at ff, with band 0 at ss and 125 C the
worst case. The tempco bench's figures of the sign-off run are in the README.

The bands sit lower than before at tt and ff. The osc bench on these cells (`signoff sim
signoff/illoc.toml osc` with six points, extracted ring) gives fmin 241.5 / 194.8 / 311.2 MHz and
fmax 930.5 / 697.4 / 1257.0 MHz at tt / ss / ff, overlap 30.1 / 33.3 / 25.9%, and 2.80 mW for the
ring and its bias at tt in band 1. The range rows hold. The design budget for the highest band's
top at ss (700 MHz) is missed by 2.6 MHz. Since the ring now keeps its frequency over temperature,
ss at 125 C is no longer its fast end, and the crossing at ss and -40 C reads close to it.

## In the sign-off run

Run K (the clean-clone `.ci/run` of 78961c3) gives tempco_pct 2.11, 4.18 and 3.68% at tt, ss and
ff (band 3 cold, band 0 hot and band 3 cold the worst cases), the range rows as above, and the
jitter estimate from ISF and .noise, with each bias line one source common to every stage, 8.06 ps
at tt against 6.97 before: the bias lines give 2.40, 4.12 and 3.25 ps
(A, B, AA) and the new devices (rsil parts and the two sinks, source `line_tempco`) 2.03 ps. Two
design budgets are missed with this bias and stand in `signoff/pending`: the highest band's top
at ss (697.4 MHz against 700) and the output's duty at ff, 51.51 to 53.50% over the 8 mismatch
samples against 47 to 53 (51.04 to 52.35% before, run I), since the higher line currents move the
tap's duty at ff.
