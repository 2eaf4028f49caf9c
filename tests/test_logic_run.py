import importlib.util
import sys
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "tb" / "run.py"
spec = importlib.util.spec_from_file_location("logic_run", RUNNER)
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)

BENCH = """FAIL sweep target 6106.131 ohm: code expected 0 got 1
FAIL periods 14 to 14 stretched 5.0 times target 3752.066 ohm: seg expected 0 got 1
cases = 1218
checks = 293124
failures = 2
tb/sar_cal_tb.sv:324: $finish called at 8189476000 (1ps)
"""

RESET = """UNKNOWN seg after release at 2401.0 ns
reset_samples = 300
reset_unknowns = 1
tb/sar_cal_reset_tb.sv:73: $finish called at 3001000 (1ps)
"""


def test_bench_log_gives_its_counts():
    figures, failures = logic_run.parse_bench_log(BENCH)
    assert figures == {"cases": 1218, "checks": 293124, "failures": 2}
    assert failures[1].startswith("FAIL periods 14")


def test_reset_log_gives_its_counts():
    figures, unknowns = logic_run.parse_reset_log(RESET)
    assert figures == {"reset_samples": 300, "reset_unknowns": 1}
    assert len(unknowns) == 1


def test_clean_bench_log():
    text = "cases = 5\nchecks = 400\nfailures = 0\n"
    assert logic_run.parse_bench_log(text)[0]["failures"] == 0


@pytest.mark.parametrize("text, message", [
    (BENCH.replace("failures = 2\n", ""), "summary missing"),
    (BENCH.replace("failures = 2", "failures = two"), "not a count"),
    (BENCH.replace("failures = 2", "failures = -2"), "not a count"),
    (BENCH.replace("failures = 2", "failures = 1"), "but 2 FAIL lines"),
    (BENCH.replace("cases = 1218", "cases = 0"), "nothing was run"),
    (BENCH + "failures = 2\n", "printed twice"),
    (BENCH.replace("checks", "checks_done"), "unknown figure"),
    ("ERROR: tb/sar_cal_tb.sv:40: no such module\n" + BENCH, "can't be parsed"),
])
def test_bad_bench_log_stops(text, message):
    with pytest.raises(logic_run.RunError, match=message):
        logic_run.parse_bench_log(text)


def test_bench_that_stopped_early_stops():
    stopped = "FAIL sweep target 6106.131 ohm: code expected 0 got 1\nFAIL sweep target 6113.2"
    with pytest.raises(logic_run.RunError, match="summary missing"):
        logic_run.parse_bench_log(stopped)


def test_reset_log_without_summary_stops():
    with pytest.raises(logic_run.RunError, match="summary missing"):
        logic_run.parse_reset_log("UNKNOWN code in reset at 51.0 ns\n")


def test_reset_figures_are_not_taken_from_a_bench_log():
    with pytest.raises(logic_run.RunError, match="unknown figure"):
        logic_run.parse_reset_log("cases = 5\nchecks = 400\nfailures = 0\n")


def test_failed_command_stops(tmp_path):
    with pytest.raises(logic_run.RunError, match="exited with 3"):
        logic_run.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path / "x.log", tmp_path)


def test_missing_tool_stops(monkeypatch):
    monkeypatch.chdir(RUNNER.parents[1])
    monkeypatch.setattr(logic_run.shutil, "which", lambda tool: None if tool == "yosys" else "/bin/" + tool)
    with pytest.raises(logic_run.RunError, match="not on PATH: yosys"):
        logic_run.main()


def test_missing_kit_stops(monkeypatch, tmp_path):
    monkeypatch.chdir(RUNNER.parents[1])
    monkeypatch.setattr(logic_run.shutil, "which", lambda tool: "/bin/" + tool)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(logic_run.RunError, match="not found"):
        logic_run.main()
