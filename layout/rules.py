import math
import sys

import klayout.db as db
import numpy

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
TIE_LIMIT = 20.0

# (metal, lines wider than, over a run above, space needed) in um
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)] + \
    [(metal, width, run, space) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")
     for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))] + \
    [("TopMetal2", 5.0, 50.0, 5.0)]


def region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boxes(polygons):
    return [piece.bbox() for polygon in polygons.each() for piece in polygon.decompose_trapezoids()]


def tie_distance(cell, step=0.05):
    """Largest distance in um from N+ Activ outside NWell to a p+ tie in the same p-well, and where it is.
    A p-well with N+ and no tie gives infinity."""
    dbu = cell.layout().dbu
    nwell, active, implant = region(cell, "NWell"), region(cell, "Activ"), region(cell, "pSD")
    if active.is_empty():
        raise ValueError(f"{cell.name} has no Activ")
    nplus = active - implant - nwell
    ties = (active & implant) - nwell
    pwells = db.Region(cell.bbox().enlarged(1000, 1000)) - nwell
    worst, where = 0.0, None
    for pwell in pwells.each():
        inside = db.Region(pwell)
        diffusion = nplus & inside
        if diffusion.is_empty():
            continue
        targets = numpy.array([[b.left, b.bottom, b.right, b.top] for b in boxes(ties & inside)], float) * dbu
        for piece in boxes(diffusion):
            b = piece.to_dtype(dbu)
            if len(targets) == 0:
                return math.inf, b.center()
            xs = numpy.linspace(b.left, b.right, max(2, int(b.width() / step) + 1))
            ys = numpy.linspace(b.bottom, b.top, max(2, int(b.height() / step) + 1))
            px, py = [axis.ravel()[:, None] for axis in numpy.meshgrid(xs, ys)]
            dx = numpy.maximum(numpy.maximum(targets[:, 0] - px, px - targets[:, 2]), 0)
            dy = numpy.maximum(numpy.maximum(targets[:, 1] - py, py - targets[:, 3]), 0)
            nearest = numpy.sqrt(dx * dx + dy * dy).min(axis=1)
            if nearest.max() > worst:
                worst = float(nearest.max())
                where = db.DPoint(float(px[nearest.argmax(), 0]), float(py[nearest.argmax(), 0]))
    return worst, where


def wide_spaces(cell, reach=10.0):
    """For each rule: (metal, width, run, space needed, least space beside such a line within reach um or None,
    whether any line is that wide)."""
    dbu = cell.layout().dbu
    found = []
    for metal, width, run, space in WIDE_RULES:
        shapes = region(cell, metal)
        half = int(round(width / 2 / dbu))
        wide = shapes.sized(-half).sized(half)
        least = None
        if not wide.is_empty():
            # space_check sees notches too, where a strap has merged the wide line with its neighbour
            pairs = shapes.space_check(int(round(max(reach, 2 * space) / dbu)), False, db.Metrics.Projection, None,
                                       int(round((run + 0.001) / dbu)), None)
            edges = wide.edges()
            distances = [pair.distance() * dbu for pair in pairs.each()
                         if not (db.Edges([pair.first, pair.second]) & edges).is_empty()]
            least = min(distances) if distances else None
        found.append((metal, width, run, space, least, not wide.is_empty()))
    return found


def report(cell, reach=10.0, ties=True):
    """Print both figures; True when either rule fails."""
    failed = False
    if ties:
        distance, where = tie_distance(cell)
        place = f" at ({where.x:.2f}, {where.y:.2f})" if where else ""
        print(f"{cell.name}: N+ Activ to a tie of its p-well, largest distance {distance:.2f} um{place} (LU.b, at most {TIE_LIMIT:g} um)")
        failed = distance > TIE_LIMIT
    for metal, width, run, space, least, any_wide in wide_spaces(cell, reach):
        if not any_wide:
            text = "no line this wide"
        elif least is None:
            text = f"no neighbour within {max(reach, 2 * space):g} um along a run above {run:g} um"
        else:
            text = f"least space {least:.3f} um"
            failed |= least < space - 1e-6
        print(f"{cell.name}: {metal} wider than {width:g} um, run above {run:g} um: {text} (at least {space:g} um)")
    return failed


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: rules.py GDS CELL")
    layout = db.Layout()
    layout.read(sys.argv[1])
    if not layout.has_cell(sys.argv[2]):
        sys.exit(f"{sys.argv[1]} has no cell {sys.argv[2]}")
    sys.exit(1 if report(layout.cell(sys.argv[2])) else 0)
