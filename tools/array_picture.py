#!/usr/bin/env python3
"""Isotrim array picture."""
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

GDS = pathlib.Path("build/gds/isotrim_array.gds")
OUT = pathlib.Path("doc/array_layout.png")

# Layers drawn, bottom first, with their colours
LAYERS = [
    ((64, 20), "nwell", "#d8d0a0"),
    ((65, 44), "tap", "#60a060"),
    ((65, 20), "diffusion", "#40c040"),
    ((65, 13), "diffusion resistor body", "#106010"),
    ((66, 20), "poly", "#d05050"),
    ((66, 13), "poly resistor body", "#802020"),
    ((68, 20), "metal 1", "#4060e0"),
    ((69, 20), "metal 2", "#c060c0"),
    ((70, 20), "metal 3", "#40b0b0"),
    ((71, 20), "metal 4", "#e09030"),
]


def draw(gds=GDS, out=OUT, description="written by tools/array_picture.py"):
    """Draw the array's layers from the GDS into a PNG."""
    if not gds.is_file():
        sys.exit(f"array_picture: {gds} is missing; run tools/array_layout.py first")
    library = gdstk.read_gds(str(gds))
    top = next(cell for cell in library.top_level() if cell.name == "isotrim_array")
    polygons = top.get_polygons()
    (x0, y0), (x1, y1) = top.bounding_box()

    # Draw each layer flat, in its own colour
    figure, axes = pyplot.subplots(figsize=(6, 6 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    for (layer, datatype), name, colour in LAYERS:
        shapes = [polygon.points for polygon in polygons
                  if (polygon.layer, polygon.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"isotrim_array, {x1 - x0:.0f} by {y1 - y0:.0f} um", fontsize=9)
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    figure.tight_layout()
    figure.savefig(out, bbox_inches="tight", metadata={"Description": description})
    pyplot.close(figure)
    print(f"array_picture: wrote {out}")


def main():
    draw()


if __name__ == "__main__":
    main()
