"""Renders a GDS cell to a small PNG, one colour a layer."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

LAYERS = [
    ((64, 20), "nwell", "#d9c7a0"),
    ((65, 20), "diff", "#3c9a3c"),
    ((65, 44), "tap", "#7fbf7f"),
    ((66, 20), "poly", "#c03030"),
    ((67, 20), "li", "#8a5bb5"),
    ((68, 20), "met1", "#3060c0"),
    ((69, 20), "met2", "#c08030"),
    ((70, 20), "met3", "#30a0a0"),
    ((89, 44), "capm", "#606060"),
    ((71, 20), "met4", "#a03080"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--width", type=float, default=5.0)
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds, unit=1e-6)
    cell = next(c for c in library.top_level() if args.cell in (None, c.name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    height = args.width * (y1 - y0) / (x1 - x0)
    figure, axes = plt.subplots(figsize=(args.width, height), dpi=110)
    for (layer, datatype), name, colour in LAYERS:
        polygons = [p.points for p in cell.get_polygons(layer=layer, datatype=datatype)]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                           alpha=0.55, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)


if __name__ == "__main__":
    main()
