import math
import os
import re
import sys
from collections import defaultdict

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rules  # noqa: E402

if db.Library.library_by_name("SG13_dev") is None:
    sys.exit("run with klayout -zz -r and KLAYOUT_PATH set to the kit's klayout folder")

# capacitor array, one character a unit: 1 is C1 (n1), 2 is C2 (n2); a ring of dummies is added
CAP_SIDE = 14.8
CAP_PATTERN = [
    "221222",
    "212212",
    "122112",
    "221221",
    "212212",
    "222122",
]

# rows of cc_core from top to bottom: well, side of drains and gates, groups of (well net, items);
# sizes come from the cell file, a dummy copies its neighbour and a tap ties the group's well
CC_CORE_ROWS = [
    ("vdda", "down", [("VDDA", ["tap", "dummy", "xpb1", "xpb2", "xpa", "xpbb", "dummy", "tap"])]),
    ("vdda", "down", [("VDDA", ["tap", "dummy", "xpc1", "xpc2", "xpg1", "xpg2", "dummy", "tap"])]),
    ("vdda", "down", [("VDDA", ["xpq1", "xpq2", "xpbp", "tap", "xsegi", "xsw1", "xst1", "xst2", "xcl3"])]),
    ("nwell", "up", [("Y", ["tap", "xm3b", "xm3a"]), ("X", ["xm4a", "xm4b", "tap"])]),
    ("iso", "down", [("Y", ["tap", "xm1b", "xm1a"]), ("X", ["xm2a", "xm2b", "tap"])]),
    ("sub", "up", [("VSS", ["tap", "dummy", "xnb1", "xnb2", "xna", "xnbb", "dummy", "tap", "xnq", "xnq2", "xnbn"])]),
    ("sub", "up", [("VSS", ["tap", "xsegn", "xsn1", "xsn2", "xsn3", "xcl1", "tap"])]),
]
CC_CORE_PORTS = "Y X ib sega d2 d4 gb vbp vbn VDDA VSS".split()

# conveyors left to right; the wells of equal nets that meet are drawn as one
CONVEYORS = [("xcc1", {"Y": "VIN", "X": "n1"}), ("xcc3", {"Y": "n1", "X": "x3"}), ("xcc2", {"Y": "n2", "X": "x2"})]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "nBuLay": (32, 0), "MIM": (36, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1", "TopMetal1": "TopVia2"}

# routing pitches in um
STUB = 0.26
TRACK = 0.3
TRACK_PITCH = 0.6
TRUNK_PITCH = 0.6
PART_SPACE = 0.9
MARGIN = {"vdda": 1.6, "nwell": 1.7, "iso": 3.0, "sub": 0.6}
ENVELOPE = {"vdda": 0.62, "nwell": 0.8, "iso": 1.75, "sub": 0.0}
ROW_GAP = {("vdda", "vdda"): 0.0, ("vdda", "nwell"): 1.8, ("nwell", "iso"): 1.8, ("iso", "sub"): 1.0,
           ("vdda", "sub"): 1.0, ("sub", "sub"): 0.4}
HOLE_MARGIN = 0.7
NWELL_MARGIN = 0.8
RING = 1.05

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001


def layer(name, purpose=0):
    number, datatype = LAYERS[name]
    return ly.layer(number, purpose or datatype)


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, name, text, x, y):
    cell.shapes(layer(name, 25)).insert(db.DText(text, x, y))


def grid(value, step=0.01, up=True):
    return (math.ceil if up else math.floor)(round(value / step, 6)) * step


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, bottom, top):
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high):
        metal = METALS[index]
        if metal in ("Metal5", "TopMetal1"):
            raise ValueError("stacks end at Metal5")
        square(cell, VIAS[metal], x, y, 0.19)
        square(cell, metal, x, y, 0.3 if metal == "Metal1" else 0.4)
    square(cell, top, x, y, 0.3 if top == "Metal1" else 0.4)


def um(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def subckt(path, name):
    text = open(path).read().replace("\n+", " ")
    body = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    devices = {}
    for line in body.group(2).splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        if plain[-1] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            d, g, s, b = plain[1:5]
            devices[plain[0]] = {"kind": "pmos" if plain[-1].endswith("pmos") else "nmos", "d": d, "g": g, "s": s, "b": b,
                                 "w": um(params["w"]), "l": um(params["l"]), "ng": int(params.get("ng", 1))}
    return body.group(1).split(), devices


# transistors with strapped gates and a via on every strip
def fmt(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


mos_cells = {}


def mos_cell(kind, w, l, ng):
    key = (kind, w, l, ng)
    if key in mos_cells:
        return mos_cells[key]
    pcell = ly.create_cell("nmosHV" if kind == "nmos" else "pmosHV", "SG13_dev",
                           {"w": f"{fmt(w)}u", "l": f"{fmt(l)}u", "ng": str(ng)})
    cell = ly.create_cell(f"{kind}_w{fmt(w)}_l{fmt(l)}_ng{ng}".replace(".", "p"))
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans()))
    active = db.Region(pcell.begin_shapes_rec(layer("Activ"))).bbox().to_dtype(ly.dbu)
    strips = sorted(polygon.bbox().to_dtype(ly.dbu).center().x for polygon in db.Region(pcell.begin_shapes_rec(layer("Metal1"))).merged().each())
    gates = db.Region(pcell.begin_shapes_rec(layer("GatPoly"))).bbox().to_dtype(ly.dbu)
    height = active.height()
    if len(strips) != ng + 1:
        raise ValueError(f"{kind} w={w} l={l} ng={ng}: {len(strips)} strips")

    # gate strap over the first strip, contact and via above it
    gate_x = strips[0]
    box(cell, "GatPoly", gate_x - 0.15, height + 0.18, gates.right, height + 0.5)
    square(cell, "Cont", gate_x, height + 0.34, 0.16)
    box(cell, "Metal1", gate_x - 0.15, height + 0.18, gate_x + 0.15, height + 0.5)
    square(cell, "Via1", gate_x, height + 0.34, 0.19)

    pins = [("g", gate_x, height + 0.34)]
    for index, x in enumerate(strips):
        y = 0.145 if index % 2 == 0 else height - 0.145
        box(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        square(cell, "Via1", x, y, 0.19)
        pins.append(("s" if index % 2 == 0 else "d", x, y))
    mos_cells[key] = (cell, active.width(), height, pins)
    return mos_cells[key]


tap_cells = {}


def tap_cell(kind, height):
    key = (kind, round(height, 3))
    if key in tap_cells:
        return tap_cells[key]
    cell = ly.create_cell(f"{kind}_h{fmt(height)}".replace(".", "p"))
    box(cell, "Activ", 0, 0, 0.5, height)
    if kind == "ptap":
        box(cell, "pSD", -0.03, -0.03, 0.53, height + 0.03)
    count = int((height - 0.14 - 0.16) / 0.36) + 1
    start = grid((height - 0.16 - (count - 1) * 0.36) / 2, 0.005, up=False)
    for index in range(count):
        box(cell, "Cont", 0.17, start + index * 0.36, 0.33, start + index * 0.36 + 0.16)
    box(cell, "Metal1", 0.1, 0, 0.4, height)
    square(cell, "Via1", 0.25, 0.145, 0.19)
    tap_cells[key] = (cell, 0.5, height, [0.145])
    return tap_cells[key]


# a cell of rows of devices, joined by straight Metal3 tracks in the channels between rows and Metal4 trunks
class Rows:
    def __init__(self, name, rows, devices, ports):
        self.cell = ly.create_cell(name)
        self.rows, self.devices, self.ports = rows, dict(devices), ports
        self.sizes = devices
        self.wells = []
        self.place_rows()
        self.route()

    def parts(self, kind, groups):
        """Each group's parts: (name, nets for s d g, cell, width, height, pins)."""
        placed = []
        for net, items in groups:
            parts = []
            for index, item in enumerate(items):
                if item == "tap":
                    parts.append(("tap", None))
                elif item == "dummy":
                    neighbour = next(other for other in items[index + 1:] + items[:index][::-1] if other not in ("tap", "dummy"))
                    parts.append(("dummy", dict(self.sizes[neighbour], d=net, g=net, s=net)))
                else:
                    parts.append((item, self.devices.pop(item)))
            tallest = max((mos_cell(d["kind"], d["w"], d["l"], d["ng"])[2] for _, d in parts if d), default=1.0)
            group = []
            for name, device in parts:
                if device is None:
                    cell, width, height, ys = tap_cell("ntap" if kind in ("vdda", "nwell") else "ptap", max(tallest, 1.0))
                    group.append((name, {"s": net}, cell, width, height, [("s", 0.25, y) for y in ys]))
                else:
                    cell, width, height, pins = mos_cell(device["kind"], device["w"], device["l"], device["ng"])
                    group.append((name, device, cell, width, height, pins))
            placed.append((net, group))
        return placed

    def place_rows(self):
        self.placed = []
        widths = []
        for kind, side, groups in self.rows:
            groups = self.parts(kind, groups)
            lengths = [sum(part[3] for part in group) + PART_SPACE * (len(group) - 1) for _, group in groups]
            widths.append(sum(lengths) + 2 * MARGIN[kind] * len(groups))
            self.placed.append((kind, side, groups, lengths))
        if self.devices:
            raise ValueError(f"{self.cell.name}: no place for {', '.join(sorted(self.devices))}")
        self.width = max(widths)

        # x of each part; two groups go to the two sides
        self.layout_rows = []
        for kind, side, groups, lengths in self.placed:
            row = []
            for index, (net, group) in enumerate(groups):
                if len(groups) == 1:
                    x = grid((self.width - lengths[0]) / 2, up=False)
                elif index == 0:
                    x = MARGIN[kind]
                else:
                    x = self.width - MARGIN[kind] - lengths[index]
                parts = []
                for part in group:
                    parts.append((x, part))
                    x += part[3] + PART_SPACE
                row.append((net, parts))
            self.layout_rows.append((kind, side, row))

    def pins(self, row_index):
        """Pins of one row: (net, x, y above the row's base, side)."""
        kind, side, row = self.layout_rows[row_index]
        found = []
        for _, parts in row:
            for x, (name, device, cell, width, height, pins) in parts:
                for terminal, px, py in pins:
                    net = device[terminal]
                    up = (terminal in "dg") == (side == "up")
                    y = py if side == "up" else height - py
                    found.append((net, x + px, y, "up" if up else "down"))
        return found

    def envelope(self, row_index):
        kind, side, row = self.layout_rows[row_index]
        heights = [part[4] for _, parts in row for _, part in parts]
        bottom, top = 0.0, max(heights)
        if side == "up":
            top += 0.5
        else:
            bottom -= 0.5
        return bottom - ENVELOPE[kind], top + ENVELOPE[kind]

    def route(self):
        count = len(self.layout_rows)
        row_pins = [self.pins(index) for index in range(count)]

        # channel k lies above row k; channel count lies below the last row
        channels = [[] for _ in range(count + 1)]
        for index, pins in enumerate(row_pins):
            for net, x, y, side in pins:
                channels[index if side == "up" else index + 1].append((net, x, index, y, side))

        # trunks on Metal4 for nets in several channels and for ports
        where = defaultdict(set)
        xs = defaultdict(list)
        for number, pins in enumerate(channels):
            for net, x, *_ in pins:
                where[net].add(number)
                xs[net].append(x)
        reserved = []
        for kind, _, row in self.layout_rows:
            for _, parts in row:
                if kind == "iso":
                    left, right = parts[0][0], parts[-1][0] + parts[-1][1][3]
                    reserved += [(left - HOLE_MARGIN - RING - 0.6, left - HOLE_MARGIN + 0.6), (right + HOLE_MARGIN - 0.6, right + HOLE_MARGIN + RING + 0.6)]
        taken = {slot for slot in range(int(self.width / TRUNK_PITCH) + 1) if any(low < slot * TRUNK_PITCH < high for low, high in reserved)}
        self.trunks = {}
        for net in sorted(where, key=lambda net: (-len(xs[net]), net)):
            if len(where[net]) < 2 and net not in self.ports:
                continue
            middle = sorted(xs[net])[len(xs[net]) // 2]
            slots = range(2, int((self.width - 1.0) / TRUNK_PITCH))
            slot = min((s for s in slots if s not in taken), key=lambda s: abs(s * TRUNK_PITCH - middle))
            taken.add(slot)
            self.trunks[net] = slot * TRUNK_PITCH

        # tracks, constrained so that stubs from above and below never meet
        self.tracks = []
        for number, pins in enumerate(channels):
            spans = {}
            for net, x, *_ in pins:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
            for net in list(spans):
                if net in self.trunks:
                    low, high = spans[net]
                    spans[net] = (min(low, self.trunks[net]), max(high, self.trunks[net]))
            above = defaultdict(set)
            for upper in (pin for pin in pins if pin[4] == "down"):
                for lower in (pin for pin in pins if pin[4] == "up"):
                    if upper[0] != lower[0] and abs(upper[1] - lower[1]) < STUB + 0.24:
                        above[lower[0]].add(upper[0])
            levels, left = [], set(spans)
            while left:
                ready = sorted((net for net in left if not above[net] & left), key=lambda net: spans[net][0])
                if not ready:
                    raise ValueError(f"{self.cell.name}: stubs cross in channel {number} among {', '.join(sorted(left))}")
                level, right = [], -1e9
                for net in ready:
                    if spans[net][0] - 0.2 > right + 0.3:
                        level.append(net)
                        right = spans[net][1] + 0.2
                levels.append(level)
                left -= set(level)
            self.tracks.append((levels, spans, pins))

        # heights: channel k above row k
        y = 0.0
        self.row_base = []
        self.track_y = [dict() for _ in range(count + 1)]
        self.edges = []
        for number in range(count + 1):
            levels = self.tracks[number][0]
            need = len(levels) * TRACK_PITCH + 0.3
            if 0 < number < count:
                above_kind, below_kind = self.layout_rows[number - 1][0], self.layout_rows[number][0]
                need = max(need, ROW_GAP.get((above_kind, below_kind), 1.8))
            top = y
            for index, level in enumerate(levels):
                for net in level:
                    self.track_y[number][net] = top - 0.15 - (index + 0.5) * TRACK_PITCH
            y -= need
            self.edges.append((top, y))
            if number < count:
                bottom, top_of_row = self.envelope(number)
                base = y - top_of_row
                self.row_base.append(base)
                y = base + bottom
        self.height = -y
        shift = self.height
        self.row_base = [base + shift for base in self.row_base]
        self.track_y = [{net: value + shift for net, value in tracks.items()} for tracks in self.track_y]
        self.draw()

    def draw(self):
        cell = self.cell
        for index, (kind, side, row) in enumerate(self.layout_rows):
            base = self.row_base[index]
            for net, parts in row:
                for x, (name, device, part, width, height, pins) in parts:
                    if side == "up":
                        trans = db.DTrans(x, base)
                    else:
                        trans = db.DTrans(db.DTrans.M0, db.DVector(x, base + height))
                    cell.insert(db.DCellInstArray(part.cell_index(), trans))
                actives = db.DBox()
                for x, part in parts:
                    actives += db.DBox(x, base, x + part[3], base + part[4])
                self.wells.append((kind, net, actives))

        # stubs, tracks and trunks; stubs of one net that nearly meet on a track share a via
        vias = defaultdict(list)
        for index, pins in enumerate(self.pins(number) for number in range(len(self.layout_rows))):
            base = self.row_base[index]
            for net, x, y, side in pins:
                channel = index if side == "up" else index + 1
                if net not in self.track_y[channel]:
                    continue
                track = self.track_y[channel][net]
                y += base
                end = track - 0.15 if side == "down" else track + 0.15
                low, high = min(y - 0.145, end), max(y + 0.145, end)
                if high - low < 0.56:
                    high = low + 0.56 if side == "up" else high
                    low = high - 0.56 if side == "down" else low
                box(cell, "Metal2", x - STUB / 2, low, x + STUB / 2, high)
                vias[track].append(x)
        for track, xs in vias.items():
            xs.sort()
            last = None
            for x in xs:
                if last is not None and x - last < 0.5:
                    box(cell, "Metal2", last, track - 0.15, x, track + 0.15)
                    continue
                square(cell, "Via2", x, track, 0.19)
                last = x
        for number, (levels, spans, pins) in enumerate(self.tracks):
            for net, track in self.track_y[number].items():
                low, high = spans[net]
                middle, half = (low + high) / 2, max((high - low) / 2 + 0.2, 0.3)
                box(cell, "Metal3", middle - half, track - TRACK / 2, middle + half, track + TRACK / 2)
        self.labels = []
        for net, x in self.trunks.items():
            ys = [tracks[net] for tracks in self.track_y if net in tracks]
            low, high = min(ys) - 0.15, max(ys) + 0.15
            if net in self.ports:
                high = self.height
                self.labels.append((net, x, self.height - 0.2))
            box(cell, "Metal4", x - STUB / 2, low, x + STUB / 2, high)
            for y in ys:
                square(cell, "Via3", x, y, 0.19)

        # the supply well, thick oxide over everything
        supply = [actives for kind, net, actives in self.wells if kind == "vdda"]
        if supply:
            box(cell, "NWell", 0.9, min(a.bottom for a in supply) - 0.62, self.width - 0.9, max(a.top for a in supply) + 0.62)
        # thick oxide everywhere but on the isolation rings, which the parent draws around the iso groups
        outline = self.cell.dbbox()
        oxide = db.Region(db.DBox(0.3, outline.bottom - 0.3, self.width - 0.3, outline.top + 0.3).to_itype(ly.dbu))
        for kind, net, actives in self.wells:
            if kind == "iso":
                band = HOLE_MARGIN + RING + 0.35
                oxide -= db.Region(db.DBox(0, actives.bottom - band, self.width, actives.top + band).to_itype(ly.dbu))
        for kind, net, actives in self.wells:
            if kind == "iso":
                oxide += db.Region(actives.enlarged(0.6, 0.6).to_itype(ly.dbu))
        cell.shapes(layer("ThickGateOx")).insert(oxide.merged())


# source-tied wells, drawn around the groups of one or more cells; groups of one net that meet share a well
def source_wells(top, placed):
    groups = []
    for rows, trans, nets in placed:
        for kind, net, actives in rows.wells:
            if kind in ("nwell", "iso"):
                groups.append([kind, nets.get(net, net), trans * actives])
    merged = True
    while merged:
        merged = False
        for first in groups:
            for second in groups:
                if first is not second and first[:2] == second[:2] and \
                        first[2].enlarged(2 * MARGIN[first[0]] + 0.01, 0.0).overlaps(second[2]):
                    first[2] += second[2]
                    groups.remove(second)
                    merged = True
                    break
            if merged:
                break

    junctions, stacks = [], []
    for kind, net, actives in sorted(groups, key=lambda group: (group[0], group[2].left)):
        if kind == "nwell":
            well = actives.enlarged(NWELL_MARGIN, NWELL_MARGIN)
            box(top, "NWell", well.left, well.bottom, well.right, well.top)
            junctions.append(("ddnwpsub", net, well.width(), well.height()))
        else:
            hole = actives.enlarged(HOLE_MARGIN, HOLE_MARGIN)
            left, bottom = grid(hole.left, up=False), grid(hole.bottom, up=False)
            right, upper = grid(hole.right), grid(hole.top)
            length, width = right - left + 2 * RING, upper - bottom + 2 * RING
            pcell = ly.create_cell("isolbox", "SG13_dev", {"l": f"{fmt(length)}u", "w": f"{fmt(width)}u", "cont_ring": "O"})
            top.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(left, bottom)))
            junctions.append(("isolbox", net, length, width))
            middle = (bottom + upper) / 2
            for x in (left - RING / 2 - 0.015, right + RING / 2 + 0.015):
                via_stack(top, x, middle, "Metal1", "Metal5")
                stacks.append((x, middle))

    # the rings join on Metal5
    for y in sorted({y for _, y in stacks}):
        xs = [x for x, level in stacks if level == y]
        box(top, "Metal5", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
    if len({y for _, y in stacks}) > 1:
        x = min(x for x, _ in stacks)
        box(top, "Metal5", x - 0.2, min(y for _, y in stacks), x + 0.2, max(y for _, y in stacks))
    return junctions, stacks


# unit capacitors with a ring of dummies; Metal5 bottom plates on VSS, TopMetal2 tracks over the gaps
CAP_BORDER = 3.0


def cap_array(name):
    cell = ly.create_cell(name)
    rows, columns = len(CAP_PATTERN), len(CAP_PATTERN[0])
    unit = ly.create_cell("cmim", "SG13_dev", {"w": f"{fmt(CAP_SIDE)}u", "l": f"{fmt(CAP_SIDE)}u"})

    # the PCell's top plate may overhang its MIM, so the gap keeps the plates 1.64 um apart
    inset = db.Region(unit.begin_shapes_rec(layer("TopMetal1"))).bbox().to_dtype(ly.dbu).left
    gap = max(1.2, grid(1.7 - 2 * inset))
    pitch = CAP_SIDE + gap
    width, height = (columns + 2) * pitch - gap, (rows + 2) * pitch - gap
    box(cell, "Metal5", -CAP_BORDER, -CAP_BORDER, width + CAP_BORDER, height + CAP_BORDER)

    # gap g lies left of column g of the pattern; its track is n1 when g is even
    def gap_x(g):
        return (g + 1) * pitch - gap / 2

    track_net = ["n1" if g % 2 == 0 else "n2" for g in range(columns + 1)]
    bus = {"n1": height + CAP_BORDER + 1.0, "n2": -CAP_BORDER - 4.0}
    units = defaultdict(int)
    for row in range(rows + 2):
        for column in range(columns + 2):
            x, y = column * pitch, row * pitch
            cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
            inner = 0 < row <= rows and 0 < column <= columns
            net = {"1": "n1", "2": "n2"}[CAP_PATTERN[rows - row][column - 1]] if inner else "VSS"
            units[net] += 1
            middle = y + CAP_SIDE / 2
            if net == "VSS":
                # dummy top plate down to the bottom plates, outside its own MIM
                if row == 0 or row == rows + 1:
                    sign = 1 if row == rows + 1 else -1
                    edge = y + CAP_SIDE if sign > 0 else y
                    cx = x + CAP_SIDE / 2
                    box(cell, "TopMetal1", cx - 1.0, edge - sign * 1.0, cx + 1.0, edge + sign * 2.3)
                    square(cell, "TopVia1", cx, edge + sign * 1.6, 0.42)
                else:
                    sign = 1 if column == columns + 1 else -1
                    edge = x + CAP_SIDE if sign > 0 else x
                    box(cell, "TopMetal1", edge - sign * 1.0, middle - 1.0, edge + sign * 2.3, middle + 1.0)
                    square(cell, "TopVia1", edge + sign * 1.6, middle, 0.42)
                continue

            # a tab off the gap track of the unit's net, left or right
            g = column - 1 if track_net[column - 1] == net else column
            side = 1 if g == column - 1 else -1
            gx = gap_x(g)
            via = gx + side * (gap / 2 + inset + 1.0)
            box(cell, "TopMetal2", gx, middle - 1.0, via + side * 0.95, middle + 1.0)
            square(cell, "TopVia2", via, middle, 0.9)

    for g in range(columns + 1):
        gx, net = gap_x(g), track_net[g]
        if net == "n1":
            low, high = -CAP_BORDER + 1.0, bus[net] + 3.0
        else:
            low, high = bus[net], height + CAP_BORDER - 1.0
        box(cell, "TopMetal2", gx - 1.0, low, gx + 1.0, high)
    ends = {}
    for net, y in bus.items():
        xs = [gap_x(g) for g in range(columns + 1) if track_net[g] == net]
        box(cell, "TopMetal2", min(xs) - 1.0, y, max(xs) + 1.0, y + 3.0)
        ends[net] = (min(xs), y + 1.5)
    return cell, units, ends


def count_rings(cell, junctions):
    rings = db.Region(cell.begin_shapes_rec(layer("nBuLay"))).merged() & db.Region(cell.begin_shapes_rec(ly.layer(99, 31)))
    drawn = rings.count()
    listed = sum(1 for kind, *_ in junctions if kind == "isolbox")
    print(f"{cell.name}: {drawn} isolation rings drawn, {listed} isolbox junctions listed")
    return drawn != listed


def write_junctions(path, name, junctions, ports):
    lines = [f"* generated by layout/biquad_core.py from the drawn wells; rerun it after a change of the layout",
             f".subckt {name} {' '.join(ports)}"]
    for index, (kind, net, length, width) in enumerate(junctions):
        if kind == "isolbox":
            lines.append(f"xw{index} {net} iso VSS isolbox l={fmt(length)}u w={fmt(width)}u")
        else:
            lines.append(f"xw{index} {net} VSS ddnwpsub l={fmt(length)}u w={fmt(width)}u")
    lines.append(f".ends {name}")
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")


# cells
def write(cell, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    ly.write(path, options)


ports, devices = subckt("cells/cc_core.sp", "cc_core")
core = Rows("cc_core", CC_CORE_ROWS, devices, CC_CORE_PORTS)
print(f"cc_core: {core.width:.2f} um by {core.height:.2f} um")

# one conveyor core with its own wells, for checks of the cell alone
alone = ly.create_cell("cc_core_wells")
alone.insert(db.DCellInstArray(core.cell.cell_index(), db.DTrans()))
junctions, stacks = source_wells(alone, [(core, db.DTrans(), {})])
for net, x, y in core.labels:
    label(alone, "Metal4", net, x, y)
label(alone, "Metal5", "iso", *stacks[0])
failed = rules.report(alone) | count_rings(alone, junctions)
write_junctions("build/layout/cc_core_wells_junctions.sp", "cc_core_wells_junctions", junctions, ["Y", "X", "iso", "VSS"])

caps, units, bus = cap_array("cap_array")
for net, (x, y) in bus.items():
    label(caps, "TopMetal2", net, x, y)
label(caps, "Metal5", "VSS", -CAP_BORDER / 2, -CAP_BORDER / 2)
print(f"cap_array: {units['n1']} units on n1, {units['n2']} on n2, {units['VSS']} dummies, each {CAP_SIDE:g} um square")
failed |= rules.report(caps, ties=False)

# the leaf as far as it is drawn
leaf = ly.create_cell("biquad_core")
placed = []
for index, (name, nets) in enumerate(CONVEYORS):
    trans = db.DTrans(index * core.width, 0.0)
    leaf.insert(db.DCellInstArray(core.cell.cell_index(), trans))
    placed.append((core, trans, nets))
junctions, stacks = source_wells(leaf, placed)
leaf.insert(db.DCellInstArray(caps.cell_index(), db.DTrans(0.0, core.height + 10.0)))
failed |= rules.report(leaf) | count_rings(leaf, junctions)
write_junctions("layout/biquad_core_wells.sp", "biquad_core_wells", junctions, ["VIN", "n1", "n2", "x2", "x3", "iso", "VSS"])

write(leaf, "build/gds/biquad_core.gds")
write(alone, "build/layout/cc_core_wells.gds")
write(caps, "build/layout/cap_array.gds")
if failed:
    sys.exit("a measured rule failed")
