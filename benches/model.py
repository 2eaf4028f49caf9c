import re
import subprocess
import sys

import numpy as np

import ganta_bench as bench
import measure
import netlist

sys.path.insert(0, str(bench.ROOT / "model"))
import fit  # noqa: E402

MODEL = bench.ROOT / "model" / "ganta.va"
I_REF = 10e-6
F_LAW = 10e3
F_LAG = (5e6, 15e6)
CODES = range(0, 128, 4)
HALF_CODES = range(2, 128, 8)
LAW_POINTS = 12
SWEEP = 0.3

# the conveyors as the leaf draws them
DRAWN = ["cc_core", "cc1", "cc2", "cc3"]

# the conveyor deck's node for each net of the leaf that a conveyor touches; n1 is cc1's x, cc2's output and
# cc3's y
LEAF_PORTS = {
    "xcc1": {"VIN": "y1", "n1": "x1", "NOTCH": "notch", "HP": "hp1"},
    "xcc2": {"n2": "y2", "x2": "x2", "n1": "n1", "LP": "lp", "HP": "hp2"},
    "xcc3": {"n1": "y3", "x3": "x3", "n2": "n2", "BP": "bp"},
}

# outputs of each conveyor, with the sign that makes each transfer positive against its x current
OUTPUTS = {"cc1": {"notch": -1, "hp": 1}, "cc2": {"n1": -1, "lp": -1, "hp": 1}, "cc3": {"n2": 1, "bp": -1}}


def deck(name, body):
    """A block deck: the corner's header, the drawn leaf and every cell, as the whole-circuit benches have them.
    It keeps sparse 1.3: with KLU the law deck found no operating point at ss_cold and ff_cold (a singular
    matrix at a device node of cc2's output copies)."""
    return bench.run(name, body, klu=False)


def load_lines(nodes):
    """The next stage's load on each node: 1 kohm and 0.5 pF to VDDA/2, through a current probe."""
    return "".join(f"vm{node} {node} {node}l 0\nr{node} {node}l halfref 1k noisy=0\nc{node} {node}l halfref 0.5p\n"
                   for node in nodes)


def bits(code, half):
    levels = {"half": half}
    levels.update({name: (code >> (6 - k)) & 1 for k, name in enumerate(bench.CODE_BITS)})
    return levels


def dac_law():
    """bias_dac's core copy (ib1) and replica copy (ibr) at every code, each into the diodes that it feeds."""
    env = bench.corner()
    settings = [(code, 0) for code in CODES] + [(code, 1) for code in HALF_CODES] + [(127, 0), (127, 1)]
    body = bench.held_bias(env["vdd"], env["vddd"], 0, 0) + """
* the conveyors' and the replica cells' input diodes, as cc_core's xpb
vm1 ib1 d1 0
xd1 d1 d1 vdda vdda sg13_hv_pmos w=45.72u l=2u ng=4
xd2 ib2 ib2 vdda vdda sg13_hv_pmos w=45.72u l=2u ng=4
xd3 ib3 ib3 vdda vdda sg13_hv_pmos w=45.72u l=2u ng=4
vmr ibr dr 0
xdr1 dr dr vdda vdda sg13_hv_pmos w=45.72u l=2u ng=4
xdr2 dr dr vdda vdda sg13_hv_pmos w=45.72u l=2u ng=4
.control
"""
    for k, (code, half) in enumerate(settings):
        for pin, level in bits(code, half).items():
            body += f"alter v{pin}o dc = {level * env['vddd']}\n"
        body += f"op\nlet core{k} = i(vm1)\nlet rep{k} = i(vmr)\necho \"core{k} = $&core{k}\"\necho \"rep{k} = $&rep{k}\"\n"
    body += ".endc\n"
    found = bench.values(deck("dac", body))
    code, half = np.array(settings).T
    # each output sinks its current from the diodes
    core = -np.array(bench.need(found, *[f"core{k}" for k in range(len(settings))]))
    rep = -np.array(bench.need(found, *[f"rep{k}" for k in range(len(settings))]))
    core_dac, core_error = fit.fit_dac(code, half, core)
    rep_dac, rep_error = fit.fit_dac(code, half, rep)
    return core_dac, rep_dac, max(core_error, rep_error)


def currents(dac):
    """Bias points that span the DAC's range."""
    return np.geomspace(dac(0), dac(127, 1), LAW_POINTS)


def conveyor_law(dac):
    """Small-signal rx of cc2 on its ground buffer against its bias current, at each seg."""
    env = bench.corner()
    body = f"""
vdda vdda 0 {env['vdd']}
vcm vcm 0 {env['vdd'] / 2}
vhalf halfref 0 {env['vdd'] / 2}
vseg seg 0 0
* the bias sinks the current of bias_dac's law from the conveyor's input diode, with no shunt, because
* the law already holds the dac's output conductance at that diode's voltage
iib ib 0 10u
cib ib 0 1p
vy y vcm dc 0 ac 1
xc2 y x ib seg gb n1 lp hp vdda 0 cc2
xg vcm xs xs gb vdda 0 gbuf
vx xs x 0
vn1 n1 halfref 0
""" + load_lines(["lp", "hp"]) + ".control\nset store = $curplot\n"
    points = currents(dac)
    for seg in (0, 1):
        body += f"alter vseg dc = {seg * env['vdd']}\n"
        for k, current in enumerate(points):
            body += (f"alter iib dc = {current:.6e}\nac lin 1 {F_LAW} {F_LAW}\n"
                     f"let rx{seg}_{k} = 1/mag(i(vx))\necho \"rx{seg}_{k} = $&rx{seg}_{k}\"\n"
                     "destroy $curplot\nsetplot $store\n")
    body += ".endc\n"
    found = bench.values(deck("law", body))
    return [fit.fit_law(points, bench.need(found, *[f"rx{seg}_{k}" for k in range(len(points))]), I_REF)
            for seg in (0, 1)]


def replica_law(dac):
    """The replica's rx at vd, vd/(4 iout), against its bias current at each seg, with S held at VCMD."""
    env = bench.corner()
    body = f"""
xref vcm vcmd vdda 0 vref
vdda vdda 0 {env['vdd']}
vseg sega 0 0
iib ibr 0 20u
cib ibr 0 1p
xccr vcmd xr ibr sega gbr s vdda 0 ccr
xgr vcm xr xr gbr vdda 0 gbuf
es sv 0 vcmd 0 1
vs s sv 0
.control
"""
    points = currents(dac)
    for seg in (0, 1):
        body += f"alter vseg dc = {seg * env['vdd']}\n"
        for k, current in enumerate(points):
            body += (f"alter iib dc = {current:.6e}\nop\n"
                     f"let rx{seg}_{k} = (v(vcmd) - v(xr))/(4*i(vs))\necho \"rx{seg}_{k} = $&rx{seg}_{k}\"\n")
    body += ".endc\n"
    found = bench.values(deck("replica_law", body))
    return [fit.fit_law(points, bench.need(found, *[f"rx{seg}_{k}" for k in range(len(points))]), I_REF)
            for seg in (0, 1)]


def switched_capacitor():
    """Csw at this corner: sc_res's capacitor measured in AC, with the switches' junctions on its top plate
    that sc_res names beside it."""
    line = re.search(r"^xcsw\s+\S+\s+\S+\s+cap_cmim\s+(w=\S+\s+l=\S+).*?(\d+)\s*ff of switch junctions",
                     (bench.ROOT / "cells" / "sc_res.sp").read_text(), re.M | re.S)
    if line is None:
        raise bench.BenchError("cells/sc_res.sp has no xcsw line naming its switch junctions")
    body = f"""
xc top 0 cap_cmim {line.group(1)}
vc top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let csw = abs(imag(i(vc)))/(2*pi*1e6)
echo "csw = $&csw"
.endc
"""
    (csw,) = bench.need(bench.values(deck("csw", body)), "csw")
    return csw + float(line.group(2)) * 1e-15


def compile_model():
    env = bench.corner()
    osdi = env["dir"] / "ganta.osdi"
    done = subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise bench.BenchError(f"openvaf could not compile {MODEL}:\n{done.stdout}{done.stderr}")
    return osdi


def model_card(params):
    return ".model ganta_model ganta " + " ".join(f"{name}={value:.9g}" if isinstance(value, float) else
                                                   f"{name}={value}" for name, value in params.items())


def run_model(osdi, params, name, analysis):
    """The compiled model in ngspice, VIN through 500 ohm and each output into the next stage's load."""
    env = bench.corner()
    deck_path = env["dir"] / f"{name}.sp"
    log = env["dir"] / f"{name}.log"
    deck_path.write_text(f"""* {name} at {env['name']}
{model_card(params)}
vhalf halfref 0 {env['vdd'] / 2}
vin vs halfref dc 0 ac 1
rin vs vin 500 noisy=0
nganta vin lp bp hp notch halfref ganta_model
{load_lines(bench.OUTPUTS)}
.control
pre_osdi {osdi}
set num_threads=1
{analysis}
.endc
.end
""")
    return bench.ngspice(deck_path, log, env["dir"])


def calibrated(osdi, params):
    """seg, code, bias and rx that the model's search ends at."""
    names = ["seg", "code", "ib", "rx", "rx_replica", "r_sc", "f0_nodes"]
    analysis = "op\n" + "".join(f"let {n} = @nganta[{n}]\necho \"model_{n} = $&{n}\"\n" for n in names)
    found = bench.values(run_model(osdi, params, "model_op", analysis))
    return dict(zip(names, bench.need(found, *[f"model_{n}" for n in names])))


def conveyors(seg, current):
    """cc1 with x held at VCM, and cc2 and cc3 on their ground buffers, at one bias, as the leaf draws them
    (devices without the kit's pre-layout estimates, and the wiring that the extraction finds on their nets):
    each x current and each output against its y voltage at low frequency and at F_LAG, and cc1's x current
    against y - x in DC."""
    env = bench.corner()
    body = f"""
vdda vdda 0 {env['vdd']}
vcm vcm 0 {env['vdd'] / 2}
vhalf halfref 0 {env['vdd'] / 2}
vseg seg 0 {seg * env['vdd']}
"""
    for k in (1, 2, 3):
        body += f"iib{k} ib{k} 0 {current:.6e}\ncib{k} ib{k} 0 1p\nvy{k} y{k} vcm dc 0 ac 1\n"
    body += """
xcc1 y1 x1 ib1 seg notch hp1 vdda 0 cc1_drawn
vx1 x1h x1 0
vh1 x1h vcm 0
xcc2 y2 x2 ib2 seg gb2 n1 lp hp2 vdda 0 cc2_drawn
xg2 vcm x2s x2s gb2 vdda 0 gbuf
vx2 x2s x2 0
vmn1 n1 halfref 0
xcc3 y3 x3 ib3 seg gb3 n2 bp vdda 0 cc3_drawn
xg3 vcm x3s x3s gb3 vdda 0 gbuf
vx3 x3s x3 0
vmn2 n2 halfref 0
""" + load_lines(["notch", "hp1", "lp", "hp2", "bp"])
    conveyors_text = "".join((bench.ROOT / "cells" / f"{cell}.sp").read_text() for cell in DRAWN)
    body += netlist.drawn(conveyors_text, DRAWN)
    body += "* wiring of the drawn leaf on the conveyors' own nets\n" + "\n".join(
        netlist.wire_loads(bench.leaf_netlist().read_text(), LEAF_PORTS)) + "\n"
    probes = "i(vx1) i(vmnotch) i(vmhp1) i(vx2) i(vmn1) i(vmlp) i(vmhp2) i(vx3) i(vmn2) i(vmbp)"
    body += f""".control
set store = $curplot
ac lin 1 {F_LAW} {F_LAW}
wrdata conveyors_low.dat {probes}
destroy $curplot
setplot $store
"""
    for k, freq in enumerate(F_LAG):
        body += f"ac lin 1 {freq} {freq}\nwrdata conveyors_{k}.dat {probes}\ndestroy $curplot\nsetplot $store\n"
    body += f"dc vy1 {-SWEEP} {SWEEP} 0.01\nwrdata conveyors_dc.dat i(vx1)\n.endc\n"
    deck("conveyors", body)

    def read(name):
        _, vectors = measure.read_complex(env["dir"] / name, 10)
        return dict(zip(["x1", "notch", "hp1", "x2", "n1", "lp", "hp2", "x3", "n2", "bp"], [v[0] for v in vectors]))

    low = read("conveyors_low.dat")
    lagging = [read(f"conveyors_{k}.dat") for k in range(len(F_LAG))]
    sweep, (x_current,) = measure.read_real(env["dir"] / "conveyors_dc.dat", 1)

    params, report = {}, {}
    rx_low = {}
    for k, (name, outputs) in enumerate(OUTPUTS.items(), start=1):
        x = f"x{k}"
        rx_low[name] = 1 / abs(low[x])
        params[f"tau_x{k}"] = fit.lag(F_LAG[0], lagging[0][x], low[x])
        for f, values in zip(F_LAG, lagging):
            report[f"lag_{name}_x_{f / 1e6:g}mhz_deg"] = np.degrees(np.angle(low[x] / values[x]))
        for output, sign in outputs.items():
            column = output if output in ("notch", "lp", "bp", "n1", "n2") else f"hp{k}"
            gain = low[column] / low[x]
            params[f"a{k}_{output}"] = float(sign * gain.real)
            params[f"tau{k}_{output}"] = fit.lag(F_LAG[0], lagging[0][column] / lagging[0][x], gain)
            for f, values in zip(F_LAG, lagging):
                report[f"lag_{name}_{output}_{f / 1e6:g}mhz_deg"] = np.degrees(
                    np.angle(gain / (values[column] / values[x])))
    g1, k2, k3 = fit.cubic(sweep, -x_current)
    params.update({"k2": k2, "k3": k3})
    report.update({"rx_cc1_dc_ohm": 1 / g1, "rx_cc2_ohm": rx_low["cc2"], "k2_per_v": k2, "k3_per_v2": k3})
    return params, report


def node_capacitance(seg, code):
    """Capacitance and conductance on n1 and on n2 of the drawn core, each node driven through 1 uF with the
    other held, and VIN moved with n1, so that no conveyor carries a signal into the driven node. 1 uF is
    0.03 ohm at 5 MHz, which holds a node, where 1 F would leave too few digits in the node's current."""
    env = bench.corner()
    results = {}
    for node, other in (("n1", "n2"), ("n2", "n1")):
        vin_ac = 1 if node == "n1" else 0
        body = bench.held_bias(env["vdd"], env["vddd"], seg, code) + f"""
xcore vin n1 n2 x2 x3 gb2 gb3 lp bp hp notch ib1 ib2 ib3 sega vdda vdda 0 biquad_core
xwells vin n1 n2 x2 x3 vdda 0 biquad_core_wells
xg2 vcm x2 x2 gb2 vdda 0 gbuf
xg3 vcm x3 x3 gb3 vdda 0 gbuf
vin vs vcm dc 0 ac {vin_ac}
rin vs vin 500 noisy=0
vp p 0 dc 0 ac 1
cdrive p d 1u
vmeas d {node} 0
vq q 0 dc 0
chold q {other} 1u
""" + load_lines(bench.OUTPUTS) + f""".control
ac lin 1 {F_LAG[0]} {F_LAG[0]}
let c = imag(i(vmeas))/(2*pi*{F_LAG[0]})
let g = real(i(vmeas))
echo "c = $&c"
echo "g = $&g"
.endc
"""
        found = bench.values(deck(f"node_{node}", body))
        results[node] = tuple(bench.need(found, "c", "g"))
    return results


def model_f0():
    env = bench.corner()
    osdi = compile_model()

    core_dac, rep_dac, dac_error = dac_law()
    (law0, error0), (law1, error1) = conveyor_law(core_dac)
    (rep0, rep_error0), (rep1, rep_error1) = replica_law(rep_dac)
    csw = switched_capacitor()
    params = {
        "fclk": 1 / bench.PERIOD, "csw": csw,
        "dac_fixed": core_dac.fixed, "dac_unit": core_dac.unit, "rep_fixed": rep_dac.fixed, "rep_unit": rep_dac.unit,
        "i_ref": I_REF,
        "rx_ref0": law0.rx_ref, "slope0": law0.slope, "bend0": law0.bend, "skew0": law0.skew,
        "rx_ref1": law1.rx_ref, "slope1": law1.slope, "bend1": law1.bend, "skew1": law1.skew,
        "rep_ref0": rep0.rx_ref, "rep_slope0": rep0.slope, "rep_bend0": rep0.bend, "rep_skew0": rep0.skew,
        "rep_ref1": rep1.rx_ref, "rep_slope1": rep1.slope, "rep_bend1": rep1.bend, "rep_skew1": rep1.skew,
    }

    # the model's own search sets the bias of every later block run
    chosen = calibrated(osdi, params)
    seg, code = int(round(chosen["seg"])), int(round(chosen["code"]))
    lags, report = conveyors(seg, core_dac(code))
    params.update(lags)
    caps = node_capacitance(seg, code)
    params.update({"c1": caps["n1"][0], "c2": caps["n2"][0], "g1": caps["n1"][1], "g2": caps["n2"][1]})

    (env["dir"] / "ganta_model.lib").write_text(
        f"* written by benches/model.py at {env['name']}: model/ganta.va with the parameters of this corner's block runs\n"
        f"{model_card(params)}\n")
    run_model(osdi, params, "model_ac", "ac dec 40 1k 30meg\nwrdata model_ac.dat i(vmlp) i(vmbp) i(vmhp) i(vmnotch)")
    freq, (lp, bp, hp, notch) = measure.read_complex(env["dir"] / "model_ac.dat", 4)
    modelled = measure.fit_biquad(freq, lp, bp)

    freq, lp, bp, hp, notch = bench.response(seg, code)
    transistors = measure.fit_biquad(freq, lp, bp)

    figures = {
        "f0_err_pct": 100 * (modelled.f0 / transistors.f0 - 1),
        "f0_model_mhz": modelled.f0 / 1e6,
        "q_model": modelled.q,
        "f0_transistors_mhz": transistors.f0 / 1e6,
        "q_transistors": transistors.q,
        "seg": seg,
        "code": code,
        "ib_ua": chosen["ib"] * 1e6,
        "rx_ohm": chosen["rx"],
        "rx_replica_ohm": chosen["rx_replica"],
        "r_sc_ohm": chosen["r_sc"],
        "f0_nodes_mhz": chosen["f0_nodes"] / 1e6,
        "csw_pf": csw * 1e12,
        "c1_pf": params["c1"] * 1e12,
        "c2_pf": params["c2"] * 1e12,
        "law_error_pct": max(error0, error1),
        "replica_law_error_pct": max(rep_error0, rep_error1),
        "dac_error_units": dac_error,
    }
    figures.update(report)
    bench.figures(figures)


if __name__ == "__main__":
    bench.main(model_f0)
