import re

import ganta_bench as bench
import measure

# each ground buffer's loop, opened at its sense gate with the rest of its cell as it is drawn or written
LOOPS = {"cc2": ("biquad", "xg2", "x2"), "cc3": ("biquad", "xg3", "x3"), "ccr": ("ganta", "xgr", "xr")}
KEEP = {"biquad": None, "ganta": ("xccr", "xgr", "xsc", "xcmp")}

# top-level nodes of the two cells' ports; the others keep their own names
NODES = {"VIN": "vin", "VCM": "vcm", "VCMD": "vcmd", "LP": "lp", "BP": "bp", "HP": "hp", "NOTCH": "notch",
         "seg": "sega", "VDDA": "vdda", "VDDD": "vddd", "VSS": "0", "CLK": "clk", "ph_en": "ph_en", "cmp": "cmp"}

# the ends of both seg ranges bound the bias that the search can choose
BIASES = [(0, 0), (0, 127), (1, 0), (1, 127)]


def opened(cell):
    """The instances of a cell at the top level, with each ground buffer's sense input on its own node."""
    text = (bench.ROOT / "cells" / f"{cell}.sp").read_text().replace("\n+", " ")
    body = re.search(rf"^\.subckt\s+{cell}\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if body is None:
        raise bench.BenchError(f"cells/{cell}.sp has no subcircuit {cell}")
    lines, found = [], set()
    for line in body.group(1).splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        name = words[0].lower()
        if KEEP[cell] and name not in KEEP[cell]:
            continue
        plain = [k for k, word in enumerate(words) if "=" not in word]
        nodes = [NODES.get(words[k], words[k].lower()) for k in plain[1:-1]]
        extra = ""
        for loop, (owner, buffer, x) in LOOPS.items():
            if owner == cell and name == buffer:
                # gbuf in fb out ibias: the sense gate goes to its own node, driven from x through vinj
                nodes[1] = f"fb{loop}"
                extra = f"vinj{loop} fb{loop} {x} dc 0 ac 1\n"
                found.add(loop)
        params = [word for word in words[plain[-1] + 1:]]
        lines.append(" ".join([name] + nodes + [words[plain[-1]]] + params) + "\n" + extra)
    missing = [loop for loop, (owner, _, _) in LOOPS.items() if owner == cell and loop not in found]
    if missing:
        raise bench.BenchError(f"cells/{cell}.sp has no ground buffer for {', '.join(missing)}")
    return "".join(lines)


def stability():
    env = bench.corner()

    # voltage injection at a gate: the loop is unilateral there, so -v(x)/v(fb) is the return ratio
    seg, code = BIASES[0]
    body = bench.held_bias(env["vdd"], env["vddd"], seg, code)
    body += opened("biquad") + opened("ganta")
    body += "vin vs vcm dc 0\nrin vs vin 500 noisy=0\nvclk clk 0 0\nvph ph_en 0 0\ncdone cmp 0 5f\n"
    for node in bench.OUTPUTS:
        body += f"r{node} {node} halfref 1k noisy=0\nc{node} {node} halfref 0.5p\n"
    body += ".control\n"
    for k, (seg, code) in enumerate(BIASES):
        body += f"alter vsego dc = {seg * env['vddd']}\n"
        for bit, pin in enumerate(bench.CODE_BITS):
            body += f"alter v{pin}o dc = {((code >> (6 - bit)) & 1) * env['vddd']}\n"
        body += f"ac dec 40 1k 5g\nwrdata loops{k}.dat v(x2) v(fbcc2) v(x3) v(fbcc3) v(xr) v(fbccr)\n"
    body += ".endc\n"
    bench.run("loops", body)

    margins = {}
    for k, (seg, code) in enumerate(BIASES):
        freq, vectors = measure.read_complex(env["dir"] / f"loops{k}.dat", 6)
        for j, name in enumerate(LOOPS):
            loop = -vectors[2 * j] / vectors[2 * j + 1]
            margins[f"pm_{name}_seg{seg}_code{code}_deg"] = measure.phase_margin(freq, loop)

    index, worst = measure.worst(list(margins.values()), higher_is_worse=False)
    print(f"# least margin: {list(margins)[index]}")
    figures = {"pm_deg": worst}
    figures.update(margins)
    bench.figures(figures)


if __name__ == "__main__":
    bench.main(stability)
