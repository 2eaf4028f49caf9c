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


def wire_loads(text, ports):
    """The extracted capacitors of the nets inside some instances of a flat netlist, as lines for a deck
    that holds those instances as schematics.

    ports maps each instance to the deck's node for each outer net that the instance touches. Magic names
    a net n of instance x as x_n (x_y_n one level further down), which the deck reaches as x.y.n. A
    capacitor between two such nets stays between them. One from such a net to an outer net goes to that
    instance's node for the outer net, or to ground where it has none. Capacitors between two outer nets
    are dropped.
    """
    owners = {f"{name.lower()}_": name for name in ports}

    def owner(net):
        return next((name for prefix, name in owners.items() if net.lower().startswith(prefix)), None)

    lines = []
    for number_, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise ValueError(f"line {number_}: a capacitor needs two nets and a value: {line!r}")
        first, second = words[1], words[2]
        if owner(first) is None:
            first, second = second, first
        inside = owner(first)
        if inside is None:
            continue
        value = number(words[3])
        if value < 0:
            raise ValueError(f"line {number_}: negative capacitance in {line!r}")
        other = second.lower().replace("_", ".") if owner(second) else ports[inside].get(second, "0")
        lines.append(f"cw{len(lines)} {first.lower().replace('_', '.')} {other} {value:.6g}")
    if not lines:
        raise ValueError(f"no capacitor touches a net of {', '.join(ports)}")
    return lines


def drawn(text, cells, suffix="_drawn"):
    """Schematic subcircuits with their MOS devices as the extraction writes them (pre_layout=0, so that the
    kit's model leaves out the contact and overlap estimates that extracted wiring then supplies), each
    subcircuit renamed with suffix, and references among them renamed alike."""
    names = {cell.lower() for cell in cells}
    out, found = [], set()
    for number_, line in enumerate(text.replace("\n+", " ").splitlines(), 1):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        head = words[0].lower()
        if head in (".subckt", ".ends") and len(words) > 1 and words[1].lower() in names:
            found.add(words[1].lower())
            words[1] += suffix
        elif head.startswith("x"):
            plain = [k for k, word in enumerate(words) if "=" not in word]
            model = words[plain[-1]].lower()
            if model in names:
                words[plain[-1]] += suffix
            elif model in MOS:
                if any(word.lower().startswith("pre_layout=") for word in words):
                    raise ValueError(f"line {number_}: pre_layout is already set: {line!r}")
                words.append("pre_layout=0")
        out.append(" ".join(words))
    missing = names - found
    if missing:
        raise ValueError(f"no subcircuit {', '.join(sorted(missing))} in the text")
    return "\n".join(out) + "\n"
