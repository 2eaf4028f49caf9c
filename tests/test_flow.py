import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FINAL = (CASES / "flow_final.log").read_text()
ROUTE_DRC = (CASES / "flow_route_drc.rpt").read_text()


# slack

def test_slack_of_known_report():
    assert run_flow.worst_slack(FINAL, "max") == pytest.approx(18.1302, abs=1e-6)
    assert run_flow.worst_slack(FINAL, "min") == pytest.approx(-0.0417, abs=1e-6)


def test_slack_keeps_its_sign():
    text = FINAL.replace("worst slack max 18.1302", "worst slack max -18.1302")
    assert run_flow.worst_slack(text, "max") == pytest.approx(-18.1302, abs=1e-6)


def test_slack_in_another_unit_fails():
    with pytest.raises(FlowError, match="unit"):
        run_flow.worst_slack(FINAL.replace(" time 1ns", " time 1ps"), "max")


@pytest.mark.parametrize("line", ["worst slack max abc", "worst slack max nan", "worst slack max"])
def test_garbled_slack_fails(line):
    with pytest.raises(FlowError):
        run_flow.worst_slack(FINAL.replace("worst slack max 18.1302", line), "max")


def test_missing_or_doubled_slack_fails():
    with pytest.raises(FlowError):
        run_flow.worst_slack(FINAL.replace("worst slack min -0.0417\n", ""), "min")
    with pytest.raises(FlowError):
        run_flow.worst_slack(FINAL + "worst slack min 1.0\n", "min")
    with pytest.raises(FlowError):
        run_flow.worst_slack("", "max")


# corners

@pytest.mark.parametrize("slacks", [{"slow": 1.25, "fast": -0.5}, {"fast": -0.5, "slow": 1.25}])
def test_worse_corner_in_either_order(slacks):
    assert run_flow.worse(slacks) == ("fast", -0.5)


def test_worse_of_two_positive_slacks():
    assert run_flow.worse({"slow": 0.4, "fast": 0.2}) == ("fast", 0.2)
    assert run_flow.worse({"fast": 0.4, "slow": 0.2}) == ("slow", 0.2)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        run_flow.worse({})


# violations

def test_antennas_of_known_report():
    assert run_flow.antenna_violations(FINAL) == (2, 3)


def test_missing_antenna_line_fails():
    with pytest.raises(FlowError):
        run_flow.antenna_violations(FINAL.replace("[INFO ANT-0002] Found 2 net violations.\n", ""))


def test_drc_report_of_known_count():
    assert run_flow.drc_count(ROUTE_DRC) == 3


def test_empty_drc_report_is_clean():
    assert run_flow.drc_count("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        run_flow.drc_count(ROUTE_DRC + "Metal2 short somewhere\n")
    with pytest.raises(FlowError):
        run_flow.drc_count("violation type: Short\n\tsrcs: net:a net:b\n")


def test_router_count_is_its_last():
    log = ("[INFO DRT-0199]   Number of violations = 66.\n"
           "[INFO DRT-0199]   Number of violations = 4.\n"
           "[INFO DRT-0198] Complete detail routing.\n")
    assert run_flow.router_violations(log) == 4


def test_router_log_without_count_or_end_fails():
    with pytest.raises(FlowError):
        run_flow.router_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError):
        run_flow.router_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# size and constraints

def test_area_and_instances_of_known_report():
    assert run_flow.design_area(FINAL) == pytest.approx(2451.0)
    assert run_flow.instances(FINAL) == (183, 719)


def test_missing_area_fails():
    with pytest.raises(FlowError):
        run_flow.design_area(FINAL.replace("Design area", "Die area"))


def test_check_setup_warnings():
    assert run_flow.setup_warnings(FINAL) == []
    text = FINAL.replace("check_setup end", "Warning: There is 1 input port missing set_input_delay.\n"
                                            "  RST_N\ncheck_setup end")
    assert len(run_flow.setup_warnings(text)) == 2


def test_electrical_violators_of_known_report():
    assert run_flow.electrical_violations(FINAL) == 2
    assert run_flow.electrical_violations("electrical begin\nelectrical end\n") == 0


def test_missing_electrical_block_fails():
    with pytest.raises(FlowError):
        run_flow.electrical_violations(FINAL.replace("electrical end\n", ""))


def test_missing_check_setup_fails():
    with pytest.raises(FlowError):
        run_flow.setup_warnings(FINAL.replace("check_setup end\n", ""))
