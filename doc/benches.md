# Benches

Every bench of `signoff/illoc.toml` is a script `benches/NAME.py`, and the code that the benches
share (the ngspice runner, measurements, block fits, the logic's co-simulation and the noise
estimates) is the package `harness/`. The model bench runs as `benches/loop.py model` beside the
loop bench's `benches/loop.py loop`, because a `benches/model.py` would shadow the `model/` package
for every script and test that has `benches/` on its path.

## Loop figures

`harness/measure.py` reads the loop's figures from simulated edges. Every time is in seconds, and a
waveform that does not hold what a figure needs raises an error rather than give a value.

| Figure | Definition |
|---|---|
| skew | sampled once a reference cycle: fb's rising edge minus the rising edge of ref that it belongs to (positive when fb lags) |
| hold | spread (largest minus least) of the skew over the last 20 reference cycles |
| spe | magnitude of the skew's mean over the same cycles |
| ratio | output frequency over reference frequency over the same window |
| spur | from the output's edge times: a phase modulation at fref of peak beta radians gives sidebands of beta/2, so spur = 20 log10(beta / 2) dBc |

## Loop bench

The loop bench (`benches/loop.py loop`) runs the block fits and the logic around the model at
N = 8 to 12 as the model bench does, then closes the loop at N = 12 (600 MHz) on the band and codes
that the logic picked there. One transistor run of the whole loop, 26 settled reference cycles, the
300 ps step and 1.5 us after it, took 36 minutes of transient at tt on this machine (44 minutes for
the bench, commit cf6bd9b), over the specification's 30 minutes a corner, so the bench takes the
specification's two runs in its place (`harness/transistor_loop.py`, `two_runs`):

1. **Settling run.** Every block on transistors except the ring and the divider, which one
   behavioural view replaces. The band's tuning from this corner's block fits, a cubic in vctrl
   about the fitted lock level through the model's curve over 0.12 V on either side, is integrated
   into the phase that the ring gains on N fref, in fb cycles; fb rises each time fref t plus that
   phase passes a whole cycle, with edges of about 35 ps. The run steps at the reference's and the
   PFD's edges, not the ring's, at 40 ps at most, since no breakpoint marks fb's edges: at 100 ps
   a step landed across one, 22 ps off in the step's cycle, and agree_pct read 16.5% at ss against
   12.7% at 40 ps and 13.0% at 20 ps (scratch reruns of the ss deck). It starts at the lock level
   with no skew, takes the 300 ps step
   after 26 reference cycles and runs 1.5 us after it, on the same schedule as the model. hold_ps,
   spe_ps and agree_pct come from it. The divider's fitted delay, 0.3 ns, is left out of this run;
   it moves only the settled skew.
2. **Check runs.** Ten reference cycles on transistors alone (every block, the extracted ring and
   the output buffer into 200 fF), from the preset's vctrl (tune runs to within 30 ppm), twice at
   once: with the skew 25 ps after and 25 ps before the settling run's settled skew. The transistor
   loop's own lock skew lies some 20 ps from the settling run's at tt, because fb's edges differ, so
   the sign of the correction is read from the two runs drawing together: the gap between their
   skews must shrink, or the bench fails. ratio, spur_dbc and power_mw come from the last eight
   cycles of the run whose skew spreads least there, the one that started nearer the transistor
   loop's own lock (`check_run`: 1 for the later start, -1 for the earlier).

Each figure's run is in its name in the bench's output: `hold_ps`, `spe_ps`, `hold_before_ps`,
`settled_skew_ps` and `agree_pct` from the settling run, `ratio`, `spur_dbc`, `power_mw` and
`check_*` from the check runs.

The one transistor run stays as `benches/loop.py full`, outside CI: `make loop-full` runs it at tt,
ss and ff (sweeps/loop_full.toml), and its figures are recorded in doc/notes/loop-bench-time.md.

## Pump bench

The pump bench (`benches/pump.py`) runs the bias, the PFD, the pump with its buffer and the
filter, wired as in the loop, with the top's wire estimates on up, upb, dn and dnb (read from
`spice/illoc_top.sp`; the model's PFD fit takes the same cells). ref and fb come from PWL sources with 50 ps edges through two kit
inverters each, and so does every digital control. Each cell has its own supply source, so that
its power can be read.

| Run | What it does |
|---|---|
| lock | cal = 1 forces vctrl to 0.5 vdd, then cal falls. Four zero-skew cycles settle the buffer. Then fb skews of ±1, ±2, ±5, ±20 and ±50 ps follow, each between two zero-skew cycles, with reltol 1e-4 and chgtol 1e-16. |
| dc | The switch inputs are held static (up only, dn only, idle) at every code, with vctrl swept over 0.25 to 0.75 vdd. |
| cal | With cal = 1, vcal steps by 0.15 V (cs 4 to 5), and then ref and fb run 5 ns apart for 10 cycles with the PFD in rst. |
| rfilt | The filter alone at rt = 1, AC at 20 MHz: R = 1 / Re(Y). |

The lock run limits the time step to 40 ps and the cal run to 100 ps. The lock run's tolerances
place the steps on the pulse edges, so the limit only spans the quiet part of each cycle.

Each skew cycle's charge is taken against the mean of the zero-skew cycles on either side, because
the charge drifts by about Icp x 1 ps a cycle after cal falls.

| Figure | Meaning |
|---|---|
| `reset_ps` | width at 50% of vdd of the up and dn pulses at zero skew, the larger of the two |
| `updn_skew_ps` | largest \|t(up) - t(dn)\| over both edges at zero skew, and of each complementary pair |
| `path_skew_ps` | \|(ref to up) - (fb to dn)\| at zero skew |
| `pfd_gain_min`, `pfd_gain_max` | least and largest net charge over Icp x skew (Icp the k = 2 mean of up and dn) |
| `dead_zone_ps` | least tested skew from which every tested skew gives at least half its proportional charge, of the right sign |
| `icp_up_ua_k0`..`k7`, `icp_dn_ua_k0`..`k7` | pump current at vctrl = 0.5 vdd |
| `mismatch_pct` | worst \|Iup - Idn\| / mean over the window and every code |
| `code_error_pct` | worst \|Icp(k) / ((k + 1) Icp(0)) - 1\| over the window, codes 1 to 7, up and dn |
| `offset_mv` | worst buffer offset, idle over the window and at the end of the cal run |
| `cal_settle_ns` | from the cs step until vctrl stays within 1 mV of its final value |
| `cal_overshoot_mv` | largest excursion of vctrl past its final value |
| `cal_charge_mv` | largest move of vctrl while ref and fb run with cal = 1 |
| `icpr_over_vdd` | Icp(k = 2) x R(rt = 1) / vdd |
| `cp_instances` | device instances of illoc_cp after flattening, m= on a kit device counted once |
| `pfd_power_mw`, `cp_power_mw`, `bias_power_mw` | mean supply power of each cell over the locked cycles |

## Duty and supply benches

Both benches (`benches/duty.py`, `benches/supply.py`) run the ring through `illoc_vco` and the
output buffer into 200 fF. `ckd` drives a bench-side copy of the divider's input, the NAND2 clock
gate (1 um devices, its other input high) and the 2/4 um inverter behind it. vctrl comes through
10 kOhm, and the band bits and pd through 1 kOhm from the supply. pd falls at 0.5 ns, and edges
before 8 ns are start-up. oe is held open, and out follows in only after the gate's retimer has
seen two falling edges of in, about 6.5 ns after pd falls.

They share the search in `harness/tune.py`, which repeats calibration's rule on transistors:

1. One run steps the four bands at vctrl = 0.5 vdd, 7.5 ns of edges each after a 2 ns settle, at
   steps of 25 ps, and the band whose frequency is nearest 600 MHz is taken.
2. Short runs (8 ns of edges) in that band move vctrl by secant steps inside 0.25 to 0.75 vdd
   until the frequency is within 0.3% of 600 MHz. A target beyond the window moves the search
   to the adjacent band, as calibration's locate step does.

Every run of one sample uses the same deck with only the sources' values changed. The header's
`.option seed` fixes ngspice's random draws, and the kit draws mismatch device by device in the
deck's order, so every run of a sample sees the same devices. At tt, band 1 and vctrl = 0.62 V,
the header of sample 1 gave 599.8182 MHz in a 14 ns and in a 30 ns run. The header of sample 2
gave 591.7693 MHz in the same deck (/tmp/duty/repeat).

The duty bench then runs 21.25 periods after start-up at the vctrl found, at steps of 20 ps, and
measures the first 20 whole periods. The duty of a sample wanders slowly at ff, by up to 0.026
points between the two 50-period halves of a 100-period run, and 20 periods read within 0.017
points of 100 in each of run K's 24 samples (extracted ring). The supply bench runs 16 ns of edges at the nominal supply and at +5% and -5%,
with vctrl held in volts and the band bits at the stepped supply.

| Figure | Meaning |
|---|---|
| `duty_pct` | time above vdd/2 over the period, summed over the whole periods between the first and last rising crossing |
| `f_mhz`, `band`, `vctrl_v` | frequency of the measured run, the band and vctrl that the search found |
| `search_runs` | runs of the search, the band scan included |
| `f_up_mhz`, `f_down_mhz` | frequency at +5% and -5% supply |
| `pushing_up_pct`, `pushing_down_pct` | \|percent change of f / percent change of vdd\| for each step |
| `pushing_pct` | the larger of the two |

A duty sample takes about a minute of one core, and the supply bench 50 to 60 s.

## Gate bench

The gate bench (`benches/gate.py`) runs the same circuit as the duty bench (the ring through
`illoc_vco`, the output buffer into 200 fF, `ckd`'s bench-side load) at 600 MHz, after the same
search for band and vctrl. The buffer's input `in` is `ckb`, and every phase below is a fraction of
in's period after its rising edge at vdd/2.

A free run comes first. It runs with oe open for as long as the oe cases will take, then holds pd
high for 12 ns and lets the ring restart. Its edges of in place every event of the case run at
its phase, and the edges after its release serve each pd and reset case, because every restart
after the same pd hold runs alike. The case run is one transient with the cases in sequence:

| Cases | What happens |
|---|---|
| oe, k = 0 to 7 | oe falls at phase k/8, stays low for five periods of in and rises again at phase k/8, then five periods with the gate open |
| pd, k = 0 to 7 | with oe open, pd rises at phase k/8, stays high for 12 ns and falls, and the ring runs 10 ns before the next case |
| reset, k = 0 to 7 | oe falls and pd rises at phase k/8, pd stays high for 12 ns and falls, oe rises at phase k/8 four periods after the ring's first edge, then five periods with the gate open |

The bench prints each event's phase as measured in the case run, and fails when one lies more than
1/32 of a period from its aim. It also fails when out gives fewer rising edges than in while the
gate is open: from 8 ns to the first case, from three periods after oe rises (oe and reset cases)
and from three periods after the ring's first edge once pd falls (pd cases).

The gate is taken to be closed from three periods of in after oe falls until oe rises. The
retimer's two flip-flops take two falling edges of in, and one period more is allowed for an oe
edge that lands inside the first flip-flop's setup window. The same three periods are allowed for
opening. After pd rises, edges are counted from 5 ns on. The pd clamps take the ring's header
lines to within 0.35 V of vdd 2.0, 2.8 and 3.9 ns after pd at ff, tt and ss (a pd run of the ring
and its bias), and the allowance leaves about one period for the edge that a stage has begun. A
reset is counted from three periods after it, as an oe fall is, until oe rises again, so its
window holds the whole of pd, the ring's restart and four periods of the running ring with oe low.
The bench prints the last edge on out after each reset.

| Figure | Meaning |
|---|---|
| `min_pulse_pct` | shortest high or low pulse on out from 8 ns on, over every case, in percent of the 600 MHz period; the stretches cut off by the run's start or end are not pulses |
| `closed_edges` | crossings of vdd/2 on out while the gate is closed or pd is high, as defined above (oe and pd cases) |
| `reset_edges` | crossings of vdd/2 on out in the reset cases' windows |
| `rest_high` | closed, pd or reset windows at whose end out is above vdd/2 |
| `f_mhz`, `band`, `vctrl_v`, `search_runs` | the free run's frequency of in, and the search's band, vctrl and run count |

| Gate bench, extracted ring | tt | ss | ff |
|---|---|---|---|
| `min_pulse_pct` | 49.10 | 49.52 | 48.37 |
| `closed_edges`, `reset_edges`, `rest_high` | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| latest edge on out after a reset (periods, phase) | 1.87 (5/8) | 2.77 (2/8) | 1.33 (6/8) |
| CPU time (minutes) | 8.6 | 8.2 | 8.8 |

These come from `signoff sim` of the gate bench on commit 31ba78e. With the buffer before the clears
(commit 259c1bd, a pd port added and left open) the same bench gave `reset_edges` 14 at tt, because
out followed the ring from its first edge after each reset's pd. A corner takes about 8.5 minutes of
one core, against 4.4 for the bench without the reset cases on the same machine. `measure.gate` and
`measure.pulses` take the figures from the case run's out, and `tests/test_gate.py` checks them on
known waveforms, with the schedule and the windows on known cases.

## Tempco bench

The tempco bench (`benches/tempco.py`) runs the ring bias and the extracted ring alone, at each
corner's process and supply, with vctrl held at 0.5 vdd through 10 kOhm, both taps loaded as in the
loop (the divider's clock input and the output buffer's input). Each band is one deck that runs its
transient at -40, 27 and 125 C in turn (`set temp`), whatever the corner's own temperature, so the
models are loaded once; the four bands run at once, each ngspice on one thread. pd falls at 0.5 ns,
and ckd's frequency is a least-squares line through its rising edges from 12 ns to 34 ns (six and
a half periods of band 0 at ss), at steps of 15 ps at most. A band with fewer than six edges there
fails the bench. Against a window to 40 ns, the changes from 27 C read within 0.001 points in run
M's waves at every corner (extracted ring).

| Figure | Meaning |
|---|---|
| `f_b<band>_<cold, room, hot>_mhz` | each band's frequency at -40, 27 and 125 C |
| `change_b<band>_<cold, hot>_pct` | its change from 27 C |
| `tempco_pct` | the worst magnitude of those changes over the four bands and both ends |

The bench writes `tempco.json` in its run folder, from which `tools/tempco_table.py` prints the
temperature table of the README and the datasheet.

## Monitor bench

The monitor bench (`benches/monitor.py`) runs `illoc_mon` with `illoc_bias`, pd low and cs = 4,
wired as in the top: the pump's diodes on the bias's outputs, the top's wire estimates (10 fF on
each tap, 30 fF on lo and hi) and, on each output, the logic's input, the D pin of the kit's
`sg13g2_dfrbpq_1` that begins the synchroniser (one NMOS and one PMOS gate of 0.42 / 0.13 um).
The monitor has its own supply source, so that its power is read alone. vctrl comes from an ideal
source, since in the loop it sits on C1 and C2.

It runs two decks. The running deck holds the bias and gives the taps' voltages, then the states
and the load on vctrl. The ramp deck holds the monitor alone, with ideal sources at the taps'
voltages that the running deck found. The monitor's inputs are gates, so the taps carry no current
and hold their DC values, and the ramp deck leaves the bias out to save time. The monitor stands first in both decks, so a
mismatch sample draws the same values for it in each; the bench compares six of its inner nodes at
vctrl = 0.5 vdd in both decks and fails when one differs by more than 0.1 mV.

| Run | What it does |
|---|---|
| ramps | For each tap, vctrl rests 2 us at 30 mV on one side, ramps at 1 mV/us to 30 mV on the other and back. Steps of at most 50 ns, reltol 1e-4 |
| states | vctrl at 0.5 vdd, 0, vdd, 40 mV above and below the low tap and the high tap, each held 1.5 us with 100 ns edges; then pd for 10 us with vctrl below the low tap, and its release |
| load | AC at 1 MHz with vctrl at 0, 2/8, 6/8 and 1 vdd: C = Im(I) / (2 pi f) |

Each threshold is the vctrl at which its output crosses vdd/2 in its ramp, and each one is judged
on its own against its tap, so trip_error_mv includes half the hysteresis. Near a threshold the
comparator regenerates slowly, so a ramp finds each edge a little late. At 0.25 mV/us the edges lay
within 0.7 mV of those at 1 mV/us and the hysteresis 0.5 to 1.2 mV below (tt and ss, nominal). The
thresholds were first taken from DC sweeps in both directions, each point starting from the last,
but at a point past a threshold ngspice's fallbacks (gmin stepping and its pseudo-transient) left a
comparator on the wrong side at ss and ff, and the sweeps failed. The ramps run with reltol 1e-4 and
steps of at most 50 ns: on an earlier cut of the cell, with the defaults, a third of the samples
stopped on a time step too small where a comparator switched.

| Figure | Meaning |
|---|---|
| `lo_on_mv`, `lo_off_mv` | where lo rises as vctrl falls, and where it falls as vctrl rises, less 2/8 vdd |
| `hi_on_mv`, `hi_off_mv` | where hi rises as vctrl rises, and where it falls as vctrl falls, less 6/8 vdd |
| `trip_error_mv` | the largest magnitude of the four |
| `offset_lo_mv`, `offset_hi_mv` | midpoint of each comparator's two thresholds, less its tap |
| `hysteresis_lo_mv`, `hysteresis_hi_mv`, `_min_mv`, `_max_mv` | the distance between each comparator's two thresholds, and the smaller and larger of the two |
| `power_uw` | the monitor's largest supply power as a 100 ns mean, over the ramps and the settled end of each state with pd low. Where vctrl rests on a threshold the output inverter sits near its own threshold, and the ramps find that current |
| `pd_off_na` | the monitor's supply current 10 us after pd rises, the mean of the last 0.5 us |
| `wrong_levels` | settled levels of lo and hi (the last 0.5 us of each state) more than 0.1 vdd from the expected ones |
| `delay_us` | the longest time from a state's start to the change of an output that the state expects |
| `vctrl_load_ff`, `vctrl_load_window_ff` | the largest capacitance on vctrl over the four points, and over the two taps |
| `vlo_tap_mv`, `vhi_tap_mv` | the taps' voltages |

The rows (`signoff/illoc.toml`) hold trip_error_mv at most 25 mV, the hysteresis from 10 to 30 mV,
power_uw at most 20 uW, the load at most 50 fF and no wrong level, at tt, ss and ff with 8 mismatch
samples each. `sweeps/crossings.toml` holds the first four at the four crossings with 8 samples.
A run takes about 0.2 minutes of one core, so the 24 runs of a sign-off take about 5 CPU-minutes.
`tests/test_monitor.py` checks the thresholds, window figures, states and power on known waveforms.

## Jitter bench

The jitter bench (`benches/jitter.py`) gives the integrated random jitter at 600 MHz, typical, from
10 kHz to 25 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so
the figure is an estimate from ISF and .noise, and the bench says so in its output. It runs at tt
only: signoff runs a command bench only at the corners that its rows name (a toy configuration whose
one row names tt ran its command at tt alone).

We first find the loop that calibration leaves, as the model bench does. The block fits run on
transistors (`harness/fits.py`), and the logic runs around the model at N = 12 in Icarus. At tt that
gives band 1, k = 2, rt = 1 (run K), so the sampled loop of `model/smallsignal.py` is taken at that band's
lock level (`loop_at`). `ring_sources` in `harness/ring_noise.py` then gives the free-running ring's
phase noise at 600 MHz in that band, by source. Four short runs give the loop's own sources beside it.

Each source is taken to the output as a one-sided phase spectrum S(f) at 600 MHz, with L(f) the
open loop of the sampled loop at z = exp(j 2 pi f / fref) and T = L / (1 + L):

| Source | What is simulated | To the output |
|---|---|---|
| `ring_thermal`, `ring_flicker` | each stage's own devices, by the ISF from charge kicks and .noise at held points of the cycle (`harness/ring_noise.py`) | S_ring \|1 / (1 + L)\|^2 |
| `line_a`, `line_b`, `line_aa` | each bias line's devices by .noise, through the measured df/dV of the line; one source common to all five stages | S_ring \|1 / (1 + L)\|^2 |
| `line_tempco` | the ring bias's temperature-compensating devices (each line's rsil part, the two sinks and their divider tap), taken out of the lines they sit on and summed over them | S_ring \|1 / (1 + L)\|^2 |
| `resistor` | .noise of `illoc_lf` at the trim code, vctrl held at its lock level through 1 TOhm | S_v (Kvco / f)^2 \|1 / (1 + L)\|^2 |
| `pump` | .noise of the output current of `illoc_cp` with `illoc_bias`, up and dn both on, vctrl held at its lock level | S_mean (2 pi N / (g Icp))^2 \|T\|^2 |
| `pfd`, `divider` | the timing noise of each edge on the way to the pump, from a transient that saves every driving device's noise | (2 sigma^2 / fref + K / f) (2 pi N fref)^2 \|T\|^2 |
| `reference` | assumed, `REFERENCE_DBC` in the bench | N^2 \|T\|^2 S_ref |

The pump only reaches vctrl during the reset pulse, when both of its switches conduct. Its current
noise S_i is therefore taken through the reset window w(t), once a reference period:
S_mean(f) = sum over k of \|W_k\|^2 S_i(\|f - k fref\|), with W_k the window's Fourier coefficients.
White noise keeps the pulse's duty (about 1%) of its power, and noise far below fref keeps the duty
squared. g is the PFD's gain from the fits.

For the PFD and the divider, each node on the path of the edge is taken on its own. The PFD's path
is yup, qup, upb on the ref side and ydn, td, dn on the fb side; the reset that ends both pulses
moves no charge. The divider's path is ckn, cki, rq, fb, with the divider clocked at 600 MHz by a kit
inverter pair. The devices whose channels reach the node (through a series stack too) collect noise
charge from the moment the node leaves its rail (10% of the swing) until it crosses vdd/2. The
crossing then moves by that charge over the net current into the node there. With sid and sfl,
the PSP model's thermal and 1 Hz flicker current noise saved along the transient, an edge gets the
variance sigma^2 = (integral of sid / 2) / I^2 and the flicker coefficient K = (integral of
sqrt(sfl))^2 / I^2. The white part is sampled once a reference period, so it spreads over the
Nyquist band as 2 sigma^2 / fref. The tap buffer's own edge on ckd is not counted.

The reference is a clean 50 MHz crystal oscillator of assumed figures (-130, -145, -152 and
-155 dBc/Hz at 1 kHz, 10 kHz, 100 kHz and 1 MHz, flat beyond). No datasheet stands behind them,
and they can be changed in one place in the bench.

The integral sigma_t = sqrt(integral of S df) / (2 pi f0) runs by the trapezoid rule in ln f, on 100
points a decade from 10 kHz to 25 MHz. The tests check it against closed forms for a flat and a 1/f^2
spectrum, and against 2000 points a decade on a loop-shaped spectrum (within 0.1%). The spectra
start at 1 kHz for the plot.

These assumptions stand behind the figure:

- The sampled loop's transfer is taken at each offset, and ring noise folded in from above fref/2 is
  left out.
- Only stage 1 is kicked, and the other four stages are taken to have the same ISF a fifth of a
  period apart, with the same noise.
- A series device in a PFD or divider stack is counted in full, which overstates it.

| Figure | Meaning |
|---|---|
| `rj_ps` | integrated random jitter, every source added in power |
| `rj_<source>_ps`, `share_<source>_pct` | each source alone, and its share of the total power |
| `band`, `k`, `rt`, `codes` | the codes that the logic left at N = 12 (`codes` = 100 band + 10 k + rt) |
| `f0_mhz`, `vctrl_v` | the ring's frequency as simulated and its control voltage; `vctrl_model_v` is the model's lock level |
| `kvco_mhz_per_v`, `icp_ua`, `r_kohm`, `bw_mhz`, `pm_deg` | the loop at those codes |
| `pn_1mhz_dbc`, `ring_free_1mhz_dbc` | L(1 MHz) at the output, and of the free-running ring |
| `pfd_edge_fs`, `divider_edge_fs` | rms timing noise of one reference cycle's edges, white part, summed over the nodes of the paths |
| `pump_on_pa_rthz` | the pump's current noise at 1 MHz with both switches on |
| `filter_over_4ktr` | the filter's noise at vctrl at 1 kHz over 4kTR (C1 / (C1 + C2))^2 |
| `isf_*`, `line_check_*`, `dfdv_*`, `l_*_1mhz_dbc`, `share_*_1mhz_pct` | the ring's own figures (`harness/ring_noise.py`) |

The bench writes `phase_noise.csv` (offset, each source and the total at the output, and the
free-running ring, in rad^2/Hz) and `jitter.json` into its run folder. `tools/plot_phase_noise.py`
draws `doc/phase_noise.png` from them.

At tt in run T of doc/design_review.rst (the clean-clone CI run of the pump's local drivers, the
ring extracted, its bias temperature-compensated), the estimate from ISF and .noise, with each bias
line one source common to every stage, is 8.18 ps against the 12 ps limit and the 9 ps stretch.
The loop there is band 1, k = 2, rt = 1 (Kvco 532 MHz/V, Icp 23.6 uA, R 8.05 kOhm, bandwidth 2.04
MHz, phase margin 62.1 deg), and the ring runs at 600.16 MHz with vctrl at 0.596 V:

| Source | rj (ps) | Share (%) |
|---|---|---|
| line_b | 4.19 | 26.2 |
| ring_thermal | 4.00 | 23.9 |
| line_aa | 3.31 | 16.3 |
| ring_flicker | 2.92 | 12.8 |
| line_a | 2.44 | 8.9 |
| line_tempco | 2.06 | 6.3 |
| resistor | 1.74 | 4.5 |
| pump | 0.81 | 0.98 |
| reference | 0.15 | 0.03 |
| divider | 0.09 | 0.01 |
| pfd | 0.06 | 0.01 |
| total | 8.18 | |

L(1 MHz) is -96.7 dBc/Hz at the output and -95.1 dBc/Hz for the free-running ring. The line check
(a 5 MHz current into the AA line, its sideband against the estimate's) reads 0.997. In run K,
before the pump's local drivers, the same estimate gave 8.06 ps; before the temperature
compensation, 6.98 ps (run E). The first cut of the ring gave 26.4 ps (commit e234b41), 24.3
ps of it from the bias lines; doc/notes/jitter-bias-lines.md and doc/notes/ring-noise.md give that
run and the redesign.

### At 575 MHz with the modulator

The bench also gives the random jitter at 575 MHz (N = 11.5) in the fractional mode, `rj_frac_ps`,
and says in its output how the figure is made. No source runs again at 575 MHz. The free-running
ring's spectra of the 600 MHz run are scaled by (575/600)^2, which holds the ring's timing noise
over time, the pump's current noise by the pump's current at the 575 MHz lock level over the one
at 600 MHz, and the filter's by 4kTR at vctrl of the two resistors. Every source then goes through
the sampled loop at N = 11.5, at the lock level for 575 MHz, in the band and with the codes that
calibration aims at there (doc/model.md, Fractional mode). The modulator's quantisation, a white
MASH 1-1 quantiser in tenths of a VCO period through the same loop, is added in power. When the
band at N = 11.5 differs from the one whose ring was simulated, the bench prints a note.

| Figure | Meaning |
|---|---|
| `rj_frac_ps` | random jitter at 575 MHz, the sources and the quantisation in tenths |
| `rj_frac_whole_ps` | the same with whole-period steps |
| `rj_575_ps` | the sources alone at 575 MHz |
| `rj_frac_quantisation_ps`, `rj_frac_quantisation_whole_ps` | the quantisation alone, in tenths and in whole periods |
| `codes_575`, `vctrl_575_v`, `bw_575_mhz`, `pm_575_deg` | the loop at N = 11.5 |

In run T the same estimate gives, at 575 MHz, band 1, k = 1, rt = 3 (vctrl 0.550 V, 1.86 MHz, 62.0 deg):
9.10 ps from the sources, 4.09 ps from the quantisation in tenths and 9.97 ps together, against
the 12 ps row. With whole-period steps the quantisation gives 40.9 ps and the total 41.9 ps. The
sources rise from 8.18 to 9.10 ps mostly because the trim leaves a narrower loop at N = 11.5 (1.86
against 2.04 MHz), which lets more of the ring's noise through.

## Drift bench

The drift bench (`benches/drift.py`) asks how much room the lock keeps when the temperature moves
after calibration, whether the loop that the trim set up still meets the bandwidth and phase margin
rows there, and whether the window monitor warns before lock is lost. It runs the logic in Icarus
around the model, as the logic bench does, on the committed parameter sets of ss, tt and ff at -40
and 125 C (`make drift-params`). For each process, N = 8 to 12 and both directions, the logic
calibrates on one set from reset and locks, with retrack clear. 100 reference cycles later the
model's parameter set is blended into the other set over 2000 reference cycles (40 us), one step a
cycle, with vctrl, C1 and the ring's phase carried over. The loop settles in about 1 us, so the
drift is slow for it, and the length is the same in every case. The case then runs 500 cycles more,
and vctrl must be steady within 2 mV over the last 100 when lock held. The 30 cases and the
excursion's two runs go on three workers, each in its own folder.

The lock levels are each set's level at the band that calibration chose. Where N fref lies past the
band's measured curve, the level is taken along the curve's end slope, as the model runs it, and the
case's line says so. The bench fails when a set is missing or unreadable, or when a case never
locks, never finishes its drift, or has not settled.

For the loop after the drift, the bench takes the band and codes that the logic trimmed on the
first set and builds the model's sampled loop (`model/smallsignal.py`) at that band's lock level on
the other set, with the ring's slope and the code's pump current at that level. Past the measured
curve the slope is the curve's end slope and the pump's currents their end values, as the model
runs them. With no level between the rails no loop is left to hold, and the case counts as 0 MHz
and 0 deg.

The excursion starts on ss at 125 C, N = 8. From 100 cycles after lock, every ring curve of the same
set slows to 0.6 of itself over the same 2000 cycles. That is eight times the 5% the ring's bias is
to hold over the whole range, so the lock level runs past vdd whichever band calibration chose (at
three quarters, band 1 still held lock). It
runs twice. Without retrack it shows when the monitor trips and when lock is lost. With retrack
set, the trip must come before lock falls, and the logic must relock, with lock high, lol clear and
no cal_fail at the end and oe held to its rule throughout.

| Figure | Meaning |
|---|---|
| `drift_margin_pct` | least distance, over every case and both lock levels, of the level from the nearer edge of the 0.25 to 0.75 vdd window, in percent of vdd; negative outside |
| `drift_unlocked` | cases with a loss-of-lock event, or lock low at the end |
| `drift_bw_min_mhz`, `drift_bw_max_mhz` | least and greatest -3 dB bandwidth of the loop after the drift, over every case |
| `drift_pm_min_deg` | least phase margin of the loop after the drift, over every case |
| `trip_margin_cycles` | reference cycles from the monitor's trip (warn rising) to the first fall of lock, in the excursion without retrack; 0 with no trip, negative when the trip came after the loss |
| `retrack_misses` | 1 when the excursion with retrack lost lock before the trip or did not relock, else 0 |

Each case prints one line with its band and codes, both lock levels, its own margin, the final vctrl,
whether lock held, and the bandwidth and phase margin at the other end. The excursion prints the
trip and the loss of both runs. Past its fitted ends the model holds the pump's currents at their
end values, so a case that holds lock with vctrl near a rail would likely lose it on transistors.
The note "Band drift: lock calibrated at one temperature end and run at the other" gives the cases
and figures of a run.

## Fractional bench

The fractional bench (`benches/frac.py`) holds the modulator in the logic, `rtl/illoc_mash.sv`, to
the model's `model/mash.py`, measures its mean count, and gives the fractional spur of the model
(doc/model.md, Fractional mode). It has no corners: the modulator is logic clocked by fb, and the
spur comes from the committed tt parameter set.

Icarus runs the modulator in a testbench of its own (`tests/rtl/illoc_mash_frac_tb.sv`) at five
words, N = 8.00002, 9.33333, 11.01, 11.5 and 11.99998, each from reset with the word held four edges
before run rises. The testbench writes the modulus and the phase after every edge with run high, in
hex, and the bench reads 2^17 + 1 edges a word. After edge k the modulus is cycle k's and the phase
is the one after cycle k - 1's move, so cycle k lasts 10 modulus_k + (phase_k+1 - phase_k) mod 10
tenths. The mean count is taken over the first 2^16 cycles against W exactly, in whole units of
2^-16 tenths, and the records are compared with the model's, edge by edge, over the whole period of
2^17 cycles. The bench fails when the modulator's file is missing or does not build, when Icarus
stops early, or when a line of its record does not parse.

The spur runs on the model's sequences of the 64 words, not on Icarus's: the five words in Icarus
take 8 seconds, and all 64 over a whole period would take about two CPU-minutes. The modulator is
held to the same sequence bit for bit at the five words instead, and the bench says so in its output.
The 64 words run on two processes, one thread each.

| Figure | Meaning |
|---|---|
| `mean_error_ppm` | the worst \|mean count error\| over 2^16 cycles at the five words, from the modulator in Icarus |
| `rtl_model_mismatches` | edges, over the five words and 2^17 + 1 edges each, at which the modulator's modulus or phase differs from the model's |
| `rtl_cycles` | cycles compared at each word |
| `spur_dbc`, `spur_worst_n` | the spur at the 99th percentile of 400 draws of the spacing errors at 3 sigma = 0.4% of a period, worst of the 64 words, and its N |
| `spur_1pct_dbc`, `spur_1pct_worst_n` | the same at 3 sigma = 1% |
| `spur_offset_khz` | the offset of the worst word's largest draw |
| `spur_fractions` | the words of the spur figure |
| `quantisation_tenth_ps`, `quantisation_whole_ps` | the white quantiser's jitter at N = 11.5, steps of a tenth and of a whole period |

Each word prints a line: its mean count error and mismatches, or its band, codes and spur at both
spreads. The rows hold mean_error_ppm at most 1 ppm and spur_dbc at most -40 dBc.

The running sum of y - W never leaves one tenth of a period, so over 2^16 cycles a correct
modulator's count is off by less than 0.22 ppm even at N = 7, and after exactly 2^16 cycles from
reset its first accumulator is back at zero as well.
`signoff sim signoff/illoc.toml frac` on commit 2ba7ea9, with the modulator of commit a145f68 of
the logic (its accumulators in 8-bit slices), gave 0 ppm at all five words and no mismatch, a spur
of -42.95 dBc at 0.4% and -34.97 dBc at 1% (both at N = 8.009995, a tone at 499.7 kHz), and 4.19
and 41.9 ps of quantisation jitter, in 0.64 minutes and 1.00 CPU-minutes. The modulator of commit
8681283, before the slices, gave the same figures. The planted fault `tests/faults/mash_second_carry_dropped.patch`
leaves the second carry out of y while its copy from the cycle before is still subtracted. It gave
-6250, -5357, -4541 and -4167 ppm at the four words with a fraction of a tenth (0 at N = 11.5, whose
first accumulator never moves), so mean_error_ppm read 6249.8 ppm.

## Run times

Every bench prints `bench_wall_min` and `bench_cpu_min` when it ends, failed or not: its own wall
time, and the user plus system time of its process and of every process it waited for (ngspice,
Icarus, ORFS). `make cost` tables them by bench from the last sign-off runs under build/signoff,
with the planted faults' reruns apart. A deck bench (the ring configuration's) is run by signoff
itself, so only its wall time is known, from its log's start and end.

The model, loop and jitter benches at one corner make the same block fits, so the fits' decks run
once in a sign-off run. A deck marked shared (`ngspice.run(..., shared=True)`) is keyed by its text
with every include's content in place of the include line and comment lines dropped, signoff's
.spiceinit and the ngspice version. The first bench to reach it runs it under a lock in
`shared_decks/` beside the run's `spec/` folder, and a later bench copies its log and files, with a
first line in the log that names the run folder it came from. Its CPU time is counted in the bench
that ran it. A deck that differs in any device, corner, seed or source runs again, so a planted
fault's copy, a mismatch sample or a bench with fewer cells shares nothing it should not.

The loop, model and jitter benches and the flow have the longest runs of a sign-off run, and the
loop's budget is 20 minutes a corner. Every bench that starts through `ngspice.main` but those
three lowers its own priority by 5 (`os.nice`), and the flow has a main of its own at the normal
priority, so that under CI's load these four take the cores first. The work is the same; the CPU
time a run reads still moves with the load (doc/notes/ci-cost.md, Run O). The bench is named by
its run folder (`ngspice.bench_name`).

The loop bench writes its progress to `progress.log` in its run folder and to stderr: each step as
it starts (block fits, the logic around the model, the preset and its runs, the settling run, the
check runs), then every 30 seconds each transient's simulated time against its end and the time
still to go at the rate so far. `make` shows that file as the bench runs. ngspice prints its simulated time as
it goes only without `set norefvalue`, which the .spiceinit that signoff gives every run holds, so
the loop's transients run with a copy of that file less this one line (`ngspice._printing_time`).
A tune run of the loop bench wrote a byte-identical waveform with either file.
