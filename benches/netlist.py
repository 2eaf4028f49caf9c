from collections import OrderedDict

from measure import spice_number as number

MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def merge_fingers(text):
    """An extracted netlist with the fingers of each MOS device joined into one instance.

    Magic writes every finger as a transistor of its own. Fingers with the same model, gate, bulk,
    length and finger width, whose source and drain are the same pair of nets in either order, are
    one instance with ng fingers and the summed junctions, as the schematic writes them. Any line
    that is not a comment, a subcircuit line, a capacitor, a resistor or a kit instance is an error.
    """
    lines = text.replace("\n+", " ").splitlines()
    out, groups = [], OrderedDict()
    for number_, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        head = words[0].lower()
        if head in (".subckt", ".ends"):
            if head == ".ends":
                out.extend(joined(groups))
                groups.clear()
            out.append(line)
            continue
        if head[0] in "cr":
            out.append(line)
            continue
        if head[0] != "x":
            raise ValueError(f"line {number_}: cannot read {line!r}")
        plain = [word for word in words if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model = plain[-1].lower()
        if model not in MOS:
            out.append(line)
            continue
        if len(plain) != 6 or not {"w", "l"} <= params.keys():
            raise ValueError(f"line {number_}: a MOS device needs d g s b, w and l: {line!r}")
        drain, gate, source, bulk = plain[1:5]
        fingers = int(params.get("ng", "1"))
        width = number(params["w"]) / fingers
        key = (model, gate, bulk, frozenset((drain, source)), number(params["l"]), round(width * 1e9))
        group = groups.setdefault(key, {"name": plain[0], "drain": drain, "source": source, "ng": 0,
                                        "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "params": params})
        flipped = drain != group["drain"]
        group["ng"] += fingers
        for side, other in (("d", "s"), ("s", "d")):
            for kind in ("a", "p"):
                value = number(params.get(f"{kind}{other if flipped else side}", "0"))
                group[f"{kind}{side}"] += value
    if groups:
        raise ValueError("the netlist ends inside a subcircuit")
    return "\n".join(out) + "\n"


def joined(groups):
    lines = []
    for (model, gate, bulk, _, length, width), group in groups.items():
        extra = " ".join(f"{key}={value}" for key, value in group["params"].items()
                         if key not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        lines.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                     f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g} "
                     f"w={width * group['ng'] * 1e-9:.6g} l={length:.6g} ng={group['ng']} {extra}".rstrip())
    return lines
