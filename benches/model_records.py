import re
import subprocess
import sys
from pathlib import Path

import ganta_bench as bench
import measure

AMPLITUDES = [0.05, 0.1, 0.15, 0.2, 0.25, 0.3]
FREQUENCIES = [0.1e6, 0.2e6, 0.5e6, 1e6, 2e6]
TONE = 500e3
AMPLITUDE = 0.2
SETTLE = 2e-6
PERIODS = 2
STEPS_PER_PERIOD = 2000


def tone_thd(card, osdi, vdd, amplitude, freq, out):
    """THD of LP after SETTLE, over whole periods, from a transient of the model alone."""
    name = f"thd_{amplitude * 1e3:.0f}mv_{freq / 1e3:.0f}khz"
    start = SETTLE
    stop = start + PERIODS / freq
    step = 1 / (freq * STEPS_PER_PERIOD)
    deck = out / f"{name}.sp"
    deck.write_text(f"""* {name}
{card}
vhalf halfref 0 {vdd / 2}
vin vs halfref dc 0 sin(0 {amplitude} {freq:g})
rin vs vin 500
nganta vin lp bp hp notch halfref ganta_model
""" + "".join(f"vm{node} {node} {node}l 0\nr{node} {node}l halfref 1k\nc{node} {node}l halfref 0.5p\n"
              for node in ("lp", "bp", "hp", "notch")) + f""".control
pre_osdi {osdi}
set num_threads=1
tran {step:g} {stop:g} 0 {step:g}
wrdata {name}.dat i(vmlp)
.endc
.end
""")
    log = out / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT, cwd=out)
    if done.returncode != 0 or re.search(r"^\s*Error|Timestep too small", log.read_text(), re.M):
        raise RuntimeError(f"ngspice failed on {deck}; see {log}")
    time, (current,) = measure.read_real(out / f"{name}.dat", 1)
    return measure.thd(time, current, freq, start, PERIODS)


def thd(run, out):
    """LP THD of the compiled model against tone amplitude and frequency, from the model card of one run of
    the model bench."""
    run, out = Path(run).resolve(), Path(out).resolve()
    library, osdi, header = run / "ganta_model.lib", run / "ganta.osdi", run / "header.spice"
    for path in (library, osdi, header):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run the model bench into {run} first")
    card = "\n".join(line for line in library.read_text().splitlines() if not line.startswith("*"))
    found = re.search(r"^\.param vdd=(\S+)", header.read_text(), re.M)
    if found is None:
        raise ValueError(f"{header} gives no vdd")
    vdd = float(found.group(1))
    out.mkdir(parents=True, exist_ok=True)

    rows = [(amplitude, TONE) for amplitude in AMPLITUDES] + [(AMPLITUDE, freq) for freq in FREQUENCIES if freq != TONE]
    with open(out / "thd.csv", "w") as table:
        table.write("amplitude_v,freq_hz,thd_pct\n")
        for amplitude, freq in rows:
            value = tone_thd(card, osdi, vdd, amplitude, freq, out)
            table.write(f"{amplitude:g},{freq:g},{value:.4f}\n")
            print(f"thd at {amplitude * 1e3:.0f} mV, {freq / 1e6:g} MHz = {value:.3f} %")


FIGURES = ["f0_model_mhz", "f0_transistors_mhz", "f0_err_pct", "q_model", "seg", "code"]


def f0(out, corners):
    """The model's f0 after its own calibration, and the transistors' at its code, from the model bench's
    run at each corner of benches/records.toml."""
    out = Path(out)
    with open(out / "f0.csv", "w") as table:
        table.write("corner," + ",".join(FIGURES) + "\n")
        for corner in corners:
            log = out / corner / "spec" / "model" / corner / "command.log"
            if not log.is_file():
                raise FileNotFoundError(f"{log} is missing: run the model bench at {corner} first")
            values = bench.need(bench.values(log.read_text()), *FIGURES)
            table.write(corner + "," + ",".join(f"{value:.6g}" for value in values) + "\n")
            print(f"{corner}: " + ", ".join(f"{name} {value:.4g}" for name, value in zip(FIGURES, values)))


if __name__ == "__main__":
    commands = {"thd": (thd, 2), "f0": (f0, None)}
    if len(sys.argv) < 3 or sys.argv[1] not in commands:
        sys.exit("usage: python3 benches/model_records.py thd RUN_FOLDER OUT_FOLDER | f0 OUT_FOLDER CORNER ...")
    function, count = commands[sys.argv[1]]
    if count is not None and len(sys.argv) != 2 + count:
        sys.exit(f"model_records: {sys.argv[1]} takes {count} folders")
    try:
        if sys.argv[1] == "thd":
            function(*sys.argv[2:])
        else:
            function(sys.argv[2], sys.argv[3:])
    except (FileNotFoundError, ValueError, RuntimeError, bench.BenchError) as error:
        sys.exit(f"model_records: {error}")
