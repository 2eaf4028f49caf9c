import pytest

import ganta_bench as bench

CLEAN = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
pm_deg = 49.9
"""

# what ngspice printed at ff_cold, seg 0, code 127, when gmin and source stepping failed
FALLBACK = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
pm_deg = 88.0
"""


def test_clean_log_passes():
    bench.check_log(CLEAN, 0, "d.sp", "d.log")


def test_transient_op_stops_the_bench():
    with pytest.raises(bench.BenchError, match="transient op"):
        bench.check_log(FALLBACK, 0, "d.sp", "d.log")


@pytest.mark.parametrize("text", ["Error: no such vector v(s)\n", "doAnalyses: Timestep too small\n"])
def test_ngspice_error_stops_the_bench(text):
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.check_log(CLEAN + text, 0, "d.sp", "d.log")


def test_exit_status_stops_the_bench():
    with pytest.raises(bench.BenchError, match="exit 1"):
        bench.check_log(CLEAN, 1, "d.sp", "d.log")
