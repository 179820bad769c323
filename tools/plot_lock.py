"""Lock transient of one loop bench run, as drawn in doc/lock.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure as m  # noqa: E402
import ngspice as ng  # noqa: E402


def main(folder, out, title):
    """Plot from a loop run folder (loop.txt and loop_edges.npz) into out, a PNG.

    Example: .venv/bin/python tools/plot_lock.py build/signoff/.../spec/loop/tt doc/lock.png "TITLE"
    """
    folder = Path(folder)
    edges = np.load(folder / "loop_edges.npz")
    ref, fb = edges["ref"], edges["fb"]
    times, skew = m.skews(ref[ref < fb[-1]], fb, strict=False)
    wave = ng.wrdata(folder / "loop.txt")
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    top.plot(times * 1e6, skew * 1e12, ".-", ms=3, lw=0.8)
    top.set_ylabel("PFD skew fb - ref (ps)")
    top.set_ylim(-400, 400)
    top.grid(alpha=0.3)
    top.set_title(title, fontsize=9)
    keep = slice(None, None, max(1, len(wave["time"]) // 4000))
    bottom.plot(wave["time"][keep] * 1e6, wave["v(vctrl)"][keep], lw=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
