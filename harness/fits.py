"""Block fits on transistors at the bench's corner: the loop model's parameter set."""

import json
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from harness import measure
from harness import ngspice as ng
from model.params import load

FREF = 50e6
VCTRL_POINTS = np.round(np.arange(0.20, 0.801, 0.05), 3)   # fractions of vdd
TUNE_SETTLE = 4e-9
# Lowest ring frequency of each band at each point (MHz): ss at 1.14 V and -40 C, less 10%.
# Each point's window is three of these periods, so it holds at least three rising edges at
# every corner; a corner below the floor fails the fit on its edge count.
TUNE_FLOOR_MHZ = [
    [148, 154, 170, 189, 209, 230, 249, 267, 283, 299, 313, 325, 333],
    [265, 272, 287, 307, 327, 348, 368, 386, 403, 418, 433, 445, 453],
    [335, 341, 356, 375, 395, 416, 436, 454, 470, 486, 501, 513, 521],
    [397, 403, 417, 435, 455, 475, 495, 513, 530, 545, 560, 573, 580],
]
TUNE_PERIODS = 3
TUNE_STEP = 15e-12
R_CTRL = 10e3
R_LOGIC = 1e3
EDGE = 50e-12
DIV_CLOCK = 600e6
SETTLE_BAND = 1e-3           # cal forcing: settled within 1 mV
T_PD_FALL = 20e-9
T_TAP_STEP = 0.8e-6
T_CAL_STOP = 1.4e-6


def logic(name, value, vdd):
    """A static control pin from a 0/vdd source through the logic's output resistance."""
    return f"v{name} {name}_s 0 {vdd * value:g}\nr{name} {name}_s {name} {R_LOGIC:g}"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(levels, dwell, start=0.0):
    """A staircase through levels, each held for its dwell (one for all, or a list), with EDGE between them."""
    dwells = dwell if isinstance(dwell, (list, tuple)) else [dwell] * len(levels)
    points = [(0.0, levels[0])]
    t = start
    for i in range(1, len(levels)):
        t += dwells[i - 1]
        points += [(t, levels[i - 1]), (t + EDGE, levels[i])]
    return pwl(points)


def tune_windows(band):
    return [TUNE_PERIODS / (floor * 1e6) for floor in TUNE_FLOOR_MHZ[band]]


def tune_dwells(band):
    return [TUNE_SETTLE + window for window in tune_windows(band)]


def clock_driver():
    return "\n".join([
        ".subckt fitdrv a y vdd vss",
        "xp1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "xn1 m a vss vss sg13_lv_nmos w=1u l=0.13u",
        "xp2 y m vdd vdd sg13_lv_pmos w=4u l=0.13u",
        "xn2 y m vss vss sg13_lv_nmos w=2u l=0.13u",
        ".ends fitdrv"])


# ring
def tuning_deck(vdd, band):
    levels = [float(f) * vdd for f in VCTRL_POINTS]
    dwell = tune_dwells(band)
    stop = sum(dwell)
    body = "\n".join([
        f"vsup vdd 0 {vdd:g}",
        f"vc vc_s 0 {steps(levels, dwell)}",
        f"rc vc_s vctrl {R_CTRL:g}",
        logic("b0", band & 1, vdd), logic("b1", band >> 1, vdd), logic("pd", 0, vdd),
        "xvco vdd 0 vctrl b0 b1 pd ckd ckb illoc_vco",
        "* loads: the divider's clock gate and the output buffer's input",
        "xdn ckdl ckd 0 0 sg13_lv_nmos w=1u l=0.13u",
        "xdp ckdl ckd vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xbn ckbl ckb 0 0 sg13_lv_nmos w=0.75u l=0.13u",
        "xbp ckbl ckb vdd vdd sg13_lv_pmos w=1.5u l=0.13u",
        ".ic v(xvco.xring.n1)=0",
        ".option klu",
        ng.control(f"tran {TUNE_STEP:g} {stop:g} 0 {TUNE_STEP:g}", f"wrdata tune_b{band}.txt v(ckd)")])
    return body


def tune_band(vdd, band):
    """One band's deck in its own folder below the run folder; its wave."""
    here = ng.folder() / f"tune_b{band}"
    here.mkdir(exist_ok=True)
    ng.run(f"tune_b{band}", tuning_deck(vdd, band), here=here, shared=True)
    return ng.wrdata(here / f"tune_b{band}.txt")


def band_frequencies(time, volts, vdd, band):
    """Frequency at each point of a band's staircase, from the rising edges in its window."""
    rising = measure.edges(time, volts, vdd / 2)
    dwell = tune_dwells(band)
    starts = np.concatenate([[0.0], np.cumsum(dwell)[:-1]])
    freqs = []
    for frac, t_start, window in zip(VCTRL_POINTS, starts, tune_windows(band)):
        t0 = t_start + TUNE_SETTLE
        here = rising[(rising >= t0) & (rising <= t0 + window)]
        if len(here) < 3:
            raise ng.SimulationFailed(f"band {band} at {frac} vdd: {len(here)} edges in the window")
        freqs.append(measure.frequency(here))
    freqs = np.array(freqs)
    if np.any(np.diff(freqs) <= 0):
        raise ng.SimulationFailed(f"band {band}: the tuning curve does not rise with vctrl")
    return freqs


def tuning(vdd):
    """Ring frequency against vctrl for each band, from ckd's rising edges."""
    # The four bands run at once, each ngspice on one thread in its own folder.
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = list(pool.map(lambda band: tune_band(vdd, band), range(4)))
    curves = [band_frequencies(wave["time"], wave["v(ckd)"], vdd, band) for band, wave in enumerate(runs)]
    return (VCTRL_POINTS * vdd).tolist(), [list(c) for c in curves]


# divider
def divider_delay(vdd):
    """ck rising at the divider's pin to fb rising, the divider clocked at 600 MHz, N = 12."""
    period = 1 / DIV_CLOCK
    starts = 0.5e-9 + period * np.arange(int(60e-9 / period))
    points = [(0.0, 0.0)]
    for t in starts:
        points += [(t, 0.0), (t + EDGE, vdd), (t + period / 2, vdd), (t + period / 2 + EDGE, 0.0)]
    body = "\n".join([
        clock_driver(),
        f"vsup vdd 0 {vdd:g}",
        f"vck ck_s 0 {pwl(points)}",
        "xdrv ck_s ck vdd 0 fitdrv",
        logic("m0", 0, vdd), logic("m1", 0, vdd), logic("m2", 1, vdd), logic("m3", 1, vdd), logic("pd", 0, vdd),
        "xdiv vdd 0 ck m0 m1 m2 m3 pd fb illoc_div",
        "xfn fbl fb 0 0 sg13_lv_nmos w=1u l=0.13u",
        "xfp fbl fb vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "cw fb 0 30f",
        ng.control("tran 5p 60n 0 5p", "wrdata divdelay.txt v(ck) v(fb)")])
    ng.run("divdelay", body, shared=True)
    wave = ng.wrdata(ng.folder() / "divdelay.txt")
    ck = measure.edges(wave["time"], wave["v(ck)"], vdd / 2)
    fb = measure.edges(wave["time"], wave["v(fb)"], vdd / 2)
    fb = fb[fb > 5e-9]
    if len(fb) < 2:
        raise ng.SimulationFailed(f"the divider gave {len(fb)} fb edges in 60 ns at 600 MHz")
    delays = [t - ck[ck < t][-1] for t in fb]
    return float(np.mean(delays))


# bias, pump and filter with cal = 1
def cal_deck(vdd, cs_codes):
    """pd falls with cal = 1 at tap cs_codes[0]; cs steps to cs_codes[1] at T_TAP_STEP."""
    def bit_wave(bit):
        a, b = ((cs_codes[0] >> bit) & 1) * vdd, ((cs_codes[1] >> bit) & 1) * vdd
        return pwl([(0, a), (T_TAP_STEP, a), (T_TAP_STEP + EDGE, b)])
    lines = [
        f"vsup vdd 0 {vdd:g}",
        f"vpd pd_s 0 {pwl([(0, vdd), (T_PD_FALL, vdd), (T_PD_FALL + EDGE, 0)])}",
        f"rpd pd_s pd {R_LOGIC:g}",
        logic("cal", 1, vdd), logic("rt0", 1, vdd), logic("rt1", 0, vdd),
        logic("ic0", 0, vdd), logic("ic1", 1, vdd), logic("ic2", 0, vdd),
        logic("ref", 0, vdd), logic("fb", 0, vdd),
        "xbias vdd 0 pd cs0 cs1 cs2 vcal ib_cp ib_buf vlo vhi illoc_bias",
        "xpfd vdd 0 ref fb cal up upb dn dnb illoc_pfd",
        "xcp vdd 0 up upb dn dnb ic0 ic1 ic2 cal vcal ib_cp ib_buf vctrl illoc_cp",
        "xlf vdd 0 vctrl cal rt0 rt1 illoc_lf",
        "cw vctrl 0 20f",
    ]
    for bit in range(3):
        lines += [f"vcs{bit} cs{bit}_s 0 {bit_wave(bit)}", f"rcs{bit} cs{bit}_s cs{bit} {R_LOGIC:g}"]
    lines.append(".ic v(vctrl)=0")
    lines.append(ng.control(f"tran 0.1n {T_CAL_STOP:g} 0 0.5n", "wrdata cal.txt v(vctrl) v(vcal)"))
    return "\n".join(lines)


def settle_time(time, volts, final, start, stop):
    """From start until volts stays within SETTLE_BAND of final (before stop)."""
    span = (time >= start) & (time < stop)
    outside = np.nonzero(span & (np.abs(volts - final) > SETTLE_BAND))[0]
    if not len(outside):
        raise ng.SimulationFailed("vctrl never left the settling band: the forcing did not act")
    last = time[outside[-1]]
    if last > stop - 50e-9:
        raise ng.SimulationFailed(f"vctrl does not settle to 1 mV within {(stop - start) * 1e9:.0f} ns")
    return float(last - start)


def vcal_taps(vdd):
    """vcal at every tap j, DC, the bias alone with the buffer's gate as load."""
    lines = [f"vsup vdd 0 {vdd:g}", logic("pd", 0, vdd),
             "xbias vdd 0 pd cs0 cs1 cs2 vcal ib_cp ib_buf vlo vhi illoc_bias",
             "xcpd ib_cp ib_cp vdd vdd sg13_lv_pmos w=6u l=1u",
             "xbfd ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u",
             "xg 0 vcal 0 0 sg13_lv_nmos w=2u l=0.13u"]
    for bit in range(3):
        lines.append(f"vcs{bit} cs{bit} 0 0")
    commands = []
    for j in range(8):
        commands += [f"alter vcs{bit} dc = {vdd * ((j >> bit) & 1):g}" for bit in range(3)]
        commands += ["op", f"let tap{j} = v(vcal)", f"print tap{j}"]
    log = ng.run("vcal", "\n".join(lines + [ng.control(*commands)]), shared=True)
    found = ng.measures(log, [f"tap{j}" for j in range(8)])
    return [found[f"tap{j}"] for j in range(8)]


def cal_forcing(vdd):
    """Settling of C1 + C2 under the buffer's forcing, after pd and after a tap step of vdd/8."""
    ng.run("cal", cal_deck(vdd, (4, 5)), shared=True)
    wave = ng.wrdata(ng.folder() / "cal.txt")
    time, vctrl, vcal = wave["time"], wave["v(vctrl)"], wave["v(vcal)"]
    before = (time > T_TAP_STEP - 60e-9) & (time < T_TAP_STEP - 10e-9)
    after = time > T_CAL_STOP - 60e-9
    level4, level5 = float(np.mean(vctrl[before])), float(np.mean(vctrl[after]))
    if abs(level5 - level4 - vdd / 8) > 0.02 * vdd:
        raise ng.SimulationFailed(f"the tap step moved vctrl by {(level5 - level4) * 1e3:.1f} mV, not vdd/8")
    settle_pd = settle_time(time, vctrl, level4, T_PD_FALL, T_TAP_STEP)
    settle_step = settle_time(time, vctrl, level5, T_TAP_STEP, T_CAL_STOP)
    offset = max(abs(level4 - float(np.mean(vcal[before]))), abs(level5 - float(np.mean(vcal[after]))))
    return settle_pd, settle_step, offset


# bias start
def bias_start(vdd):
    """From pd falling until ib_cp stays within 10% of its settled value."""
    lines = [f"vsup vdd 0 {vdd:g}",
             f"vpd pd_s 0 {pwl([(0, vdd), (T_PD_FALL, vdd), (T_PD_FALL + EDGE, 0)])}",
             f"rpd pd_s pd {R_LOGIC:g}",
             logic("cs0", 0, vdd), logic("cs1", 0, vdd), logic("cs2", 1, vdd),
             "xbias vdd 0 pd cs0 cs1 cs2 vcal ib_cp ib_buf vlo vhi illoc_bias",
             "vm lcp ib_cp 0",
             "xcpd lcp lcp vdd vdd sg13_lv_pmos w=6u l=1u",
             "xbfd ib_buf ib_buf vdd vdd sg13_lv_pmos w=4u l=1u",
             ng.control("tran 0.1n 600n 0 0.5n", "wrdata biasstart.txt i(vm)")]
    ng.run("biasstart", "\n".join(lines), shared=True)
    wave = ng.wrdata(ng.folder() / "biasstart.txt")
    time, current = wave["time"], wave["i(vm)"]
    final = float(np.mean(current[time > 500e-9]))
    expected = vdd / 8 / 18.8e3
    if not 0.5 * expected < final < 2 * expected:
        raise ng.SimulationFailed(f"the bias did not start: ib_cp {final * 1e6:.3g} uA")
    outside = np.nonzero((time >= T_PD_FALL) & (np.abs(current - final) > 0.1 * abs(final)))[0]
    return float(time[outside[-1]] - T_PD_FALL) if len(outside) else 0.0


# filter
def filter_values(vdd):
    """R for each trim code from Re(Y) at 20 MHz; C1 + C2 at 10 kHz; C2 at 2 GHz."""
    r_ohm = []
    c_total = c2 = None
    for rt in range(4):
        body = "\n".join([
            f"vsup vdd 0 {vdd:g}",
            logic("rt0", rt & 1, vdd), logic("rt1", rt >> 1, vdd), logic("cal", 0, vdd),
            f"vb vb 0 {0.5 * vdd:g} ac 1", "vi vb vctrl 0",
            "xlf vdd 0 vctrl cal rt0 rt1 illoc_lf",
            ng.control("ac lin 1 20meg 20meg", "let yre = real(i(vi))", "print yre",
                       "ac lin 1 10k 10k", "let ylow = imag(i(vi))", "print ylow",
                       "ac lin 1 2g 2g", "let yhigh = imag(i(vi))", "print yhigh")])
        log = ng.run(f"filter_rt{rt}", body, shared=True)
        found = ng.measures(log, ["yre", "ylow", "yhigh"])
        if found["yre"] <= 0 or found["ylow"] <= 0 or found["yhigh"] <= 0:
            raise ng.SimulationFailed(f"the filter's admittance has the wrong sign at rt = {rt}")
        r_ohm.append(1 / found["yre"])
        c_total = found["ylow"] / (2 * np.pi * 10e3)
        c2 = found["yhigh"] / (2 * np.pi * 2e9)
    return r_ohm, c_total - c2, c2


def parameter_set(pump_currents, detector):
    """Every fit at this corner, as the model's parameter set; also written to params.json.

    pump_currents(vdd) returns (vctrl grid, up[k][...], dn[k][...]) and detector(vdd, icp) returns
    (gain, reset_s, dead_zone_s): both are runs of the pump bench's circuit.
    """
    vdd = ng.vdd()
    # Every fit runs at once, each ngspice on one thread under its own file names; only the
    # detector waits, for the pump's current.
    with ThreadPoolExecutor(max_workers=8) as pool:
        runs = {fit: pool.submit(fit, vdd) for fit in (tuning, pump_currents, filter_values, cal_forcing,
                                                      vcal_taps, divider_delay, bias_start)}
        cp_v, up, dn = runs[pump_currents].result()
        icp = 0.5 * (np.interp(0.5 * vdd, cp_v, up[2]) + np.interp(0.5 * vdd, cp_v, dn[2]))
        runs[detector] = pool.submit(detector, vdd, icp)
        found = {fit: run.result() for fit, run in runs.items()}
    vco_v, vco_f = found[tuning]
    r_ohm, c1, c2 = found[filter_values]
    gain, reset, dead = found[detector]
    settle_pd, settle_step, _ = found[cal_forcing]
    params = {
        "format": "illoc-params-1",
        "corner": ng.corner(), "vdd": vdd, "temp": ng.temp(), "source": ng.view(),
        "run": f"block fits of the {ng.bench_name()} bench at {ng.corner()}",
        "fref_hz": FREF,
        "vco": {"vctrl_v": vco_v, "freq_hz": vco_f},
        "cp": {"vctrl_v": [float(v) for v in cp_v], "up_a": [[float(i) for i in row] for row in up],
               "dn_a": [[float(i) for i in row] for row in dn]},
        "lf": {"r_ohm": r_ohm, "c1_f": c1, "c2_f": c2},
        "pfd": {"gain": gain, "reset_s": reset, "dead_zone_s": dead},
        "div": {"delay_s": found[divider_delay]},
        "bias": {"start_s": found[bias_start]},
        "cal": {"vcal_v": found[vcal_taps], "settle_pd_s": settle_pd, "settle_step_s": settle_step},
    }
    path = ng.folder() / "params.json"
    path.write_text(json.dumps(params, indent=1))
    return path, load(path)
