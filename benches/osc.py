"""Bench osc: the ring's four bands over the control window."""

import json

import numpy as np

import measure
import ngspice

POINTS = (0.25, 0.35, 0.45, 0.55, 0.65, 0.75)   # vctrl / vdd
SETTLE = 3e-9            # after each vctrl step, before the window (bias lines settle in about 1 ns)
WINDOW = 20e-9           # frequency window: 4.4 periods at 220 MHz (ss, band 0), 24 at 1.2 GHz
T_PD = 0.5e-9            # pd falls here (the ring starts)
T_START = 14e-9          # first step begins; out may wait for in's second falling edge (the gate's
                         # retimer), about 13 ns after pd falls at 220 MHz
T_EDGE = 50e-12          # edge time of the control sources
MAX_STEP = 15e-12        # at least 51 steps a period up to 1.3 GHz
R_CTRL = 10e3            # source resistance of vctrl
R_LOGIC = 1e3            # source resistance of each 0/vdd control
MIN_EDGES = 4            # rising edges a window must hold (3 periods)
C_OUT = 200e-15          # output load


def deck(band, v):
    """The deck of one band: pd falls, then vctrl steps through POINTS, SETTLE and WINDOW each."""
    b0, b1 = band & 1, (band >> 1) & 1
    pwl = [(0.0, POINTS[0] * v)]
    for i, frac in enumerate(POINTS):
        t = T_START + i * (SETTLE + WINDOW)
        if i:
            pwl += [(t, POINTS[i - 1] * v), (t + T_EDGE, frac * v)]
    stop = T_START + len(POINTS) * (SETTLE + WINDOW)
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
* S = 4: s2 = 1, the divider toggles
vs2 s2s 0 {v}
rs2 s2s s2 {R_LOGIC}
rs0 s0 0 {R_LOGIC}
rs1 s1 0 {R_LOGIC}
xvco vddv 0 vctrl b0 b1 pd ckd ckb illoc_vco
xdiv vdd 0 ckd s0 s1 s2 pd fb illoc_div
xobuf vdd 0 ckb oe out illoc_obuf
cout out 0 {C_OUT}
* fb's load in the loop: the PFD's input inverter and the wire estimate of spice/illoc_top.sp
xlfn fbl fb 0 0 sg13_lv_nmos w=1u l=0.13u
xlfp fbl fb vdd vdd sg13_lv_pmos w=2u l=0.13u
cw_fb fb 0 30f
.options method=trap
"""
    ctrl = ngspice.control(f"tran {MAX_STEP} {stop} 0 {MAX_STEP}",
                           f"wrdata osc_b{band}.txt v(out) i(vddv)")
    return body + ctrl, stop


def sweep(band, v):
    """Frequency and ring power at each point, from a least-squares line through out's rising edges."""
    text, _ = deck(band, v)
    ngspice.run(f"osc_b{band}", text)
    data = ngspice.wrdata(ngspice.folder() / f"osc_b{band}.txt")
    t, out = data["time"], data["v(out)"]
    ivdd = data["i(vddv)"]
    rising = measure.edges(t, out, v / 2)
    freqs, powers = [], []
    for i, frac in enumerate(POINTS):
        t0 = T_START + i * (SETTLE + WINDOW) + SETTLE
        t1 = t0 + WINDOW
        here = rising[(rising >= t0) & (rising <= t1)]
        if len(here) < MIN_EDGES:
            raise ngspice.SimulationFailed(f"band {band}, vctrl = {frac} vdd: {len(here)} rising edges "
                                           f"in {WINDOW * 1e9:.0f} ns (the ring does not oscillate)")
        freqs.append(measure.frequency(here))
        sel = (t >= here[0]) & (t <= here[-1])
        powers.append(-np.trapezoid(ivdd[sel], t[sel]) / (here[-1] - here[0]) * v)
    return np.array(freqs), np.array(powers)


def bench():
    """Print each band's ends and mid-window gain, the ring's power in band 1 and the coverage."""
    v = ngspice.vdd()
    curves, power = {}, None
    for band in range(4):
        freqs, powers = sweep(band, v)
        curves[band] = freqs
        if band == 1:
            power = 0.5 * (powers[POINTS.index(0.45)] + powers[POINTS.index(0.55)])
    lo_i, hi_i = POINTS.index(0.25), POINTS.index(0.75)
    mid_lo, mid_hi = POINTS.index(0.45), POINTS.index(0.55)
    for band, freqs in curves.items():
        ngspice.figure(f"f_b{band}_lo_mhz", freqs[lo_i] / 1e6)
        ngspice.figure(f"f_b{band}_hi_mhz", freqs[hi_i] / 1e6)
        kvco = (freqs[mid_hi] - freqs[mid_lo]) / ((POINTS[mid_hi] - POINTS[mid_lo]) * v)
        ngspice.figure(f"kvco_b{band}_mhz_per_v", kvco / 1e6)
    ngspice.figure("p_vco_b1_mw", power * 1e3)
    ngspice.figure("fmin_mhz", curves[0][lo_i] / 1e6)
    ngspice.figure("fmax_mhz", curves[3][hi_i] / 1e6)
    # each pair's overlap as a share of the narrower band, the least of the three pairs
    overlaps = []
    for band in range(3):
        low, high = curves[band], curves[band + 1]
        width = min(low.max() - low.min(), high.max() - high.min())
        if width <= 0:
            raise ngspice.SimulationFailed(f"band {band} or {band + 1} has no width")
        overlaps.append((low.max() - high.min()) / width * 100)
    ngspice.figure("overlap_pct", min(overlaps))
    (ngspice.folder() / "curves.json").write_text(json.dumps(
        {"corner": ngspice.corner(), "vdd": v, "points": list(POINTS),
         "mhz": {str(b): list(f / 1e6) for b, f in curves.items()}}))


if __name__ == "__main__":
    ngspice.main(bench)
