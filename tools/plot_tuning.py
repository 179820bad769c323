"""Tuning curves of the osc bench, extracted ring against schematic, as drawn in doc/tuning.png."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def curves(root, corner):
    path = Path(root) / "spec" / "osc" / corner / "curves.json"
    if not path.is_file():
        raise SystemExit(f"plot_tuning: {path} is missing (run the osc bench at {corner} first)")
    return json.loads(path.read_text())


def main(schematic, extracted, out, title):
    """Example: .venv/bin/python tools/plot_tuning.py build/tuning/schematic build/tuning/extracted doc/tuning.png "TITLE"
    """
    fig, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True, dpi=80)
    for ax, corner in zip(axes, CORNERS):
        drawn, bare = curves(extracted, corner), curves(schematic, corner)
        for band in sorted(drawn["mhz"]):
            line, = ax.plot(drawn["points"], drawn["mhz"][band], marker="o", ms=3, label=f"band {band}")
            ax.plot(bare["points"], bare["mhz"][band], ls="--", lw=0.8, color=line.get_color())
        ax.axhspan(400, 600, color="0.9", zorder=0)
        ax.set_title(corner)
        ax.set_xlabel("vctrl / vdd")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("MHz")
    axes[0].legend(fontsize=7)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_tuning.py SCHEMATIC_RUN EXTRACTED_RUN OUT.png TITLE")
    main(*sys.argv[1:])
