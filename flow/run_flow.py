#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_cal"

# The flow's extraction rules have one corner. The slow corner is timed with 11 % more R and C and the
# fast one with 11 % less, the spread of IHP's RC corners about nominal that the sign-off command's
# timing help gives.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}


class FlowError(Exception):
    pass


# parsing

def _one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one {what}, found {len(found)}")
    return found[0]


def _number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"{what} is not a number: {word!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what} is not finite: {word!r}")
    return value


def worst_slack(text, side):
    """Worst slack in ns from 'report_worst_slack -max|-min' after 'report_units'."""
    unit = _one(r"^\s*time\s+(\S+)\s*$", text, "time unit in report_units")
    if unit != "1ns":
        raise FlowError(f"time unit is {unit}, not 1ns")
    word = _one(rf"^worst slack {side} (\S+)\s*$", text, f"'worst slack {side}' line")
    return _number(word, f"worst {side} slack")


def antenna_violations(text):
    """Nets and pins that check_antennas found in violation."""
    nets = _one(r"\[INFO ANT-0002\] Found (\S+) net violations\.", text, "antenna net count")
    pins = _one(r"\[INFO ANT-0001\] Found (\S+) pin violations\.", text, "antenna pin count")
    return int(_number(nets, "antenna nets")), int(_number(pins, "antenna pins"))


def drc_count(report):
    """Violations in a detailed router's DRC report; an empty report has none."""
    entries = []
    for line in report.splitlines():
        if line.startswith("violation type:"):
            entries.append([])
        elif line.startswith("\t") and entries:
            entries[-1].append(line.strip())
        elif line.strip():
            raise FlowError(f"DRC report does not read as the router's format: {line!r}")
    if any(not any(detail.startswith("bbox =") for detail in entry) for entry in entries):
        raise FlowError("DRC report has a violation without its bbox")
    return len(entries)


def router_violations(log):
    """The router's count after its last iteration."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.", log)
    if not found:
        raise FlowError("no 'Number of violations' line in the detailed routing log")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("detailed routing did not complete")
    return int(_number(found[-1], "router violations"))


def design_area(text):
    word = _one(r"^Design area (\S+) um\^2 \S+% utilization\.$", text, "design area")
    return _number(word, "design area")


def instances(text):
    cells, fill = _one(r"^instances (\d+) fill (\d+)$", text, "instance count")
    return int(cells), int(fill)


def setup_warnings(text):
    """Lines that check_setup printed between its markers."""
    block = _one(r"(?s)^check_setup begin\n(.*?)^check_setup end$", text + "\n", "check_setup block")
    return [line for line in block.splitlines() if line.strip()]


def electrical_violations(text):
    """Slew, capacitance and fanout violators that report_check_types listed between its markers."""
    block = _one(r"(?s)^electrical begin\n(.*?)^electrical end$", text + "\n", "electrical block")
    return block.count("(VIOLATED)")


def worse(slacks):
    """(corner, slack) of the least slack in a {corner: slack} mapping."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(sorted(slacks), key=lambda name: slacks[name])
    return corner, slacks[corner]


# running

def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def read(path):
    if not Path(path).is_file():
        raise FlowError(f"missing {path}")
    return Path(path).read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", help="work folder, emptied first (default $SIGNOFF_DIR/flow or build/flow/work)")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in ("openroad", "yosys", "klayout", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    if args.work:
        work = Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow" / "work"
    if work.exists():
        if any(work.iterdir()) and not (work / "flow.log").is_file():
            raise FlowError(f"{work} is not empty and holds no earlier flow run; it is left alone")
        shutil.rmtree(work)
    work.mkdir(parents=True)
    cores = max(1, min(args.cores, len(os.sched_getaffinity(0))))

    # Yosys's abc hangs with a long TMPDIR where TERM is unset
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")

    start = time.monotonic()
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={cores}"], work / "flow.log", work, env)
    flow_seconds = time.monotonic() - start

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    platform = Path(flow_home) / "platforms" / PLATFORM
    gds = results / "6_final.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise FlowError(f"missing or empty {gds}")

    route_drc = router_violations(read(logs / "5_2_route.log"))
    route_report = drc_count(read(reports / "5_route_drc.rpt"))
    if route_report != route_drc:
        raise FlowError(f"router log counts {route_drc} violations, its report {route_report}")

    setup, hold, outputs = {}, {}, {}
    for corner, (lib, factor) in CORNERS.items():
        checks = corner == "slow"
        corner_env = dict(env,
                          FINAL_ODB=str(results / "6_final.odb"),
                          FINAL_LIB=str(platform / "lib" / lib),
                          FINAL_RCX_RULES=str(platform / "rcx_patterns.rules"),
                          FINAL_RC_FACTOR=str(factor),
                          FINAL_SPEF=str(work / f"final_{corner}.spef"),
                          FINAL_SDC=str(FLOW / "constraint.sdc"),
                          FINAL_CHECKS="1" if checks else "0",
                          FINAL_DRC_REPORT=str(work / "final_drc.rpt"),
                          FINAL_ANTENNA_REPORT=str(work / "final_antennas.rpt"))
        log = work / f"final_{corner}.log"
        run(["openroad", "-no_init", "-threads", str(cores), "-exit", str(FLOW / "final_timing.tcl")],
            log, work, corner_env)
        text = read(log)
        if re.search(r"^\[ERROR", text, re.MULTILINE):
            raise FlowError(f"openroad reported an error, see {log}")
        warnings = setup_warnings(text)
        if warnings:
            raise FlowError(f"check_setup at {corner}: " + "; ".join(warnings))
        setup[corner] = worst_slack(text, "max")
        hold[corner] = worst_slack(text, "min")
        outputs[corner] = text

    slow = outputs["slow"]
    final_drc = drc_count(read(work / "final_drc.rpt"))
    antenna_nets, antenna_pins = antenna_violations(slow)
    electrical = sum(electrical_violations(text) for text in outputs.values())
    cells, fill = instances(slow)
    area = design_area(slow)
    _, setup_worst = worse(setup)
    _, hold_worst = worse(hold)

    # the final database's own check sees the fill cells too
    print(f"violations = {max(route_drc, final_drc) + antenna_nets}")
    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"route_drc = {route_drc}")
    print(f"final_drc = {final_drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"electrical_violations = {electrical}")
    print(f"cells = {cells}")
    print(f"fill_cells = {fill}")
    print(f"area_um2 = {area:.1f}")
    print(f"flow_s = {flow_seconds:.0f}")
    print(f"run_s = {time.monotonic() - start:.0f}")
    print(f"final GDS: {gds}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
