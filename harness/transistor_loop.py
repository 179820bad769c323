"""The loop at N = 12 and its phase step: one transistor run, or a settling run and check runs."""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from harness import measure as m
from harness import ngspice as ng

FREF = 50e6
TREF = 1 / FREF
STEP_PS = 300.0
# Initial phase error, ref behind fb. The loop settles 20 to 55 ps behind over the corners, so a
# start near that leaves the cycles before the step settled.
PHASE0 = -35e-12
CYCLES_BEFORE = 26       # reference cycles from the start to the step
BASELINE = 20            # cycles before the step that set each run's own skew
T_AFTER = 1.5e-6         # the response compared with the model
WINDOW = 20              # the held figures: the last 20 cycles
# Time steps a ring period at least. At tt, 50 moved hold_ps by 0.25 ps, spe_ps by 1.2 ps and
# agree_pct by 0.3 and took 27% longer; the spur read -90 dBc there against -60 dBc at 35.
STEPS_PER_CYCLE = 35
PRESET_PPM = 30          # the preset's frequency error allowed
# The two-run form: a settling run with the oscillator and divider behavioural, then CHECK_CYCLES
# reference cycles on transistors alone from a start in lock
CHECK_CYCLES = 10
CHECK_SKIP = 2           # the check runs' first cycles, left out of their count, spur and power
# Two check runs start CHECK_OFFSET after and before the settled skew. The transistor loop's own
# lock skew differs from the settling run's by the edges of fb (about 20 ps at tt), so the sign of
# the correction is read from the two runs drawing together, wherever they meet.
CHECK_OFFSET = 25e-12
SETTLE_PHASE0 = 0.0      # the settling run's start: its lock skew lies within about 25 ps of zero
# The settling run's largest step. fb's edges come from a B source and no breakpoint marks them: at
# 100 ps a step landed across one, 22 ps off in the step's cycle, and agree_pct read 16.5% at ss,
# against 12.7% at 40 ps and 13.0% at 20 ps (four times the time of 100 ps)
SETTLE_TMAX = 40e-12
FIT_SPAN = 0.12          # vctrl on either side of the lock level over which the tuning is fitted
EDGE_GAIN = 200          # fb = tanh(EDGE_GAIN sin(2 pi phase)): edges of about 35 ps at 50 MHz
R_LOGIC = 1e3
R_CTRL = 10e3

DRIVER = """
.subckt refdrv a y vdd vss
xp1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1 m a vss vss sg13_lv_nmos w=1u l=0.13u
xp2 y m vdd vdd sg13_lv_pmos w=4u l=0.13u
xn2 y m vss vss sg13_lv_nmos w=2u l=0.13u
.ends refdrv
"""


def bits(value, names):
    return {name: (value >> i) & 1 for i, name in enumerate(names)}


def controls(vdd, band, k, rt, n, cs, reset=False):
    """Static controls from 0/vdd sources through the logic's output resistance; oe is open unless reset."""
    levels = bits(band, ["b0", "b1"]) | bits(k, ["ic0", "ic1", "ic2"]) | bits(rt, ["rt0", "rt1"])
    levels |= bits(n, ["m0", "m1", "m2", "m3"]) | bits(cs, ["cs0", "cs1", "cs2"]) | {"pd": int(reset), "oe": int(not reset)}
    return "\n".join(f"v_{name} d_{name} 0 {vdd * level:g}\nr_{name} d_{name} {name} {R_LOGIC:g}"
                     for name, level in levels.items())


def clock_pwl(vdd, rising, stop, edge=100e-12):
    """A PWL clock with 100 ps edges, high for half a reference period after each rising edge."""
    words = ["0 0"]
    for t in rising:
        words += [f"{t - edge / 2:.7e} 0", f"{t + edge / 2:.7e} {vdd}",
                  f"{t + TREF / 2 - edge / 2:.7e} {vdd}", f"{t + TREF / 2 + edge / 2:.7e} 0"]
    return " ".join(words)


def reset_state(vdd, band, k, rt, n, cs):
    """The divider's and the PFD's nodes in their reset state (pd = 1, cal = 1), from an operating point.

    The loop starts with the bias, pump and ring running and vctrl at its level, so pd and cal stay
    low; these two blocks are started from their reset state by initial conditions instead, which
    also makes the divider's first periods the same in the tune runs and in the loop run.
    """
    body = DRIVER + f"""
.include "{ng.ROOT / 'spice' / 'illoc_top.sp'}"
vdda vdda 0 {vdd}
vrs ref 0 0
{controls(vdd, band, k, rt, n, cs, reset=True)}
v_cal d_cal 0 {vdd}
r_cal d_cal cal {R_LOGIC:g}
xtop vdda 0 ref pd cal b0 b1 ic0 ic1 ic2 rt0 rt1 m0 m1 m2 m3 cs0 cs1 cs2 oe out fb vctrl lo hi illoc_top
cload out 0 200f
""" + ng.control("op", "print all > state.txt")
    ng.run("state", body)
    found = {}
    for line in (ng.folder() / "state.txt").read_text().splitlines():
        match = re.match(r"^\s*(xtop\.(?:xdiv\.|xpfd\.)[^\s#]+|xtop\.(?:up|upb|dn|dnb)|fb)\s*=\s*(\S+)", line, re.I)
        if match:
            found[match[1].lower()] = float(match[2])
    if not any(name.startswith("xtop.xdiv.") for name in found) or "fb" not in found:
        raise ng.SimulationFailed("the reset state holds no divider nodes")
    return found


def initial(state, top):
    """.ic lines for the reset state: under xtop in the loop deck, the divider alone in a tune deck."""
    if top:
        words = [f"v({name})={value:.6g}" for name, value in state.items()]
    else:
        words = [f"v({name.removeprefix('xtop.')})={value:.6g}" for name, value in state.items()
                 if name.startswith("xtop.xdiv.") or name == "fb"]
    return "\n".join(".ic " + " ".join(words[i:i + 6]) for i in range(0, len(words), 6))


def tune_deck(vdd, band, n, vctrl, stop, state):
    """Ring, divider and buffer alone from the loop's own start, vctrl held; the reference driver
    fed one edge at 2 ns so that its delay can be read."""
    tmax = 1 / (n * FREF * STEPS_PER_CYCLE)
    return DRIVER + f"""
vdda vdd 0 {vdd}
vctl dctl 0 {vctrl:.6f}
rctl dctl vctrl {R_CTRL:g}
cctl vctrl 0 1p
{controls(vdd, band, 0, 0, n, 0)}
vrs rs 0 pwl({clock_pwl(vdd, [2e-9], stop)})
xrd rs ref vdd 0 refdrv
xrl 0 ref 0 0 sg13_lv_nmos w=1u l=0.13u
xvco vdd 0 vctrl b0 b1 pd ckd ckb illoc_vco
xdiv vdd 0 ckd m0 m1 m2 m3 pd fb illoc_div
xobuf vdd 0 ckb oe pd out illoc_obuf
cload out 0 200f
xfn fbl fb 0 0 sg13_lv_nmos w=1u l=0.13u
xfp fbl fb vdd vdd sg13_lv_pmos w=2u l=0.13u
cwfb fb 0 30f
.ic v(xvco.xring.n1)=0
{initial(state, top=False)}
.option klu
.tran 10p {stop:.4g} 0 {tmax:.4g}
""" + ng.control("run", "wrdata tune.txt v(out) v(fb) v(ref)")


def tune(vdd, band, n, vctrl, state, stop=80e-9):
    """Output frequency (from 20 ns on), fb's rising edges and the reference driver's delay."""
    ng.run("tune", tune_deck(vdd, band, n, vctrl, stop, state))
    wave = ng.wrdata(ng.folder() / "tune.txt")
    out = m.edges(wave["time"], wave["v(out)"], vdd / 2)
    out = out[out > 20e-9]
    if len(out) < 10:
        raise ng.SimulationFailed(f"the ring gave {len(out)} output edges at band {band}, vctrl {vctrl:.4f} V")
    ref = m.edges(wave["time"], wave["v(ref)"], vdd / 2)
    if len(ref) != 1:
        raise ng.SimulationFailed(f"the reference driver gave {len(ref)} edges for one")
    return m.frequency(out), m.edges(wave["time"], wave["v(fb)"], vdd / 2), float(ref[0] - 2e-9)


def preset(vdd, band, n, vctrl, kvco, state):
    """vctrl for N fref at this band by Newton steps on tune runs, from the fitted level and gain."""
    target = n * FREF
    last = None
    for _ in range(5):
        freq, fb, delay = tune(vdd, band, n, vctrl, state)
        error = freq / target - 1
        ng.progress(f"preset run at vctrl {vctrl:.6f} V: {error * 1e6:+.0f} ppm")
        if abs(error) * 1e6 <= PRESET_PPM:
            return vctrl, fb, delay, error
        gain = kvco
        # Near the level the ring's gain over a few uV can be twice the fitted one (ff, clean-clone
        # CI of e1f2ac1), and Newton steps on the fit then overshoot for ever: take the last two
        # runs' chord where it is plausible.
        if last is not None and abs(vctrl - last[0]) > 1e-7:
            chord = (freq - last[1]) / (vctrl - last[0])
            if 0.3 * kvco < chord < 5 * kvco:
                gain = chord
        last = (vctrl, freq)
        vctrl -= (freq - target) / gain
        if not 0.2 * vdd < vctrl < 0.8 * vdd:
            raise ng.SimulationFailed(f"the preset left the control window: {vctrl:.3f} V")
    raise ng.SimulationFailed(f"the preset did not reach {PRESET_PPM} ppm: {error * 1e6:.0f} ppm")


def start(vdd, band, k, rt, n, level, kvco):
    """Both forms' start: the cal tap nearest the lock level, the reset state and the preset."""
    cs = int(np.clip(round(8 * level / vdd), 2, 6))
    ng.progress(f"the preset: band {band}, N = {n}, vctrl for {n * FREF / 1e6:.0f} MHz within {PRESET_PPM} ppm")
    state = reset_state(vdd, band, k, rt, n, cs)
    return (cs, state) + preset(vdd, band, n, level, kvco, state)


def reference_edges(fb, delay, phase0=PHASE0, cycles=CYCLES_BEFORE + T_AFTER / TREF + 2, step=True):
    """Reference source edges: fb's first edges less phase0, then every TREF; the step after
    CYCLES_BEFORE cycles, or none."""
    periods = np.diff(fb)
    if len(periods) < 2:
        raise ng.SimulationFailed("the tune run gave too few fb edges to start the reference")
    regular = np.nonzero(np.abs(periods - TREF) < 0.01 * TREF)[0]
    if not len(regular):
        raise ng.SimulationFailed("no regular fb period in the tune run")
    first = int(regular[0])
    edges = list(fb[:first]) + list(fb[first] + TREF * np.arange(cycles))
    edges = np.array(edges) - phase0 - delay
    if not step:
        return edges, np.inf
    t_step = edges[CYCLES_BEFORE] - 0.25 * TREF
    return np.where(edges >= t_step, edges + STEP_PS * 1e-12, edges), t_step


def top_deck(vdd, band, k, rt, n, cs, source_edges, stop, ic, state, tmax, name, probes):
    """The analog top from a settled start: the reference, the static controls, the .ic lines."""
    return DRIVER + f"""
.include "{ng.ROOT / 'spice' / 'illoc_top.sp'}"
vdda vdda 0 {vdd}
vddx vddx 0 {vdd}
vrs rs 0 pwl({clock_pwl(vdd, source_edges, stop)})
xrd rs ref vddx 0 refdrv
{controls(vdd, band, k, rt, n, cs)}
v_cal d_cal 0 0
r_cal d_cal cal {R_LOGIC:g}
xtop vdda 0 ref pd cal b0 b1 ic0 ic1 ic2 rt0 rt1 m0 m1 m2 m3 cs0 cs1 cs2 oe out fb vctrl lo hi illoc_top
cload out 0 200f
{ic}
{initial(state, top=True)}
.option klu
.tran 10p {stop:.6e} 0 {tmax:.4g}
""" + ng.control("run", f"wrdata {name}.txt {probes}")


def loop_deck(vdd, band, k, rt, n, cs, vctrl, source_edges, stop, state, name="loop"):
    return top_deck(vdd, band, k, rt, n, cs, source_edges, stop, f".ic v(vctrl)={vctrl:.6f} v(xtop.xvco.xring.n1)=0",
                    state, 1 / (n * FREF * STEPS_PER_CYCLE), name, "v(ref) v(fb) v(out) v(vctrl) i(vdda)")


def step_skews(ref, fbe, t_step, name):
    """The skews of the BASELINE cycles before the step and of T_AFTER after it, and the last WINDOW
    reference edges with their skews."""
    before = ref[ref < t_step][-BASELINE:]
    after = ref[(ref >= t_step) & (ref < t_step + T_AFTER)]
    if len(before) < BASELINE or len(after) < WINDOW:
        raise ng.SimulationFailed(f"the {name} run has {len(ref)} reference edges")
    window = after[-WINDOW:]
    return (window, m.skews(before, fbe, strict=False)[1], m.skews(after, fbe, strict=False)[1],
            m.skews(window, fbe, strict=False)[1])


def run(vdd, band, k, rt, n, vctrl_fit, kvco_fit):
    """The transistor loop from a settled start; returns its figures and per-cycle skews."""
    cs, state, vctrl, fb, delay, error = start(vdd, band, k, rt, n, vctrl_fit, kvco_fit)
    source, t_step = reference_edges(fb, delay)
    stop = t_step + T_AFTER + 0.5 * TREF
    ng.progress(f"the transistor loop: k = {k}, rt = {rt}, {stop * 1e6:.2f} us with a {STEP_PS:.0f} ps "
                f"reference step at {t_step * 1e6:.2f} us")
    ng.run("loop", loop_deck(vdd, band, k, rt, n, cs, vctrl, source[source < stop], stop, state),
           watch=ng.Transient("transistor loop", stop))
    wave = ng.wrdata(ng.folder() / "loop.txt")
    time = wave["time"]
    ref = m.edges(time, wave["v(ref)"], vdd / 2)
    fbe = m.edges(time, wave["v(fb)"], vdd / 2)
    out = m.edges(time, wave["v(out)"], vdd / 2)
    window, skew_before, skew_after, skew = step_skews(ref, fbe, t_step, "loop")
    power = m.average(time, -wave["i(vdda)"], window[0], window[-1]) * vdd
    figures = {
        "hold_ps": m.hold(skew) * 1e12,
        "ratio": m.ratio(out, window),
        "spe_ps": m.static_phase_error(skew) * 1e12,
        "spur_dbc": m.spur_dbc(out[(out >= window[0]) & (out <= window[-1])], FREF),
        "power_mw": power * 1e3,
        "hold_before_ps": m.hold(skew_before) * 1e12,
        "preset_error_ppm": error * 1e6,
        "vctrl_preset_v": vctrl,
        "vctrl_end_v": float(wave["v(vctrl)"][-1]),
    }
    return figures, np.concatenate([skew_before, skew_after]), BASELINE


def settling_views(vdd, n, level, tuning, t0):
    """Behavioural oscillator and divider for the settling run, in place of the cells of the same names.

    The band's fitted tuning near the lock level, a cubic in vctrl - level, is integrated into the
    phase that the ring gains on N fref, in fb cycles; the divider's fb rises as fref (t - t0) plus
    that phase passes a whole cycle. So the run steps at the reference's and the PFD's edges, not
    the ring's. The divider's fitted delay, 0.3 ns of a 20 ns cycle, is left out: it moves the
    settled skew only. ckd carries the phase; the output buffer is left open.
    """
    # Horner's form: ngspice's x^y takes |x| for a negative x (v(a)^3 reads 0.125 at v(a) = -0.5)
    d = f"(v(vctrl,vss)-{level:.9g})"
    c1, c2, c3 = tuning
    gain = f"{d}*({c1:.9g}+{d}*({c2:.9g}+{d}*{c3:.9g}))"
    return f"""
.subckt illoc_vco vdd vss vctrl b0 b1 pd ckd ckb
bph vss ckd i=1e-12*({gain})/{n}
cph ckd vss 1p
rph ckd vss 1e15
vckb ckb vss 0
.ends illoc_vco
.subckt illoc_div vdd vss ck m0 m1 m2 m3 pd fb
bfb nfb vss v={vdd / 2:g}*(1+tanh({EDGE_GAIN}*sin(6.283185307179586*({FREF:g}*(time-{t0:.9g})+v(ck,vss)))))
rfb nfb fb 100
.ends illoc_div
.subckt illoc_obuf vdd vss in oe pd out
rout out vss 1meg
.ends illoc_obuf
"""


def tuning_fit(params, band, level):
    """Cubic in vctrl - level through the model's tuning curve of the band, from FIT_SPAN on each side."""
    volts = np.linspace(level - FIT_SPAN, level + FIT_SPAN, 49)
    freq = params.frequency(volts, band) - params.frequency(level, band)
    return np.polynomial.polynomial.polyfit(volts - level, freq, [1, 2, 3])[1:]


def settling_deck(vdd, band, k, rt, n, cs, level, source_edges, stop, state):
    pfd = {name: value for name, value in state.items() if name.startswith("xtop.xpfd.")
           or name in ("xtop.up", "xtop.upb", "xtop.dn", "xtop.dnb")}
    return top_deck(vdd, band, k, rt, n, cs, source_edges, stop, f".ic v(vctrl)={level:.6f} v(xtop.ckd)=0", pfd,
                    SETTLE_TMAX, "settle", "v(ref) v(fb) v(vctrl)")


def settle(params, vdd, band, k, rt, n, cs, level, delay, state):
    """The settling run: the step response and the settled figures, with the oscillator and
    divider behavioural and every other block on transistors."""
    t0 = 0.5 * TREF
    fb = t0 + TREF * np.arange(3)
    source, t_step = reference_edges(fb, delay, phase0=SETTLE_PHASE0)
    stop = t_step + T_AFTER + 0.5 * TREF
    views = ng.folder() / "settling_views.sp"
    views.write_text(settling_views(vdd, n, level, tuning_fit(params, band, level), t0))
    ng.progress(f"the settling run: behavioural oscillator and divider, {stop * 1e6:.2f} us with a "
                f"{STEP_PS:.0f} ps reference step at {t_step * 1e6:.2f} us")
    ng.run("settle", settling_deck(vdd, band, k, rt, n, cs, level, source[source < stop], stop, state),
           extra_includes=[views], watch=ng.Transient("settling run", stop))
    wave = ng.wrdata(ng.folder() / "settle.txt")
    time = wave["time"]
    ref = m.edges(time, wave["v(ref)"], vdd / 2)
    fbe = m.edges(time, wave["v(fb)"], vdd / 2)
    _, skew_before, skew_after, skew = step_skews(ref, fbe, t_step, "settling")
    figures = {
        "hold_ps": m.hold(skew) * 1e12,
        "spe_ps": m.static_phase_error(skew) * 1e12,
        "hold_before_ps": m.hold(skew_before) * 1e12,
        "settled_skew_ps": float(np.mean(skew)) * 1e12,
        "vctrl_settled_v": float(wave["v(vctrl)"][-1]),
    }
    return figures, np.concatenate([skew_before, skew_after]), BASELINE, float(np.mean(skew))


def check(vdd, band, k, rt, n, cs, vctrl, fb, delay, phase0, name, state):
    """One check run: CHECK_CYCLES reference cycles on transistors alone from the preset's vctrl and
    a skew of phase0; its skews, count, spur and power."""
    source, _ = reference_edges(fb, delay, phase0=phase0, cycles=CHECK_CYCLES + 1, step=False)
    stop = source[-1] + 0.5 * TREF
    here = ng.folder() / name
    here.mkdir(exist_ok=True)
    ng.run(name, loop_deck(vdd, band, k, rt, n, cs, vctrl, source[source < stop], stop, state, name), here=here,
           watch=ng.Transient(f"{name} run", stop))
    wave = ng.wrdata(here / f"{name}.txt")
    time = wave["time"]
    ref = m.edges(time, wave["v(ref)"], vdd / 2)
    fbe = m.edges(time, wave["v(fb)"], vdd / 2)
    out = m.edges(time, wave["v(out)"], vdd / 2)
    if len(ref) < CHECK_CYCLES + 1:
        raise ng.SimulationFailed(f"the {name} run has {len(ref)} reference edges")
    cycles = ref[-CHECK_CYCLES:]
    _, skew = m.skews(cycles, fbe)
    window = cycles[CHECK_SKIP:]
    return skew, {
        "ratio": m.ratio(out, window),
        "spur_dbc": m.spur_dbc(out[(out >= window[0]) & (out <= window[-1])], FREF),
        "power_mw": m.average(time, -wave["i(vdda)"], window[0], window[-1]) * vdd * 1e3,
    }


def checks(vdd, band, k, rt, n, cs, vctrl, fb, delay, settled, state):
    """The two check runs at once, CHECK_OFFSET after and before the settled skew. Count, spur and
    power come from the run whose skew spreads least over its window, the one that started nearer
    the transistor loop's own lock; a gap between their skews that does not close fails, since the
    loop then corrects with the wrong sign."""
    ng.progress(f"two check runs on transistors: {CHECK_CYCLES} reference cycles each, from "
                f"{(settled + CHECK_OFFSET) * 1e12:.1f} and {(settled - CHECK_OFFSET) * 1e12:.1f} ps of skew")
    with ThreadPoolExecutor(max_workers=2) as pool:
        late, early = [pool.submit(check, vdd, band, k, rt, n, cs, vctrl, fb, delay, settled + sign * CHECK_OFFSET,
                                   name, state) for sign, name in ((1, "check_late"), (-1, "check_early"))]
        (skew_late, late), (skew_early, early) = late.result(), early.result()
    gap = skew_late - skew_early
    if not (abs(gap[-1]) < gap[0] and gap[2] < gap[0]):
        raise ng.SimulationFailed(f"the check runs' skews went from {gap[0] * 1e12:.1f} to {gap[-1] * 1e12:.1f} ps "
                                  f"apart: no correction of the right sign")
    nearer = min((m.hold(skew_late[CHECK_SKIP:]), 1, late), (m.hold(skew_early[CHECK_SKIP:]), -1, early))
    return nearer[2] | {
        "check_run": nearer[1],
        "check_gap_first_ps": gap[0] * 1e12,
        "check_gap_last_ps": gap[-1] * 1e12,
        "check_corrected_pct": 100 * (1 - gap[-1] / gap[0]),
        "check_skew_late_ps": skew_late[-1] * 1e12,
        "check_skew_early_ps": skew_early[-1] * 1e12,
    }


def two_runs(params, band, k, rt, n, level, kvco_fit):
    """The loop in two runs: settling (behavioural oscillator and divider), then the check on
    transistors. level is the fitted lock level, where both runs start."""
    vdd = params.vdd
    cs, state, vctrl, fb, delay, error = start(vdd, band, k, rt, n, level, kvco_fit)
    settled, skew, baseline, lock_skew = settle(params, vdd, band, k, rt, n, cs, level, delay, state)
    checked = checks(vdd, band, k, rt, n, cs, vctrl, fb, delay, lock_skew, state)
    figures = settled | checked | {"preset_error_ppm": error * 1e6, "vctrl_preset_v": vctrl}
    return figures, skew, baseline
