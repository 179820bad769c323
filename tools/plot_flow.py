"""The routed logic from the flow's own routing image, with a caption: doc/flow.png."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402


def main(source, target, caption):
    source = Path(source)
    if not source.is_file():
        raise SystemExit(f"plot_flow: {source} is missing (run make flow first)")
    picture = mpimg.imread(source)
    figure, axes = plt.subplots(figsize=(5.5, 5.9))
    axes.imshow(picture, interpolation="antialiased")
    axes.set_axis_off()
    figure.text(0.5, 0.02, caption, ha="center", va="bottom", fontsize=7, wrap=True)
    figure.subplots_adjust(left=0.01, right=0.99, top=0.99, bottom=0.07)
    figure.savefig(target, dpi=100)

    # A 64-colour palette keeps the file small; the picture has few colours anyway
    Image.open(target).convert("RGB").quantize(colors=64).save(target, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_flow.py ROUTING_IMAGE OUTPUT.png CAPTION")
    main(*sys.argv[1:])
