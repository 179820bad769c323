"""Output phase noise by source from one jitter bench run, as drawn in doc/phase_noise.png."""

import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

STYLES = {
    "ring_thermal": ("tab:blue", "-"), "ring_flicker": ("tab:blue", "--"),
    "line_a": ("tab:orange", "-"), "line_b": ("tab:orange", "--"), "line_aa": ("tab:orange", ":"),
    "line_tempco": ("tab:brown", "-."),
    "pump": ("tab:green", "-"), "resistor": ("tab:green", "--"),
    "pfd": ("tab:purple", "-"), "divider": ("tab:purple", "--"), "reference": ("tab:gray", "-"),
}


def read(folder):
    """The spectra (rad^2/Hz) and the run's summary from a jitter run folder; a missing or short
    file raises."""
    folder = Path(folder)
    with open(folder / "phase_noise.csv", newline="") as stream:
        rows = list(csv.reader(stream))
    if len(rows) < 3:
        raise ValueError(f"{folder / 'phase_noise.csv'} holds no spectrum")
    names = rows[0]
    data = np.array([[float(v) for v in row] for row in rows[1:]])
    columns = {name: data[:, i] for i, name in enumerate(names)}
    for name in ("offset_hz", "total", *STYLES):
        if name not in columns:
            raise ValueError(f"{folder / 'phase_noise.csv'} has no column {name}")
    return columns, json.loads((folder / "jitter.json").read_text())


def main(folder, out, label):
    """Example: .venv/bin/python tools/plot_phase_noise.py build/loop-jitter/spec/jitter/tt
    doc/phase_noise.png "jitter bench, tt, run of COMMIT"."""
    columns, summary = read(folder)
    f = columns["offset_hz"]
    fig, axis = plt.subplots(figsize=(8, 4.4))
    for name, (color, style) in STYLES.items():
        axis.semilogx(f, 10 * np.log10(columns[name] / 2), color=color, ls=style, lw=1.0, label=name)
    axis.semilogx(f, 10 * np.log10(columns["total"] / 2), color="black", lw=1.8, label="total")
    low, high = summary["band_hz"]
    axis.axvspan(low, high, color="0.92", zorder=0)
    axis.text(low * 1.1, 0.02, "integrated 10 kHz to 25 MHz", transform=axis.get_xaxis_transform(), fontsize=7)
    axis.set_xlim(f[0], f[-1])
    top = 10 * np.log10(columns["total"].max() / 2)
    axis.set_ylim(top - 90, top + 10)
    axis.set_xlabel("offset from 600 MHz (Hz)")
    axis.set_ylabel("L(f) at the output (dBc/Hz)")
    axis.set_title(f"rj {summary['rj_ps']:.2f} ps rms, band {summary['band']}, k = {summary['k']}, "
                   f"rt = {summary['rt']} ({summary['corner']}): estimate from ISF and .noise", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    fig.text(0.01, 0.01, f"tools/plot_phase_noise.py, {label}; {summary['view']}", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: plot_phase_noise.py RUN_FOLDER OUT.png LABEL", file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:4])
