"""Bench osc: the ring's four bands over the control window."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import measure, ngspice  # noqa: E402

# Frequency window at each vctrl point (vctrl / vdd). Each is about four periods of band 0 at
# ss_cold, the slowest case (172, 207, 256, 298, 333 and 362 MHz at these points), so that it
# holds MIN_EDGES rising edges. At 0.25 vdd the window is 3.4 periods there.
WINDOWS = {0.25: 20e-9, 0.35: 20e-9, 0.45: 16e-9, 0.55: 14e-9, 0.65: 13e-9, 0.75: 12e-9}
FIGURE_POINTS = (0.25, 0.45, 0.55, 0.75)
# make tuning sets OSC_POINTS to every point of WINDOWS for the tuning plot
POINTS_VARIABLE = "OSC_POINTS"

T_PD = 0.5e-9            # pd falls here (the ring starts)
T_OPEN = 17e-9           # the first window opens; out may wait for in's second falling edge (the
                         # gate's retimer), about 13 ns after pd falls at 220 MHz
# Each later window opens this long after its vctrl step. The ring's frequency takes about 6 ns to
# come within 0.05 MHz after a step of 0.2 vdd, and a shorter wait reads the window low.
SETTLE = 6e-9
T_EDGE = 50e-12          # edge time of the control sources
MAX_STEP = 15e-12        # at least 51 steps a period up to 1.3 GHz
R_CTRL = 10e3            # source resistance of vctrl
R_LOGIC = 1e3            # source resistance of each 0/vdd control
MIN_EDGES = 4            # rising edges a window must hold (3 periods)
C_OUT = 200e-15          # output load


def points(text=None):
    """The vctrl points of a run: FIGURE_POINTS, or those listed in text (OSC_POINTS)."""
    if text is None:
        text = os.environ.get(POINTS_VARIABLE, "")
    if not text.strip():
        return FIGURE_POINTS
    try:
        chosen = tuple(float(word) for word in text.replace(",", " ").split())
    except ValueError as error:
        raise ngspice.SimulationFailed(f"{POINTS_VARIABLE} = '{text}' is not a list of numbers") from error
    unknown = [p for p in chosen if p not in WINDOWS]
    missing = [p for p in FIGURE_POINTS if p not in chosen]
    if unknown or missing or list(chosen) != sorted(set(chosen)):
        raise ngspice.SimulationFailed(
            f"{POINTS_VARIABLE} = '{text}': the points must rise, be among {sorted(WINDOWS)} "
            f"and hold {list(FIGURE_POINTS)}")
    return chosen


def windows(chosen):
    """(start, end) of each point's frequency window; vctrl steps SETTLE before each but the first."""
    spans = [(T_OPEN, T_OPEN + WINDOWS[chosen[0]])]
    for frac in chosen[1:]:
        start = spans[-1][1] + SETTLE
        spans.append((start, start + WINDOWS[frac]))
    return spans


def deck(band, v, chosen):
    """The deck of one band: pd falls, then vctrl steps through the chosen points."""
    b0, b1 = band & 1, (band >> 1) & 1
    spans = windows(chosen)
    pwl = [(0.0, chosen[0] * v)]
    for i in range(1, len(chosen)):
        t = spans[i][0] - SETTLE
        pwl += [(t, chosen[i - 1] * v), (t + T_EDGE, chosen[i] * v)]
    stop = spans[-1][1]
    pwl_text = " ".join(f"{t:.9g} {u:.6g}" for t, u in pwl)
    body = f"""
* supplies: the ring alone on vddv so that its power can be read
vddv vddv 0 {v}
vdd vdd 0 {v}
* vctrl through {R_CTRL:.0f} ohm, stepped over the window
vc vcs 0 pwl({pwl_text})
rc vcs vctrl {R_CTRL}
vb0 b0s 0 {b0 * v}
rb0 b0s b0 {R_LOGIC}
vb1 b1s 0 {b1 * v}
rb1 b1s b1 {R_LOGIC}
vpd pds 0 pwl(0 {v} {T_PD} {v} {T_PD + T_EDGE} 0)
rpd pds pd {R_LOGIC}
voe oes 0 {v}
roe oes oe {R_LOGIC}
* N = 12: m = 1100, the divider toggles
vm3 m3s 0 {v}
rm3 m3s m3 {R_LOGIC}
rm2 m3s m2 {R_LOGIC}
rm0 m0 0 {R_LOGIC}
rm1 m1 0 {R_LOGIC}
xvco vddv 0 vctrl b0 b1 pd ckd ckb illoc_vco
xdiv vdd 0 ckd m0 m1 m2 m3 pd fb illoc_div
xobuf vdd 0 ckb oe pd out illoc_obuf
cout out 0 {C_OUT}
* fb's load in the loop: the PFD's input inverter and the wire estimate of spice/illoc_top.sp
xlfn fbl fb 0 0 sg13_lv_nmos w=1u l=0.13u
xlfp fbl fb vdd vdd sg13_lv_pmos w=2u l=0.13u
cw_fb fb 0 30f
.options method=trap
"""
    ctrl = ngspice.control("save v(out) i(vddv)",
                           f"tran {MAX_STEP} {stop:.9g} 0 {MAX_STEP}",
                           f"wrdata osc_b{band}.txt v(out) i(vddv)")
    return body + ctrl, stop


def read_windows(t, out, ivdd, v, spans, label=""):
    """Frequency and ring power in each window, from a least-squares line through out's rising
    edges; the power is averaged over whole periods, first edge to last."""
    t, out = measure.waveform(t, out)
    _, ivdd = measure.waveform(t, ivdd)
    rising = measure.edges(t, out, v / 2)
    freqs, powers = [], []
    for t0, t1 in spans:
        here = rising[(rising >= t0) & (rising <= t1)]
        if len(here) < MIN_EDGES:
            raise measure.MeasureError(f"{label}window {t0 * 1e9:.1f} to {t1 * 1e9:.1f} ns: {len(here)} "
                                       f"rising edges (the ring does not oscillate)")
        freqs.append(measure.frequency(here))
        sel = (t >= here[0]) & (t <= here[-1])
        powers.append(-np.trapezoid(ivdd[sel], t[sel]) / (here[-1] - here[0]) * v)
    return np.array(freqs), np.array(powers)


def sweep(band, v, chosen):
    """Frequency and ring power of one band at each chosen point."""
    text, _ = deck(band, v, chosen)
    ngspice.run(f"osc_b{band}", text)
    data = ngspice.wrdata(ngspice.folder() / f"osc_b{band}.txt")
    return read_windows(data["time"], data["v(out)"], data["i(vddv)"], v, windows(chosen),
                        f"band {band}, ")


def figures(curves, power, chosen, v):
    """The bench's figures from each band's frequencies (Hz) at the chosen points and band 1's
    ring power (W) at 0.45 and 0.55 vdd."""
    at = {frac: chosen.index(frac) for frac in FIGURE_POINTS}
    found = {}
    for band, freqs in sorted(curves.items()):
        found[f"f_b{band}_lo_mhz"] = freqs[at[0.25]] / 1e6
        found[f"f_b{band}_hi_mhz"] = freqs[at[0.75]] / 1e6
        kvco = (freqs[at[0.55]] - freqs[at[0.45]]) / ((0.55 - 0.45) * v)
        found[f"kvco_b{band}_mhz_per_v"] = kvco / 1e6
    found["p_vco_b1_mw"] = 0.5 * (power[at[0.45]] + power[at[0.55]]) * 1e3
    found["fmin_mhz"] = curves[0][at[0.25]] / 1e6
    found["fmax_mhz"] = curves[3][at[0.75]] / 1e6
    # each pair's overlap as a share of the narrower band, the least of the three pairs
    overlaps = []
    for band in range(3):
        low, high = np.asarray(curves[band]), np.asarray(curves[band + 1])
        width = min(low.max() - low.min(), high.max() - high.min())
        if width <= 0:
            raise measure.MeasureError(f"band {band} or {band + 1} has no width")
        overlaps.append((low.max() - high.min()) / width * 100)
    found["overlap_pct"] = min(overlaps)
    return found


def bench():
    """Each band in its own ngspice, four at once; print the figures and write curves.json."""
    v = ngspice.vdd()
    chosen = points()
    print(f"osc points, vctrl / vdd: {' '.join(f'{p:g}' for p in chosen)}", flush=True)
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = list(pool.map(lambda band: sweep(band, v, chosen), range(4)))
    curves = {band: freqs for band, (freqs, _) in enumerate(runs)}
    for name, value in figures(curves, runs[1][1], chosen, v).items():
        ngspice.figure(name, value)
    (ngspice.folder() / "curves.json").write_text(json.dumps(
        {"corner": ngspice.corner(), "vdd": v, "points": list(chosen),
         "mhz": {str(b): list(f / 1e6) for b, f in curves.items()}}))


if __name__ == "__main__":
    ngspice.main(bench)
