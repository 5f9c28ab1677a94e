"""Flow bench: reading the stock flow's reports"""

import json
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def corner_checks():
    return (CASES / "corner_checks.rpt").read_text()


def test_worst_slack_of_each_corner_and_side():
    worst = flow.read_checks(corner_checks())
    assert worst == {("slow", "max"): -1.2345, ("slow", "min"): 0.0312,
                     ("fast", "max"): 1.8010, ("fast", "min"): -0.0150}


def test_missing_corner_section_fails():
    text = corner_checks()
    cut = text[:text.index("==== fast min ====")]
    with pytest.raises(flow.FlowError, match="fast min"):
        flow.read_checks(cut)


def test_no_sections_fails():
    with pytest.raises(flow.FlowError, match="no corner sections"):
        flow.read_checks("Startpoint: a\n   1.0000   slack (MET)\n")


def test_path_of_another_corner_fails():
    text = corner_checks().replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(flow.FlowError, match="another corner"):
        flow.read_checks(text)


def test_slack_line_missing_fails():
    text = corner_checks().replace("1.8010   slack (MET)", "1.8010   slack", 1)
    with pytest.raises(flow.FlowError, match="slack lines"):
        flow.read_checks(text)


def test_slack_against_its_verdict_fails():
    text = corner_checks().replace("-1.2345   slack (VIOLATED)", "-1.2345   slack (MET)", 1)
    with pytest.raises(flow.FlowError, match="marked MET"):
        flow.read_checks(text)


def test_derate_read_from_the_constraints():
    sdc = "create_clock -name ref -period 5\nset_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
    assert flow.read_derate(sdc) == (0.95, 1.05)


@pytest.mark.parametrize("sdc, message", [
    ("set_timing_derate -early 0.95\n", "derate only"),
    ("set_timing_derate -early 0.95\nset_timing_derate -late 1.02\n", "late derate 1.02"),
    ("", "derate only nothing"),
])
def test_derate_missing_or_other_fails(sdc, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.read_derate(sdc)


def test_route_violations():
    assert flow.read_violations(json.dumps({"detailedroute__route__drc_errors": 0})) == 0
    assert flow.read_violations(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    with pytest.raises(flow.FlowError):
        flow.read_violations(json.dumps({"globalroute__antenna_diodes_count": 0}))


def test_size_from_final_metrics():
    metrics = {"finish__design__instance__count__stdcell": 4000,
               "finish__design__instance__area__stdcell": 52000.5}
    assert flow.read_size(json.dumps(metrics)) == (4000, 52000.5)
    with pytest.raises(flow.FlowError):
        flow.read_size(json.dumps({"finish__design__instance__count__stdcell": 4000}))


def test_missing_report_fails(tmp_path):
    # A flow folder with the constraints alone: the corner report is missing
    results = flow.flow_folder(tmp_path, "results")
    results.mkdir(parents=True)
    (results / "6_1_fill.sdc").write_text("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n")
    with pytest.raises(flow.FlowError, match="6_corner_checks.rpt: missing"):
        flow.measure(tmp_path)


def test_flow_cpu_from_step_logs(tmp_path):
    (tmp_path / "5_2_route.log").write_text(
        "Elapsed time: 1:00.00[h:]min:sec. CPU time: user 100.00 sys 20.00 (200%). Peak memory: 1KB.\n")
    (tmp_path / "1_2_yosys.log").write_text(
        "Elapsed time: 0:10.00[h:]min:sec. CPU time: user 9.50 sys 0.50 (100%). Peak memory: 1KB.\n")
    assert flow.flow_cpu(tmp_path) == (130.0, 2)


def test_check_setup_section_ends_the_last_corner():
    # check_setup's lines come after its own header and never count as a path of fast min
    text = corner_checks() + "\nWarning: 1 unclocked register/latch pin.\nStartpoint: listed by check_setup\n"
    assert flow.read_checks(text)[("fast", "min")] == -0.0150
