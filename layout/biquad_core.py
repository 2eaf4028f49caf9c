import math
import os
import re
import sys
from collections import defaultdict

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rules  # noqa: E402


# klayout ends with status 0 after sys.exit("message"), so a failure prints its reason and exits with 1
def stop(message):
    print(message, file=sys.stderr)
    sys.exit(1)


if db.Library.library_by_name("SG13_dev") is None:
    stop("run with klayout -zz -r and KLAYOUT_PATH set to the kit's klayout folder")

# klayout -rd cells=FOLDER reads the schematics from elsewhere
CELLS = globals().get("cells", "cells")
GDS = globals().get("gds", "build/gds/biquad_core.gds")
JUNCTIONS = globals().get("junctions", "layout/biquad_core_wells.sp")

# rows from the bottom up: well, then groups of (well net, parts); a tap ties its group's well
CORE_ROWS = [
    ("iso", [("Y", ["ptap", "xm1b", "xm1a"]), ("X", ["xm2a", "xm2b", "ptap"])]),
    ("nwell", [("Y", ["ntap", "xm3b", "xm3a"]), ("X", ["xm4a", "xm4b", "ntap"])]),
    ("sub", [("VSS", ["ptap", "xcl1", "xsegn", "xgna", "xgno", "xgnb", "xgnf", "xrn", "ptap"])]),
    ("vdda", [("VDDA", ["ntap", "xcl3", "xsegi", "xgpa", "xgpo", "ntap", "xgpb", "xgpf", "xrp", "xrns", "ntap"])]),
    ("sub", [("VSS", ["ptap", "xnb", "xna", "xnba", "xnbb", "xrps", "ptap"])]),
    ("vdda", [("VDDA", ["ntap", "xpb", "xpa", "xpba", "ntap", "xpbb", "xpc", "ntap"])]),
]

# mirror copies in one row each, dummies at the ends; names a conveyor lacks are skipped
MIRROR_ROWS = [
    ("sub", [("VSS", ["ptap", "dummy", "xn4d", "xn4c", "xn2a", "xo1n", "xo2n", "xo3n", "dummy", "ptap"])]),
    ("sub", [("VSS", ["ptap", "xn4k", "xn2ak", "xn4ck", "xo1nk", "xo2nk", "xo3nk", "ptap", "xp2s", "xp4s", "ptap"])]),
    ("vdda", [("VDDA", ["ntap", "xp2k", "xp4ak", "xp2ck", "xo1pk", "ntap", "xo2pk", "xo3pk", "ntap", "xn4s", "xn2s", "xpg", "ntap"])]),
    ("vdda", [("VDDA", ["ntap", "dummy", "xp2d", "xp2c", "xp4a", "ntap", "xo1p", "xo2p", "xo3p", "dummy", "ntap"])]),
]

# conveyors left to right and where each puts its cc_core, so that the n1 wells of cc1 and cc3 meet
CONVEYORS = [("xcc1", "right"), ("xcc3", "left"), ("xcc2", "left")]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "nBuLay": (32, 0), "MIM": (36, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "Recog": (99, 31),
}

PITCH = 0.6
TRUNK_PITCH = 1.2
PART_SPACE = 0.7
WELL_GAP = 2.0
MARGIN = {"vdda": 0.62, "nwell": 0.8, "iso": 1.75, "sub": 0.3}
SIDE = {"vdda": 1.0, "nwell": 2.0, "iso": 2.8, "sub": 1.0}
HOLE_MARGIN = 0.7
RING = 1.05
CONVEYOR_GAP = 1.0

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001


def layer(name, purpose=None):
    number, datatype = LAYERS[name]
    return ly.layer(number, datatype if purpose is None else purpose)


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, name, text, x, y):
    cell.shapes(layer(name, 25)).insert(db.DText(text, x, y))


def grid(value, up=True):
    return (math.ceil if up else math.floor)(round(value / 0.01, 6)) * 0.01


def fmt(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(name))).merged()


# schematics
def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def subckt(name):
    text = open(os.path.join(CELLS, f"{name}.sp")).read().replace("\n+", " ")
    body = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if body is None:
        stop(f"{CELLS}/{name}.sp has no subcircuit {name}")
    devices, instances = {}, {}
    for line in body.group(2).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        if plain[-1] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            devices[plain[0]] = {"kind": plain[-1][-4:], "d": plain[1], "g": plain[2], "s": plain[3], "b": plain[4],
                                 "w": number(params["w"]) * 1e6, "l": number(params["l"]) * 1e6,
                                 "ng": int(params.get("ng", 1))}
        else:
            instances[plain[0]] = (plain[-1], plain[1:-1], params)
    return body.group(1).split(), devices, instances


# a transistor with a poly strap over its gates; pins are (terminal, x, y) and every stub leaves upwards
mos_cells = {}


def mos_cell(kind, w, l, ng):
    key = (kind, w, l, ng)
    if key not in mos_cells:
        pcell = ly.create_cell(f"{kind}HV", "SG13_dev", {"w": f"{fmt(w)}u", "l": f"{fmt(l)}u", "ng": str(ng)})
        cell = ly.create_cell(f"{kind}_w{fmt(w)}_l{fmt(l)}_ng{ng}".replace(".", "p"))
        cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans()))
        height = region(pcell, "Activ").bbox().to_dtype(ly.dbu).height()
        width = region(pcell, "Activ").bbox().to_dtype(ly.dbu).width()
        strips = sorted(p.bbox().to_dtype(ly.dbu).center().x for p in region(pcell, "Metal1").each())
        gates = sorted(p.bbox().to_dtype(ly.dbu) for p in region(pcell, "GatPoly").each())
        if len(strips) != ng + 1 or len(gates) != ng:
            stop(f"{kind} w={w} l={l} ng={ng}: the PCell drew {len(strips)} strips and {len(gates)} gates")

        gate_x = gates[0].center().x
        box(cell, "GatPoly", gates[0].left, height + 0.18, gates[-1].right, height + 0.5)
        square(cell, "Cont", gate_x, height + 0.34, 0.16)
        box(cell, "Metal1", gate_x - 0.15, height + 0.16, gate_x + 0.15, height + 0.52)
        square(cell, "Via1", gate_x, height + 0.34, 0.19)
        pins = [("g", gate_x, height + 0.34)]
        y = height - 0.2 if height >= 0.5 else height / 2
        for index, x in enumerate(strips):
            reach = 0.145 if height >= 0.5 else 0.22
            box(cell, "Metal1", x - 0.105, y - reach, x + 0.105, y + reach)
            square(cell, "Via1", x, y, 0.19)
            pins.append(("d" if index % 2 else "s", x, y))
        mos_cells[key] = (cell, width, height + 0.5, pins)
    return mos_cells[key]


tap_cells = {}


def tap_cell(kind, height):
    key = (kind, round(height, 3))
    if key not in tap_cells:
        cell = ly.create_cell(f"{kind}_h{fmt(height)}".replace(".", "p"))
        box(cell, "Activ", 0, 0, 0.5, height)
        if kind == "ptap":
            box(cell, "pSD", -0.03, -0.03, 0.53, height + 0.03)
        count = int((height - 0.3) / 0.36) + 1
        start = grid((height - 0.16 - (count - 1) * 0.36) / 2, up=False)
        for index in range(count):
            box(cell, "Cont", 0.17, start + index * 0.36, 0.33, start + index * 0.36 + 0.16)
        box(cell, "Metal1", 0.1, 0, 0.4, height)
        y = height - 0.2 if height >= 0.5 else height / 2
        square(cell, "Via1", 0.25, y, 0.19)
        tap_cells[key] = (cell, 0.5, height, [("s", 0.25, y)])
    return tap_cells[key]


# rows of parts, a channel of Metal3 tracks above each row (one track a net), Metal4 trunks between channels;
# trunks and the leaf's tracks run long, so they get twice the pitch to keep coupling off n1 and n2
class Block:
    def __init__(self, name, rows, devices, ports, below=None):
        self.cell = ly.create_cell(name)
        self.ports = ports
        self.wells, self.iso_tracks, self.trunks = [], [], {}
        placed = self.place(rows, devices)
        fixed, y, self.core_x, self.reserved = {}, 0.0, 0.0, []
        if below:
            block, where, nets = below
            self.width = max(self.width, block.width)
            self.core_x = self.width - block.width if where == "right" else 0.0
            self.cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(self.core_x, 0.0)))
            for port in block.ports:
                fixed[nets[port]] = (self.core_x + block.trunks[port], block.height)
            self.reserved = [self.core_x + x for x in block.trunks.values()]
            self.wells += [(kind, nets.get(net, net), area.moved(self.core_x, 0.0)) for kind, net, area in block.wells]
            y = block.height + WELL_GAP
        self.route(placed, y, fixed)

    def place(self, rows, devices):
        known, found = dict(devices), []
        for kind, groups in rows:
            row = []
            for net, items in groups:
                names = [item for item in items if item in ("ptap", "ntap", "dummy") or item in known]
                tallest = max(mos_cell(**sizes(known[item]))[2] - 0.5 for item in names if item in known)
                parts = []
                for index, item in enumerate(names):
                    if item in ("ptap", "ntap"):
                        parts.append((item, tap_cell(item, tallest), {"s": net}))
                    elif item == "dummy":
                        neighbour = next(other for other in names[index + 1:] + names[:index][::-1] if other in known)
                        parts.append((item, mos_cell(**sizes(known[neighbour])), {"d": net, "g": net, "s": net}))
                    elif known[item]["b"] != net:
                        stop(f"{self.cell.name}: {item} has its bulk on {known[item]['b']}, its well is on {net}")
                    else:
                        parts.append((item, mos_cell(**sizes(devices.pop(item))), known[item]))
                row.append((net, parts))
            found.append((kind, row))
        if devices:
            stop(f"{self.cell.name}: no place for {', '.join(sorted(devices))}")
        self.width = max(sum(part[1][1] for _, parts in row for part in parts) + PART_SPACE * sum(len(parts) - 1 for _, parts in row)
                         + 2 * SIDE[kind] * len(row) for kind, row in found)
        return found

    def route(self, placed, y, fixed):
        cell, channels = self.cell, []
        for position, (kind, row) in enumerate(placed):
            # parts left to right, a second group at the right edge
            pins, areas = [], []
            for index, (net, parts) in enumerate(row):
                length = sum(part[1][1] for part in parts) + PART_SPACE * (len(parts) - 1)
                x = SIDE[kind] if index == 0 else self.width - SIDE[kind] - length
                left = x
                for name, (part, width, height, part_pins), nets in parts:
                    cell.insert(db.DCellInstArray(part.cell_index(), db.DTrans(x, y)))
                    for terminal, px, py in part_pins:
                        pins.append((nets[terminal], x + px, y + py))
                    x += width + PART_SPACE
                top = y + max(part[1][2] for part in parts)
                areas.append((net, db.DBox(left, y, x - PART_SPACE, top)))
            top = max(area.top for _, area in areas)

            if kind == "vdda":
                box(cell, "NWell", areas[0][1].left - 0.62, y - 0.62, areas[-1][1].right + 0.62, top - 0.5 + 0.62)
            for net, area in areas:
                self.wells.append((kind, net, area))
                oxide = area.enlarged(0.62, 0.62)
                box(cell, "ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)

            # one track a net above the row
            nets = sorted({net for net, *_ in pins} | ({"iso"} if kind == "iso" else set()))
            tracks = {net: top + 0.6 + index * PITCH for index, net in enumerate(nets)}
            for net, x, py in pins:
                box(cell, "Metal2", x - 0.1, py - 0.145, x + 0.1, tracks[net] + 0.15)
                square(cell, "Via2", x, tracks[net], 0.19)
            spans = defaultdict(list)
            for net, x, _ in pins:
                spans[net].append(x)
            if kind == "iso":
                spans["iso"] += [0.3, self.width - 0.3]
                self.iso_tracks.append((tracks["iso"], 0.0, self.width))
            channels.append((tracks, spans))
            following = placed[position + 1][0] if position + 1 < len(placed) else "sub"
            y = max(tracks[nets[-1]] + 1.15, top + MARGIN[kind] + WELL_GAP + MARGIN[following]) + WELL_GAP

        # trunks for nets in more than one channel and for ports
        self.height = y - WELL_GAP
        where = defaultdict(list)
        for tracks, _ in channels:
            for net, track in tracks.items():
                where[net].append(track)
        taken = self.reserved
        slot = 0
        for net in sorted(where, key=lambda net: (-len(where[net]), net)):
            if net in fixed or (len(where[net]) < 2 and net not in self.ports):
                continue
            while any(abs(1.0 + slot * TRUNK_PITCH - x) < TRUNK_PITCH - 0.01 for x in taken):
                slot += 1
            self.trunks[net] = 1.0 + slot * TRUNK_PITCH
            slot += 1
            if self.trunks[net] > self.width - 1.0:
                self.width = self.trunks[net] + 1.0
        for net, (x, _) in fixed.items():
            self.trunks[net] = x
        # ports leave at the bottom edge, where the leaf's channel lies
        for net, x in self.trunks.items():
            ys = where.get(net, [])
            if net in fixed:
                if not ys:
                    continue
                low, high = fixed[net][1], max(ys) + 0.15
            elif net in self.ports:
                low, high = 0.0, (max(ys) + 0.15 if self.reserved else self.height)
            else:
                low, high = min(ys) - 0.15, max(ys) + 0.15
            box(cell, "Metal4", x - 0.15, low, x + 0.15, high)
            for track in ys:
                square(cell, "Via3", x, track, 0.19)
        for tracks, spans in channels:
            for net, track in tracks.items():
                xs = spans[net] + ([self.trunks[net]] if net in self.trunks else [])
                box(cell, "Metal3", min(xs) - 0.3, track - 0.15, max(xs) + 0.3, track + 0.15)


def sizes(device):
    return {"kind": device["kind"], "w": device["w"], "l": device["l"], "ng": device["ng"]}


def conveyor_block(cell_name, where):
    ports, devices, instances = subckt(cell_name)
    nets = dict(zip(core_ports, instances["xcore"][1]), iso="iso")
    named = {f"{cell_name}/{name}": device for name, device in devices.items()}
    rows = [(kind, [(net, [f"{cell_name}/{item}" if item.startswith("x") else item for item in items]) for net, items in groups])
            for kind, groups in MIRROR_ROWS]
    return Block(cell_name, rows, named, ports + ["iso"], below=(core, where, nets))


# isolated p-wells and source-tied n-wells, merged where equal nets meet
def source_wells(top, placed):
    groups = [[kind, net, area] for kind, net, area in placed if kind in ("iso", "nwell")]
    merged = True
    while merged:
        merged = False
        for first in groups:
            for second in groups:
                reach = 2 * SIDE[first[0]] + CONVEYOR_GAP + 0.01
                if first is not second and first[:2] == second[:2] and first[2].enlarged(reach, -0.01).overlaps(second[2]):
                    first[2] += second[2]
                    groups.remove(second)
                    merged = True
                    break
            if merged:
                break

    junctions, rings = [], []
    for kind, net, area in sorted(groups, key=lambda group: (group[0], group[2].left)):
        if kind == "nwell":
            well = area.enlarged(0.62, 0.62)
            box(top, "NWell", well.left, well.bottom, well.right, well.top)
            junctions.append(("ddnwpsub", net, well.width(), well.height()))
        else:
            hole = area.enlarged(HOLE_MARGIN, HOLE_MARGIN)
            left, bottom, right, upper = grid(hole.left, False), grid(hole.bottom, False), grid(hole.right), grid(hole.top)
            length, width = right - left + 2 * RING, upper - bottom + 2 * RING
            pcell = ly.create_cell("isolbox", "SG13_dev", {"l": f"{fmt(length)}u", "w": f"{fmt(width)}u", "cont_ring": "O"})
            top.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(left, bottom)))
            junctions.append(("isolbox", net, length, width))
            rings.append(db.DBox(left, bottom, right, upper))
    return junctions, rings


# unit capacitors with a ring of dummies; bottom plates (VSS) strapped on Metal5, since one sheet would need slits;
# TopMetal2 tracks in the gaps, n1 and n2 alternating
def cap_array(name, side, counts):
    cell = ly.create_cell(name)
    total = sum(counts.values())
    columns = max(2, math.ceil(math.sqrt(2 * total)))
    rows = math.ceil(total / columns)
    unit = ly.create_cell("cmim", "SG13_dev", {"w": f"{fmt(side)}u", "l": f"{fmt(side)}u"})
    inset = region(unit, "TopMetal1").bbox().to_dtype(ly.dbu).left
    gap = max(2.6, grid(1.7 - 2 * inset))
    pitch = side + gap
    width, height = (columns + 2) * pitch - gap, (rows + 2) * pitch - gap

    # C1 nearest the centre, then C2; a slot left over stays empty, since a dummy inside can't reach VSS
    middle = ((columns - 1) / 2, (rows - 1) / 2)
    order = sorted(((c, r) for r in range(rows) for c in range(columns)),
                   key=lambda p: ((p[0] - middle[0]) ** 2 + (p[1] - middle[1]) ** 2, p[1], p[0]))
    nets = {}
    for net in ("n1", "n2"):
        for _ in range(counts[net]):
            nets[order.pop(0)] = net

    def gap_x(g):
        return (g + 1) * pitch - gap / 2

    track_net = ["n1" if g % 2 == 0 else "n2" for g in range(columns + 1)]
    present = {(c, r) for r in range(rows + 2) for c in range(columns + 2)
               if not (0 < r <= rows and 0 < c <= columns) or (c - 1, r - 1) in nets}
    units, served = defaultdict(int), {}
    for row in range(rows + 2):
        for column in range(columns + 2):
            x, y = column * pitch, row * pitch
            inner = 0 < row <= rows and 0 < column <= columns
            net = nets.get((column - 1, row - 1), None if inner else "VSS")
            if net is None:
                continue
            cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))
            units[net] += 1
            centre = y + side / 2
            for dx, dy in ((1, 0), (0, 1)):
                if (column + dx, row + dy) in present:
                    if dx:
                        box(cell, "Metal5", x + side, centre - 1.0, x + pitch, centre + 1.0)
                    else:
                        box(cell, "Metal5", x + side / 2 - 1.0, y + side, x + side / 2 + 1.0, y + pitch)
            if net == "VSS":
                # a dummy's top plate goes down to its own bottom plate beside the MIM
                if row in (0, rows + 1):
                    sign = 1 if row == rows + 1 else -1
                    edge = y + side if sign > 0 else y
                    cx = x + side / 2
                    box(cell, "TopMetal1", cx - 1.0, edge - sign * 1.0, cx + 1.0, edge + sign * 2.3)
                    box(cell, "Metal5", cx - 1.0, edge, cx + 1.0, edge + sign * 2.3)
                    square(cell, "TopVia1", cx, edge + sign * 1.6, 0.42)
                else:
                    sign = 1 if column == columns + 1 else -1
                    edge = x + side if sign > 0 else x
                    box(cell, "TopMetal1", edge - sign * 1.0, centre - 1.0, edge + sign * 2.3, centre + 1.0)
                    box(cell, "Metal5", edge, centre - 1.0, edge + sign * 2.3, centre + 1.0)
                    square(cell, "TopVia1", edge + sign * 1.6, centre, 0.42)
                continue
            g = column - 1 if track_net[column - 1] == net else column
            sign = 1 if g == column - 1 else -1
            gx = gap_x(g)
            via = gx + sign * (gap / 2 + inset + 1.0)
            box(cell, "TopMetal2", gx, centre - 1.0, via + sign * 0.95, centre + 1.0)
            square(cell, "TopVia2", via, centre, 0.9)
            served[g] = max(served.get(g, 0.0), centre + 1.0)

    # both buses below the array: n1 on TopMetal1, n2 on TopMetal2 under it, crossing the n1 gap tracks
    # a gap track runs from its bus to the last tab that it serves, and unused gaps stay empty
    n1 = [gap_x(g) for g in sorted(served) if track_net[g] == "n1"]
    n2 = [gap_x(g) for g in sorted(served) if track_net[g] == "n2"]
    for g, end in served.items():
        gx = gap_x(g)
        if track_net[g] == "n1":
            box(cell, "TopMetal2", gx - 1.0, -7.0, gx + 1.0, end)
            square(cell, "TopVia2", gx, -6.0, 0.9)
        else:
            box(cell, "TopMetal2", gx - 1.0, -11.0, gx + 1.0, end)
    box(cell, "TopMetal1", min(n1) - 1.0, -7.0, max(n1) + 1.0, -5.0)
    box(cell, "TopMetal2", min(n2) - 1.0, -11.0, max(n2) + 1.0, -9.0)
    buses = {"n1": (min(n1), max(n1), -6.0, "TopMetal1"), "n2": (min(n2), max(n2), -10.0, "TopMetal2"),
             "VSS": (-0.3, -0.3, -0.3, "Metal5")}
    return cell, units, buses


def stack_down(cell, x, y, top_layer):
    chain = [("TopMetal2", 2.0, "TopVia2", 0.9), ("TopMetal1", 2.0, "TopVia1", 0.42), ("Metal5", 0.8, "Via4", 0.19)]
    start = [name for name, *_ in chain].index(top_layer)
    for name, pad, via, size in chain[start:]:
        square(cell, name, x, y, pad)
        square(cell, via, x, y, size)
    square(cell, "Metal4", x, y, 0.6)


def ring_nets(cell, rings):
    """The labelled metal net that each ring's Metal1 belongs to; LVS sees no device on a ring, so it can't tell."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
    regions = {name: l2n.make_layer(layer(name), name) for name in stack}
    texts = l2n.make_text_layer(layer("Metal3", 25), "labels")
    for name in stack:
        l2n.connect(regions[name])
    for index in range(1, len(stack), 2):
        l2n.connect(regions[stack[index - 1]], regions[stack[index]])
        l2n.connect(regions[stack[index]], regions[stack[index + 1]])
    l2n.connect(regions["Metal3"], texts)
    l2n.extract_netlist()
    nets = []
    for ring in rings:
        net = l2n.probe_net(regions["Metal1"], db.DPoint(ring.center().x, ring.bottom - 0.525))
        nets.append(net.name if net and net.name else "nothing")
    return nets


def write_junctions(path, name, junctions, ports):
    lines = ["* generated by layout/biquad_core.py (make layout) from the drawn wells; edit the script, not this file",
             f".subckt {name} {' '.join(ports)}"]
    for index, (kind, net, length, width) in enumerate(junctions):
        if kind == "isolbox":
            lines.append(f"xw{index} {net} iso VSS isolbox l={fmt(length)}u w={fmt(width)}u")
        else:
            lines.append(f"xw{index} {net} VSS ddnwpsub l={fmt(length)}u w={fmt(width)}u")
    lines.append(f".ends {name}")
    with open(path, "w") as file:
        file.write("\n".join(lines) + "\n")


# cc_core
core_ports, core_devices, _ = subckt("cc_core")
core = Block("cc_core", CORE_ROWS, dict(core_devices), core_ports + ["iso"])

# conveyors side by side
leaf_ports, _, leaf_instances = subckt("biquad_core")
leaf = ly.create_cell("biquad_core")
x, ends, wells, iso_tracks = 0.0, defaultdict(list), [], []
for name, where in CONVEYORS:
    cell_name, nets, _ = leaf_instances[name]
    block = conveyor_block(cell_name, where)
    leaf.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(x, 0.0)))
    ports = dict(zip(subckt(cell_name)[0], nets))
    ports["iso"] = "iso"
    for port, net in ports.items():
        ends[net].append(x + block.trunks[port])
    wells += [(kind, ports.get(net, net), area.moved(x, 0.0)) for kind, net, area in block.wells]
    iso_tracks += [(y, x + block.core_x + low, x + block.core_x + high) for y, low, high in core.iso_tracks]
    x += block.width + CONVEYOR_GAP

# wells, and a stub from each ring's upper corners to the iso track of its core
junctions, rings = source_wells(leaf, wells)
for ring in rings:
    for cx in (ring.left - 0.525, ring.right + 0.525):
        cy = ring.top + 0.525
        track = next(y for y, low, high in iso_tracks if low < cx < high and y > cy - 3.0)
        square(leaf, "Metal1", cx, cy, 0.4)
        square(leaf, "Via1", cx, cy, 0.19)
        box(leaf, "Metal2", cx - 0.1, min(cy - 0.145, track - 0.15), cx + 0.1, max(cy + 0.145, track + 0.15))
        square(leaf, "Via2", cx, track, 0.19)

# leaf channel below the conveyors, where their port trunks end
counts = defaultdict(int)
cap_side = None
for name, (model, nets, params) in leaf_instances.items():
    if model == "cap_cmim":
        counts[nets[0]] += 1
        side = number(params["w"]) * 1e6
        if cap_side not in (None, side) or number(params["l"]) != number(params["w"]):
            stop("capacitor units must be equal squares")
        cap_side = side
caps, units, buses = cap_array("cap_array", cap_side, counts)

base = -(MARGIN["iso"] + WELL_GAP)
tracks = {net: base - 0.6 - index * TRUNK_PITCH for index, net in enumerate(leaf_ports)}
reach = defaultdict(list)
for net, points in ends.items():
    for tx in points:
        box(leaf, "Metal4", tx - 0.15, tracks[net] - 0.15, tx + 0.15, 0.0)
        square(leaf, "Via3", tx, tracks[net], 0.19)
        reach[net].append(tx)

# capacitor array below, mirrored so that its buses face the channel; each rises on Metal4 to its track
caps_x, caps_y = 5.0, min(tracks.values()) - 14.0
taken = [tx for xs in reach.values() for tx in xs]
leaf.insert(db.DCellInstArray(caps.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(caps_x, caps_y))))
for net, (low, high, dy, top_layer) in buses.items():
    wanted = sum(reach[net]) / len(reach[net])
    sx = grid(min(max(wanted, caps_x + low), caps_x + high))
    sy = caps_y - dy
    px = sx
    while any(abs(px - tx) < 1.0 for tx in taken):
        px += 0.5 if px < caps_x + high or net == "VSS" else -0.5
    if net != "VSS":
        sx = px
    stack_down(leaf, sx, sy, top_layer)
    box(leaf, "Metal4", min(sx, px) - 0.3, sy - 0.3, max(sx, px) + 0.3, sy + 0.3)
    box(leaf, "Metal4", px - 0.3, sy, px + 0.3, tracks[net] + 0.15)
    square(leaf, "Via3", px, tracks[net], 0.19)
    reach[net].append(px)
    taken.append(px)
for net, track in tracks.items():
    xs = reach[net] or [1.0]
    box(leaf, "Metal3", min(xs) - 0.3, track - 0.15, max(xs) + 0.3, track + 0.15)
    label(leaf, "Metal3", net, min(xs), track)

# figures
print(f"cc_core {core.width:.1f} by {core.height:.1f} um; leaf {leaf.dbbox().width():.1f} by {leaf.dbbox().height():.1f} um")
print(f"capacitors: {units['n1']} units on n1, {units['n2']} on n2, {units['VSS']} dummies, {fmt(cap_side)} um square")
failed = rules.report(leaf)
drawn = (region(leaf, "nBuLay") & region(leaf, "Recog")).count()
listed = sum(1 for kind, *_ in junctions if kind == "isolbox")
tied = ring_nets(leaf, rings)
print(f"isolation rings: {drawn} drawn, {listed} isolbox junctions written, tied to {', '.join(sorted(set(tied)))}")
failed |= any(net != "iso" for net in tied)
for kind, net, length, width in junctions:
    print(f"  {kind} on {net}: {fmt(length)} by {fmt(width)} um")
failed |= drawn != listed
write_junctions(JUNCTIONS, "biquad_core_wells", junctions, ["VIN", "n1", "n2", "x2", "x3", "iso", "VSS"])

os.makedirs(os.path.dirname(GDS), exist_ok=True)
options = db.SaveLayoutOptions()
options.add_cell(leaf.cell_index())
ly.write(GDS, options)
if failed:
    stop("a measured rule failed")
