#!/usr/bin/env python3
"""Plots the drawn core from build/gds/siaq_core.gds into doc/figures/siaq_core_layout.png."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# drawn bottom to top
LAYERS = [
    ((64, 20), "nwell", "#c8c8a0"),
    ((65, 20), "diff", "#3c9c3c"),
    ((65, 44), "tap", "#8ccc8c"),
    ((66, 20), "poly", "#c03030"),
    ((68, 20), "met1", "#3050d0"),
    ((69, 20), "met2", "#c070e0"),
    ((70, 20), "met3", "#e0a030"),
    ((89, 44), "capm", "#604020"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build/gds/siaq_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/figures/siaq_core_layout.png"))
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cell = next(cell for cell in library.top_level() if cell.name == "siaq_core")
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=(6, 8), dpi=110)
    for key, name, colour in LAYERS:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=0.55, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 5, x1 + 5)
    axes.set_ylim(y0 - 5, y1 + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("siaq_core, drawn by scripts/layout_core.py", fontsize=10)
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    figure.text(0.01, 0.005, "plotted by scripts/plot_layout.py", fontsize=7, color="#555555")
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
