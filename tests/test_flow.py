# ==============================================================================
# test_flow.py  Report parsing of the OpenROAD flow script
# ==============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow.py"

specification = importlib.util.spec_from_file_location("flow_script", SCRIPT)
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def case(name):
    return flow.read_report(CASES / name)


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def test_route_violations_known_answer():
    # Last pass: 2 routing violations and 1 antenna net, not the 42 or 3 before.
    assert flow.route_violations(case("flow_route.rpt")) == 3


def test_route_violations_garbled_last_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_garbled.rpt"))


def test_route_violations_without_antenna_check_fails():
    text = "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "5_2_route.log")


# ------------------------------------------------------------------------------
# Corner slacks
# ------------------------------------------------------------------------------

def test_corner_slacks_known_answer():
    assert flow.corner_slacks(case("flow_timing_slow.rpt"), "slow") == {"setup": 8.2369, "hold": 0.3201}
    assert flow.corner_slacks(case("flow_timing_fast.rpt"), "fast") == {"setup": 8.7851, "hold": 0.1027}


def test_negative_slack_reads_negative():
    assert flow.corner_slacks(case("flow_timing_negative.rpt"), "slow") == {"setup": -0.412, "hold": -0.015}


def test_log_of_other_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case("flow_timing_slow.rpt"), "fast")


@pytest.mark.parametrize("value", ["8.23.69", "INF", "nan", "1000000000000000019884624838656.0000", ""])
def test_garbled_or_untimed_slack_fails(value):
    text = f"flow_slack slow setup {value}\nflow_slack slow hold 0.3201\n"
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text, "slow")


def test_repeated_slack_line_fails():
    text = case("flow_timing_slow.rpt") + "flow_slack slow hold 0.5000\n"
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text, "slow")


# ------------------------------------------------------------------------------
# Worst of the corners
# ------------------------------------------------------------------------------

def test_worst_takes_each_check_from_its_own_corner():
    slow = flow.corner_slacks(case("flow_timing_slow.rpt"), "slow")
    fast = flow.corner_slacks(case("flow_timing_fast.rpt"), "fast")
    expected = {"setup": 8.2369, "hold": 0.1027}
    assert flow.worst_slacks({"slow": slow, "fast": fast}) == expected
    assert flow.worst_slacks({"fast": fast, "slow": slow}) == expected


def test_worst_keeps_a_negative_slack_in_either_order():
    negative = flow.corner_slacks(case("flow_timing_negative.rpt"), "slow")
    fast = flow.corner_slacks(case("flow_timing_fast.rpt"), "fast")
    expected = {"setup": -0.412, "hold": -0.015}
    assert flow.worst_slacks({"slow": negative, "fast": fast}) == expected
    assert flow.worst_slacks({"fast": fast, "slow": negative}) == expected


def test_worst_of_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({})


# ------------------------------------------------------------------------------
# Corner parasitics
# ------------------------------------------------------------------------------

def test_scale_spef_sets_capacitance_unit():
    text = "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n\n*D_NET *1 0.0021\n"
    scaled = flow.scale_spef(text, 1.12)
    assert "*C_UNIT 1.12 PF\n" in scaled
    assert "*C_UNIT 1 PF" not in scaled


def test_scale_spef_without_nets_fails():
    with pytest.raises(flow.FlowError):
        flow.scale_spef("*C_UNIT 1 PF\n", 0.88)


# ------------------------------------------------------------------------------
# Whole script
# ------------------------------------------------------------------------------

def run_script(tmp_path, flow_home):
    environment = os.environ | {"FLOW_HOME": str(flow_home), "SIGNOFF_DIR": str(tmp_path / "run")}
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def test_script_without_flow_fails_silently_on_stdout(tmp_path):
    result = run_script(tmp_path, tmp_path / "nokit")
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_when_make_fails(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n\tfalse\n")
    result = run_script(tmp_path, home)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "make exited" in result.stderr


def test_script_fails_when_flow_leaves_no_layout(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n\ttrue\n")
    result = run_script(tmp_path, home)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "6_final.odb" in result.stderr
