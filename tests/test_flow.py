import os
import shutil

import pytest

from dawnreadout import flow
from dawnreadout.flow import FlowError

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")
PLACES = {
    "6_finish.rpt": "reports",
    "5_route_drc.rpt": "reports",
    "6_1_fill.sdc": "results",
    "5_2_route.log": "logs",
    "5_1_grt.log": "logs",
}


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def work_tree(root, leave_out=()):
    for name, kind in PLACES.items():
        if name in leave_out:
            continue
        folder = os.path.join(root, kind, flow.PLATFORM, flow.DESIGN, "base")
        os.makedirs(folder, exist_ok=True)
        shutil.copy(os.path.join(CASES, name), folder)
    return str(root)


def test_known_answer(tmp_path):
    result = flow.figures(work_tree(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(1596.80)
    assert result["hold_slack_ns"] == pytest.approx(0.12)
    # two DRC entries, one net in the last antenna check, no routing error
    assert result["violations"] == 2 + 1


def test_violated_hold_keeps_its_sign():
    report = case("6_finish.rpt").replace("0.12   slack (MET)", "-0.08   slack (VIOLATED)")
    assert flow.hold_slack(report) == pytest.approx(-0.08)


def test_hold_is_not_taken_from_max_paths():
    report = case("6_finish.rpt").replace("0.37   slack (MET)", "0.50   slack (MET)")
    assert flow.hold_slack(report) == pytest.approx(0.12)


@pytest.mark.parametrize("name", sorted(PLACES))
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(FlowError, match="missing report"):
        flow.figures(work_tree(tmp_path, leave_out=(name,)))


def test_garbled_setup_slack_fails():
    report = case("6_finish.rpt").replace("worst slack max 1596.80", "worst slack max 15.96.80")
    with pytest.raises(FlowError, match="garbled setup slack"):
        flow.setup_slack(report)


def test_garbled_hold_slack_fails():
    report = case("6_finish.rpt").replace("0.12   slack (MET)", "0.1 2   slack (MET)")
    with pytest.raises(FlowError, match="garbled slack line"):
        flow.hold_slack(report)


def test_missing_section_fails():
    report = case("6_finish.rpt").replace("finish report_worst_slack", "finish report_something")
    with pytest.raises(FlowError, match="report_worst_slack"):
        flow.setup_slack(report)


def test_one_corner_fails():
    report = case("6_finish.rpt").replace("Corner: slow", "Corner: fast")
    with pytest.raises(FlowError, match="slow"):
        flow.corners_timed(report)


def test_missing_derate_fails():
    sdc = case("6_1_fill.sdc").replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(FlowError, match="late"):
        flow.derated(sdc)


def test_wrong_derate_fails():
    sdc = case("6_1_fill.sdc").replace("-early 0.9500", "-early 0.9000")
    with pytest.raises(FlowError, match="early"):
        flow.derated(sdc)


def test_missing_antenna_check_fails():
    with pytest.raises(FlowError, match="antenna"):
        flow.antenna_count(case("5_1_grt.log"))


def test_clean_routing_counts_nothing():
    assert flow.drc_count("") == 0
    assert flow.antenna_count("[INFO ANT-0002] Found 0 net violations.\n"
                              "[INFO ANT-0001] Found 0 pin violations.\n") == 0
    assert flow.route_errors("[ERROR GRT-0118] Routing congestion too high.\n", "") == 1


def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow.flow(str(tmp_path / "work"))
