"""Bench drift: the logic calibrates at one temperature end, then the model moves to the other."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import logic  # noqa: E402
from harness import cosim  # noqa: E402
from harness import ngspice as ng  # noqa: E402
from model.params import ParameterError, load  # noqa: E402

PROCESSES = ("ss", "ff")
MODULI = range(8, 13)
WAYS = (("cold", "hot"), ("hot", "cold"))
WINDOW = (0.25, 0.75)

# The loop settles in about 1 us (2 MHz). Over 2000 reference cycles (40 us) the lock level moves
# by at most 14 mV a microsecond, so the loop follows it closely, as it would a real temperature
# change. Every case uses the same length.
DRIFT_CYCLES = 2000
HOLD_CYCLES = 100        # in lock before the drift starts
SETTLE_CYCLES = 500      # after the drift ends, at least
STEADY_CYCLES = 100      # the last cycles, over which vctrl must be steady
STEADY_V = 2e-3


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


def drift_case(process, n, start, end):
    name = f"drift_{process}_n{n}_{start}_to_{end}"
    event = {"delay": HOLD_CYCLES, "do": "drift", "cycles": DRIFT_CYCLES,
             "params": str(logic.params_path(f"{process}_{end}"))}
    return logic.base(name, f"{process}_{start}", n, cycles=cosim.CYCLES + HOLD_CYCLES + DRIFT_CYCLES + SETTLE_CYCLES,
                      after_lock=[event], record=True)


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
    return {"name": case["name"], "band": band, "k": controls["k"], "rt": controls["rt"],
            "before": level_before, "after": level_after, "past": past_before or past_after,
            "vctrl": result["vctrl"] / after.vdd, "held": held}


def line(found):
    return (f"case {found['name']}: band {found['band']} k {found['k']} rt {found['rt']}, lock level "
            f"{found['before']:.3f} to {found['after']:.3f} vdd"
            + (" (past the measured curve)" if found["past"] else "")
            + f", margin {margin_pct([found['before'], found['after']]):.1f}%, final vctrl {found['vctrl']:.3f} vdd, "
            + ("held" if found["held"] else "lost"))


def bench():
    chosen = {process: sets(process) for process in PROCESSES}
    folder = ng.folder() / "cosim"
    built = cosim.build(folder)
    found = []
    for process in PROCESSES:
        for n in MODULI:
            for start, end in WAYS:
                case = drift_case(process, n, start, end)
                try:
                    result = cosim.run(built, folder, case)
                except cosim.CosimFailed as error:
                    raise ng.SimulationFailed(str(error)) from error
                found.append(outcome(case, result, chosen[process][start], chosen[process][end], n))
                print(line(found[-1]), flush=True)
    ng.figure("drift_margin_pct", margin_pct(level for case in found for level in (case["before"], case["after"])))
    ng.figure("drift_unlocked", sum(not case["held"] for case in found))


if __name__ == "__main__":
    ng.main(bench)
