"""Plot a drawn block's GDS as a small PNG for the docs.

    python3 -m layout.plot build/gds/mux16.gds doc/plots/layout_mux16.png
"""

import sys

import gdstk

from burtap import revision

from . import devices

# drawing order, bottom first
LAYERS = [
    (devices.NWELL, "#d8d0f0", "NWell"),
    (devices.PSD, "#f4e0c0", "pSD"),
    (devices.ACTIV, "#5fae5f", "Activ"),
    (devices.GATPOLY, "#d43c3c", "GatPoly"),
    (devices.CONT, "#202020", "Cont"),
    (devices.METAL1, "#3c6fd4", "Metal1"),
    (devices.VIA1, "#101060", "Via1"),
    (devices.METAL2, "#c8a020", "Metal2"),
    (devices.VIA2, "#604000", "Via2"),
    (devices.METAL3, "#b040b0", "Metal3"),
]


def plot(gds, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch, Polygon

    library = gdstk.read_gds(gds)
    top = library.top_level()
    if len(top) != 1:
        raise SystemExit(f"{gds}: expected one top cell, found {len(top)}")
    cell = top[0]
    polygons = cell.get_polygons()
    (x0, y0), (x1, y1) = cell.bounding_box()
    width = 7.0
    height = max(2.0, min(7.0, width * (y1 - y0) / (x1 - x0) + 0.8))
    figure, axes = plt.subplots(figsize=(width, height))
    handles = []
    for (layer, datatype), colour, name in LAYERS:
        shapes = [polygon for polygon in polygons if polygon.layer == layer and polygon.datatype == datatype]
        for polygon in shapes:
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none", alpha=0.55))
        if shapes:
            handles.append(Patch(facecolor=colour, alpha=0.55, label=name))
    for text in cell.get_labels():
        axes.annotate(text.text, text.origin, fontsize=5, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} um by {y1 - y0:.1f} um, drawn layout (layout/{cell.name}.py, "
                   f"commit {revision.commit()})", fontsize=9)
    axes.legend(handles=handles, fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    figure.tight_layout()
    figure.savefig(png, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    plot(sys.argv[1], sys.argv[2])
