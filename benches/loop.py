"""Bench `loop`: the closed Illoc loop on transistors at N = 12 from 50 MHz.

Run by signoff at each corner with every block in `cell`. It
1. presets the band and codes: at typical the defaults of calibration step 1 (band 1, k = 2,
   rt = 1); at the other corners the band that calibration's search takes (the band whose count
   at 0.5 vdd lies nearest the target, moved to the adjacent band when the target lies beyond
   the window), from short runs of the ring and divider alone, with k = 2, rt = 1 (the trim
   comes with the logic and the model);
2. finds vctrl near lock from three short runs of the ring, divider and buffer at that band;
3. runs the whole transistor deck (spice/illoc_top.sp) from that vctrl, with the reference's
   first edge an initial phase error ahead of fb's, settles, applies a 300 ps reference phase
   step, and runs on;
4. prints, from the last 20 reference cycles (the end of the 1.5 us after the step), hold_ps,
   ratio, spe_ps, spur_dbc and power_mw, and the step response's figures.
The transient is bounded by its stop time and a largest step of 1/50 of the output period,
with trap integration. A failed simulation or a missing waveform exits non-zero.

ILLOC_VIEWS (optional, development only) lists blocks, e.g. "vco,div", whose behavioural views
in spice/behavioural/ stand in for the transistor cells; signoff never sets it.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as m  # noqa: E402
import ngspice as ng  # noqa: E402

N = 12
FREF = 50e6
TREF = 1 / FREF
TARGET = N * FREF
STEP_PS = 300.0          # reference phase step
T_STEP = 0.8e-6          # the step, after settling from the preset
T_AFTER = 1.5e-6         # the response compared with the model (agree_pct, later issue)
WINDOW = 20              # reference cycles of the held figures: the last 20 of the run
T_STOP = T_STEP + T_AFTER + 0.5 * TREF
PHASE0 = 100e-12         # initial phase error: ref leads fb by this much
PD_UNTIL = 0.5e-9        # pd held at the start: every block starts from power-down
STEPS_PER_CYCLE = 50
DEFAULTS = {"band": 1, "k": 2, "rt": 1}

BLOCKS = ["bias", "pfd", "cp", "lf", "vco", "div", "obuf"]


def views():
    """The behavioural views asked for by ILLOC_VIEWS, included ahead of the cells so that they win."""
    asked = [word.strip() for word in os.environ.get("ILLOC_VIEWS", "").split(",") if word.strip()]
    if unknown := [word for word in asked if word not in BLOCKS]:
        raise ng.SimulationFailed(f"ILLOC_VIEWS names unknown blocks: {unknown}")
    return [ng.ROOT / "spice" / "behavioural" / f"illoc_{word}.sp" for word in asked]


def bits(value, names):
    return {name: (value >> i) & 1 for i, name in enumerate(names)}


def controls(vdd, band, k, rt, s, cs, cal_until=0.0):
    """Control levels from a 0/vdd source through 1 kOhm each, as the logic's outputs.

    pd is held at 1 until PD_UNTIL; cal is held at 1 until cal_until (seconds), then released with
    a 100 ps edge: calibration's hand-over, which also clears the PFD (its rst is cal).
    """
    levels = bits(band, ["b0", "b1"]) | bits(k, ["ic0", "ic1", "ic2"]) | bits(rt, ["rt0", "rt1"])
    levels |= bits(s, ["s0", "s1", "s2"]) | bits(cs, ["cs0", "cs1", "cs2"])
    lines = [f"v_{name} d_{name} 0 {vdd * level:g}\nr_{name} d_{name} {name} 1k" for name, level in levels.items()]
    # pd is held until PD_UNTIL, so the run starts from the power-down state (the ring stopped in
    # its fixed state, the divider reset, the bias off) and every block starts as in the product.
    lines.append(f"v_pd d_pd 0 pwl(0 {vdd} {PD_UNTIL:.4e} {vdd} {PD_UNTIL + 100e-12:.4e} 0)\nr_pd d_pd pd 1k")
    cal = f"pwl(0 {vdd} {cal_until:.4e} {vdd} {cal_until + 100e-12:.4e} 0)" if cal_until > 0 else "0"
    lines.append(f"v_cal d_cal 0 {cal}\nr_cal d_cal cal 1k")
    return "\n".join(lines)


DRIVER = """
* Reference driver: a pulse source with 100 ps edges into two kit inverters (its real source impedance).
.subckt refdrv a y vdd vss
xp1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1 m a vss vss sg13_lv_nmos w=1u l=0.13u
xp2 y m vdd vdd sg13_lv_pmos w=4u l=0.13u
xn2 y m vss vss sg13_lv_nmos w=2u l=0.13u
.ends refdrv
"""


def tune_deck(vdd, band, vctrl, stop):
    """Ring, divider (N = 12) and buffer alone, vctrl held through 10 kOhm: for the presets."""
    tmax = 1 / (TARGET * STEPS_PER_CYCLE)
    return f"""
vdda vdd 0 {vdd}
vctl dctl 0 {vctrl}
rctl dctl vctrl 10k
cctl vctrl 0 1p
{controls(vdd, band, 0, 0, N - 8, 0)}
xvco vdd 0 vctrl b0 b1 pd ckd ckb illoc_vco
xdiv vdd 0 ckd s0 s1 s2 pd fb illoc_div
xobuf vdd 0 ckb out illoc_obuf
cload out 0 200f
.option klu
.tran 10p {stop:.4g} 0 {tmax:.4g}
""" + ng.control("run", "wrdata tune.txt v(out) v(fb)")


def tune(vdd, band, vctrl, stop=40e-9):
    """Output frequency at this band and vctrl (from 15 ns on), and fb's edges."""
    ng.run("tune", tune_deck(vdd, band, vctrl, stop), extra_includes=views())
    wave = ng.wrdata(ng.folder() / "tune.txt")
    out = m.edges(wave["time"], wave["v(out)"], vdd / 2)
    out = out[out > 15e-9]
    if len(out) < 5:
        raise ng.SimulationFailed(f"the ring gave {len(out)} output edges at band {band}, vctrl {vctrl:.3f} V")
    return m.frequency(out), m.edges(wave["time"], wave["v(fb)"], vdd / 2)


def choose_band(vdd, corner):
    """The default band at typical; elsewhere the band nearest the target at 0.5 vdd, moved on if out of reach."""
    if corner == "tt":
        return DEFAULTS["band"]
    mid = {band: tune(vdd, band, 0.5 * vdd)[0] for band in range(4)}
    band = min(mid, key=lambda b: abs(mid[b] - TARGET))
    for _ in range(3):
        low, high = tune(vdd, band, 0.25 * vdd)[0], tune(vdd, band, 0.75 * vdd)[0]
        if TARGET > high and band < 3:
            band += 1
        elif TARGET < low and band > 0:
            band -= 1
        else:
            break
    return band


def preset_vctrl(vdd, band):
    """vctrl for the target at this band: a quadratic through three points of its curve, then one
    Newton step on the local slope. Returns (vctrl, local Kvco, fb edges of the run at vctrl)."""
    points = np.array([0.30, 0.50, 0.70]) * vdd
    freqs = np.array([tune(vdd, band, v)[0] for v in points])
    fit = np.polyfit(points, freqs - TARGET, 2)
    roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-9 and 0.25 * vdd <= r.real <= 0.75 * vdd]
    if not roots:
        raise ng.SimulationFailed(f"band {band} spans {freqs[0]/1e6:.0f} to {freqs[-1]/1e6:.0f} MHz over 0.30-0.70 vdd: "
                                  f"no vctrl in the window gives {TARGET/1e6:.0f} MHz")
    vctrl = roots[0]
    kvco = float(np.polyval(np.polyder(np.polyfit(points, freqs, 2)), vctrl))
    freq, _ = tune(vdd, band, vctrl)
    vctrl -= (freq - TARGET) / kvco
    freq, fb = tune(vdd, band, vctrl, 70e-9)
    ng.figure("preset_error_ppm", (freq / TARGET - 1) * 1e6)
    return float(vctrl), kvco, fb


def ref_edges(first):
    """Reference rising edges: every TREF from `first`, delayed by the phase step after T_STEP."""
    edges = first + TREF * np.arange(int((T_STOP - first) / TREF) + 1)
    return np.where(edges >= T_STEP, edges + STEP_PS * 1e-12, edges)


def ref_pwl(vdd, rising):
    """A PWL reference with 100 ps edges, high for half a period (before the driver, which inverts twice)."""
    words, edge = ["0 0"], 100e-12
    for t in rising:
        words += [f"{t - edge / 2:.6e} 0", f"{t + edge / 2:.6e} {vdd}", f"{t + TREF / 2 - edge / 2:.6e} {vdd}", f"{t + TREF / 2 + edge / 2:.6e} 0"]
    return " ".join(words)


def loop_deck(vdd, band, k, rt, vctrl, first, cs, cal_until):
    tmax = 1 / (TARGET * STEPS_PER_CYCLE)
    return DRIVER + f"""
.include "{ng.ROOT / 'spice' / 'illoc_top.sp'}"
vdda vdda 0 {vdd}
vddx vddx 0 {vdd}
vrs rs 0 pwl({ref_pwl(vdd, ref_edges(first))})
xrd rs ref vddx 0 refdrv
{controls(vdd, band, k, rt, N - 8, cs, cal_until)}
xtop vdda 0 ref pd cal b0 b1 ic0 ic1 ic2 rt0 rt1 s0 s1 s2 cs0 cs1 cs2 out fb vctrl illoc_top
cload out 0 200f
.ic v(vctrl)={vctrl:.5f}
.option klu
.tran 10p {T_STOP:.6e} 0 {tmax:.4g}
""" + ng.control("run", "wrdata loop.txt v(ref) v(fb) v(out) v(vctrl) i(vdda)")


def bench():
    vdd, corner = ng.vdd(), ng.corner()
    band = choose_band(vdd, corner)
    k, rt = DEFAULTS["k"], DEFAULTS["rt"]
    vctrl, kvco, fb = preset_vctrl(vdd, band)
    # The divider's first period after pd is short (the swallow counter loads S at its first
    # terminal count), so the reference's first edge comes PHASE0 ahead of fb's second edge, the
    # first of whole periods, and cal holds the PFD cleared until 1 ns before it (the driver's own
    # delay of some 40 ps comes on top). The pump's buffer is not yet biased by then.
    after = fb[fb > PD_UNTIL + 0.3e-9]
    if len(after) < 2:
        raise ng.SimulationFailed(f"{len(after)} fb edges in the 70 ns after pd: the divider does not run")
    first = after[1] - PHASE0
    cal_until = first - 1e-9
    cs = int(np.clip(round(8 * vctrl / vdd), 2, 6))   # the ladder tap nearest the preset
    ng.run("loop", loop_deck(vdd, band, k, rt, vctrl, first, cs, cal_until), extra_includes=views())
    wave = ng.wrdata(ng.folder() / "loop.txt")
    time = wave["time"]
    ref = m.edges(time, wave["v(ref)"], vdd / 2)
    fbe = m.edges(time, wave["v(fb)"], vdd / 2)
    out = m.edges(time, wave["v(out)"], vdd / 2)
    if len(ref) < 2 * WINDOW or len(fbe) < 2 * WINDOW:
        raise ng.SimulationFailed(f"the loop run has {len(ref)} ref and {len(fbe)} fb edges")
    window = m.last_cycles(ref, WINDOW, end=T_STOP - 0.25 * TREF)
    _, skew = m.skews(window, fbe, strict=False)
    ng.figure("hold_ps", m.hold(skew) * 1e12)
    ng.figure("ratio", m.ratio(out, window))
    ng.figure("spe_ps", m.static_phase_error(skew) * 1e12)
    ng.figure("spur_dbc", m.spur_dbc(out[(out >= window[0]) & (out <= window[-1])], FREF))
    current = m.average(time, -wave["i(vdda)"], window[0], window[-1])
    ng.figure("power_mw", current * vdd * 1e3)
    # The step response and the preset, for the record.
    before = ref[(ref < T_STEP) & (ref >= T_STEP - WINDOW * TREF)]
    _, skew_before = m.skews(before, fbe, strict=False)
    ng.figure("skew_before_step_ps", float(np.mean(skew_before)) * 1e12)
    after = ref[(ref >= T_STEP) & (ref < T_STEP + T_AFTER)]
    _, skew_after = m.skews(after, fbe, strict=False)
    ng.figure("step_peak_ps", float(np.max(np.abs(skew_after - np.mean(skew_before)))) * 1e12)
    ng.figure("band", band)
    ng.figure("icp_code", k)
    ng.figure("rt_code", rt)
    ng.figure("vctrl_preset_v", vctrl)
    ng.figure("kvco_preset_mhz_per_v", kvco / 1e6)
    ng.figure("vctrl_end_v", float(wave["v(vctrl)"][-1]))
    np.savez(ng.folder() / "loop_edges.npz", ref=ref, fb=fbe, out=out)


if __name__ == "__main__":
    ng.main(bench)
