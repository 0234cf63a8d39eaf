import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYERS FROM THE BOTTOM UP
LAYERS = [
    ((31, 0), "NWell", "#c8e6c9", 0.5),
    ((1, 0), "Activ", "#66bb6a", 0.8),
    ((5, 0), "GatPoly", "#e53935", 0.8),
    ((128, 0), "rppd", "#8d6e63", 0.9),
    ((8, 0), "Metal1", "#1e88e5", 0.4),
    ((10, 0), "Metal2", "#8e24aa", 0.4),
    ((30, 0), "Metal3", "#fb8c00", 0.5),
    ((50, 0), "Metal4", "#00897b", 0.5),
    ((67, 0), "Metal5", "#3949ab", 0.5),
    ((36, 0), "MIM", "#fdd835", 0.35),
    ((126, 0), "TopMetal1", "#757575", 0.2),
]


def main(gds, png):
    top = gdstk.read_gds(gds).top_level()[0]
    width, height = (b - a for a, b in zip(*top.bounding_box()))
    figure, axes = plt.subplots(figsize=(4.5, 4.5 * height / width + 0.6), dpi=150)
    for (layer, datatype), name, colour, alpha in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        shapes = [polygon.points for polygon in polygons]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    for label in top.labels:
        axes.text(*label.origin, label.text, fontsize=4, ha="right", va="center")
    axes.set_xlim(top.bounding_box()[0][0] - 8, top.bounding_box()[1][0] + 1)
    axes.set_ylim(top.bounding_box()[0][1] - 1, top.bounding_box()[1][1] + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um", fontsize=6)
    axes.tick_params(labelsize=5)
    axes.legend(fontsize=4, loc="upper right", framealpha=0.9)
    axes.set_title(f"csa_core, {width:.0f} x {height:.0f} um", fontsize=7)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:3])
