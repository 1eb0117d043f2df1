import json

import pytest

from flow import run_flow
from flow.run_flow import FlowError

VIOLATION = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 41.28, 60.48 ) - ( 41.48, 60.90 ) on Layer Metal2
"""


def write_route(folder, report, count):
    (folder / "5_route_drc.rpt").write_text(report)
    (folder / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    return folder / "5_route_drc.rpt", folder / "5_2_route.json"


def test_clean_route_is_an_empty_report(tmp_path):
    assert run_flow.count_route_violations(*write_route(tmp_path, "", 0)) == 0


def test_each_violation_counts_once(tmp_path):
    assert run_flow.count_route_violations(*write_route(tmp_path, VIOLATION * 3, 3)) == 3


def test_missing_report_fails(tmp_path):
    report, metrics = write_route(tmp_path, "", 0)
    report.unlink()
    with pytest.raises(FlowError):
        run_flow.count_route_violations(report, metrics)


def test_missing_metrics_fail(tmp_path):
    report, metrics = write_route(tmp_path, "", 0)
    metrics.unlink()
    with pytest.raises(FlowError):
        run_flow.count_route_violations(report, metrics)


def test_report_and_metrics_must_agree(tmp_path):
    with pytest.raises(FlowError):
        run_flow.count_route_violations(*write_route(tmp_path, VIOLATION, 0))
    with pytest.raises(FlowError):
        run_flow.count_route_violations(*write_route(tmp_path, "", 2))


def test_garbled_report_fails(tmp_path):
    with pytest.raises(FlowError):
        run_flow.count_route_violations(*write_route(tmp_path, "Short on Metal2 at 41.28 60.48\n", 1))


def test_figures_are_read_by_name():
    text = "[INFO ORD-0030] Using 2 thread(s).\nsetup_slack_ns = 3.3498\nhold_slack_ns = -0.0125\n"
    assert run_flow.read_figures(text, ("setup_slack_ns", "hold_slack_ns")) == {
        "setup_slack_ns": 3.3498,
        "hold_slack_ns": -0.0125,
    }


@pytest.mark.parametrize(
    "text",
    [
        "setup_slack_ns = 3.3\n",
        "setup_slack_ns = 3.3\nhold_slack_ns = 0.1x\n",
        "setup_slack_ns = 3.3\nhold_slack_ns = nan\n",
        "setup_slack_ns = 1e+21\nhold_slack_ns = 0.1\n",
        "setup_slack_ns = 3.3\nhold_slack_ns = 0.1\nhold_slack_ns = 0.2\n",
        "",
    ],
)
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(FlowError):
        run_flow.read_figures(text, ("setup_slack_ns", "hold_slack_ns"))


def test_worst_takes_each_figure_from_its_own_corner():
    slow = {"setup_slack_ns": 1.5, "hold_slack_ns": 0.4}
    fast = {"setup_slack_ns": 3.0, "hold_slack_ns": 0.1}
    expected = {"setup_slack_ns": 1.5, "hold_slack_ns": 0.1}
    assert run_flow.worst({"slow": slow, "fast": fast}) == expected
    assert run_flow.worst({"fast": fast, "slow": slow}) == expected
    swapped = {"slow": {"setup_slack_ns": 3.0, "hold_slack_ns": 0.1}, "fast": {"setup_slack_ns": 1.5, "hold_slack_ns": 0.4}}
    assert run_flow.worst(swapped) == expected


def test_negative_slack_is_the_worst():
    corners = {"slow": {"setup_slack_ns": -0.2, "hold_slack_ns": 0.3}, "fast": {"setup_slack_ns": 0.5, "hold_slack_ns": -0.05}}
    assert run_flow.worst(corners) == {"setup_slack_ns": -0.2, "hold_slack_ns": -0.05}
