import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import netlist  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["lshift", "vref", "bias_dac", "cc_core", "cc1", "cc2", "cc3", "gbuf", "biquad", "ccr", "sc_res",
         "comparator", "ganta"]
LEAF = "biquad_core"
WELLS = ROOT / "layout/biquad_core_wells.sp"
# sar_cal from the flow's routed netlist and the kit's cell models (make gates)
COSIM = ROOT / "build/rtl/sar_cal_gates_cosim.vvp"

PERIOD = 100e-9
RELEASE = 305e-9
RESET_CODE = 64
CODE_BITS = ["c6", "c5", "c4", "c3", "c2", "c1", "c0"]
OUTPUTS = ["lp", "bp", "hp", "notch"]

# latest DONE that the rows allow, and the run after it for power and settling
LAST_DONE = RELEASE + 64 * PERIOD
TAIL = 400e-9

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
OPTRAN = re.compile(r"^\s*Note: Transient op started", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class BenchError(RuntimeError):
    pass


def corner():
    """The corner that signoff set, as numbers."""
    try:
        return {"name": os.environ["SIGNOFF_CORNER"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "vddd": float(os.environ["SIGNOFF_VDDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
                "dir": Path(os.environ["SIGNOFF_DIR"]), "header": Path(os.environ["SIGNOFF_HEADER"])}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None


def leaf_netlist():
    """The drawn leaf as signoff gives it to a bench that names it in cell."""
    path = os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not Path(path).is_file():
        raise BenchError(f"SIGNOFF_NETLIST is not set or missing: name {LEAF} in the bench's cell")
    return Path(path)


def cells(schematic=False):
    """Includes of every cell. The drawn leaf comes from signoff's netlist (extracted once its layout
    exists), or from its schematic for figures that probe a device inside it."""
    leaf = ROOT / "cells" / f"{LEAF}.sp"
    if not schematic:
        # one instance a device, as in the schematic: the extracted fingers cost 60 % more run time
        leaf = corner()["dir"] / f"{LEAF}_joined.spice"
        leaf.write_text(netlist.merge_fingers(leaf_netlist().read_text()))
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", leaf.read_text(), re.M | re.I)}
    if LEAF not in defined:
        raise BenchError(f"{leaf} does not define {LEAF}")
    if not WELLS.is_file():
        raise BenchError(f"{WELLS} is missing: run make layout")

    lines = [f'.include "{leaf}"', f'.include "{WELLS}"']
    for name in CELLS:
        path = ROOT / "cells" / f"{name}.sp"
        if name in defined:
            continue
        if not path.is_file():
            raise BenchError(f"cell {name} is missing: {path}")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def harness(vdd, vddd, logic, tone="dc 0 ac 1", phases=0, clock=True):
    """The whole circuit with its bench sources and the next stage's loads.

    logic is "cosim" for sar_cal in d_cosim, or (seg, code, half) for a held result. Without clock, CLK
    stays low, for a transient of a held result that needs no clock edges.
    """
    text = f"""
* dut first, so that a mismatch sample draws the same devices in every deck
xdut vin vcm lp bp hp notch iref clk ph_en c6 c5 c4 c3 c2 c1 c0 half seg cmp vdda vddd 0 ganta

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference current, 10 ua into the pin
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p

* clock and reset through 50 ohm, 1 ns edges
vclk clks 0 {f"pulse(0 {vddd} 50n 1n 1n 49n 100n)" if clock else "dc 0"}
rclk clks clk 50
vrst rsts 0 pwl(0 0 {RELEASE * 1e9:.0f}n 0 {RELEASE * 1e9 + 1:.0f}n {vddd})
rrst rsts rst_n 50

* signal from 500 ohm at vcm
vin vs vcm {tone}
rin vs vin 500 noisy=0

* next stage: 1 kohm and 0.5 pf to vdda/2
vhalf halfref 0 {vdd / 2}
"""
    for name in OUTPUTS:
        text += f"vm{name} {name} {name}l 0\nr{name} {name}l halfref 1k noisy=0\nc{name} {name}l halfref 0.5p\n"

    if logic == "cosim":
        if not COSIM.is_file():
            raise BenchError(f"{COSIM} is missing: run make gates first")
        text += f"""
* sar_cal in icarus; its outputs drive through an estimated 1 kohm cell output
ain [cmp rst_n clk] [cmp_d rst_d clk_d] to_logic
.model to_logic adc_bridge(in_low={0.5 * vddd} in_high={0.5 * vddd} rise_delay=0.1n fall_delay=0.1n)
acore [cmp_d rst_d clk_d] [ph_d done_d half_d seg_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["{COSIM}"] delay=0.3n
aout [ph_d done_d half_d seg_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] [ph_o done half_o seg_o c6_o c5_o c4_o c3_o c2_o c1_o c0_o] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddd} out_undef={0.5 * vddd} t_rise=0.3n t_fall=0.3n)
cdone done 0 5f
"""
        for pin in ["ph", "half", "seg"] + CODE_BITS:
            node = "ph_en" if pin == "ph" else pin
            text += f"r{pin}o {pin}_o {node} 1k\n"
    else:
        seg, code, half = logic
        bits = {"seg": seg, "half": half, "ph": phases}
        bits.update({name: (code >> (6 - k)) & 1 for k, name in enumerate(CODE_BITS)})
        text += "\n* held calibration result, as sar_cal leaves it after DONE\n"
        for pin, level in bits.items():
            node = "ph_en" if pin == "ph" else pin
            text += f"v{pin}o {pin}_o 0 {level * vddd}\nr{pin}o {pin}_o {node} 1k\n"
    return text


# With sparse 1.3, ngspice's default solver, calibrations stalled at comparator decisions, and operating
# points of held-code decks failed gmin stepping, source stepping and the transient op (a response deck of
# the comparator fault at ff_cold; with Newton's direct attempt first instead, a stability deck at ss_hot and
# two headroom decks). KLU solved every one (note on the operating point of the whole circuit). KLU breaks
# ngspice's .noise, so the noise deck keeps sparse 1.3, and so do the model bench's block decks.
KLU = ".options klu\n"


def run(name, body, where=None, schematic=False, klu=True):
    """Runs one deck in ngspice and returns its log; any ngspice error is fatal."""
    env = corner()
    where = where or env["dir"]
    deck = where / f"{name}.sp"
    log = where / f"{name}.log"
    solver = KLU if klu else ""
    deck.write_text(f"* {name} at {env['name']}\n.include \"{env['header']}\"\n{solver}{cells(schematic)}\n{body}\n"
                    ".end\n")
    return ngspice(deck, log, where)


def ngspice(deck, log, where):
    """ngspice in batch on one deck; any error is fatal. Its output is line-buffered, because its notes go to
    stderr unbuffered and split a value that it echoes to a buffered stdout in two."""
    with open(log, "w") as out:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT,
                              cwd=where)
    text = log.read_text()
    check_log(text, done.returncode, deck, log)
    return text


def check_log(text, returncode, deck, log):
    """An ngspice error, or an operating point that only the transient op found after gmin and source
    stepping failed, stops the bench: such a point need not be a solution of the DC equations."""
    if returncode != 0 or ERROR.findall(text):
        raise BenchError(f"ngspice failed in {deck} (exit {returncode}); see {log}")
    if OPTRAN.search(text):
        raise BenchError(f"the operating point of {deck} was found only by the transient op; see {log}")


def values(text):
    found = {}
    for name, value in VALUE.findall(text):
        try:
            found[name.lower()] = float(value.rstrip(","))
        except ValueError:
            continue
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the log has no value for {', '.join(missing)}")
    return [found[name] for name in names]


def calibrate(tone="dc 0 ac 1", tstop=None, extra_save="", extra_control="", name="calibrate"):
    """sar_cal acting on the whole circuit; returns the figures of the calibration transient.

    With no tstop the transient halts at DONE and runs TAIL further.
    """
    env = corner()
    vddd = env["vddd"]
    level = 0.5 * vddd
    probes = " ".join(f"v({bit})" for bit in CODE_BITS)
    bias = "@n.xdut.xccr.xcore.xpb.nsg13_hv_pmos[ids]"

    if tstop is None:
        run_control = f"""stop when v(done) > {level}
tran 1n {LAST_DONE + TAIL} 0 5n
let t_halt = time[length(time) - 1]
if t_halt < {LAST_DONE}
  delete all
  let t_stop = t_halt + {TAIL}
  stop when time > $&t_stop
  resume
end
"""
    else:
        run_control = f"tran 1n {tstop} 0 5n\n"

    body = harness(env["vdd"], vddd, "cosim", tone) + f"""
.options method=trap
.control
* xspice devices force trtol to 1 unless xtrtol is set; 7, the usual value, runs three times faster
* and moved the end-of-phase-1 value of S by 0.06 mV in a held-code run
set xtrtol=7
save v(done) v(seg) v(half) v(ph_en) {probes} v(vcm) v(xdut.s) v(xdut.vcmd) v(xdut.xr) v(xdut.hold) i(vdda) i(vddd) v(iref) {bias} {extra_save}
{run_control}let t_last = time[length(time) - 1]
echo "t_last = $&t_last"
meas tran t_done when v(done)={level} rise=1
let tend = t_last - 2n
meas tran seg_level find v(seg) at=tend
"""
    for bit in CODE_BITS:
        body += f"meas tran {bit}_level find v({bit}) at=tend\n"
    body += f"""meas tran bias_end find {bias} at=tend
meas tran bias_done find {bias} at=t_done
let t_a = t_done + 150n
let t_b = t_done + 350n
meas tran idda avg i(vdda) from=t_a to=t_b
meas tran iddd avg i(vddd) from=t_a to=t_b
meas tran viref avg v(iref) from=t_a to=t_b
meas tran vcm_before find v(vcm) at=t_done
meas tran vcm_after find v(vcm) at=t_b
let vd = v(xdut.vcmd) - v(xdut.xr)
wrdata {name}_bias.dat {bias}
wrdata {name}_replica.dat vd v(xdut.hold)
wrdata {name}_code.dat {probes} v(seg) v(done)
{extra_control}
.endc
"""
    text = run(name, body)
    found = values(text)
    if "t_done" not in found:
        raise BenchError(f"DONE never rose within {LAST_DONE * 1e6:.2f} us; see {env['dir'] / name}.log")
    need(found, "t_last", "seg_level", "bias_end", "bias_done", "idda", "iddd", "viref", "vcm_before",
         "vcm_after", *[f"{bit}_level" for bit in CODE_BITS])
    code = sum(int(found[f"{bit}_level"] > level) << (6 - k) for k, bit in enumerate(CODE_BITS))
    seg = int(found["seg_level"] > level)
    cycles = int(np.ceil((found["t_done"] - RELEASE) / PERIOD))

    # the bias must also be within 0.2 % of its final value from then on
    time, (current,) = measure.read_real(env["dir"] / f"{name}_bias.dat", 1)
    away = np.abs(current - found["bias_end"]) > 0.002 * abs(found["bias_end"])
    settled = time[np.nonzero(away)[0][-1] + 1] if away.any() else time[0]
    cycles = max(cycles, int(np.ceil((settled - RELEASE) / PERIOD)))
    settle = abs(found["bias_done"] - found["bias_end"]) / abs(found["bias_end"]) * 100

    # replica's vd over the cycle of the last decision
    time, (vd, hold) = measure.read_real(env["dir"] / f"{name}_replica.dat", 2)
    cycle = measure.cycle_residual(time, vd, hold, 0.5 * env["vdd"], found["t_done"], PERIOD)

    power = (-found["idda"] * env["vdd"] - found["iddd"] * vddd + 10e-6 * found["viref"]) * 1e3
    return {"seg": seg, "code": code, "cal_cycles": cycles, "bias_at_done_pct": settle,
            "power_mw": power, "vcm_step_mv": (found["vcm_after"] - found["vcm_before"]) * 1e3,
            "vd_hold_mv": cycle.at_edge * 1e3, "vd_residual_mv": cycle.residual * 1e3,
            "vd_excursion_mv": cycle.excursion * 1e3, "t_done": found["t_done"], "log": text}


def response(seg, code, half=0, name="response"):
    """Complex LP, BP, HP and notch transadmittances at a held code, 1 kHz to 30 MHz."""
    env = corner()
    body = harness(env["vdd"], env["vddd"], (seg, code, half)) + f"""
.control
ac dec 40 1k 30meg
wrdata {name}.dat i(vmlp) i(vmbp) i(vmhp) i(vmnotch)
.endc
"""
    run(name, body)
    freq, (lp, bp, hp, notch) = measure.read_complex(env["dir"] / f"{name}.dat", 4)
    return freq, lp, bp, hp, notch


def figures(pairs):
    for name, value in pairs.items():
        print(f"{name} = {value:.6g}")


def main(bench):
    try:
        bench()
    except (BenchError, ValueError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    # cpu time of this run and its ngspice runs, which the ci log sums by bench
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


def held_bias(vdd, vddd, seg, code, half=0):
    """Supplies, IREF, vref and bias_dac at a held code, for benches of single blocks."""
    bits = {"seg": seg, "half": half}
    bits.update({name: (code >> (6 - k)) & 1 for k, name in enumerate(CODE_BITS)})
    text = f"""
xref vcm vcmd vdda 0 vref
xdac iref c6 c5 c4 c3 c2 c1 c0 half seg ib1 ib2 ib3 ibr sega vdda vddd 0 bias_dac
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref 0 iref 10u
rref iref 0 10meg
cref iref 0 1p
vhalf halfref 0 {vdd / 2}
"""
    for pin, level in bits.items():
        text += f"v{pin}o {pin}_o 0 {level * vddd}\nr{pin}o {pin}_o {pin} 1k\n"
    return text


def instances(cell):
    """(instance, subcircuit) pairs of a cell file, in order."""
    path = ROOT / "cells" / f"{cell}.sp"
    if not path.is_file():
        raise BenchError(f"cell {cell} is missing: {path}")
    found = []
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if nodes:
            found.append((words[0].lower(), nodes[-1]))
    return found


def devices(cell, prefix):
    """Paths and models of every MOS device under a cell, for operating-point probes."""
    found = []
    for name, subcircuit in instances(cell):
        if subcircuit.startswith("sg13_hv_"):
            found.append((f"{prefix}.{name}", subcircuit))
        elif (ROOT / "cells" / f"{subcircuit}.sp").is_file():
            found += devices(subcircuit, f"{prefix}.{name}")
    return found
