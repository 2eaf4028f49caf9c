#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/sar_cal.sv")
BENCH = Path("tb/sar_cal_tb.sv")
RESET_BENCH = Path("tb/sar_cal_reset_tb.sv")
STDCELL = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
LIBERTY = Path("lib/sg13g2_stdcell_typ_1p20V_25C.lib")
CELL_MODELS = [Path("verilog/sg13g2_stdcell.v"), Path("verilog/sg13g2_udp.v")]
TOOLS = ["iverilog", "vvp", "yosys"]

BENCH_FIGURES = ["cases", "checks", "failures"]
RESET_FIGURES = ["reset_samples", "reset_unknowns"]
SHOWN_FAILURES = 20

# iverilog's notice for the timing paths of the kit's cell models, whose specify blocks are not simulated
CELL_MODEL_NOTICE = "sorry: ifnone with an edge-sensitive path is not supported"

FIGURE = re.compile(r"(\w+) = (\S*)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class RunError(Exception):
    pass


def parse_log(text, figures, total, count, failure_tag):
    """figures and failure lines of one run's log; anything else, a missing or repeated figure, no case run,
    or a count that disagrees with the failure lines stops the run"""
    values = {}
    failures = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or FINISH.fullmatch(line):
            continue
        if line.startswith(failure_tag + " "):
            failures.append(line)
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise RunError(f"line {number} can't be parsed: {line!r}")
        name, value = match.groups()
        if name not in figures:
            raise RunError(f"line {number}: unknown figure {name!r}")
        if name in values:
            raise RunError(f"line {number}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise RunError(f"line {number}: {name} is not a count: {value!r}")
        values[name] = int(value)

    missing = [name for name in figures if name not in values]
    if missing:
        raise RunError(f"summary missing ({', '.join(missing)}), so the run stopped early")
    if values[count] != len(failures):
        raise RunError(f"{count} = {values[count]} but {len(failures)} {failure_tag} lines")
    if values[total] == 0:
        raise RunError(f"{total} = 0, so nothing was run")
    return values, failures


def parse_bench_log(text):
    return parse_log(text, BENCH_FIGURES, "cases", "failures", "FAIL")


def parse_reset_log(text):
    return parse_log(text, RESET_FIGURES, "reset_samples", "reset_unknowns", "UNKNOWN")


def run(command, log, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise RunError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return text


def synthesise(root, work, liberty):
    netlist = work / "sar_cal_gates.v"
    netlist.unlink(missing_ok=True)
    script = work / "sar_cal_synth.ys"
    script.write_text(
        f"read_slang {root / RTL}\n"
        "synth -top sar_cal -flatten\n"
        f"dfflibmap -liberty {liberty}\n"
        f"abc -liberty {liberty}\n"
        "opt_clean -purge\n"
        f"stat -liberty {liberty}\n"
        f"write_verilog -noattr {netlist}\n"
    )
    run(["yosys", "-q", "-l", str(work / "synth.log"), "-s", str(script)], work / "yosys.out", work)
    if not netlist.exists():
        raise RunError(f"yosys wrote no netlist (log {work / 'synth.log'})")
    text = netlist.read_text()
    unmapped = sorted(set(re.findall(r"^\s*\\?(\$\w+)\s", text, re.MULTILINE)))
    if unmapped:
        raise RunError(f"cells left unmapped in {netlist}: {', '.join(unmapped)}")
    cells = re.findall(r"^\s*(sg13g2_\w+)\s", text, re.MULTILINE)
    if not cells:
        raise RunError(f"no sg13g2_stdcell cell in {netlist}")
    return netlist, len(cells)


def simulate(work, name, bench, sources):
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)
    compiled = run(["iverilog", "-g2012", "-o", str(image), str(bench)] + [str(s) for s in sources],
                   work / f"{name}.compile.log", work)
    others = [line for line in compiled.splitlines() if line.strip() and CELL_MODEL_NOTICE not in line]
    if others:
        raise RunError(f"iverilog printed for {name}:\n" + "\n".join(others[:15]))
    notices = len(compiled.splitlines()) - len(others)
    return run(["vvp", "-n", str(image)], work / f"{name}.log", work), notices


def main():
    root = Path.cwd()
    for path in (RTL, BENCH, RESET_BENCH):
        if not (root / path).is_file():
            raise RunError(f"{path} not found under {root}; run from the project's root")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise RunError(f"not on PATH: {', '.join(missing)}")
    if not os.environ.get("PDK_ROOT"):
        raise RunError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / STDCELL
    liberty = kit / LIBERTY
    models = [kit / model for model in CELL_MODELS]
    for path in [liberty] + models:
        if not path.is_file():
            raise RunError(f"{path} not found")

    work = Path(os.environ.get("SIGNOFF_DIR") or root / "build/logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    netlist, cell_count = synthesise(root, work, liberty)
    print(f"note: {netlist} holds {cell_count} cells of the typical Liberty")

    duts = {"rtl": [root / RTL], "gates": [netlist] + models}
    totals = {"cases": 0, "failures": 0, "reset_unknowns": 0}
    for kind, sources in duts.items():
        text, notices = simulate(work, f"bench_{kind}", root / BENCH, sources)
        bench, failures = parse_bench_log(text)
        text, _ = simulate(work, f"reset_{kind}", root / RESET_BENCH, sources)
        reset, unknowns = parse_reset_log(text)
        if notices:
            print(f"note: {kind}: iverilog gave {notices} notices '{CELL_MODEL_NOTICE}' on the cell models")
        for line in (failures[:SHOWN_FAILURES] + unknowns[:SHOWN_FAILURES]):
            print(f"{kind}: {line}")
        if len(failures) > SHOWN_FAILURES or len(unknowns) > SHOWN_FAILURES:
            print(f"{kind}: more in {work / f'bench_{kind}.log'} and {work / f'reset_{kind}.log'}")
        for name, value in list(bench.items()) + list(reset.items()):
            print(f"{name}_{kind} = {value}")
        totals["cases"] += bench["cases"]
        totals["failures"] += bench["failures"]
        totals["reset_unknowns"] += reset["reset_unknowns"]

    for name, value in totals.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
