import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))
import run as flow  # noqa: E402

REPORT = """\
figure setup_slack_ns {setup}
figure hold_slack_ns {hold}
figure derate_pct {derate}
figure slew_violations {slew}
figure capacitance_violations 0
figure fanout_violations 0
figure antenna_violations 0
"""


def corner(setup=6.0, hold=0.5, derate=5.0, slew=0):
    return flow.parse_timing(REPORT.format(setup=setup, hold=hold, derate=derate, slew=slew), "slow")


def test_known_figures():
    figures = corner(setup=6.25, hold=-0.125, derate=5.0, slew=2)
    assert figures["setup_slack_ns"] == 6.25
    assert figures["hold_slack_ns"] == -0.125
    assert figures["slew_violations"] == 2


@pytest.mark.parametrize("value", ["abc", "nan", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(REPORT.format(setup=value, hold=0.5, derate=5, slew=0), "slow")


def test_missing_figure_fails():
    text = REPORT.format(setup=6, hold=0.5, derate=5, slew=0).replace("figure hold_slack_ns 0.5\n", "")
    with pytest.raises(flow.FlowError, match="hold_slack_ns"):
        flow.parse_timing(text, "fast")


def test_repeated_figure_fails():
    text = REPORT.format(setup=6, hold=0.5, derate=5, slew=0) + "figure setup_slack_ns 7\n"
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text, "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_both_orders(order):
    corners = {"slow": corner(setup=2.0, hold=0.4, derate=5.2, slew=1),
               "fast": corner(setup=7.0, hold=-0.1, derate=4.9, slew=2)}
    summary = flow.summarize({name: corners[name] for name in order}, drc=3)
    assert summary["setup_slack_ns"] == 2.0
    assert summary["hold_slack_ns"] == -0.1
    assert summary["derate_pct"] == 4.9
    assert summary["violations"] == 6


def test_route_drc_count(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("violation type: Short\n  srcs: net1 net2\nviolation type: Metal2.a\n  srcs: net3\n")
    assert flow.count_route_drc(report) == 2
    report.write_text("")
    assert flow.count_route_drc(report) == 0


def test_missing_route_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.count_route_drc(tmp_path / "5_route_drc.rpt")
