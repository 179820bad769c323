"""Step response of one loop bench run, transistors against the model, as drawn in doc/step.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import ngspice as ng  # noqa: E402
from harness import transistor_loop as tl  # noqa: E402


def main(folder, out, title):
    """Plot from a loop run folder (step.npz and loop.txt) into out, a PNG.

    Example: .venv/bin/python tools/plot_step.py build/signoff/.../spec/loop/tt doc/step.png "TITLE"
    """
    folder = Path(folder)
    step = np.load(folder / "step.npz")
    cycles = np.arange(len(step["loop"]))
    wave = ng.wrdata(folder / "loop.txt")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2))
    top.plot(cycles * tl.TREF * 1e6, step["loop"] * 1e12, ".-", ms=3, lw=0.8, label="transistors")
    top.plot(cycles * tl.TREF * 1e6, step["model"] * 1e12, lw=1.0, label="model")
    top.set_ylabel("skew deviation (ps)")
    top.set_xlabel("time from the step (us)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    top.set_title(title, fontsize=9)

    keep = slice(None, None, max(1, len(wave["time"]) // 4000))
    bottom.plot(wave["time"][keep] * 1e6, wave["v(vctrl)"][keep] * 1e3, lw=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time from the loop's start (us)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
