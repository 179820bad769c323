"""The whole loop on transistors at N = 12: a settled start, then a reference phase step."""

import re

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


def controls(vdd, band, k, rt, s, cs, reset=False):
    """Static controls from 0/vdd sources through the logic's output resistance; oe is open unless reset."""
    levels = bits(band, ["b0", "b1"]) | bits(k, ["ic0", "ic1", "ic2"]) | bits(rt, ["rt0", "rt1"])
    levels |= bits(s, ["s0", "s1", "s2"]) | bits(cs, ["cs0", "cs1", "cs2"]) | {"pd": int(reset), "oe": int(not reset)}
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
{controls(vdd, band, k, rt, n - 8, cs, reset=True)}
v_cal d_cal 0 {vdd}
r_cal d_cal cal {R_LOGIC:g}
xtop vdda 0 ref pd cal b0 b1 ic0 ic1 ic2 rt0 rt1 s0 s1 s2 cs0 cs1 cs2 oe out fb vctrl lo hi illoc_top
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
{controls(vdd, band, 0, 0, n - 8, 0)}
vrs rs 0 pwl({clock_pwl(vdd, [2e-9], stop)})
xrd rs ref vdd 0 refdrv
xrl 0 ref 0 0 sg13_lv_nmos w=1u l=0.13u
xvco vdd 0 vctrl b0 b1 pd ckd ckb illoc_vco
xdiv vdd 0 ckd s0 s1 s2 pd fb illoc_div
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
    for _ in range(5):
        freq, fb, delay = tune(vdd, band, n, vctrl, state)
        error = freq / target - 1
        ng.progress(f"preset run at vctrl {vctrl:.4f} V: {error * 1e6:+.0f} ppm")
        if abs(error) * 1e6 <= PRESET_PPM:
            return vctrl, fb, delay, error
        vctrl -= (freq - target) / kvco
        if not 0.2 * vdd < vctrl < 0.8 * vdd:
            raise ng.SimulationFailed(f"the preset left the control window: {vctrl:.3f} V")
    raise ng.SimulationFailed(f"the preset did not reach {PRESET_PPM} ppm: {error * 1e6:.0f} ppm")


def reference_edges(fb, delay):
    """Reference source edges: fb's first edges less PHASE0, then every TREF; the step."""
    periods = np.diff(fb)
    if len(periods) < 2:
        raise ng.SimulationFailed("the tune run gave too few fb edges to start the reference")
    regular = np.nonzero(np.abs(periods - TREF) < 0.01 * TREF)[0]
    if not len(regular):
        raise ng.SimulationFailed("no regular fb period in the tune run")
    first = int(regular[0])
    edges = list(fb[:first]) + list(fb[first] + TREF * np.arange(CYCLES_BEFORE + T_AFTER / TREF + 2))
    edges = np.array(edges) - PHASE0 - delay
    t_step = edges[CYCLES_BEFORE] - 0.25 * TREF
    return np.where(edges >= t_step, edges + STEP_PS * 1e-12, edges), t_step


def loop_deck(vdd, band, k, rt, n, cs, vctrl, source_edges, stop, state):
    tmax = 1 / (n * FREF * STEPS_PER_CYCLE)
    return DRIVER + f"""
.include "{ng.ROOT / 'spice' / 'illoc_top.sp'}"
vdda vdda 0 {vdd}
vddx vddx 0 {vdd}
vrs rs 0 pwl({clock_pwl(vdd, source_edges, stop)})
xrd rs ref vddx 0 refdrv
{controls(vdd, band, k, rt, n - 8, cs)}
v_cal d_cal 0 0
r_cal d_cal cal {R_LOGIC:g}
xtop vdda 0 ref pd cal b0 b1 ic0 ic1 ic2 rt0 rt1 s0 s1 s2 cs0 cs1 cs2 oe out fb vctrl lo hi illoc_top
cload out 0 200f
.ic v(vctrl)={vctrl:.6f} v(xtop.xvco.xring.n1)=0
{initial(state, top=True)}
.option klu
.tran 10p {stop:.6e} 0 {tmax:.4g}
""" + ng.control("run", "wrdata loop.txt v(ref) v(fb) v(out) v(vctrl) i(vdda)")


def run(vdd, band, k, rt, n, vctrl_fit, kvco_fit):
    """The transistor loop from a settled start; returns its figures and per-cycle skews."""
    cs = int(np.clip(round(8 * vctrl_fit / vdd), 2, 6))
    ng.progress(f"the preset: band {band}, N = {n}, vctrl for {n * FREF / 1e6:.0f} MHz within {PRESET_PPM} ppm")
    state = reset_state(vdd, band, k, rt, n, cs)
    vctrl, fb, delay, error = preset(vdd, band, n, vctrl_fit, kvco_fit, state)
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
    before = ref[ref < t_step][-BASELINE:]
    after = ref[(ref >= t_step) & (ref < t_step + T_AFTER)]
    if len(before) < BASELINE or len(after) < WINDOW:
        raise ng.SimulationFailed(f"the loop run has {len(ref)} reference edges")
    _, skew_before = m.skews(before, fbe, strict=False)
    _, skew_after = m.skews(after, fbe, strict=False)
    window = after[-WINDOW:]
    _, skew = m.skews(window, fbe, strict=False)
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
