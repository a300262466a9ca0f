# ============================================================================
# test_flow_reports.py: route and slack figures from the flow's reports
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402
from reports import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def timing_report(max_slacks, min_slacks, corner="slow", worst=None):
    """A timing report in the form that sta.tcl writes, one path a slack."""
    worst_max, worst_min = worst or (min(max_slacks), min(min_slacks))
    lines = [f"corner {corner} liberty made_up.lib", "check_setup begin", "check_setup end",
             f"worst slack max {worst_max:.4f}", f"worst slack min {worst_min:.4f}"]
    for kind, slacks in (("max", max_slacks), ("min", min_slacks)):
        for slack in slacks:
            lines += ["Path Group: phi2", f"Path Type: {kind}", "",
                      f"   {slack:10.4f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})", ""]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_known_report():
    assert reports.corner_slacks(case("sta_slow.rpt"), "slow") == (1.4120, 0.6350)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_path_picked_in_either_order(order):
    setup = [2.5, 0.30, 1.20][::order]
    hold = [0.70, -0.05][::order]
    text = timing_report(setup, hold, corner="fast")
    assert reports.corner_slacks(text, "fast") == pytest.approx((0.30, -0.05))


def test_path_below_worst_line_wins():
    text = timing_report([1.0, 0.8], [0.5, 0.9], worst=(1.0, 0.9))
    assert reports.corner_slacks(text, "slow") == pytest.approx((0.8, 0.5))


def test_other_corner_rejected():
    with pytest.raises(ReportError, match="corner slow"):
        reports.corner_slacks(case("sta_slow.rpt").replace("corner slow", "corner fast"), "slow")


def test_empty_report_rejected():
    with pytest.raises(ReportError):
        reports.corner_slacks("", "slow")


def test_unconstrained_endpoints_rejected():
    text = case("sta_slow.rpt").replace(
        "check_setup end", "Warning: There are 2 unconstrained endpoints.\n  d0\n  d1\ncheck_setup end")
    with pytest.raises(ReportError, match="unconstrained"):
        reports.corner_slacks(text, "slow")


def test_infinite_slack_rejected():
    text = case("sta_slow.rpt").replace("worst slack max 1.4120", "worst slack max INF")
    with pytest.raises(ReportError, match="not finite"):
        reports.corner_slacks(text, "slow")


def test_garbled_slack_rejected():
    text = case("sta_slow.rpt").replace("0.6350   slack (MET)", "0.63#0   slack (MET)")
    with pytest.raises(ReportError, match="not a number"):
        reports.corner_slacks(text, "slow")


def test_missing_worst_line_rejected():
    text = case("sta_slow.rpt").replace("worst slack min 0.6350\n", "")
    with pytest.raises(ReportError, match="worst slack min"):
        reports.corner_slacks(text, "slow")


def test_missing_hold_paths_rejected():
    text = case("sta_slow.rpt").split("Startpoint: rst_n (input port clocked by phi2)\nEndpoint: h_held")[0]
    with pytest.raises(ReportError, match="no min path"):
        reports.corner_slacks(text, "slow")


# ----------------------------------------------------------------------------
# Route
# ----------------------------------------------------------------------------

def test_route_last_count_taken():
    assert reports.route_violations(case("route_log.txt"), case("route_drc.rpt")) == 2


def test_route_clean():
    log = case("route_log.txt").replace("Number of violations = 2.", "Number of violations = 0.")
    assert reports.route_violations(log, "") == 0


def test_route_report_disagreeing_rejected():
    with pytest.raises(ReportError, match="lists 2"):
        reports.route_violations(case("route_log.txt").replace("= 2.", "= 0."), case("route_drc.rpt"))


def test_route_without_count_rejected():
    with pytest.raises(ReportError, match="no violation count"):
        reports.route_violations("[INFO DRT-0194] Start detail routing.\n", "")


def test_route_garbled_count_rejected():
    with pytest.raises(ReportError, match="garbled"):
        reports.route_violations(case("route_log.txt").replace("= 2.", "= two."), case("route_drc.rpt"))
