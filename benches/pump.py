"""Bench pump: the PFD, the charge pump with its buffer, the bias and the filter."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import ngspice  # noqa: E402
from harness.measure import edges  # noqa: E402

FREF = 50e6
TREF = 1.0 / FREF
SKEWS_PS = [1, -1, 2, -2, 5, -5, 20, -20, 50, -50]
WARMUP = 4
SCHEDULE_PS = [0] * WARMUP + [0] + [v for s in SKEWS_PS for v in (s, 0)]
LOCK_TOLERANCES = "option reltol=1e-4 chgtol=1e-16"   # 1 ps of skew is 0.025 fC
# The tolerances place the steps on the pulse edges, so the step limit only spans the idle
# part of each cycle.
LOCK_STEP = 40e-12
CAL_STEP = 100e-12
T_CAL_OFF = 40e-9       # cal falls here in the lock run
T_FIRST = 60e-9         # first ref cycle of the lock run
EDGE = 50e-12           # source edge time
TOP = Path(__file__).resolve().parent.parent / "spice" / "illoc_top.sp"
WIRED = ("up", "upb", "dn", "dnb")


def top_wires(nodes=WIRED):
    """The top's wire estimates on the given nodes, as capacitors to ground."""
    found = {}
    for line in TOP.read_text().splitlines():
        match = re.match(r"^\s*(cw_\w+)\s+(\S+)\s+vss\s+(\S+)\s*$", line)
        if match and match[2] in nodes:
            found[match[2]] = f"{match[1]} {match[2]} 0 {match[3]}"
    missing = [node for node in nodes if node not in found]
    if missing:
        raise ngspice.SimulationFailed(f"{TOP} has no wire estimate on {', '.join(missing)}")
    return [found[node] for node in nodes]


def drivers(vdd):
    """A two-inverter kit driver (digital or clock) as a subcircuit: in -> out."""
    return "\n".join([
        ".subckt pump_drv vdd vss a y",
        "xp1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "xn1 m a vss vss sg13_lv_nmos w=1u l=0.13u",
        "xp2 y m vdd vdd sg13_lv_pmos w=4u l=0.13u",
        "xn2 y m vss vss sg13_lv_nmos w=2u l=0.13u",
        ".ends pump_drv",
        f"vsup vdd 0 {vdd}",
        f"vsupp vddp 0 {vdd}",
        f"vsupc vddc 0 {vdd}",
        f"vsupb vddb 0 {vdd}",
        f"vsupl vddl 0 {vdd}",
    ])


def level(name, value, vdd):
    """A static digital control through a kit driver."""
    return f"v{name}_s {name}_s 0 {vdd if value else 0}\nxd{name} vdd 0 {name}_s {name} pump_drv"


def pwl_line(name, points):
    text = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"v{name} {name} 0 pwl({text})"


def clock_points(starts, vdd, high=TREF / 2):
    """Rising edges at the given times, high for half a reference period, 50 ps edges."""
    pts = [(0.0, 0.0)]
    for t in starts:
        pts += [(t, 0.0), (t + EDGE, vdd), (t + high, vdd), (t + high + EDGE, 0.0)]
    return pts


def step_points(t, vdd, rising=True):
    a, b = (0.0, vdd) if rising else (vdd, 0.0)
    return [(0.0, a), (t, a), (t + EDGE, b)]


def cells(vdd, k=2, rt=1):
    """The four cells wired as in the loop, with the top's wire estimates between the PFD and the pump."""
    lines = [
        "xbias vddb 0 pd cs0 cs1 cs2 vcal ib_cp ib_buf vlo vhi illoc_bias",
        "xpfd vddp 0 ref fb rst up upb dn dnb illoc_pfd",
        "xcp vddc 0 up upb dn dnb ic0 ic1 ic2 cal vcal ib_cp ib_buf vcp illoc_cp",
        "vm vcp vctrl 0",
        "xlf vddl 0 vctrl cal rt0 rt1 illoc_lf",
        *top_wires(),
    ]
    for bit in range(3):
        lines.append(level(f"ic{bit}", (k >> bit) & 1, vdd))
    lines.append(level("rt0", rt & 1, vdd))
    lines.append(level("rt1", (rt >> 1) & 1, vdd))
    lines.append(level("pd", 0, vdd))
    return "\n".join(lines)


def skew_deck(vdd, starts_ref, starts_fb, t_cal_off, high, control):
    """Bias, PFD, pump and filter with cal falling at t_cal_off, then ref and fb at the given edges."""
    return "\n".join([
        drivers(vdd), cells(vdd),
        level("cs0", 0, vdd), level("cs1", 0, vdd), level("cs2", 1, vdd),
        pwl_line("cal_s", step_points(t_cal_off, vdd, rising=False)),
        "xdcal vdd 0 cal_s cal pump_drv",
        "xdrst vdd 0 cal_s rst pump_drv",
        pwl_line("ref_s", clock_points(starts_ref, vdd, high)), "xdref vdd 0 ref_s ref pump_drv",
        pwl_line("fb_s", clock_points(starts_fb, vdd, high)), "xdfb vdd 0 fb_s fb pump_drv",
        control,
    ])


def run_lock(vdd):
    starts_ref = [T_FIRST + i * TREF + 2e-9 for i in range(len(SCHEDULE_PS))]
    starts_fb = [t + s * 1e-12 for t, s in zip(starts_ref, SCHEDULE_PS)]
    stop = T_FIRST + len(SCHEDULE_PS) * TREF
    body = skew_deck(vdd, starts_ref, starts_fb, T_CAL_OFF, TREF / 2, ngspice.control(
        LOCK_TOLERANCES,
        f"tran {LOCK_STEP:g} {stop:.6e} 0 {LOCK_STEP:g}",
        "wrdata lock.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(vctrl) i(vm) "
        "i(vsupp) i(vsupc) i(vsupb)"))
    ngspice.run("lock", body)
    return ngspice.wrdata(ngspice.folder() / "lock.txt"), starts_ref, starts_fb


def run_dc(vdd):
    """Icp against vctrl for every code, up only, dn only and idle, in one deck."""
    lo, hi = 0.25 * vdd, 0.75 * vdd
    lines = [drivers(vdd)]
    lines += [
        "xbias vddb 0 pd cs0 cs1 cs2 vcal ib_cp ib_buf vlo vhi illoc_bias",
        "xcp vddc 0 up upb dn dnb ic0 ic1 ic2 cal vcal ib_cp ib_buf vctrl illoc_cp",
        level("cs0", 0, vdd), level("cs1", 0, vdd), level("cs2", 1, vdd), level("pd", 0, vdd),
        level("cal", 0, vdd),
    ]
    lines += [level(f"ic{bit}", 0, vdd) for bit in range(3)]
    # pump switch inputs and code bits from kit drivers; the sources' values are altered between sweeps
    for name in ("up", "upb", "dn", "dnb"):
        lines.append(f"v{name}_s {name}_s 0 0\nxd{name} vdd 0 {name}_s {name} pump_drv")
    lines.append(f"vc vctrl 0 {0.5 * vdd}")
    step = (hi - lo) / 20
    sweep = f"dc vc {lo:.6g} {hi + step / 2:.6g} {step:.6g}"
    commands = []
    for k in range(8):
        commands += [f"alter vic{bit}_s dc = {vdd * ((k >> bit) & 1):g}" for bit in range(3)]
        commands += [
            f"alter vup_s dc = {vdd}", "alter vupb_s dc = 0", "alter vdn_s dc = 0", f"alter vdnb_s dc = {vdd}",
            sweep, f"wrdata dc_up_{k}.txt i(vc)",
            "alter vup_s dc = 0", f"alter vupb_s dc = {vdd}", f"alter vdn_s dc = {vdd}", "alter vdnb_s dc = 0",
            sweep, f"wrdata dc_dn_{k}.txt i(vc)",
            "alter vup_s dc = 0", f"alter vupb_s dc = {vdd}", "alter vdn_s dc = 0", f"alter vdnb_s dc = {vdd}",
            sweep, f"wrdata dc_idle_{k}.txt v(xcp.vbuf)"]
    ngspice.run("dc", "\n".join(lines + [ngspice.control(*commands)]), shared=True)
    here = ngspice.folder()
    results = {}
    for k in range(8):
        up = ngspice.wrdata(here / f"dc_up_{k}.txt")
        dn = ngspice.wrdata(here / f"dc_dn_{k}.txt")
        idle = ngspice.wrdata(here / f"dc_idle_{k}.txt")
        # i(vc) is the current from the circuit into the source's + node (vctrl): the pump's
        # sourced current while up, minus its sunk current while dn.
        results[k] = {"v": up["v-sweep"], "up": up["i(vc)"], "dn": -dn["i(vc)"],
                      "vbuf": idle["v(xcp.vbuf)"], "vdn": dn["v-sweep"], "vidle": idle["v-sweep"]}
    return results


def instances(path, cell="illoc_cp"):
    """Device instances of a cell in a netlist after flattening; m= on a kit device counts once."""
    bodies, name = {}, None
    for line in open(path):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            bodies[name] = []
        elif key == ".ends":
            name = None
        elif name and key[0] in "xmrcdq":
            bodies[name].append([word.lower() for word in words if "=" not in word])

    def count(cell):
        return sum(count(words[-1]) if words[0][0] == "x" and words[-1] in bodies else 1
                   for words in bodies[cell])

    if cell not in bodies:
        raise ngspice.SimulationFailed(f"{cell} is not in {path}")
    return count(cell)


def run_cal(vdd):
    t_step = 100e-9
    t_clk = 1.0e-6
    n_clk = 10
    stop = t_clk + (n_clk + 1) * TREF
    starts_ref = [t_clk + i * TREF + 2e-9 for i in range(n_clk)]
    starts_fb = [t + 5e-9 for t in starts_ref]
    body = "\n".join([
        drivers(vdd), cells(vdd),
        pwl_line("cs0_s", step_points(t_step, vdd)), "xdcs0 vdd 0 cs0_s cs0 pump_drv",
        level("cs1", 0, vdd), level("cs2", 1, vdd),
        level("cal", 1, vdd), level("rst", 1, vdd),
        pwl_line("ref_s", clock_points(starts_ref, vdd)), "xdref vdd 0 ref_s ref pump_drv",
        pwl_line("fb_s", clock_points(starts_fb, vdd)), "xdfb vdd 0 fb_s fb pump_drv",
        ngspice.control(
            f"tran {CAL_STEP:g} {stop:.6e} 0 {CAL_STEP:g}",
            "wrdata cal.txt v(cs0) v(vctrl) v(vcal) v(xcp.vbuf)"),
    ])
    ngspice.run("cal", body)
    return ngspice.wrdata(ngspice.folder() / "cal.txt"), t_step, t_clk


def run_rfilt(vdd):
    body = "\n".join([
        drivers(vdd),
        "xlf vddl 0 vctrl cal rt0 rt1 illoc_lf",
        level("rt0", 1, vdd), level("rt1", 0, vdd), level("cal", 0, vdd),
        f"vb vb 0 {0.5 * vdd} ac 1",
        "vi vb vctrl 0",
        ngspice.control("ac lin 1 20meg 20meg", "let yre = real(i(vi))", "print yre"),
    ])
    log = ngspice.run("rfilt", body)
    yre = ngspice.measures(log, ["yre"])["yre"]
    # i(vi) flows from vb through vi into vctrl: the admittance of the filter.
    if yre <= 0:
        raise ngspice.SimulationFailed(f"filter admittance has no positive real part ({yre})")
    return 1.0 / yre


def code_linearity(dc):
    """Worst |Icp(k) / ((k + 1) Icp(0)) - 1| in percent over the codes, the window, up and dn."""
    worst = 0.0
    for side in ("up", "dn"):
        unit = dc[0][side]
        for k in range(1, 8):
            worst = max(worst, float(np.max(np.abs(dc[k][side] / ((k + 1) * unit) - 1))) * 100)
    return worst


def cycle_charge(d, start):
    t, i = d["time"], d["i(vm)"]
    sel = (t >= start - 1e-9) & (t <= start + 14e-9)
    if sel.sum() < 10:
        raise ngspice.SimulationFailed("too few samples in a cycle of the lock run")
    return float(np.trapezoid(i[sel], t[sel]))


def first_after(times, t0, t1):
    sel = times[(times >= t0) & (times < t1)]
    if len(sel) == 0:
        raise ngspice.SimulationFailed(f"no edge between {t0:.4e} and {t1:.4e} s")
    return float(sel[0])


def bench():
    vdd = ngspice.vdd()
    half = 0.5 * vdd

    # ---- DC: Icp, mismatch, buffer offset
    dc = run_dc(vdd)
    worst = 0.0
    icp_mid = {}
    offset_idle = 0.0
    code_error = code_linearity(dc)
    for k, r in dc.items():
        v = r["v"]
        if not (np.allclose(v, r["vdn"]) and np.allclose(v, r["vidle"])):
            raise ngspice.SimulationFailed("the dc sweeps do not share their points")
        up, dn = r["up"], r["dn"]
        if np.any(up <= 0) or np.any(dn <= 0):
            raise ngspice.SimulationFailed(f"pump current of the wrong sign at k = {k}")
        mis = np.abs(up - dn) / (0.5 * (up + dn)) * 100
        worst = max(worst, float(mis.max()))
        iu = float(np.interp(half, v, up))
        idn = float(np.interp(half, v, dn))
        icp_mid[k] = (iu, idn)
        offset_idle = max(offset_idle, float(np.max(np.abs(r["vbuf"] - v))))

    # ---- lock: PFD pulses, dead zone, power
    d, starts_ref, starts_fb = run_lock(vdd)
    t = d["time"]
    th = half
    up_r, up_f = edges(t, d["v(up)"], th), edges(t, d["v(up)"], th, False)
    dn_r, dn_f = edges(t, d["v(dn)"], th), edges(t, d["v(dn)"], th, False)
    upb_f, upb_r = edges(t, d["v(upb)"], th, False), edges(t, d["v(upb)"], th)
    dnb_f, dnb_r = edges(t, d["v(dnb)"], th, False), edges(t, d["v(dnb)"], th)
    ref_r, fb_r = edges(t, d["v(ref)"], th), edges(t, d["v(fb)"], th)
    c0 = starts_ref[WARMUP]           # the first zero-skew cycle after the warm-up
    win = (c0 - 1e-9, c0 + 5e-9)
    tu_r = first_after(up_r, *win); tu_f = first_after(up_f, tu_r, win[1])
    td_r = first_after(dn_r, *win); td_f = first_after(dn_f, td_r, win[1])
    tub_f = first_after(upb_f, *win); tub_r = first_after(upb_r, tub_f, win[1])
    tdb_f = first_after(dnb_f, *win); tdb_r = first_after(dnb_r, tdb_f, win[1])
    t_ref = first_after(ref_r, *win); t_fb = first_after(fb_r, *win)
    reset = max(tu_f - tu_r, td_f - td_r)
    skew = max(abs(tu_r - td_r), abs(tu_f - td_f), abs(tu_r - tub_f), abs(tu_f - tub_r),
               abs(td_r - tdb_f), abs(td_f - tdb_r))
    path = abs((tu_r - t_ref) - (td_r - t_fb))

    icp = 0.5 * (icp_mid[2][0] + icp_mid[2][1])
    charges = [cycle_charge(d, s) for s in starts_ref]
    ok = {}
    gains = []
    for i, s in enumerate(SCHEDULE_PS):
        if s == 0:
            continue
        q0 = 0.5 * (charges[i - 1] + charges[i + 1])
        q = charges[i]
        ratio = (q - q0) / (icp * s * 1e-12)
        ok.setdefault(abs(s), []).append(ratio >= 0.5)
        gains.append(ratio)
        print(f"skew {s:+6.1f} ps: charge {(q - q0) * 1e15:+.4f} fC, ratio to Icp*s {ratio:.3f}",
              file=sys.stderr)
    dead = None
    for s in sorted(ok, reverse=True):
        if all(ok[s]):
            dead = s
        else:
            break
    if dead is None:
        raise ngspice.SimulationFailed("no tested skew gives a proportional charge (dead zone above 50 ps)")

    sel = t >= starts_ref[WARMUP] - 2e-9
    def power(col):
        return float(-np.trapezoid(d[col][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd * 1e3)
    p_pfd, p_cp, p_bias = power("i(vsupp)"), power("i(vsupc)"), power("i(vsupb)")

    # ---- cal: settling, overshoot, charge with the PFD in rst
    c, t_step, t_clk = run_cal(vdd)
    tc, vc, vcal = c["time"], c["v(vctrl)"], c["v(vcal)"]
    t50 = edges(tc, c["v(cs0)"], half)
    if len(t50) == 0:
        raise ngspice.SimulationFailed("the cs step is not in the cal run")
    t50 = float(t50[0])
    fin_sel = (tc > t_clk - 100e-9) & (tc < t_clk)
    v_final = float(np.mean(vc[fin_sel]))
    offset_cal = abs(v_final - float(np.mean(vcal[fin_sel])))
    after = (tc >= t50) & (tc < t_clk)
    outside = np.abs(vc[after] - v_final) > 1e-3
    if not outside.any():
        raise ngspice.SimulationFailed("vctrl never left the 1 mV band: the vcal step did not arrive")
    last_out = tc[after][np.nonzero(outside)[0][-1]]
    if last_out > t_clk - 150e-9:
        raise ngspice.SimulationFailed("vctrl does not settle to 1 mV before the end of the cal run")
    v_before = float(np.mean(vc[(tc > t_step - 30e-9) & (tc < t_step)]))
    direction = np.sign(v_final - v_before)
    overshoot = max(0.0, float(np.max((vc[after] - v_final) * direction)))
    clk_sel = tc >= t_clk
    v_clk0 = float(np.interp(t_clk, tc, vc))
    charge_mv = float(np.max(np.abs(vc[clk_sel] - v_clk0))) * 1e3

    # ---- filter R and Icp R / vdd
    r_filter = run_rfilt(vdd)

    ngspice.figure("reset_ps", reset * 1e12)
    ngspice.figure("updn_skew_ps", skew * 1e12)
    ngspice.figure("path_skew_ps", path * 1e12)
    ngspice.figure("dead_zone_ps", dead)
    ngspice.figure("pfd_gain_max", max(gains))
    ngspice.figure("pfd_gain_min", min(gains))
    for k in range(8):
        ngspice.figure(f"icp_up_ua_k{k}", icp_mid[k][0] * 1e6)
        ngspice.figure(f"icp_dn_ua_k{k}", icp_mid[k][1] * 1e6)
    ngspice.figure("mismatch_pct", worst)
    ngspice.figure("code_error_pct", code_error)
    ngspice.figure("offset_mv", max(offset_idle, offset_cal) * 1e3)
    ngspice.figure("cal_settle_ns", (last_out - t50) * 1e9)
    ngspice.figure("cal_overshoot_mv", overshoot * 1e3)
    ngspice.figure("cal_charge_mv", charge_mv)
    ngspice.figure("r_filter_ohm", r_filter)
    ngspice.figure("icpr_over_vdd", icp * r_filter / vdd)
    ngspice.figure("cp_instances", instances(os.environ["SIGNOFF_NETLIST"]))
    ngspice.figure("pfd_power_mw", p_pfd)
    ngspice.figure("cp_power_mw", p_cp)
    ngspice.figure("bias_power_mw", p_bias)


if __name__ == "__main__":
    ngspice.main(bench)


# fits for the loop model
FIT_PERIOD = 5e-9
FIT_WARMUP = 4
FIT_CAL_OFF = 10e-9
FIT_FIRST = 20e-9
FIT_SKEWS_PS = [0, 0, 2, -2, 5, -5, 20, -20]


def currents(vdd):
    """Source and sink currents of every code against vctrl."""
    dc = run_dc(vdd)
    return dc[0]["v"], [dc[k]["up"] for k in range(8)], [dc[k]["dn"] for k in range(8)]


def detector(vdd, icp):
    """The PFD and pump near lock with 5 ns cycles: (gain, reset width, dead zone) for the model.

    The gain is (charge(+s) - charge(-s)) / (2 Icp s) averaged over s = 2, 5 and 20 ps, so the
    static offset and the slow drift after cal falls cancel.
    """
    skews = [0] * FIT_WARMUP + FIT_SKEWS_PS
    starts = [FIT_FIRST + i * FIT_PERIOD + 1e-9 for i in range(len(skews))]
    stop = starts[-1] + FIT_PERIOD
    starts_fb = [t + s * 1e-12 for t, s in zip(starts, skews)]
    body = skew_deck(vdd, starts, starts_fb, FIT_CAL_OFF, FIT_PERIOD / 2,
                     ngspice.control(f"tran 10p {stop:.6e} 0 10p", "wrdata fitlock.txt v(up) i(vm)"))
    ngspice.run("fitlock", body, shared=True)
    d = ngspice.wrdata(ngspice.folder() / "fitlock.txt")
    t, i = d["time"], d["i(vm)"]
    charge = {}
    for start, skew in zip(starts[FIT_WARMUP:], FIT_SKEWS_PS):
        sel = (t >= start - 1e-9) & (t <= start + FIT_PERIOD - 1e-9)
        charge.setdefault(skew, []).append(float(np.trapezoid(i[sel], t[sel])))
    gains = {s: (charge[s][0] - charge[-s][0]) / (2 * icp * s * 1e-12) for s in FIT_SKEWS_PS if s > 0}
    if any(g <= 0 for g in gains.values()):
        raise ngspice.SimulationFailed(f"the detector's charge has the wrong sign: {gains}")
    up_r, up_f = edges(t, d["v(up)"], vdd / 2), edges(t, d["v(up)"], vdd / 2, False)
    zero = starts[FIT_WARMUP + 1]
    rise = first_after(up_r, zero - 1e-9, zero + 2e-9)
    reset = first_after(up_f, rise, zero + 2e-9) - rise
    dead = 0.0 if gains[2] >= 0.5 else (2e-12 if gains[5] >= 0.5 else 5e-12)
    return float(np.mean(list(gains.values()))), float(reset), dead
