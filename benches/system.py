import re

import numpy as np

import ganta_bench as bench
import measure

SWING = 0.2

# switches, clamps and the seg inverter of cc_core work in triode by design; at each seg setting the
# other half units and the idle slice are off
TRIODE = ("xsegi", "xsegn", "xgpa", "xgpo", "xgpb", "xgpf", "xgna", "xgno", "xgnb", "xgnf", "xcl1", "xcl3")
IDLE = {0: ("xm1b", "xm2b", "xm3b", "xm4b", "xpbb", "xnbb"), 1: ("xpba", "xnba")}
CONVEYORS = {"cc1": "xdut.xbq.xcore.xcc1", "cc2": "xdut.xbq.xcore.xcc2", "ccr": "xdut.xccr"}


def active(path, seg):
    name = path.split(".")[-1]
    return name not in TRIODE and name not in IDLE[seg]


def headroom(seg, code):
    """Least saturation margin of cc1, cc2 and ccr at VIN = VCM +- SWING, and the overdrive of
    cc1's input devices, from operating points of the schematic."""
    env = bench.corner()
    probes = [(path, model) for cell, prefix in CONVEYORS.items()
              for path, model in bench.devices(cell, prefix) if active(path, seg)]
    inputs = [(path, model) for path, model in probes
              if path.startswith(CONVEYORS["cc1"]) and path.split(".")[-1] in ("xm2a", "xm4a")]
    if len(inputs) != 2:
        raise bench.BenchError("cc1's input devices xm2a and xm4a were not found")

    margins, overdrive = {}, {}
    for label, vin in (("mid", 0.0), ("high", SWING), ("low", -SWING)):
        # The peaks are reached by a slow transient ramp from the operating point at VCM, which then holds
        # for 3 us. An operating point solved at VCM + 0.2 V failed gmin and source stepping in two of 16
        # mismatch samples, and so did the first point of a DC sweep from VCM once at ss_hot. Where a sweep
        # converged, the ramp's margins agreed with it within 0.7 mV and its least margin within 0.03 mV.
        # ph_en is held low, so the ramp runs without clock edges
        tone = "dc 0" if vin == 0 else f"dc 0 pwl(0 0 2u {vin} 5u {vin})"
        body = bench.harness(env["vdd"], env["vddd"], (seg, code, 0), tone=tone, clock=False)
        body += ".control\n" + ("op\n" if vin == 0 else "tran 20n 5u\n")
        for k, (path, model) in enumerate(probes):
            body += f"let m{k} = @n.{path}.n{model}[vsat]\necho \"margin{k} = $&m{k}\"\n"
        for k, (path, model) in enumerate(inputs):
            body += f"let o{k} = @n.{path}.n{model}[vgt]\necho \"overdrive{k} = $&o{k}\"\n"
        body += ".endc\n"
        found = bench.values(bench.run(f"headroom_{label}", body, schematic=True))
        values = bench.need(found, *[f"margin{k}" for k in range(len(probes))])
        worst, margin = measure.worst(values, higher_is_worse=False)
        margins[label] = (margin, probes[worst][0])
        overdrive[label] = bench.need(found, "overdrive0", "overdrive1")

    label = min(margins, key=lambda key: margins[key][0])
    print(f"# least saturation margin, vin {label}: {margins[label][1]} (schematic core)")
    return {
        "margin_mv": margins[label][0] * 1e3,
        "m2_vov_mv": overdrive["mid"][0] * 1e3,
        "m4_vov_mv": overdrive["mid"][1] * 1e3,
        "input_vov_min_mv": min(min(overdrive["high"]), min(overdrive["low"])) * 1e3,
    }


def replica_rout(seg, code):
    """The replica's output at VCMD: its resistance, and Rx of one of its two cells from its current."""
    env = bench.corner()
    body = bench.held_bias(env["vdd"], env["vddd"], seg, code) + """
xccr vcmd xr ibr sega gbr s vdda 0 ccr
xgr vcm xr xr gbr vdda 0 gbuf
* S held at VCMD through a buffer, so the replica's current stays out of the divider
es sv 0 vcmd 0 1
vs s sv dc 0 ac 1
.control
op
let iout = i(vs)
let vd = v(vcmd) - v(xr)
echo "iout = $&iout"
echo "vd = $&vd"
ac dec 10 1k 1meg
wrdata rout.dat i(vs)
.endc
"""
    found = bench.values(bench.run("replica", body))
    iout, vd = bench.need(found, "iout", "vd")
    freq, (current,) = measure.read_complex(env["dir"] / "rout.dat", 1)
    # the one-eighth output of the two cells carries a quarter of one cell's x current
    return {"rout_mohm": 1 / abs(current[0]) / 1e6, "replica_rx_ohm": vd / (4 * iout)}


def leaf_wiring():
    """Capacitance of the drawn leaf's wiring, the sum of the extracted netlist's capacitors."""
    text = bench.leaf_netlist().read_text()
    values = [measure.spice_number(value) for value in re.findall(r"^\s*c\S*\s+\S+\s+\S+\s+(\S+)", text, re.M | re.I)]
    return {"leaf_wiring_ff": sum(values) * 1e15}


def system():
    cal = bench.calibrate()
    seg, code = cal["seg"], cal["code"]

    freq, lp, bp, hp, notch = bench.response(seg, code)
    fit = measure.fit_biquad(freq, lp, bp)
    gain = np.interp(1e4, freq, lp.real) + 1j * np.interp(1e4, freq, lp.imag)
    error = measure.response_error(freq, lp, bp, hp, notch, gain)
    corner = np.abs(lp) < abs(gain) / np.sqrt(2)
    f3db = freq[np.argmax(corner)] if corner.any() else float("nan")
    ideal = measure.ideal_responses(freq[-1:], abs(gain), 5e6, 0.7071)["lp"][0]

    # untrimmed point, as reset leaves the bias
    freq0, lp0, bp0, _, _ = bench.response(0, bench.RESET_CODE, half=1, name="untrimmed")
    untrimmed = measure.fit_biquad(freq0, lp0, bp0)

    figures = {
        "f0_mhz": fit.f0 / 1e6,
        "q": fit.q,
        "resp_err_pct": error.percent,
        "f3db_mhz": f3db / 1e6,
        "f0_untrimmed_mhz": untrimmed.f0 / 1e6,
        "lp_30mhz_db": 20 * np.log10(abs(lp[-1]) / abs(gain)),
        "lp_30mhz_ideal_db": 20 * np.log10(abs(ideal) / abs(gain)),
        "seg": seg,
        "code": code,
        "code_margin": min(code, 127 - code),
        "cal_cycles": max(cal["cal_cycles"], 0),
        "bias_at_done_pct": cal["bias_at_done_pct"],
        "power_mw": cal["power_mw"],
        "vcm_step_mv": cal["vcm_step_mv"],
        "vd_hold_mv": cal["vd_hold_mv"],
        "vd_residual_mv": abs(cal["vd_residual_mv"]),
        "vd_residual_signed_mv": cal["vd_residual_mv"],
        "vd_excursion_mv": cal["vd_excursion_mv"],
        "passband_us": abs(gain) * 1e6,
    }
    figures.update(leaf_wiring())
    figures.update(replica_rout(seg, code))
    figures.update(headroom(seg, code))
    bench.figures(figures)


if __name__ == "__main__":
    bench.main(system)
