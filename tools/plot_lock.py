"""Lock from reset, the logic in Icarus around the loop model, as drawn in doc/lock.png."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from harness import cosim  # noqa: E402
from model.params import load  # noqa: E402

# the sequencer's state codes, as the status register shows them
STEPS = {0: "reset", 1: "bias and forcing", 2: "band search", 3: "locate", 4: "gain count", 5: "trim",
         6: "acquire", 7: "lock", 8: "unlocked", 9: "failed"}
AFTER_LOCK_US = 3.0


def record(params_path, n, folder):
    """One run of the logic from reset with a sample a reference cycle; the result and its samples."""
    # The simulator runs in the case folder: paths handed to it are absolute.
    folder = Path(folder).resolve()
    built = cosim.build(folder)
    case = dict(cosim.lock_case(Path(params_path).resolve(), n, name=f"record_n{n}"), stop_at_lock=False, record=True)
    result = cosim.run(built, folder, case)
    samples = np.array(result.get("samples") or [], float)
    if samples.ndim != 2 or samples.shape[0] < 2 or samples.shape[1] != 5:
        raise SystemExit(f"plot_lock: the run in {folder} left no samples")
    if not result["lock"] or result["cal_fail"] or not result["trace"]["lock_up"]:
        raise SystemExit(f"plot_lock: no lock at N = {n} (lock {result['lock']}, cal_fail {result['cal_fail']})")
    return result, samples


def steps(time, state):
    """(start, code) of each run of one state, in order."""
    change = np.flatnonzero(np.diff(state)) + 1
    starts = np.concatenate([[0], change])
    return [(time[i] - (time[1] - time[0]), int(state[i])) for i in starts]


def plot(params, n, result, samples, out, caption):
    time, state, vctrl, band, pd = samples.T
    lock_us = cosim.lock_time_us(result)
    keep = time <= lock_us + AFTER_LOCK_US
    time, state, vctrl, band, pd = time[keep], state[keep], vctrl[keep], band[keep], pd[keep]
    freq = np.array([params.frequency(v, int(b)) if not off else np.nan for v, b, off in zip(vctrl, band, pd)])

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 4.8), sharex=True)
    top.plot(time, vctrl, lw=1.0)
    top.set_ylabel("vctrl (V)")
    top.set_ylim(0, params.vdd)
    bottom.plot(time, freq / 1e6, lw=1.0, color="tab:red")
    bottom.axhline(n * params.fref / 1e6, ls="--", lw=0.7, color="0.4")
    bottom.set_ylabel("ring (MHz)")
    bottom.set_xlabel("time from reset (us)")

    # step marks, labels staggered so that short steps stay readable
    for index, (start, code) in enumerate(steps(time, state)):
        for axis in (top, bottom):
            axis.axvline(start, lw=0.6, ls=":", color="0.3")
        if code == 0:
            continue
        top.text(start + 0.15, params.vdd * (0.95 - 0.11 * (index % 2)), STEPS.get(code, str(code)),
                 fontsize=7, va="top")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.set_title(f"Lock from reset, model and logic, N = {n}, {params.corner}: lock at {lock_us:.2f} us", fontsize=9)
    fig.text(0.01, 0.01, caption, fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(out, dpi=80)


def main(params_path, n, folder, out):
    """Example: .venv/bin/python tools/plot_lock.py tests/cases/params_tt.json 12 build/lock-plot doc/lock.png"""
    n = int(n)
    params = load(params_path)
    result, samples = record(params_path, n, folder)
    caption = (f"tools/plot_lock.py (make lock-plot): the loop model with the logic in Icarus through cocotb\n"
               f"parameters {Path(params_path).as_posix()}: {params.run}; {params.source}")
    plot(params, n, result, samples, out, caption)
    for start, code in steps(samples[:, 0], samples[:, 1]):
        print(f"{start:8.2f} us  {STEPS.get(code, code)}")
    final = result["final"]
    print(f"lock at {cosim.lock_time_us(result):.2f} us, band {final['band']}, k = {final['k']}, rt = {final['rt']}")
    (Path(folder) / "samples.json").write_text(json.dumps(result["samples"]))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_lock.py PARAMS N FOLDER OUT.png")
    main(*sys.argv[1:])
