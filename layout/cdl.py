import re
import sys
from pathlib import Path

# The CDL form of a drawn cell for the kit's KLayout LVS deck, with the isolation junctions that the layout
# script wrote added to the cell. The deck ties an isolbox's isolation terminal to its nBuLay alone, so each
# one gets a net of its own here, and the ring's tie is judged by signoff's LVS through the iso port.
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


def lines_of(path, seen=None):
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    found = []
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            found += lines_of(path.parent / words[1].strip("\"'"), seen)
        else:
            found.append(line)
    return found


def subckts(path):
    found, name = {}, None
    for line in lines_of(path):
        line = line.split("$")[0].rstrip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def convert(words, junction):
    name, plain = words[0], [word for word in words if "=" not in word]
    params = [word for word in words if "=" in word]
    model, nets = plain[-1], plain[1:-1]
    if model in MOS:
        return f"M{name[1:]} {' '.join(nets)} {model} {' '.join(params)}"
    if model == "cap_cmim":
        return f"C{name[1:]} {' '.join(nets)} cap_cmim {' '.join(params)}"
    if model == "isolbox":
        return f"D{name[1:]} {nets[0]} iso_{junction} {nets[2]} isolbox {' '.join(params)}"
    if model == "ddnwpsub":
        return None
    return " ".join(words)


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: cdl.py CELL JUNCTIONS SCHEMATIC...")
    cell, junctions, schematics = sys.argv[1], sys.argv[2], sys.argv[3:]
    cells = {}
    for path in schematics:
        cells.update(subckts(path))
    if cell not in cells:
        sys.exit(f"no subcircuit {cell} in {' '.join(schematics)}")
    for ports, devices in subckts(junctions).values():
        cells[cell][1].extend(devices)
    count = 0
    for name, (ports, devices) in cells.items():
        print(f".SUBCKT {name} {' '.join(ports)}")
        for words in devices:
            count += 1
            line = convert(words, count)
            if line:
                print(line)
        print(f".ENDS {name}")


if __name__ == "__main__":
    main()
