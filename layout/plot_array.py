#!/usr/bin/env python3
"""Picture of the drawn DAC array from its GDS, for the docs."""

import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import dac_array  # noqa: E402

# layer, colour, opacity, drawn bottom first
LAYERS = [
    ((10, 0), "tab:gray", 0.8, "Metal2 buses"),
    ((30, 0), "tab:green", 0.8, "Metal3 tracks"),
    ((50, 0), "tab:purple", 0.8, "Metal4 jogs"),
    ((67, 0), "tab:blue", 0.35, "Metal5 plates and shields"),
    ((36, 0), "tab:orange", 0.5, "MIM"),
    ((126, 0), "tab:red", 0.3, "TopMetal1"),
]


def main(gds, png):
    library = gdstk.read_gds(gds)
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"plot_array: {gds} has {len(tops)} top cells")
    cell = tops[0].flatten()
    figure, axes = plt.subplots(figsize=(6.4, 5.2), dpi=110)
    for layer, colour, alpha, name in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
        if not shapes:
            raise SystemExit(f"plot_array: {gds} has nothing on layer {layer[0]}/{layer[1]}")
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for label in cell.labels:
        if label.text in ("VTOP", "VX", "VSS"):
            axes.annotate(label.text, label.origin, ha="center", va="center", fontsize=7, weight="bold")

    # bank of each unit, as in the floorplan of layout/dac_array.py
    names = dac_array.TOKENS | {"S": "Cs"}
    for (column, row), token in dac_array.floorplan().items():
        if token != ".":
            x, y = dac_array.centre(column, row)
            axes.annotate(names[token], (x / 1000, y / 1000), ha="center", va="center", fontsize=5)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("DAC array, drawn by layout/dac_array.py")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=3, fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_array.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
