"""Sums the time of every bench run under the sign-off folders, by configuration and bench.

Command benches print their own CPU time and that of their ngspice runs (cpu_s). A deck run is one
single-threaded ngspice process, so its time is taken from its deck and log files (wall clock).
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"^cpu_s = ([0-9.]+)$", re.M)


def main(top):
    top = Path(top)
    if not top.is_dir():
        sys.exit(f"bench_time: {top} does not exist")
    totals = defaultdict(lambda: [0.0, 0, "cpu"])
    for log in sorted(top.rglob("command.log")):
        found = CPU.findall(log.read_text(errors="replace"))
        bench = log.parent.parent.name
        config = log.relative_to(top).parts[0]
        entry = totals[(config, bench)]
        entry[1] += 1
        if found:
            entry[0] += float(found[-1])
        else:
            entry[2] = "cpu, runs without cpu_s left out"
    for deck in sorted(top.rglob("run.sp")):
        log = deck.with_suffix(".log")
        if not log.is_file():
            continue
        bench = deck.parent.parent.name
        config = deck.relative_to(top).parts[0]
        entry = totals[(config, bench)]
        entry[0] += max(log.stat().st_mtime - deck.stat().st_mtime, 0.0)
        entry[1] += 1
        entry[2] = "wall"
    if not totals:
        sys.exit(f"bench_time: no bench runs under {top}")

    grand = 0.0
    print(f"{'configuration':16} {'bench':20} {'runs':>5} {'minutes':>8}  kind")
    for (config, bench), (seconds, runs, kind) in sorted(totals.items()):
        grand += seconds
        print(f"{config:16} {bench:20} {runs:5d} {seconds / 60:8.1f}  {kind}")
    print(f"{'all benches':16} {'':20} {'':5} {grand / 60:8.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
