import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


# routing violations

def test_clean_route():
    assert run.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_clean.log") == 0


def test_three_violations():
    assert run.route_violations(CASES / "flow_drc_three.rpt", CASES / "flow_route_three.log") == 3


def test_report_and_log_disagree():
    with pytest.raises(run.FlowError, match="lists 3 violations"):
        run.route_violations(CASES / "flow_drc_three.rpt", CASES / "flow_route_clean.log")
    with pytest.raises(run.FlowError, match="lists 0 violations"):
        run.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_three.log")


def test_garbled_drc_report():
    with pytest.raises(run.FlowError, match="unexpected line"):
        run.route_violations(CASES / "flow_drc_garbled.rpt", CASES / "flow_route_three.log")


def test_routing_crashed():
    with pytest.raises(run.FlowError, match="did not complete"):
        run.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_crashed.log")


def test_missing_drc_report(tmp_path):
    with pytest.raises(run.FlowError, match="missing"):
        run.route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_clean.log")


# slack

def test_known_slacks():
    assert run.worst_slacks(CASES / "flow_timing_fast.log") == (9.5501, 0.1359)


def test_negative_slack_keeps_sign():
    setup, hold = run.worst_slacks(CASES / "flow_timing_setup_fails.log")
    assert setup == -1.25
    assert hold == 0.021


def test_worse_in_both_orders():
    assert run.worse(9.5501, 0.1359) == 0.1359
    assert run.worse(0.1359, 9.5501) == 0.1359
    assert run.worse(*run.worst_slacks(CASES / "flow_timing_fast.log")) == 0.1359
    assert run.worse(*run.worst_slacks(CASES / "flow_timing_setup_fails.log")) == -1.25


@pytest.mark.parametrize("case", ["flow_timing_unconstrained.log", "flow_timing_garbled.log",
                                  "flow_timing_no_hold.log"])
def test_bad_timing_report(case):
    with pytest.raises(run.FlowError):
        run.worst_slacks(CASES / case)


def test_missing_timing_report(tmp_path):
    with pytest.raises(run.FlowError, match="missing"):
        run.worst_slacks(tmp_path / "fast.log")


def test_no_flow_home_exits_nonzero(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert "slack" not in result.stdout
