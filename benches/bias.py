"""Bench bias: start-up, pump reference, vcal ladder and power of illoc_bias."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import ngspice as ng  # noqa: E402

UNITS_R0 = 20          # the filter's R0 in unit segments
UNITS_RB = 47          # Rb in unit segments
TSTEP = 1e-9           # max step: the fastest event is a 100 ps control edge; currents move in >= 10 ns
BAND = 0.10            # start: within 10% of the settled value
SMOOTH = 10e-9         # currents are judged as 10 ns means (see smooth)
T_PD_FALL = 0.2e-6
T_PULSE_ON, T_PULSE_OFF, T_START_END = 4.2e-6, 5.2e-6, 9.2e-6
T_RAMP, T_RAMP_END = 1e-6, 5e-6
T_CODE = 1.0e-6        # time per cs code in the vcal run
CODES = [2, 3, 4, 5, 6]


def supply(vdd, ramp):
    """The bench's supply: settled, or a ramp from 0 V in 1 us."""
    if ramp:
        wave = f"PWL(0 0 {T_RAMP:g} {vdd:g})"
    else:
        wave = f"DC {vdd:g}"
    return "\n".join([
        f"vsup vdd 0 {wave}",
        "* the loads' supply: the same wave, measured apart from the cell's",
        f"vsupl vddl 0 {wave}",
        f"vsupd vddd 0 {wave}",
    ])


def driven(name, wave):
    """A control pin driven from an ideal source through two kit inverters on the bench's supply."""
    return "\n".join([
        f"v{name}_in {name}_in 0 {wave}",
        f"xd{name}1p {name}_m {name}_in vddd vddd sg13_lv_pmos w=1u l=0.13u",
        f"xd{name}1n {name}_m {name}_in 0 0 sg13_lv_nmos w=0.5u l=0.13u",
        f"xd{name}2p {name} {name}_m vddd vddd sg13_lv_pmos w=1u l=0.13u",
        f"xd{name}2n {name} {name}_m 0 0 sg13_lv_nmos w=0.5u l=0.13u",
    ])


def level_wave(vdd, level):
    return f"DC {vdd * level:g}"


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def loads(cp_source=False, buf_source=False):
    """The pump's side of ib_cp and ib_buf (or a DC source on either, for the hold sweep), and the
    gate on vcal."""
    lines = ["* ib_cp: the pump's diode-connected PMOS and the gates of its mirrors (8 x for k up to 7)",
             "vmcp lcp ib_cp 0"]
    if cp_source:
        lines.append("vhcp lcp 0 DC 0.6")
    else:
        lines += ["xlcpd lcp lcp vddl vddl sg13_lv_pmos w=2u l=1u",
                  "xlcpm vddl lcp vddl vddl sg13_lv_pmos w=16u l=1u",
                  "cwlcp lcp 0 20f ; estimated wire load, bias to pump"]
    lines += ["* ib_buf: the pump's diode-connected PMOS for its buffer and the gates it feeds",
              "vmbf lbf ib_buf 0"]
    if buf_source:
        lines.append("vhbf lbf 0 DC 0.6")
    else:
        lines += ["xlbfd lbf lbf vddl vddl sg13_lv_pmos w=2u l=1u",
                  "xlbfm vddl lbf vddl vddl sg13_lv_pmos w=8u l=1u",
                  "cwlbf lbf 0 20f ; estimated wire load, bias to pump"]
    lines += ["* vcal: a MOS gate (the buffer's input) and the wire",
              "xlvc 0 vcal 0 0 sg13_lv_nmos w=4u l=1u",
              "cwvc vcal 0 20f ; estimated wire load, bias to pump",
              "* Rb's construction as built (47 units in one device), 0.1 V across it",
              "vru ru 0 DC 0.1",
              "xru ru 0 0 illoc_bias_r47"]
    return "\n".join(lines)


def cell():
    return "xb vdd 0 pd cs0 cs1 cs2 vcal ib_cp ib_buf vlo vhi illoc_bias"


def codes(vdd, j):
    return "\n".join(driven(f"cs{bit}", level_wave(vdd, (j >> bit) & 1)) for bit in range(3))


def temp_line(temp):
    # a second .temp after the header's: ngspice takes the last one
    return "" if temp is None else f".temp {temp:g}"


def tran(name, body, stop, vectors):
    log = ng.run(name, body + "\n" + ng.control(
        f"tran {TSTEP / 10:g} {stop:g} 0 {TSTEP:g}",
        f"wrdata {name}.txt " + " ".join(vectors)))
    return log, ng.wrdata(ng.folder() / f"{name}.txt")


VECTORS = ["v(pd)", "i(vmcp)", "i(vmbf)", "i(vsup)", "i(vsupl)", "i(vru)", "v(vcal)"]


def start_deck(vdd, temp, suffix=""):
    """pd high, falling at 0.2 us; a pd pulse from 4.2 to 5.2 us (the drivers do not invert)."""
    pd_in = pwl([(0, vdd), (T_PD_FALL, vdd), (T_PD_FALL + 100e-12, 0), (T_PULSE_ON, 0),
                 (T_PULSE_ON + 100e-12, vdd), (T_PULSE_OFF, vdd), (T_PULSE_OFF + 100e-12, 0)])
    body = "\n".join([temp_line(temp), supply(vdd, ramp=False), driven("pd", pd_in),
                      codes(vdd, 4), loads(), cell()])
    return tran("start" + suffix, body, T_START_END, VECTORS)


def ramp_deck(vdd, temp, suffix=""):
    """The supply ramps from 0 V in 1 us with pd low."""
    body = "\n".join([temp_line(temp), supply(vdd, ramp=True),
                      driven("pd", "DC 0"), codes(vdd, 4), loads(), cell()])
    return tran("ramp" + suffix, body, T_RAMP_END, VECTORS)


def settled(time, signals, t_end, what):
    """The value of each signal settled over t_end - 0.4 us .. t_end; each must hold within BAND."""
    window = (time >= t_end - 0.4e-6) & (time <= t_end)
    if window.sum() < 10:
        raise ng.SimulationFailed(f"{what}: too few samples to settle")
    finals = []
    for name, sig in signals.items():
        final = float(np.mean(sig[window]))
        if final == 0 or np.any(np.abs(sig[window] - final) > BAND * abs(final)):
            raise ng.SimulationFailed(f"{what}: {name} is not settled at the end of the case")
        finals.append(final)
    return finals


def settle(time, signals, finals, t0, t_end):
    """Time from t0 until every signal stays within BAND of its settled value."""
    last_out = t0
    span = (time >= t0) & (time <= t_end)
    for sig, final in zip(signals.values(), finals):
        idx = np.nonzero(span & (np.abs(sig - final) > BAND * abs(final)))[0]
        if len(idx):
            last_out = max(last_out, time[min(idx[-1] + 1, len(time) - 1)])
    return last_out - t0


def case(time, signals, t0, t_end, vdd, r_u, what):
    """A start case: the currents' settled values must be a started bias, then the start time."""
    means = {name: float(np.mean(sig[(time >= t_end - 0.4e-6) & (time <= t_end)]))
             for name, sig in signals.items()}
    check_started(means["ib_cp"], means["ib_buf"], vdd, r_u, what)
    finals = settled(time, signals, t_end, what)
    return settle(time, signals, finals, t0, t_end), finals


def crossing(time, volts, level, t_from, rising):
    sel = time >= t_from
    t, v = time[sel], volts[sel]
    above = v >= level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if not len(idx):
        raise ng.SimulationFailed(f"pd does not cross {level:g} V after {t_from:g} s")
    k = idx[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def smooth(time, sig):
    """Mean over SMOOTH centred on each sample. A fast control edge leaves trapezoidal integration
    ringing that alternates sign every time step (no circuit does this: the ramp case, with no
    edge, shows none); a 10 ns mean removes it and keeps everything slower."""
    grid = np.arange(time[0], time[-1], SMOOTH / 40)
    values = np.interp(grid, time, sig)
    kernel = np.ones(40) / 40
    pad = np.concatenate([np.full(20, values[0]), values, np.full(19, values[-1])])
    return np.interp(time, grid, np.convolve(pad, kernel, mode="valid"))


def currents(data):
    # ammeters run from the load to the port: positive = current sunk by the cell
    time = data["time"]
    return {"ib_cp": smooth(time, data["i(vmcp)"]), "ib_buf": smooth(time, data["i(vmbf)"])}


def r_unit(data):
    value = float(np.median(0.1 / -data["i(vru)"])) / UNITS_RB
    if not np.isfinite(value) or value <= 0:
        raise ng.SimulationFailed("the unit segment's resistance is not measurable")
    return value


def check_started(ib_cp, ib_buf, vdd, r_u, what):
    """A bias that settles away from (vdd/8)/Rb or below 5 uA of ib_buf fails rather than give a time."""
    expected = vdd / (8 * UNITS_RB * r_u)
    if not (abs(ib_cp / expected - 1) <= 0.10):
        raise ng.SimulationFailed(f"{what}: did not start (ib_cp {ib_cp * 1e6:.3g} uA against "
                                  f"(vdd/8)/Rb = {expected * 1e6:.3g} uA)")
    if not ib_buf >= 5e-6:
        raise ng.SimulationFailed(f"{what}: did not start (ib_buf {ib_buf * 1e6:.3g} uA)")


def start_cases(vdd, temp, suffix):
    """Start after pd falls (t_a), after a pd pulse (t_c, same deck) and after a supply ramp (t_b)."""
    _, data = start_deck(vdd, temp, suffix)
    time = data["time"]
    r_u = r_unit(data)
    t_fall = crossing(time, data["v(pd)"], vdd / 2, 0.0, rising=False)
    t_a, (icp, ibuf) = case(time, currents(data), t_fall, T_PULSE_ON - 20e-9, vdd, r_u,
                            "pd falling" + suffix)
    t_on = crossing(time, data["v(pd)"], vdd / 2, T_PULSE_ON - 50e-9, rising=True)
    t_fall2 = crossing(time, data["v(pd)"], vdd / 2, t_on, rising=False)
    t_c, _ = case(time, currents(data), t_fall2, T_START_END, vdd, r_u, "pd pulse" + suffix)
    off = (time > t_fall2 - 50e-9) & (time < t_fall2 - 10e-9)
    i_off = abs(float(np.mean(-data["i(vsup)"][off] - data["i(vsupl)"][off])))
    settled = (time > T_PULSE_ON - 0.4e-6) & (time < T_PULSE_ON - 20e-9)
    i_cell = float(np.mean(-data["i(vsup)"][settled]))

    _, ramp = ramp_deck(vdd, temp, suffix)
    t_b, _ = case(ramp["time"], currents(ramp), T_RAMP, T_RAMP_END, vdd, r_unit(ramp), "ramp" + suffix)
    return dict(t_a=t_a, t_b=t_b, t_c=t_c, icp=icp, ibuf=ibuf, i_off=i_off, i_cell=i_cell, r_u=r_u)


def vcal_run(vdd):
    """vcal for each code j, stepped once a microsecond with pd low."""
    cs_waves = {}
    for bit in range(3):
        points = [(0, vdd * ((CODES[0] >> bit) & 1))]
        for n, j in enumerate(CODES[1:], start=1):
            t = n * T_CODE
            points += [(t, vdd * ((CODES[n - 1] >> bit) & 1)), (t + 100e-12, vdd * ((j >> bit) & 1))]
        cs_waves[bit] = pwl(points)
    body = "\n".join([supply(vdd, ramp=False), driven("pd", "DC 0")]
                     + [driven(f"cs{bit}", cs_waves[bit]) for bit in range(3)] + [loads(), cell()])
    _, data = tran("vcal", body, len(CODES) * T_CODE, ["v(vcal)"])
    time = data["time"]
    found = {}
    for n, j in enumerate(CODES):
        window = (time > (n + 1) * T_CODE - 0.1e-6) & (time < (n + 1) * T_CODE - 1e-9)
        if window.sum() < 5:
            raise ng.SimulationFailed(f"vcal: no samples for j = {j}")
        found[j] = float(np.mean(data["v(vcal)"][window]))
    return found


def sweep_file(name):
    path = ng.folder() / name
    if not path.is_file():
        raise ng.SimulationFailed(f"hold: no {name}")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = np.loadtxt(lines[1:], ndmin=2)
    if rows.shape[0] < 10 or rows.shape[1] != len(names):
        raise ng.SimulationFailed(f"hold: {name} holds no sweep")
    return {n.lower(): rows[:, k] for k, n in enumerate(names)}


def hold_run(vdd, icp_op, ibuf_op):
    """Output current against the port's voltage from 0.5 V to vdd - 0.3 V, each port in turn."""
    lo, hi = 0.5, vdd - 0.3
    result = []
    for name, kwargs, source, meter, op in (("hold_cp", dict(cp_source=True), "vhcp", "i(vmcp)", icp_op),
                                            ("hold_buf", dict(buf_source=True), "vhbf", "i(vmbf)", ibuf_op)):
        body = "\n".join([supply(vdd, ramp=False), driven("pd", "DC 0"), codes(vdd, 4),
                          loads(**kwargs), cell()])
        ng.run(name, body + "\n" + ng.control(f"dc {source} {lo:g} {hi:g} 0.005",
                                              f"wrdata {name}.txt {meter}"))
        current = sweep_file(f"{name}.txt")[meter]
        result.append(float(np.max(np.abs(current - op)) / op * 100))
    return result


def bench():
    """Start after pd falls and after a supply ramp (the later is start_ns), restart after a pd
    pulse, and at ss both again at -40 C. Then the settled and held currents, the vcal taps, the
    rppd unit with ib_cp Rb / vdd, and the power including the two sunk currents."""
    vdd = ng.vdd()
    res = start_cases(vdd, None, "")
    start_pd = res["t_a"] * 1e9
    start_ramp = res["t_b"] * 1e9
    ng.figure("start_pd_ns", start_pd)
    ng.figure("start_ramp_ns", start_ramp)
    ng.figure("start_ns", max(start_pd, start_ramp))
    ng.figure("restart_ns", res["t_c"] * 1e9)
    if ng.corner() == "ss":
        cold = start_cases(vdd, -40, "_cold")
        ng.figure("start_cold_ns", max(cold["t_a"], cold["t_b"]) * 1e9)
    ng.figure("pd_off_na", res["i_off"] * 1e9)
    ng.figure("ib_cp_ua", res["icp"] * 1e6)
    ng.figure("ib_buf_ua", res["ibuf"] * 1e6)
    hold_cp, hold_buf = hold_run(vdd, res["icp"], res["ibuf"])
    ng.figure("ib_cp_hold_pct", hold_cp)
    ng.figure("ib_buf_hold_pct", hold_buf)
    vcal = vcal_run(vdd)
    for j, value in vcal.items():
        ng.figure(f"vcal_j{j}_mv", value * 1e3)
    ng.figure("vcal_err_mv", max(abs(v - j / 8 * vdd) for j, v in vcal.items()) * 1e3)
    r_u = res["r_u"]
    ratio = res["icp"] * UNITS_RB * r_u / vdd
    ng.figure("r_unit_ohm", r_u)
    ng.figure("ib_cp_rb_over_vdd", ratio)
    ng.figure("ib_cp_rb_err_pct", (ratio / (1 / 8) - 1) * 100)
    ng.figure("power_uw", vdd * (res["i_cell"] + res["icp"] + res["ibuf"]) * 1e6)


if __name__ == "__main__":
    ng.main(bench)
