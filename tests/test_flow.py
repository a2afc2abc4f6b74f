# ==============================================================================
# test_flow.py    flow bench report readers
# ==============================================================================

from pathlib import Path

import pytest

from microburst import flow, flowbench
from microburst.flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Lane delays
# ------------------------------------------------------------------------------

def test_lane_delays_known_answer():
    assert flow.lane_delays(case("flow_lane_excerpt.log")) == pytest.approx((40.5923, 52.3752))


def test_lane_delays_missing_or_swapped():
    with pytest.raises(FlowError, match="q_delay_min_ps"):
        flow.lane_delays(case("flow_lane_no_q.log"))
    with pytest.raises(FlowError):
        flow.lane_delays("q_delay_min_ps = 60\nq_delay_max_ps = 30\n")
    with pytest.raises(FlowError):
        flow.lane_delays("")


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_extreme_delays_in_either_order(order):
    delays = {"tt": (40.6, 52.4), "ss": (57.9, 74.3), "ff": (30.4, 39.7)}
    corners = {corner: delays[corner] for corner in order}
    assert flow.extreme_delays(corners) == ((30.4, "ff"), (74.3, "ss"))
    with pytest.raises(FlowError):
        flow.extreme_delays({})


def test_q_delays_known_answer():
    assert flow.q_delays(CASES / "flow_q_delays.toml") == pytest.approx((30.43, 74.29))


def test_q_delays_bad_input(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.q_delays(tmp_path / "absent.toml")
    with pytest.raises(FlowError, match="not 0 <= min <= max"):
        flow.q_delays(CASES / "flow_q_delays_swapped.toml")
    with pytest.raises(FlowError):
        flow.q_delays(CASES / "flow_q_delays_garbled.toml")
    cut = tmp_path / "cut.toml"
    cut.write_text("[sdc]\nmin_ps = 30.4\n")
    with pytest.raises(FlowError):
        flow.q_delays(cut)


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

def test_route_violations():
    assert flowbench.route_violations(case("flow_route_drc.rpt")) == 2
    assert flowbench.route_violations("") == 0


def test_antenna_violations():
    assert flowbench.antenna_violations(case("flow_route_antenna.log")) == 3
    with pytest.raises(FlowError):
        flowbench.antenna_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_counts_known_answer():
    counts = flow.drc_counts(case("flow_drc.lyrdb"))
    assert list(counts) == ["M1.A.1", "LIG.LISD.S.7LIG.LISD.S.7", "(blank)", "M1.S.3", "M1.W.1"]
    assert [rule.markers for rule in counts.values()] == [4, 2, 1, 1, 1]
    assert counts["M1.A.1"].in_cells == 1
    assert counts["M1.W.1"].in_cells == 0
    assert counts["(blank)"].description.startswith("M1.S.2 :")
    assert "corner-to-corner spacing between LISD and LIG" in counts["LIG.LISD.S.7LIG.LISD.S.7"].description


def test_drc_counts_clean():
    assert flow.drc_counts(case("flow_drc_clean.lyrdb")) == {}


def test_drc_counts_bad_input():
    with pytest.raises(FlowError, match="not XML"):
        flow.drc_counts(case("flow_drc_garbled.lyrdb"))
    with pytest.raises(FlowError, match="item list"):
        flow.drc_counts("<report-database><categories/></report-database>")
    unknown = case("flow_drc.lyrdb").replace("<category>'M1.W.1'</category>", "<category>'M1.X.9'</category>")
    with pytest.raises(FlowError, match="unknown category"):
        flow.drc_counts(unknown)


def test_drc_of_missing_gds_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.drc(tmp_path / "6_final.gds", tmp_path / "drc")


def test_elapsed_seconds():
    line = "Elapsed time: {}[h:]min:sec. CPU time: user 25.79 sys 7.53 (206%). Peak memory: 344552KB.\n"
    assert flowbench.elapsed_seconds("write_db x.odb\n" + line.format("0:16.16")) == pytest.approx(16.16)
    assert flowbench.elapsed_seconds(line.format("4:05.50")) == pytest.approx(245.5)
    assert flowbench.elapsed_seconds(line.format("1:02:03")) == pytest.approx(3723)


def test_elapsed_seconds_bad_input():
    line = "Elapsed time: {}[h:]min:sec. CPU time: user 1 sys 1 (99%). Peak memory: 1KB.\n"
    with pytest.raises(FlowError, match="no elapsed"):
        flowbench.elapsed_seconds("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="reads"):
        flowbench.elapsed_seconds(line.format("0:1x.0"))
    with pytest.raises(FlowError, match="twice"):
        flowbench.elapsed_seconds(line.format("0:01.00") * 2)


def test_stage_minutes_known_answer():
    minutes = flowbench.stage_minutes(CASES / "flow_logs")
    expected = {"synthesis": 18.62, "floorplan": 27.06, "place": 61.78, "cts": 31.74, "route": 369.07,
                "finish": 26.65}
    assert minutes == pytest.approx({stage: seconds / 60 for stage, seconds in expected.items()})


def test_stage_minutes_bad_input(tmp_path):
    for log in (CASES / "flow_logs").glob("*.log"):
        if not log.name.startswith("4_"):
            (tmp_path / log.name).write_text(log.read_text())
    with pytest.raises(FlowError, match="no log of cts"):
        flowbench.stage_minutes(tmp_path)
    (tmp_path / "4_1_cts.tmp.log").write_text("[INFO CTS-0001] Running clock tree synthesis.\n")
    with pytest.raises(FlowError, match="4_1_cts.tmp.log: .*no elapsed"):
        flowbench.stage_minutes(tmp_path)
    (tmp_path / "4_1_cts.tmp.log").unlink()
    (tmp_path / "7_extra.log").write_text("Elapsed time: 0:01.00[h:]min:sec.\n")
    with pytest.raises(FlowError, match="no stage"):
        flowbench.stage_minutes(tmp_path)
    with pytest.raises(FlowError, match="no log of"):
        flowbench.stage_minutes(tmp_path / "absent")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flowbench.read(tmp_path / "5_route_drc.rpt", "the detailed router's DRC report")


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_worst_slacks_known_answer():
    setup, hold = flowbench.worst_slacks_ns(case("flow_slack.log"))
    assert setup == pytest.approx(-1.3152)
    assert hold == pytest.approx(0.0214)


def test_worst_slacks_in_nanoseconds():
    text = case("flow_slack.log").replace("time 1ps", "time 1ns")
    assert flowbench.worst_slacks_ns(text) == pytest.approx((-1315.2, 21.4))


def test_worst_slacks_bad_input():
    text = case("flow_slack.log")
    with pytest.raises(FlowError, match="unit"):
        flowbench.worst_slacks_ns(text.replace("time 1ps", "time 1m"))
    with pytest.raises(FlowError, match="min"):
        flowbench.worst_slacks_ns("\n".join(line for line in text.splitlines() if "slack min" not in line))
    with pytest.raises(FlowError, match="INF"):
        flowbench.worst_slacks_ns(text.replace("worst slack max -1315.200", "worst slack max INF"))
    with pytest.raises(FlowError, match="reads"):
        flowbench.worst_slacks_ns(text.replace("worst slack min 21.400", "worst slack min 21.4.0"))
    with pytest.raises(FlowError, match="twice"):
        flowbench.worst_slacks_ns(text + "worst slack max 5.000\n")


def test_library_lists():
    printed = "make: Entering directory '/flow'\nSLOW_LIB_FILES: /a/x_SS.lib /a/y_SS.lib.gz\nFAST_LIB_FILES: \n"
    lists = flowbench.library_lists(printed)
    assert lists["SLOW_LIB_FILES"] == ["/a/x_SS.lib", "/a/y_SS.lib.gz"]
    assert lists["FAST_LIB_FILES"] == []
