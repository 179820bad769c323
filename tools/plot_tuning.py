"""Tuning curves of the osc bench, extracted ring against schematic: doc/tuning.png and a table."""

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


def figures(got):
    """fmin, fmax and the least overlap of adjacent bands, as the osc bench takes them."""
    bands = [got["mhz"][str(band)] for band in range(4)]
    overlap = min((max(low) - min(high)) / min(max(low) - min(low), max(high) - min(high)) * 100
                  for low, high in zip(bands, bands[1:]))
    return bands[0][0], bands[3][-1], overlap


def table(schematic, extracted):
    """Markdown rows: each corner's figures on both views and the range of extracted over schematic."""
    lines = ["| Corner | fmin (MHz) | fmax (MHz) | Least overlap (%) | Extracted / schematic |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        drawn, bare = curves(extracted, corner), curves(schematic, corner)
        ratios = [d / b for band in drawn["mhz"] for d, b in zip(drawn["mhz"][band], bare["mhz"][band])]
        (f0, f1, ov), (g0, g1, ow) = figures(bare), figures(drawn)
        lines.append(f"| {corner} | {f0:.1f} / {g0:.1f} | {f1:.1f} / {g1:.1f} | {ov:.1f} / {ow:.1f} "
                     f"| {min(ratios):.3f} to {max(ratios):.3f} |")
    return "\n".join(lines)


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
    print(table(schematic, extracted))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_tuning.py SCHEMATIC_RUN EXTRACTED_RUN OUT.png TITLE")
    main(*sys.argv[1:])
