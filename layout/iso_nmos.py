import os
import sys

import klayout.db as db

if db.Library.library_by_name("SG13_dev") is None:
    sys.exit("run with klayout -zz -r and KLAYOUT_PATH set to the kit's klayout folder")

ly = db.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("iso_nmos")

ACTIV = ly.layer(1, 0)
GATPOLY = ly.layer(5, 0)
CONT = ly.layer(6, 0)
METAL1 = ly.layer(8, 0)
METAL1_TEXT = ly.layer(8, 25)
PSD = ly.layer(14, 0)


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))


def contacts(x1, y1, x2, y2):
    size, pitch = 0.16, 0.36
    count = int((y2 - y1 - size) / pitch) + 1
    y = (y1 + y2 - size - (count - 1) * pitch) / 2
    x = (x1 + x2 - size) / 2
    for index in range(count):
        box(CONT, x, y + index * pitch, x + size, y + index * pitch + size)


# the ptap1 PCell is avoided because it labels its tap sub!, which would name
# the isolated well after the substrate
def ptap(x, y, height):
    box(ACTIV, x, y, x + 0.5, y + height)
    box(PSD, x - 0.03, y - 0.03, x + 0.53, y + height + 0.03)
    contacts(x, y + 0.07, x + 0.5, y + height - 0.07)
    box(METAL1, x + 0.07, y, x + 0.43, y + height)


def label(text, x, y):
    top.shapes(METAL1_TEXT).insert(db.DText(text, x, y))


def place(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# isolation ring, hole from (0, 0) to (5.9, 4.9)
place("isolbox", {"l": "8u", "w": "7u", "cont_ring": "O"}, 0, 0)
label("ISO", 2.95, -0.6)

# device, sources at x 2.07 and 4.83, drain at 3.45
dx, dy = 2.0, 1.5
place("nmosHV", {"w": "2.5u", "l": "1u", "ng": "2"}, dx, dy)

# gate strap and contact
box(GATPOLY, dx + 0.34, dy + 1.43, dx + 2.72, dy + 1.75)
box(GATPOLY, dx + 2.72, dy + 1.43, dx + 3.3, dy + 2.05)
box(CONT, dx + 2.93, dy + 1.66, dx + 3.09, dy + 1.82)
box(METAL1, dx + 2.86, dy + 1.59, dx + 3.16, dy + 2.25)
label("g", dx + 3.01, dy + 2.1)

# drain over the strap
box(METAL1, dx + 1.45, dy + 1.25, dx + 1.61, dy + 2.8)
label("d", dx + 1.53, dy + 2.6)

# well tap and sources
ptap(0.7, dy, 1.25)
box(METAL1, 0.77, 0.9, dx + 2.99, 1.2)
box(METAL1, 0.77, 1.2, 1.13, dy)
box(METAL1, dx + 0.07, 1.2, dx + 0.23, dy)
box(METAL1, dx + 2.83, 1.2, dx + 2.99, dy)
label("s", 1.5, 1.05)

# substrate tap
ptap(-2.4, 0.0, 4.9)
label("VSS", -2.15, 2.45)

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/iso_nmos.gds")
