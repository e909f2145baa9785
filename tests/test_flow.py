import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def slack_report(path, values):
    """values: {(corner, check): {group: slack}} in the flow's report_checks layout."""
    lines = []
    for (corner, check), groups in values.items():
        lines += [f"corner {corner} {check}", "Group                                    Slack",
                  "----------------------------------------------"]
        lines += [f"{group:<38}{slack:>8.4f}" for group, slack in groups.items()]
        lines.append("")
    path.write_text("\n".join(lines))
    return path


def full(slow_setup, fast_setup, slow_hold, fast_hold):
    return {
        ("slow", "max"): {"asynchronous": 40.0, "clk": slow_setup},
        ("slow", "min"): {"asynchronous": 3.0, "clk": slow_hold},
        ("fast", "max"): {"asynchronous": 44.0, "clk": fast_setup},
        ("fast", "min"): {"asynchronous": 2.0, "clk": fast_hold},
    }


# SLACK
def test_worst_group_of_each_corner(tmp_path):
    slacks = flow.corner_slacks(slack_report(tmp_path / "r", full(16.1, 20.1, 1.1, 0.19)))
    assert slacks["slow", "max"] == pytest.approx(16.1)
    assert slacks["fast", "min"] == pytest.approx(0.19)


def test_worst_corner_in_both_orders(tmp_path):
    for slow_setup, fast_setup in ((12.5, 20.0), (20.0, 12.5)):
        for slow_hold, fast_hold in ((0.3, 0.9), (0.9, 0.3)):
            slacks = flow.corner_slacks(slack_report(tmp_path / "r", full(slow_setup, fast_setup,
                                                                         slow_hold, fast_hold)))
            figures = flow.summary({"route_drc": 0}, slacks)
            assert figures["setup_slack_ns"] == pytest.approx(12.5)
            assert figures["hold_slack_ns"] == pytest.approx(0.3)


def test_negative_slack_is_kept(tmp_path):
    slacks = flow.corner_slacks(slack_report(tmp_path / "r", full(16.0, 20.0, -0.05, 0.2)))
    assert flow.summary({}, slacks)["hold_slack_ns"] == pytest.approx(-0.05)


def test_missing_corner_fails(tmp_path):
    values = full(16.0, 20.0, 1.0, 0.2)
    del values["fast", "min"]
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(slack_report(tmp_path / "r", values))


def test_no_paths_fails(tmp_path):
    path = tmp_path / "r"
    path.write_text("corner slow max\nNo paths found.\ncorner slow min\ncorner fast max\ncorner fast min\n")
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(path)


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(tmp_path / "absent.rpt")


# VIOLATIONS
def write_metrics(logs, route=None, final=None):
    logs.mkdir(exist_ok=True)
    route = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0} | (route or {})
    final = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
             "finish__timing__drv__max_fanout": 0} | (final or {})
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(final))


def test_violations_add_up(tmp_path):
    write_metrics(tmp_path, route={"detailedroute__route__drc_errors": 3}, final={"finish__timing__drv__max_cap": 2})
    (tmp_path / "6_drc_count.rpt").write_text("5\n")
    counts = flow.route_violations(tmp_path, tmp_path)
    assert counts["route_drc"] == 3
    assert counts["klayout_drc"] == 5
    assert flow.summary(counts, {(c, k): 1.0 for c in flow.CORNERS for k in ("max", "min")})["violations"] == 10


def test_missing_metric_fails(tmp_path):
    write_metrics(tmp_path)
    data = json.loads((tmp_path / "5_2_route.json").read_text())
    del data["detailedroute__route__drc_errors"]
    (tmp_path / "5_2_route.json").write_text(json.dumps(data))
    (tmp_path / "6_drc_count.rpt").write_text("0\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)


def test_unset_antenna_count_fails(tmp_path):
    write_metrics(tmp_path, route={"detailedroute__antenna__violating__nets": -1})
    (tmp_path / "6_drc_count.rpt").write_text("0\n")
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)


def test_garbled_drc_count_fails(tmp_path):
    write_metrics(tmp_path)
    for text in ("", "grep: no such file\n", "-1\n"):
        (tmp_path / "6_drc_count.rpt").write_text(text)
        with pytest.raises(flow.FlowError):
            flow.route_violations(tmp_path, tmp_path)


def test_missing_drc_count_fails(tmp_path):
    write_metrics(tmp_path)
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path, tmp_path)
