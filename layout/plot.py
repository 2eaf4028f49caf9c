import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# drawn bottom up
LAYERS = [
    ("NWell", (31, 0), "#d9c9a3"),
    ("nBuLay", (32, 0), "#b0a0d0"),
    ("Activ", (1, 0), "#4caf50"),
    ("GatPoly", (5, 0), "#d32f2f"),
    ("Metal1", (8, 0), "#1565c0"),
    ("Metal2", (10, 0), "#7b1fa2"),
    ("Metal3", (30, 0), "#00897b"),
    ("Metal4", (50, 0), "#f9a825"),
    ("MIM", (36, 0), "#90a4ae"),
    ("TopMetal2", (134, 0), "#e65100"),
]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot.py GDS CELL PNG")
    layout = db.Layout()
    layout.read(sys.argv[1])
    if not layout.has_cell(sys.argv[2]):
        sys.exit(f"{sys.argv[1]} has no cell {sys.argv[2]}")
    cell = layout.cell(sys.argv[2])
    box = cell.dbbox()
    figure, axes = plt.subplots(figsize=(6, 6 * box.height() / box.width()), dpi=150)
    for name, (number, datatype), colour in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        polygons = []
        for polygon in region.each():
            for piece in polygon.decompose_trapezoids():
                polygons.append([(point.x * layout.dbu, point.y * layout.dbu) for point in piece.each_point()])
        axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor="none", alpha=0.55, label=name))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper right", fontsize=6, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(sys.argv[3])


if __name__ == "__main__":
    main()
