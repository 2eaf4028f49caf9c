"""Writes the datasheet's generated parts from one sign-off run of each configuration and the model's THD
record (make datasheet): the table of every row at every corner, doc/datasheet_table.rst, and the plots,
doc/datasheet_*.png.

    python3 doc/datasheet.py build/signoff build/records/thd/thd.csv

build/signoff holds the runs of signoff/ganta.toml and signoff/ganta_core.toml, and ganta.tree, which
make check writes beside them with the commit of the tree that they ran on.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ganta_bench as bench  # noqa: E402
import measure  # noqa: E402

DOC = Path(__file__).resolve().parent
ROOT = DOC.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
OUTPUTS = ["LP", "BP", "HP", "NOTCH"]
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]


def save(figure, name, source):
    path = DOC / f"datasheet_{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": "doc/datasheet.py", "Description": f"made from {source}"})
    plt.close(figure)
    print(f"wrote {path}")


def folder(run, bench_name, corner):
    path = Path(run) / "spec" / bench_name / corner
    if not path.is_dir():
        raise FileNotFoundError(f"{path} is missing: the plots need a whole sign-off run")
    return path


def figures(run, bench_name, corner, *names):
    return bench.need(bench.values((folder(run, bench_name, corner) / "command.log").read_text()), *names)


def responses(run):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        freq, vectors = measure.read_complex(folder(run, "system", corner) / "response.dat", 4)
        for name, vector, colour in zip(OUTPUTS, vectors, COLOURS):
            if corner == "tt":
                axis.semilogx(freq, 1e6 * abs(vector), color=colour, linewidth=2, label=name)
            else:
                axis.semilogx(freq, 1e6 * abs(vector), color=colour, linewidth=0.7, alpha=0.6)
    axis.set_xlim(1e5, 3e7)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transadmittance (uS)")
    axis.set_title("outputs after calibration, tt (thick) and ss_hot, ss_cold, ff_cold (thin)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "responses", f"{run}, system bench, response.dat at each corner")


def calibration_f0(run):
    before, after = [], []
    for corner in CORNERS:
        untrimmed, trimmed = figures(run, "system", corner, "f0_untrimmed_mhz", "f0_mhz")
        before.append(untrimmed)
        after.append(trimmed)
    figure, axis = plt.subplots(figsize=(5.4, 3.4))
    places = np.arange(len(CORNERS))
    axis.axhspan(4.85, 5.15, color="tab:green", alpha=0.15, label="limit after calibration")
    axis.plot(places, before, "o", color="tab:grey", label="before (seg 0, code 64)")
    axis.plot(places, after, "s", color="tab:blue", label="after calibration")
    axis.set_xticks(places, CORNERS)
    axis.set_ylabel("f0 (MHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "f0", f"{run}, system bench, f0_untrimmed_mhz and f0_mhz")


def calibration_record(run, corner="tt"):
    path = folder(run, "system", corner)
    time, vectors = measure.read_real(path / "calibrate_code.dat", 9)
    found = re.search(r"^\.param vddd=(\S+)", (path / "header.spice").read_text(), re.M)
    if found is None:
        raise ValueError(f"{path / 'header.spice'} gives no vddd")
    level = 0.5 * float(found.group(1))
    cycles, codes, segs = [], [], []
    cycle = 0
    while bench.RELEASE + (cycle + 0.5) * bench.PERIOD < time[-1]:
        at = bench.RELEASE + (cycle + 0.5) * bench.PERIOD
        values = [np.interp(at, time, vector) > level for vector in vectors]
        codes.append(sum(int(bit) << (6 - k) for k, bit in enumerate(values[:7])))
        segs.append(int(values[7]))
        cycles.append(cycle)
        if values[8]:
            break
        cycle += 1
    figure, axis = plt.subplots(figsize=(5.8, 3.2))
    axis.step(cycles, codes, where="post", color="tab:blue", label="code")
    axis.step(cycles, np.array(segs) * 127, where="post", color="tab:orange", linestyle="--", label="seg (0 or 1)")
    axis.set_xlabel("cycles of CLK after RST_N rises")
    axis.set_ylabel("code")
    axis.set_ylim(-4, 131)
    (cal_cycles,) = figures(run, "system", corner, "cal_cycles")
    axis.set_title(f"calibration at {corner}, read at the middle of each cycle; DONE within {cal_cycles:.0f} cycles",
                   fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "calibration", f"{run}, system bench, calibrate_code.dat at {corner}")


def thd(run, record):
    with open(record) as handle:
        rows = [row for row in csv.DictReader(handle) if float(row["freq_hz"]) == 500e3]
    if not rows:
        raise ValueError(f"{record} has no row at 500 kHz")
    amplitude = [1e3 * float(row["amplitude_v"]) for row in rows]
    figure, axis = plt.subplots(figsize=(5.4, 3.4))
    axis.plot(amplitude, [float(row["thd_pct"]) for row in rows], "o-", color="tab:blue", label="model, tt")
    for corner, marker in zip(CORNERS, "s^vD"):
        (value,) = figures(run, "thd", corner, "thd_pct")
        axis.plot([200], [value], marker, label=f"transistors, {corner}")
    axis.axhline(1.0, color="tab:red", linewidth=0.8, label="limit at 200 mV")
    axis.set_xlabel("input amplitude, 500 kHz (mV peak)")
    axis.set_ylabel("LP THD (%)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    save(figure, "thd", f"{record} and {run}, thd bench")


def noise(run):
    freq, (density,) = measure.read_real(folder(run, "noise", "tt") / "noise.dat", 1)
    (total,) = figures(run, "noise", "tt", "in_uvrms")
    figure, axis = plt.subplots(figsize=(5.4, 3.4))
    axis.loglog(freq, 1e9 * density, color="tab:blue")
    axis.axvspan(10e3, 5e6, color="tab:green", alpha=0.1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title(f"LP output referred to VIN, tt, .noise: {total:.1f} uVrms from 10 kHz to 5 MHz", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, "noise", f"{run}, noise bench, noise.dat at tt")


# where each bench's figures come from
SOURCES = {
    "system": "system bench: whole circuit calibrating in a transient, cells as schematics, core extracted, "
    "sar_cal's routed netlist in d_cosim",
    "thd": "thd bench: whole circuit at the calibrated code, core extracted",
    "noise": "noise bench: whole circuit at the calibrated code, core extracted, .noise",
    "stability": "stability bench: AC at codes 0 and 127 of both seg settings, core extracted",
    "model": "model bench: the compiled model against the extracted core at the model's code",
    "logic": "logic bench: sar_cal's RTL in Icarus",
    "flow": "flow bench: sar_cal routed by the stock flow, timed at slow and fast",
    "core": "core bench: the extracted leaf at a fixed bias",
    "comparator_ramp": "block bench, schematic",
    "bias_dac_sweep": "block bench, schematic",
    "lshift": "block bench, schematic",
    "vref": "block bench, schematic",
}
# rows whose figure probes a device inside the leaf, which the extracted netlist cannot show
SCHEMATIC_CORE = {"headroom"}


def rows_of(config):
    """Every row of a configuration and of the files that it includes, in their order."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows += rows_of(name)
    return rows + data.get("spec", [])


def run_values(config_run):
    path = Path(config_run) / "spec" / "values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: the datasheet needs a whole sign-off run")
    found = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            try:
                value = float(row["value"])
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: unreadable line {row}") from None
            found.setdefault(row["row"], []).append((row["where"], value))
    return found


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    return f"{text} {unit}".strip()


def met(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def tree(run):
    path = Path(run) / "ganta.tree"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: make check writes it with the commit that the run was made on")
    return path.read_text().strip()


def table(run):
    """The rows of both configurations at every corner, each figure marked where it misses its limit."""
    lines = [
        ".. generated by doc/datasheet.py (make datasheet) from the sign-off runs in build/signoff;",
        "   edit the generator, not this file",
        "",
        f"Made from ``signoff run`` of signoff/ganta.toml and signoff/ganta_core.toml on {tree(run)}.",
        "A figure marked (missed) misses its limit; signoff/pending lists it with its reason.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - row",
        "     - limit",
    ] + [f"     - {corner}" for corner in CORNERS] + ["     - source"]
    for config, config_name in (("signoff/ganta.toml", "ganta"), ("signoff/ganta_core.toml", "ganta_core")):
        found = run_values(Path(run) / config_name)
        for row in rows_of(config):
            name = row["name"]
            if name not in found:
                raise ValueError(f"the run of {config} gives no figure for row {name}")
            bench_name = row["figure"].split(".")[0]
            source = SOURCES[bench_name] + (" (schematic core)" if name in SCHEMATIC_CORE else "")
            cells = []
            if row.get("samples"):
                values = [value for _, value in found[name]]
                misses = sum(not met(row, value) for value in values)
                cells = [f"{len(values)} samples: {min(values):.4g} to {max(values):.4g}, mean "
                         f"{np.mean(values):.4g}, sigma {100 * np.std(values, ddof=1) / np.mean(values):.2f} %"
                         + (f", {misses} outside the limits (missed)" if misses else "")] + [""] * (len(CORNERS) - 1)
            else:
                at = dict(found[name])
                for corner in CORNERS:
                    if corner not in at:
                        cells.append("")
                        continue
                    cells.append(f"{at[corner]:.4g}" + ("" if met(row, at[corner]) else " (missed)"))
            label = name + (" (stretch)" if row.get("stretch") else "")
            lines += [f"   * - {label}", f"     - {limit_text(row)}"] + [f"     - {cell}" for cell in cells]
            lines.append(f"     - {source}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/datasheet.py SIGNOFF_FOLDER THD_RECORD")
    try:
        top, record = sys.argv[1:]
        run = str(Path(top) / "ganta")
        text = table(top)
        (DOC / "datasheet_table.rst").write_text(text)
        print(f"wrote {DOC / 'datasheet_table.rst'}")
        responses(run)
        calibration_f0(run)
        calibration_record(run)
        thd(run, record)
        noise(run)
    except (FileNotFoundError, ValueError, KeyError, bench.BenchError) as error:
        sys.exit(f"datasheet: {error}")
