"""Flow bench tests."""

from pathlib import Path

import pytest

from guapix import flow
from guapix.flow import (FlowError, combine, corner_figures, derate_pct, route_violations,
                         time_scale, worst_slack)

CASES = Path(__file__).parent / "cases"
SLOW = (CASES / "flow_timing_slow.txt").read_text()
FAST = (CASES / "flow_timing_fast.txt").read_text()
ROUTE = (CASES / "flow_route.txt").read_text()


def test_slow_known_answer():
    figures = corner_figures(SLOW, "slow")
    assert figures["setup"] == pytest.approx(159.8046)
    assert figures["hold"] == pytest.approx(0.3335)
    assert figures["derate"] == pytest.approx(5.0)


def test_fast_known_answer():
    figures = corner_figures(FAST, "fast")
    assert figures["setup"] == pytest.approx(161.1087)
    assert figures["hold"] == pytest.approx(0.1377)


def test_negative_slack_keeps_its_sign():
    report = SLOW.replace("worst slack min 0.3335", "worst slack min -0.3335")
    assert worst_slack(report, "min") == pytest.approx(-0.3335)
    assert worst_slack(report, "max") == pytest.approx(159.8046)


def test_picoseconds_are_converted():
    report = SLOW.replace(" time 1ns", " time 1ps")
    assert time_scale(report) == pytest.approx(1e-3)
    assert worst_slack(report, "min") == pytest.approx(0.0003335)


@pytest.mark.parametrize("unit", [" time 1xs", " time 1"])
def test_unknown_time_unit_fails(unit):
    with pytest.raises(FlowError):
        worst_slack(SLOW.replace(" time 1ns", unit), "max")


def test_derate_known_answer():
    report = "derate_late_arrivals = 1.05e-9 1.0e-9\nderate_early_arrivals = 0.95e-9 1.0e-9\n"
    assert derate_pct(report) == pytest.approx(5.0)


@pytest.mark.parametrize("late, early, smaller", [
    ("1.03e-9 1.0e-9", "0.95e-9 1.0e-9", 3.0),
    ("1.05e-9 1.0e-9", "0.98e-9 1.0e-9", 2.0),
])
def test_derate_takes_the_smaller(late, early, smaller):
    report = f"derate_late_arrivals = {late}\nderate_early_arrivals = {early}\n"
    assert derate_pct(report) == pytest.approx(smaller)


def test_no_derate_reads_zero():
    report = "derate_late_arrivals = 1.0e-9 1.0e-9\nderate_early_arrivals = 1.0e-9 1.0e-9\n"
    assert derate_pct(report) == 0


@pytest.mark.parametrize("slow_hold, fast_hold", [(0.3, 0.1), (0.1, 0.3)])
def test_worse_corner_in_both_orders(slow_hold, fast_hold):
    corners = {
        "slow": {"setup": 150.0, "hold": slow_hold, "derate": 5.0},
        "fast": {"setup": 160.0, "hold": fast_hold, "derate": 4.0},
    }
    found = combine(corners, 0)
    assert found["hold_slack_ns"] == pytest.approx(0.1)
    assert found["setup_slack_ns"] == pytest.approx(150.0)
    assert found["derate_pct"] == pytest.approx(4.0)
    corners["slow"]["setup"], corners["fast"]["setup"] = 160.0, 150.0
    assert combine(corners, 0)["setup_slack_ns"] == pytest.approx(150.0)


def test_missing_corner_fails():
    with pytest.raises(FlowError, match="fast"):
        combine({"slow": {"setup": 1.0, "hold": 1.0, "derate": 5.0}}, 0)


def test_wrong_corner_fails():
    with pytest.raises(FlowError, match="expected fast"):
        corner_figures(SLOW, "fast")


def test_missing_report_fails():
    with pytest.raises(FlowError):
        corner_figures("", "slow")


@pytest.mark.parametrize("line", ["worst slack max 159.8046", "worst slack min 0.3335",
                                  " time 1ns", "derate_early_arrivals", "corner = slow",
                                  "check_setup begin", "check_setup end"])
def test_missing_line_fails(line):
    report = "\n".join(text for text in SLOW.splitlines() if not text.startswith(line))
    with pytest.raises(FlowError):
        corner_figures(report, "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 159.8046", "worst slack max 159.8.046"),
    ("worst slack min 0.3335", "worst slack min nan"),
    ("worst slack min 0.3335", "worst slack min"),
    ("derate_late_arrivals = ", "derate_late_arrivals = x "),
])
def test_garbled_report_fails(old, new):
    with pytest.raises(FlowError):
        corner_figures(SLOW.replace(old, new), "slow")


def test_constraint_warning_fails():
    report = SLOW.replace("check_setup end", "Warning: There are 2 input ports missing "
                          "set_input_delay.\n  rbl[0]\n  rbl[1]\ncheck_setup end")
    with pytest.raises(FlowError, match="missing set_input_delay"):
        corner_figures(report, "slow")


def test_second_slack_line_fails():
    with pytest.raises(FlowError, match="2 lines"):
        corner_figures(SLOW + "worst slack min 9.0\n", "slow")


def test_route_known_answer():
    assert route_violations(ROUTE) == 0


def test_route_takes_the_last_count():
    last = ROUTE.rindex("Number of violations = 0.")
    changed = ROUTE[:last] + "Number of violations = 3." + ROUTE[last + 25:]
    assert route_violations(changed) == 3


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="did not complete"):
        route_violations(ROUTE.replace("Complete detail routing", "Stopped"))


@pytest.mark.parametrize("text", ["", "[INFO DRT-0198] Complete detail routing.\n"])
def test_missing_route_count_fails(text):
    with pytest.raises(FlowError):
        route_violations(text)


def test_garbled_route_count_fails():
    last = ROUTE.rindex("Number of violations = 0.")
    changed = ROUTE[:last] + "Number of violations = many." + ROUTE[last + 25:]
    with pytest.raises(FlowError, match="garbled"):
        route_violations(changed)


def test_needs_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_needs_flow_home(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert flow.main() == 1
    assert "FLOW_HOME" in capsys.readouterr().err


def test_missing_results_fail(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.results(tmp_path)
