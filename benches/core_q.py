import os
import re
from pathlib import Path

import numpy as np

import ganta_bench as bench
import measure

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["lshift", "vref", "bias_dac", "gbuf"]
JUNCTIONS = ROOT / "layout/biquad_core_wells.sp"

# held bias for q; the capacitances are read at both seg settings
SEG, CODE = 0, 64
F_PROBE = 5e6


def netlist(without_caps=False):
    path = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise bench.BenchError("SIGNOFF_NETLIST is not set or missing: run this bench through signoff")
    if not without_caps:
        return path
    text = path.read_text().replace("\n+", " ")
    kept = [line for line in text.splitlines() if not re.search(r"\bcap_cmim\b", line)]
    if len(kept) == len(text.splitlines()):
        raise bench.BenchError(f"{path} holds no cap_cmim")
    copy = bench.corner()["dir"] / "core_without_caps.spice"
    copy.write_text("\n".join(kept) + "\n")
    return copy


def deck(name, body, core):
    env = bench.corner()
    includes = [env["header"], core, JUNCTIONS] + [ROOT / "cells" / f"{cell}.sp" for cell in CELLS]
    for path in includes:
        if not Path(path).is_file():
            raise bench.BenchError(f"{path} is missing")
    text = f"* {name} at {env['name']}\n" + "".join(f'.include "{path}"\n' for path in includes) + body + "\n.end\n"
    path = env["dir"] / f"{name}.sp"
    path.write_text(text)
    bench.ngspice(path, env["dir"] / f"{name}.log", env["dir"])


def circuit(seg):
    env = bench.corner()
    text = bench.held_bias(env["vdd"], env["vddd"], seg, CODE) + """
* drawn core with the junctions of its wells, rings tied to vdda
xcore vin n1 n2 x2 x3 gb2 gb3 lp bp hp notch ib1 ib2 ib3 sega vdda vdda 0 biquad_core
xwells vin n1 n2 x2 x3 vdda 0 biquad_core_wells
xg2 vcm x2 x2 gb2 vdda 0 gbuf
xg3 vcm x3 x3 gb3 vdda 0 gbuf
"""
    for name in bench.OUTPUTS:
        text += f"vm{name} {name} {name}l 0\nr{name} {name}l halfref 1k noisy=0\nc{name} {name}l halfref 0.5p\n"
    return text


def core_q():
    env = bench.corner()

    # response from vin through 500 ohm
    body = circuit(SEG) + """
vin vs vcm dc 0 ac 1
rin vs vin 500 noisy=0
.control
ac dec 40 100k 30meg
wrdata response.dat i(vmlp) i(vmbp)
.endc
"""
    deck("response", body, netlist())
    freq, (lp, bp) = measure.read_complex(env["dir"] / "response.dat", 2)
    f0, q = measure.fit_biquad(freq, lp, bp)[:2]
    figures = {"q": q, "f0_mhz": f0 / 1e6}

    # a test current into one node while the other is held through 1 f, so that the loop is open and the
    # operating point unchanged; driving the node itself through 1 f leaves too few digits in its current
    cases = [(seg, node, other, True) for seg in (0, 1) for node, other in (("n1", "n2"), ("n2", "n1"))]
    cases += [(1, node, other, False) for node, other in (("n1", "n2"), ("n2", "n1"))]
    cores = {True: netlist(without_caps=True), False: netlist()}
    for seg, node, other, without_caps in cases:
        core = cores[without_caps]
        name = f"{node}_seg{seg}" if without_caps else f"{node}_total"
        body = circuit(seg) + f"""
rin vcm vin 500 noisy=0
ip{node} 0 {node} dc 0 ac 1
vp{other} p{other} 0 dc 0
cp{other} p{other} {other} 1
.control
ac lin 1 {F_PROBE} {F_PROBE}
wrdata {name}.dat v({node})
.endc
"""
        deck(name, body, core)
        _, (voltage,) = measure.read_complex(env["dir"] / f"{name}.dat", 1)
        admittance = 1 / voltage[0]
        figures[f"c_{name}_ff"] = float(np.imag(admittance) / (2 * np.pi * F_PROBE) * 1e15)

    # share of n1 and n2 that is not cmim, and the f0 step between the seg settings
    cmim = {node: figures[f"c_{node}_total_ff"] - figures[f"c_{node}_seg1_ff"] for node in ("n1", "n2")}
    shares = [np.mean([100 * figures[f"c_{node}_seg{seg}_ff"] / cmim[node] for node in cmim]) for seg in (0, 1)]
    figures["share_mean_pct"] = float(max(shares))
    figures["seg_step_pct"] = float(abs(sum(
        50 * (figures[f"c_{node}_seg1_ff"] - figures[f"c_{node}_seg0_ff"]) / cmim[node] for node in cmim)))
    bench.figures(figures)


if __name__ == "__main__":
    bench.main(core_q)
