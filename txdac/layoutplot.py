# =============================================================================================
# layoutplot.py: picture of the drawn array from its GDS
# =============================================================================================
"""Usage: python3 -m txdac.layoutplot [--gds build/gds/txdac_array.gds] [--out doc/array_layout.png]"""

import argparse

import gdstk

# layer, colour, opacity, legend
LAYERS = [
    ((1, 0),  "#2e8b57", 0.55, "Activ"),
    ((14, 0), "#f4a460", 0.25, "pSD (taps)"),
    ((5, 0),  "#d62728", 0.60, "GatPoly"),
    ((8, 0),  "#1f77b4", 0.30, "Metal1"),
    ((10, 0), "#9467bd", 0.35, "Metal2"),
    ((30, 0), "#e377c2", 0.45, "Metal3 (drains, spines)"),
    ((50, 0), "#bcbd22", 0.45, "Metal4 (vbn, vcas)"),
]

# drawn as outlines over the rest, which they would hide
OUTLINES = [((126, 0), "#ff7f0e", "TopMetal1 (avss straps, bars)")]


def draw(gds, out):
    """Plot the flattened top cell and return its width and height in um."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    top = gdstk.read_gds(gds).top_level()[0]
    flat = top.copy("flat").flatten()
    boxes = [polygon.bounding_box() for polygon in flat.polygons]
    left, bottom = min(box[0][0] for box in boxes), min(box[0][1] for box in boxes)
    right, upper = max(box[1][0] for box in boxes), max(box[1][1] for box in boxes)
    width, height = right - left, upper - bottom

    figure, axes = pyplot.subplots(figsize=(6.4, 6.8), dpi=110)
    for (layer, datatype), colour, alpha, _ in LAYERS:
        shapes = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for (layer, datatype), colour, _ in OUTLINES:
        shapes = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        axes.add_collection(PolyCollection(shapes, facecolors="none", edgecolors=colour, linewidths=1.2))
    axes.set_xlim(left, right)
    axes.set_ylim(bottom, upper)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"txdac_array, GDS from txdac/arraylayout.py: {width:.1f} x {height:.1f} um (drawn, not extracted)",
                   fontsize=9)
    figure.text(0.99, 0.005, "txdac/layoutplot.py", ha="right", va="bottom", fontsize=6, color="grey")
    handles = [Patch(color=colour, alpha=alpha, label=name) for _, colour, alpha, name in LAYERS]
    handles += [Patch(facecolor="none", edgecolor=colour, label=name) for _, colour, name in OUTLINES]
    axes.legend(handles=handles,
                loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=4, fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(out)
    return width, height


def main():
    parser = argparse.ArgumentParser(description="Draws a picture of the array's GDS.")
    parser.add_argument("--gds", default="build/gds/txdac_array.gds")
    parser.add_argument("--out", default="doc/array_layout.png")
    arguments = parser.parse_args()
    width, height = draw(arguments.gds, arguments.out)
    print(f"{arguments.out}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
