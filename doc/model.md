# Loop model

The model in `model/` is the loop written as its equations in numpy and scipy. It never runs
ngspice. It reads one parameter set for each corner, fitted by the block benches on transistors, and
shows the same loop in two ways. The small-signal view is the loop sampled once a reference cycle,
which gives the design figures (fc, f3db, phase margin, peaking, step response). The time-domain
view advances the loop one reference cycle at a time, from reset, under the controls that the
calibration logic drives. The logic's gain trim table is generated from the small-signal code, on
the design values and never on a corner's fits.

| Module | Contents |
|---|---|
| `model/params.py` | `load`, `validate`, `Parameters` (the fitted curves, lock level, local Kvco, Icp) |
| `model/smallsignal.py` | `SampledLoop` from plain numbers, `loop_at` from a parameter set, `figures_batch` |
| `model/network.py` | the exact solution of the R-C1-C2 filter under a constant current |
| `model/timedomain.py` | `Loop`, the cycle-by-cycle loop |
| `model/trim.py` | the trim table generator, `read` and `apply` for the benches |
| `model/noise.py` | each noise source's transfer to the output phase, the pump's reset window, the integral to rms jitter, noise tables |
| `model/mash.py` | the fractional modulator, MASH 1-1 in tenths of a VCO period, bit for bit as the logic has it, and the words it allows |
| `model/frac.py` | the modulator's quantisation noise and the phases' spacing spur through the sampled loop |

## Parameter set

One JSON file for each corner, with `"format": "illoc-params-1"`. Every key below is required.

| Key | Unit | Meaning |
|---|---|---|
| `corner`, `vdd`, `temp`, `source`, `run` | -, V, C | the corner, and the run that made the set (`source` says schematic or extracted) |
| `fref_hz` | Hz | reference frequency |
| `vco.vctrl_v`, `vco.freq_hz` | V, Hz | four rows, band 0 to 3: ring (and output) frequency against vctrl, rising |
| `cp.vctrl_v`, `cp.up_a`, `cp.dn_a` | V, A | eight rows each, code k = 0 to 7: source and sink currents, both positive |
| `lf.r_ohm` | ohm | R for rt = 0 to 3, the trim switches included |
| `lf.c1_f`, `lf.c2_f` | F | C1 and C2 |
| `pfd.gain` | - | net charge over Icp x skew near lock |
| `pfd.reset_s` | s | width of both pulses at zero skew |
| `pfd.dead_zone_s` | s | least skew that still gives its charge |
| `div.delay_s` | s | divider ck to fb delay |
| `bias.start_s` | s | bias start after pd falls |
| `cal.vcal_v` | V | forced level at taps 0 to 7 |
| `cal.settle_pd_s` | s | from pd falling (vctrl at 0 V, cs = 4, cal = 1) until vctrl is within 1 mV of tap 4 |
| `cal.settle_step_s` | s | settling to 1 mV after a tap step of vdd/8 |

`load` raises `ParameterError`, naming the key, for a missing or unknown key, a list of the wrong
length, anything that is not a finite number, a value that must be positive and is not (frequencies,
currents, R, C, the PFD gain, the reset width, the settling times), a grid or tuning curve that does
not rise, a tap above vdd, a reset width or divider delay that is not short against the reference
period, a `settle_pd_s` that ends before the bias starts, or another format. Nothing is defaulted.
The dead zone, the divider delay and the bias start may be zero.

Each curve is a PCHIP fit through its points. Past the measured vctrl the ring's curve continues
along its end slope (never below 0 Hz), and the pump's currents hold their end values.

## Small signal

The pump puts a charge q = gain x Icp x e into the filter each reference cycle, where e = t_fb - t_ref
is the phase error in seconds. The filter's impedance is

    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

and fb's edge moves by Kvco / (N fref) times the integral of vctrl. A charge at reference edge 0
therefore moves fb's edge m by K g(mT - d), with K = gain Icp Kvco / (N fref), T = 1 / fref, d the
divider delay and

    g(t) = (t + (tz - tp) (1 - exp(-t / tp))) / (C1 + C2),   tz = R C1,   tp = R C1 C2 / (C1 + C2).

The open loop is the impulse-invariant sum L(z) = K sum over m >= 1 of g(mT - d) z^-m, which in closed
form, with a = exp(-T / tp), is

    L(z) = K / (C1 + C2) [ T z^-1 / (1 - z^-1)^2 - d z^-1 / (1 - z^-1)
                           + (tz - tp) (z^-1 / (1 - z^-1) - exp(d / tp) a z^-1 / (1 - a z^-1)) ]

The sampling convention at t = 0+ needs no choice here. vctrl jumps by q / C2 at t = 0+, but its
integral g is continuous with g(0) = 0, so impulse invariance has no half-sample term. The edge at
which a charge is delivered is taken as unmoved (the m = 0 term is zero), because its ring crossing
happened d earlier. The closed loop is T(z) = L / (1 + L), the transfer from the reference's edge
times to fb's.

| Figure | Definition |
|---|---|
| fc | first frequency where \|L(e^jwT)\| = 1 |
| f3db | first frequency where \|T(e^jwT)\| = 1/sqrt(2) (the bandwidth row) |
| PM | 180 deg + arg L at fc |
| peaking | largest \|T\| in dB |
| stable | every pole of T inside the unit circle |
| step response | fb's time deviation at each reference edge for a unit step of the reference edges; the skew is this minus one |

`SampledLoop(icp, r, c1, c2, kvco, n, fref, gain=1, delay=0)` takes plain numbers (SI units, Kvco in
Hz/V) and `loop_at(params, band, k, rt, n)` takes a corner's fits. There, the lock level is the vctrl
where the band's curve gives N fref, Kvco is the curve's slope there, and Icp is the mean of the
code's source and sink currents at that level. The design point of the architecture's "Loop design
point" section gives the figures below (model, `python -m model.smallsignal 24e-6 8e3 60e-12 3.75e-12
46e6 1 50e6`; the continuous column is the same command with fref = 50 GHz, where sampling vanishes).

| Figure | Sampled at 50 MHz | Continuous | Architecture |
|---|---|---|---|
| fc | 1.333 MHz | 1.327 MHz | 1.32 MHz |
| f3db | 2.053 MHz | 2.016 MHz | 2.0 MHz |
| PM | 62.2 deg | 62.7 deg | 62.7 deg |
| peaking | 1.56 dB | 1.55 dB | 1.6 dB |

The architecture's figures are those of the continuous loop. Sampling costs about 0.5 deg of margin
at fc and raises f3db by 2%.

## Time domain

`Loop(params)` starts as from power-up, with pd = 1, cal = 1 and vctrl and C1 at 0 V. Each call to
`advance(pd, cal, cs, band, k, rt, s, ref_delay=0)` runs one reference period with that cycle's
controls and returns fb's rising edges in it, in seconds from the period's nominal start. `vctrl`,
`vc1` (C1's voltage), `skew` (t_fb - t_ref of the fb edge nearest this cycle's reference edge, NaN
when there is none) and `time` can be read after each call. `ref_delay` (0 to one period) delays
this cycle's reference edge, so a phase step is a delay held on every cycle from the step on.
`lock(band, k, rt, s)` places the loop in lock, with vctrl and C1 at the lock level and fb's next
edge on the next reference edge, so that a step response starts settled.

Within a period the model goes from event to event (reference edge, fb edges, the PFD's reset, the
end of the dead zone, the bias start), with these blocks:

- The PFD is a tri-state detector whose state is kept across cycles. A reference edge sets up and an
  fb edge sets dn, and both clear reset_s after the later one. While both are on, the pump gives
  Iup - Idn. While one is on alone, it gives gain times that current, so the net charge of a cycle is
  gain x Icp x skew. A single pulse shorter than the dead zone gives nothing, and a longer one gives
  its whole charge (the charge of its first dead_zone_s is added once it has lasted that long).
- The pump's currents come from the tables at the present vctrl, read again at least every T/8
  while a pulse runs. vctrl is held between the rails, and charge beyond them is lost.
- The filter is solved exactly over each interval of constant current (`model/network.py`).
- The ring's phase is the integral of f(vctrl(t), band) over 16 trapezoid steps a period, so the
  frequency follows vctrl within the period. Every N ring cycles the divider reaches its terminal
  count, and fb rises delay_s later. N = 8 + s is taken at each terminal count and holds for the
  next fb period.
- cal = 1 holds the PFD reset and shorts R: C1 and C2 share their charge at once and then follow
  vcal_v[cs] as a first-order system. After a tap step (or cal rising) the time constant is
  settle_step_s / ln((vdd/8) / 1 mV). After pd falls, vctrl holds until the bias starts, start_s
  later, and then the time constant is (settle_pd_s - start_s) / ln(vcal_v[4] / 1 mV) until cs first
  changes.
- pd = 1 stops the ring and resets the divider (no fb edges), holds the PFD reset and turns the bias,
  and so the pump and its buffer, off. vctrl holds its level, because nothing drives it (with
  cal = 0, C1 and C2 still share their charge through R).

A locked period costs 0.1 to 0.2 ms, so a few thousand cycles take well under a second (3000 locked
cycles of the synthetic set took 0.35 to 0.6 s on this machine, timed in a Python session). A
testbench around the logic uses it like this:

```python
from model.params import load
from model.timedomain import Loop

loop = Loop(load("params_tt.json"))
edges = loop.advance(pd=0, cal=1, cs=4, band=1, k=2, rt=1, s=0)   # one reference cycle
```

and a phase step from lock looks like this:

```python
loop.lock(band=1, k=2, rt=1, s=4)
skews = []
for cycle in range(200):
    loop.advance(0, 0, 4, 1, 2, 1, 4, ref_delay=300e-12 if cycle >= 20 else 0.0)
    skews.append(loop.skew)
```

## Trim table

The logic counts fb over 256 reference cycles at N = 8 at two taps vdd/8 apart, so the count
difference is dc = 4 Kvco vdd / fref. It indexes the table by x = dc 8 / N = 32 Kvco vdd / (N fref).
With Icp = (k + 1) (vdd/8) / Rb, the loop gain is

    Icp R Kvco / N = (k + 1) (R / Rb) x fref / 256

so x and the codes alone set the loop, at every vdd. `make trim` writes `rtl/illoc_trim_table.svh`
from the design values: Rb = 47 rppd units of 400 ohm, R = 8.0 kohm x (0.85, 1, 1.15, 1.3),
C1 = 60 pF, C2 = 3.75 pF, a PFD gain of 1.09, no divider delay. The pump bench measures the PFD's
net charge near lock, with the top's wire loads, at 1.04 to 1.15 times Icp x skew at the three
corners (run T), and a table made for a
gain of 1 put every trimmed loop about 10% fast (doc/notes/logic-gain-quarter-step.md). For each quarter step of x it takes the
(k, rt) whose f3db is nearest 2.0 MHz with PM >= 60 deg, and merges equal neighbours into bins.
Bin i holds TRIM_EDGE = 4 x its least x, and the logic takes the highest bin with
32 dc >= TRIM_EDGE_i N. `model.trim.read(path)` and `model.trim.apply(table, dc, n)` do the same for
the benches (`apply` returns None where the logic raises cal_fail).

The least edge is the dead-ring threshold, at TRIM_EDGE_0 = 37 (x = 9.25, Kvco/N = 12.0 MHz/V at
1.2 V). It is the bottom of the loop's designed gain range, since the ring's least local slope
(150 MHz/V) at the largest N (12) gives 12.5 MHz/V. There, the strongest codes (k = 7, rt = 3) still
give f3db = 1.85 MHz and PM 62.2 deg. Below it f3db falls in proportion to the gain with no stronger
code left (1.5 MHz, the bandwidth row's floor, is reached near 9.8 MHz/V), so a gain this low means a
ring that barely tunes or a count taken between the wrong taps. The logic then raises cal_fail
instead of closing a loop that could miss the row. At this edge dc is only 10 counts at N = 8 (14
at N = 12), so one count moves x by up to 10%.

The generator prints the bins and the predicted figures. The present table has 33 bins, and over
x = 9.25 to 130.75 (Kvco/N 12 to 170 MHz/V) it gives the figures below (model, `make trim`).

| Figure | Least | Greatest |
|---|---|---|
| f3db | 1.726 MHz | 2.356 MHz |
| PM | 61.3 deg | 62.4 deg |

Above Kvco/N = 166 MHz/V (x = 127.7) the least loop gain, k = 0 with rt = 0, is still too much
with the PFD's gain of 1.09, and f3db rises to 2.36 MHz at 170 MHz/V. Below it the table holds
f3db within 1.726 to 2.286 MHz. The ring's largest Kvco/N is about 85 MHz/V (ff, N = 8).

The widest step is near x = 63.5 (Kvco/N = 83 MHz/V), where the choice moves from k = 1, rt = 0
(2.29 MHz) to k = 0, rt = 3 (1.73 MHz). Going from k = 0 to k = 1 doubles Icp, while the R trim spans
only 1.53 times, so no code lies between them. The table therefore holds f3db within +-14% rather
than the +-9% that the architecture's "Loop design point" section gives, and still within the
bandwidth row's +-25%.

## Fractional mode

In the fractional mode the divider's input steps through the ring's ten phases, a tenth of a VCO
period apart. The modulator (`model/mash.py`) runs a MASH 1-1 on the word W = 10 (N_int + F / 2^16)
in tenths, once an fb cycle, and each output y is that cycle's length: the modulus is y div 10 and
the phase pointer moves y mod 10 tenths later. The mean of y is exactly W.

The fb edge after cycle k lands after the sum of the cycle lengths, and each move also carries the
spacing errors e[p] of the ten phases (in VCO periods). Against k N periods the edge is off by

    x_k = (sum over j <= k of y_j - k W) / 10 + e[p_k] - e[p_0]

VCO periods, where p_k is the phase after cycle k. The loop takes an error on fb's edge as it takes
one on the reference's, so the output phase moves by 2 pi T(z) x radians, with T the sampled
closed loop of `model/smallsignal.py`.

### Quantisation

With a1 and a2 the two accumulators, y = W - (1 - z^-1)^2 a2 / 2^16, so the running sum in x is
-(1 - z^-1) a2 / 2^16 tenths. It never leaves one tenth, and over the modulator's whole period of
2^17 cycles it is exactly zero. Taking a2 / 2^16 as a white quantiser, uniform over one step D (a
tenth, or a whole period for comparison), gives the one-sided spectra

    S_x(f)   = (D^2 / 12) (2 / fref) |1 - exp(-j 2 pi f / fref)|^2
    S_phi(f) = (2 pi)^2 |T(f)|^2 S_x(f)

which are integrated from 10 kHz to 25 MHz as the other sources are (`model/noise.py`). The loop is
the one calibration aims at: the band whose lock level lies nearest 0.5 vdd, and the trim table's
codes for the count difference over the two taps either side of that level, rounded to a whole
count and taken at the fractional N. The logic's band search weighs its counts and its gain step
may centre the chord on a nearby tap, so this is an assumption about the logic, not a run of it.
On the committed tt set at N = 11.5 it gives band 1, k = 1, rt = 3, dc = 52, vctrl 0.550 V,
f3db 1.863 MHz and 62.0 deg, and these figures (model, `python -m model.frac` on commit 0fe0d48,
and the frac bench's `quantisation_tenth_ps` and `quantisation_whole_ps`):

| Steps | rms jitter, 10 kHz to 25 MHz (ps) |
|---|---|
| a tenth of a period | 4.09 |
| a whole period | 40.9 |

The white quantiser holds for this modulator. Its own sequences at N = 11.01, 9.188 and 8.00002,
over a whole period through the same loop, gave 4.19 to 4.21 ps against a white figure of 4.19 ps
on the parameter set of commit 2ba7ea9, and the tests hold them within 2% of the white figure. At exactly N = 11.5 the word has no fraction of a tenth (W = 115), the
modulator gives 115 every cycle and there is no quantisation noise at all. Words near it give the
white figure. The jitter bench adds this noise to its own sources at 575 MHz (doc/benches.md,
Jitter bench).

### Spur of the phases' spacing

Each phase's spacing error e[p] is drawn from a normal distribution with 3 sigma = 0.4% of a VCO
period (the selector's budget) and, beside it, 1%, with 400 draws from a fixed seed (the same draws,
scaled, for both). The edge error is linear in e, so its transform is Q + sum over p of e[p] I_p,
with Q the transform of the quantisation part and I_p that of phase p's indicator. Eleven
transforms of one word serve every draw.

The record is one whole period of 2^17 cycles, after which the modulator is back in its reset
state, so the transform has no leakage and no noise floor. Every bin is a line of the periodic
sequence and is taken as a tone. A line of amplitude a (VCO periods) at offset f gives a peak
output phase beta = 2 pi |T(f)| a and a spur of 20 log10(beta / 2) dBc. The largest over all bins
is the draw's spur. To save time, a bin is left out when its Cauchy-Schwarz bound,
|T| (|Q| + ||I|| max ||e||), lies below every draw's best over the 256 highest bounds, which cannot
change any draw's largest. The tests check the result against every bin and against the
measurement of `harness/fractional.py` on the explicit sequence.

The figure is the 99th percentile of the 400 draws, at the worst of 64 words from N = 8 to 12
(`frac.fractions`): for each N_int from 8 to 11, fractions of 1/2^16, 0.01, 0.02, 0.03, 0.05, 0.1,
0.5 - 1/2^16, 0.97, 0.99 and 1 - 1/2^16, then 11.5, and 23 words drawn with a fixed seed. Each word
runs on its own calibrated loop on the committed tt set, as above. The words whose pointer turns
about once in 100 cycles are the worst, since their tone (500 kHz) lies inside the loop's band.
Figures (model, `python -m model.frac` on commit 0fe0d48, the parameter sets with the pump's local
drivers):

| N | Band, k, rt | At 0.4%, 99th percentile (dBc) | At 1% (dBc) | Worst draw's tone |
|---|---|---|---|---|
| 8.009995 | 0, 1, 0 | -42.91 | -34.93 | 499.7 kHz |
| 11.009995 | 1, 2, 0 | -43.05 | -35.07 | 499.7 kHz |
| 11.990005 | 1, 1, 3 | -43.29 | -35.31 | 499.7 kHz |
| 8.020004 | 0, 1, 0 | -44.03 | -36.05 | 1.0 MHz |
| 8.000015 | 0, 1, 0 | -44.73 | -36.77 | 0.8 kHz |
| 11.5 | 1, 1, 3 | -76.91 | -68.96 | 25 MHz |
| worst of 64 | | -42.91 (N = 8.009995) | -34.93 (N = 8.009995) | |

At 0.4% the worst word meets the -40 dBc row by 2.9 dB, and at 1% it misses by 5 dB, which is why
the selector's budget is 0.4%. With no spacing error, the modulator's own lines stayed at or below
-60.1 dBc over the 64 words (N = 8.4535) on the parameter sets of commit 2ba7ea9.

## Tests

`.venv/bin/python -m pytest -q tests` runs them. The synthetic parameter set in `tests/cases/` was
made for these tests (straight tuning curves, exact pump currents, design values), and says so in
its `run` field.

| File | Known answer |
|---|---|
| `tests/test_model_smallsignal.py` | with C2 -> 0 and fref at 5 GHz, fc, f3db and PM of the continuous type-II loop; step overshoot exp(-2 zeta acos(zeta) / sqrt(1 - zeta^2)); the first step sample K g(T - d); the design point |
| `tests/test_model_network.py` | vctrl = I t / Ct + I R (C1/Ct)^2 (1 - exp(-t / tp)) from rest; relaxation of an unbalanced state |
| `tests/test_model_timedomain.py` | one late edge sinks gain Icp skew; the dead zone; a 20 ps phase step against the sampled loop's step response; a 2.8% frequency error pulled in; start-up and tap settling times; C1 and C2 sharing their charge when cal shorts R; fb counts at a tap; N taken at the terminal count |
| `tests/test_model_params.py` | the synthetic set loads; missing, garbled and wrong-shaped sets and the two fault case files fail, naming the key |
| `tests/test_fractional.py` | mean count and spur of known sequences in both orders, garbled records refused; the quantisation spectrum's variance; the white quantiser against the modulator's own sequence; the bounded spur against every bin; a pointer turning once in 100 cycles |
| `tests/test_model_trim.py` | the committed table equals what `make trim` writes; the design point gets k = 2, rt = 1; the dead-ring edge at exact counts |
