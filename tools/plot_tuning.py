"""Tuning curves of the osc bench, extracted ring against schematic: doc/tuning.png and a table."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff")


def curves(root, corner):
    path = Path(root) / "spec" / "osc" / corner / "curves.json"
    if not path.is_file():
        raise SystemExit(f"plot_tuning: {path} is missing (run the osc bench at {corner} first)")
    got = json.loads(path.read_text())
    if sorted(got.get("mhz", {})) != ["0", "1", "2", "3"] or any(
            len(freqs) != len(got.get("points", ())) for freqs in got["mhz"].values()):
        raise SystemExit(f"plot_tuning: {path} does not hold four bands at its points")
    return got


def figures(got):
    """fmin, fmax and the least overlap of adjacent bands, as the osc bench takes them."""
    bands = [got["mhz"][str(band)] for band in range(4)]
    overlap = min((max(low) - min(high)) / min(max(low) - min(low), max(high) - min(high)) * 100
                  for low, high in zip(bands, bands[1:]))
    return bands[0][0], bands[3][-1], overlap


def views(schematic, extracted, corner):
    """Both views' curves at one corner (schematic None when not drawn); their points must match."""
    drawn = curves(extracted, corner)
    if schematic is None:
        return None, drawn
    bare = curves(schematic, corner)
    if bare["points"] != drawn["points"]:
        raise SystemExit(f"plot_tuning: at {corner} the schematic run took the points {bare['points']} "
                         f"and the extracted run {drawn['points']}")
    return bare, drawn


def table(schematic, extracted, corners=CORNERS):
    """Markdown rows: each corner's figures on both views and the range of extracted over schematic."""
    if schematic is None:
        lines = ["| Corner | fmin (MHz) | fmax (MHz) | Least overlap (%) |", "|---|---|---|---|"]
        for corner in corners:
            f0, f1, overlap = figures(curves(extracted, corner))
            lines.append(f"| {corner} | {f0:.1f} | {f1:.1f} | {overlap:.1f} |")
        return "\n".join(lines)
    lines = ["| Corner | fmin (MHz) | fmax (MHz) | Least overlap (%) | Extracted / schematic |",
             "|---|---|---|---|---|"]
    for corner in corners:
        bare, drawn = views(schematic, extracted, corner)
        ratios = [d / b for band in drawn["mhz"] for d, b in zip(drawn["mhz"][band], bare["mhz"][band])]
        (f0, f1, ov), (g0, g1, ow) = figures(bare), figures(drawn)
        lines.append(f"| {corner} | {f0:.1f} / {g0:.1f} | {f1:.1f} / {g1:.1f} | {ov:.1f} / {ow:.1f} "
                     f"| {min(ratios):.3f} to {max(ratios):.3f} |")
    return "\n".join(lines)


def main(schematic, extracted, out, title, corners=CORNERS):
    """Example: .venv/bin/python tools/plot_tuning.py build/tuning/schematic build/tuning/extracted doc/tuning.png "TITLE"
    """
    fig, axes = plt.subplots(1, len(corners), figsize=(max(4.5, 3 * len(corners)), 3.2), sharey=True, dpi=80,
                             squeeze=False)
    axes = axes[0]
    for ax, corner in zip(axes, corners):
        bare, drawn = views(schematic, extracted, corner)
        for band in sorted(drawn["mhz"]):
            line, = ax.plot(drawn["points"], drawn["mhz"][band], marker="o", ms=3, label=f"band {band}")
            if bare:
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
    print(table(schematic, extracted, corners))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Tuning curves of osc bench runs.")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners to draw, each of which both runs must hold (default tt,ss,ff)")
    parser.add_argument("schematic", metavar="SCHEMATIC_RUN", help="run folder, or none for the extracted view alone")
    parser.add_argument("extracted", metavar="EXTRACTED_RUN")
    parser.add_argument("out", metavar="OUT.png")
    parser.add_argument("title", metavar="TITLE")
    args = parser.parse_args()
    chosen = tuple(corner for corner in args.corners.split(",") if corner)
    if not chosen:
        raise SystemExit("plot_tuning: --corners names no corner")
    main(None if args.schematic == "none" else args.schematic, args.extracted, args.out, args.title, chosen)
