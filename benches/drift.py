"""Bench drift: the logic calibrates at one temperature end, then the model moves to the other."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import logic  # noqa: E402
from harness import cosim  # noqa: E402
from harness import ngspice as ng  # noqa: E402
from model import smallsignal  # noqa: E402
from model.params import ParameterError, load  # noqa: E402

PROCESSES = ("ss", "tt", "ff")
MODULI = range(8, 13)
# Fractional ratios, calibrated in the fractional mode: ss at 8.99 (449.5 MHz) both ways
FRACTIONAL = (("ss", 8.99),)
WAYS = (("cold", "hot"), ("hot", "cold"))
WINDOW = (0.25, 0.75)

# The loop settles in about 1 us (2 MHz). Over 2000 reference cycles (40 us) the lock level moves
# by at most 14 mV a microsecond, so the loop follows it closely, as it would a real temperature
# change. Every case uses the same length.
DRIFT_CYCLES = 2000
HOLD_CYCLES = 100        # in lock before the drift starts
SETTLE_CYCLES = 500      # after the drift ends
STEADY_CYCLES = 100      # the last cycles, over which vctrl must be steady
STEADY_V = 2e-3
TREF_US = 0.02

# The excursion: calibrated on ss at 125 C, N = 8, then every ring curve of the same set slowed to
# 0.6 over the drift's length. That is eight times the 5% the ring's bias is to hold over the whole
# range, so the lock level runs past vdd whichever band calibration chose (at 0.75, band 1 still
# held 400 MHz below vdd).
EXCURSION = {"set": "ss_hot", "n": 8, "freq_scale": 0.6}


def sets(process):
    """The cold and hot parameter sets of a process; a missing or unreadable one fails."""
    try:
        return {end: load(logic.params_path(f"{process}_{end}")) for end in ("cold", "hot")}
    except ParameterError as error:
        raise ng.SimulationFailed(str(error)) from error


def margin_pct(levels):
    """Worst distance of any lock level (fraction of vdd) from the window's nearer edge, in percent
    of vdd; negative when a level lies outside the window."""
    levels = list(levels)
    if not levels:
        raise ValueError("no lock levels")
    for level in levels:
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not math.isfinite(level):
            raise ValueError(f"lock level {level!r} is not a finite number")
    return min(100 * min(level - WINDOW[0], WINDOW[1] - level) for level in levels)


def lock_level(params, band, n):
    """The band's lock level in fractions of vdd, and whether it lies past the measured curve, where
    it is taken along the curve's end slope as the model runs it."""
    try:
        return params.lock_level(band, n) / params.vdd, False
    except ValueError:
        curve = params.rings[band]
        target = n * params.fref
        end = 0 if target < curve.y[0] else -1
        return (curve.x[end] + (target - curve.y[end]) / curve.slope_ends[end]) / params.vdd, True


def loop_after(params, band, k, rt, n):
    """Bandwidth (MHz) and phase margin (deg) of the loop that the codes trimmed on another set leave
    on params, at its lock level in the band. Past the measured curve the ring's gain is its end
    slope and the pump's currents their end values, as the model runs them. With no level between
    the rails the pump cannot hold one, and both figures are 0."""
    level, _ = lock_level(params, band, n)
    if not 0.0 < level < 1.0:
        return 0.0, 0.0
    vctrl = level * params.vdd
    loop = smallsignal.SampledLoop(icp=params.icp(vctrl, k), r=float(params.r[rt]), c1=params.c1, c2=params.c2,
                                   kvco=params.kvco(vctrl, band), n=n, fref=params.fref, gain=params.pfd_gain,
                                   delay=params.div_delay)
    figures = loop.figures()
    return figures.f3db / 1e6, figures.pm


def loop_extremes(loops):
    """Least and greatest bandwidth (MHz) and least phase margin (deg) over (bandwidth, margin) pairs."""
    loops = list(loops)
    if not loops:
        raise ValueError("no loops")
    for pair in loops:
        if (not isinstance(pair, (tuple, list)) or len(pair) != 2
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in pair)):
            raise ValueError(f"loop figures {pair!r} are not two finite numbers")
    return min(bw for bw, _ in loops), max(bw for bw, _ in loops), min(pm for _, pm in loops)


def trip_margin_cycles(trips, losses):
    """Reference cycles from the first trip (warn rising, us) to the first loss of lock (us) in a run
    without retrack; 0 with no trip, negative when the trip came after the loss."""
    for name, times in (("trip", trips), ("loss", losses)):
        for time in times:
            if isinstance(time, bool) or not isinstance(time, (int, float)) or not math.isfinite(time):
                raise ValueError(f"{name} time {time!r} is not a finite number")
    if not losses:
        raise ValueError("lock was never lost, so the excursion measures nothing")
    if not trips:
        return 0
    return round((losses[0] - trips[0]) / TREF_US)


def drift_case(process, n, start, end):
    name = f"drift_{process}_n{n}_{start}_to_{end}"
    event = {"delay": HOLD_CYCLES, "do": "drift", "cycles": DRIFT_CYCLES,
             "params": str(logic.params_path(f"{process}_{end}"))}
    extra = {}
    if n != int(n):
        extra["writes"] = [[1, int(n) - 8]] + logic.word_writes(logic.nearest_word(n))
    return logic.base(name, f"{process}_{start}", int(n), cycles=cosim.CYCLES + HOLD_CYCLES + DRIFT_CYCLES + SETTLE_CYCLES,
                      after_lock=[event], record=True, stop_after_drift=SETTLE_CYCLES, **extra)


def exact_ratio(n):
    return n if n == int(n) else logic.ratio(logic.nearest_word(n))


def outcome(case, result, before, after, n):
    """One case's figures from its result; a case that never reached the drift's end fails."""
    drift = result["trace"].get("drift")
    if not drift or "to_cycle" not in drift:
        raise ng.SimulationFailed(f"{case['name']}: the drift did not run to its end (lock {result['lock']}, "
                                  f"cal_fail {result['cal_fail']}, lock_up {result['trace']['lock_up']})")
    controls = drift["controls"]
    band = controls["band"]
    held = bool(result["lock"]) and not result["lol"] and not result["trace"]["lock_down"]
    vctrl = np.array([sample[2] for sample in result["samples"][-STEADY_CYCLES:]])
    if held and np.ptp(vctrl) > STEADY_V:
        raise ng.SimulationFailed(f"{case['name']}: vctrl still moves by {np.ptp(vctrl) * 1e3:.1f} mV "
                                  f"over the last {STEADY_CYCLES} cycles")
    level_before, past_before = lock_level(before, band, n)
    level_after, past_after = lock_level(after, band, n)
    bw, pm = loop_after(after, band, controls["k"], controls["rt"], n)
    return {"name": case["name"], "band": band, "k": controls["k"], "rt": controls["rt"],
            "before": level_before, "after": level_after, "past": past_before or past_after,
            "vctrl": result["vctrl"] / after.vdd, "held": held, "bw": bw, "pm": pm}


def line(found):
    return (f"case {found['name']}: band {found['band']} k {found['k']} rt {found['rt']}, lock level "
            f"{found['before']:.3f} to {found['after']:.3f} vdd"
            + (" (past the measured curve)" if found["past"] else "")
            + f", margin {margin_pct([found['before'], found['after']]):.1f}%, final vctrl {found['vctrl']:.3f} vdd, "
            + ("held" if found["held"] else "lost")
            + f"; at the other end {found['bw']:.2f} MHz, {found['pm']:.1f} deg")


def excursion_case(retrack):
    name = "excursion_retrack" if retrack else "excursion"
    event = {"delay": HOLD_CYCLES, "do": "drift", "cycles": DRIFT_CYCLES,
             "params": str(logic.params_path(EXCURSION["set"])), "freq_scale": EXCURSION["freq_scale"]}
    writes = [[1, EXCURSION["n"] - 8]] + ([[0, logic.RETRACK]] if retrack else [])
    return logic.base(name, EXCURSION["set"], EXCURSION["n"], writes=writes, after_lock=[event],
                      cycles=cosim.CYCLES + HOLD_CYCLES + DRIFT_CYCLES + SETTLE_CYCLES, stop_after_drift=SETTLE_CYCLES)


def retrack_miss(result):
    """None when the retrack run tripped before any loss of lock and relocked, else the reason."""
    trace = result["trace"]
    if not trace["warn_up"] or not trace["lock_down"] or trace["lock_down"][0] < trace["warn_up"][0]:
        return f"lock fell at {trace['lock_down']} us, the monitor tripped at {trace['warn_up']} us"
    if result["lol"] or not result["lock"] or result["cal_fail"] or len(trace["lock_up"]) < 2:
        return (f"{len(trace['lock_up'])} locks, lock {result['lock']}, lol {result['lol']}, "
                f"cal_fail {result['cal_fail']} at the end")
    return logic.gated(result)


def bench():
    chosen = {process: sets(process) for process in PROCESSES}
    folder = ng.folder() / "cosim"
    built = cosim.build(folder)
    drifts = [(process, n, start, end) for process in PROCESSES for n in MODULI for start, end in WAYS]
    drifts += [(process, n, start, end) for process, n in FRACTIONAL for start, end in WAYS]
    listed = [drift_case(*drift) for drift in drifts] + [excursion_case(False), excursion_case(True)]
    results = logic.run_all(built, folder, listed)
    for case, result in zip(listed, results):
        if isinstance(result, cosim.CosimFailed):
            raise ng.SimulationFailed(str(result)) from result

    found = []
    for (process, n, start, end), case, result in zip(drifts, listed, results):
        found.append(outcome(case, result, chosen[process][start], chosen[process][end], exact_ratio(n)))
        print(line(found[-1]), flush=True)

    plain, retracked = results[-2:]
    try:
        margin = trip_margin_cycles(plain["trace"]["warn_up"], plain["trace"]["lock_down"])
    except ValueError as error:
        raise ng.SimulationFailed(f"excursion without retrack: {error}") from error
    miss = retrack_miss(retracked)
    print(f"excursion {EXCURSION['set']}, N = {EXCURSION['n']}, ring curves to {EXCURSION['freq_scale']}: "
          f"without retrack, trip at {plain['trace']['warn_up']} us and lock lost at {plain['trace']['lock_down']} us; "
          f"with retrack, lock fell at {retracked['trace']['lock_down']} us and rose at "
          f"{retracked['trace']['lock_up']} us, final band {retracked['final']['band']}, lol {retracked['lol']}", flush=True)
    if miss:
        print(f"miss: excursion_retrack: {miss}", file=sys.stderr)

    bw_min, bw_max, pm_min = loop_extremes((case["bw"], case["pm"]) for case in found)
    ng.figure("drift_margin_pct", margin_pct(level for case in found for level in (case["before"], case["after"])))
    ng.figure("drift_unlocked", sum(not case["held"] for case in found))
    ng.figure("drift_bw_min_mhz", bw_min)
    ng.figure("drift_bw_max_mhz", bw_max)
    ng.figure("drift_pm_min_deg", pm_min)
    ng.figure("trip_margin_cycles", margin)
    ng.figure("retrack_misses", int(miss is not None))


if __name__ == "__main__":
    ng.main(bench)
