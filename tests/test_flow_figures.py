import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

SLOW = """derate: set_timing_derate -early 0.9500
derate: set_timing_derate -late 1.0500
corner = slow
libraries = 5
constraint_issues = 0
setup_slack_ns = 0.0421
hold_slack_ns = 0.1130
"""

FAST = """derate: set_timing_derate -early 0.9500
derate: set_timing_derate -late 1.0500
corner = fast
libraries = 5
constraint_issues = 0
setup_slack_ns = 0.5230
hold_slack_ns = 0.0087
"""

REPORT = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer M2
violation type: EOL
\tsrcs: net3
\tbbox = ( 3.0, 2.0 ) - ( 3.1, 2.1 ) on Layer M3
"""


def test_corner_figures_read_from_their_lines():
    corner = figures.read_corner(SLOW)
    assert corner == {"name": "slow", "libraries": 5, "constraint_issues": 0, "setup": 0.0421, "hold": 0.1130,
                      "derate": pytest.approx(5.0)}


def test_worst_slack_taken_in_either_order():
    slow, fast = figures.read_corner(SLOW), figures.read_corner(FAST)
    for corners in ([slow, fast], [fast, slow]):
        result = figures.combine(corners)
        assert result["setup_slack_ns"] == 0.0421
        assert result["hold_slack_ns"] == 0.0087
        assert result["corners_timed"] == 2


def test_one_corner_counts_one():
    assert figures.combine([figures.read_corner(SLOW)])["corners_timed"] == 1


def test_the_same_corner_twice_fails():
    with pytest.raises(figures.FlowError, match="timed twice"):
        figures.combine([figures.read_corner(SLOW), figures.read_corner(SLOW)])


def test_a_corner_with_no_library_is_not_counted():
    empty = figures.read_corner(FAST.replace("libraries = 5", "libraries = 0"))
    assert figures.combine([figures.read_corner(SLOW), empty])["corners_timed"] == 1


def test_derate_takes_the_smaller_side():
    assert figures.derate_pct(["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]) == pytest.approx(5)
    assert figures.derate_pct(["set_timing_derate -early 0.9700", "set_timing_derate -late 1.0500"]) == pytest.approx(3)
    assert figures.derate_pct(["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0200"]) == pytest.approx(2)


def test_derate_missing_on_one_side_is_zero():
    assert figures.derate_pct(["set_timing_derate -late 1.0500"]) == pytest.approx(0)
    assert figures.derate_pct([]) == pytest.approx(0)


def test_derate_on_cells_alone_leaves_nets_at_zero():
    lines = ["set_timing_derate -cell_delay -early 0.9500", "set_timing_derate -cell_delay -late 1.0500"]
    assert figures.derate_pct(lines) == pytest.approx(0)
    lines += ["set_timing_derate -net_delay -early 0.9000", "set_timing_derate -net_delay -late 1.0800"]
    assert figures.derate_pct(lines) == pytest.approx(5)


def test_derate_on_named_cells_is_left_out():
    lines = ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500",
             "set_timing_derate -late 1.1000 [get_cells {u1}]"]
    assert figures.derate_pct(lines) == pytest.approx(5)


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(figures.FlowError, match="0 lines of hold_slack_ns"):
        figures.read_corner(SLOW.replace("hold_slack_ns = 0.1130\n", ""))
    with pytest.raises(figures.FlowError, match="not a number"):
        figures.read_corner(SLOW.replace("0.0421", "0.04x"))
    with pytest.raises(figures.FlowError, match="not a count"):
        figures.read_corner(SLOW.replace("libraries = 5", "libraries = five"))
    with pytest.raises(figures.FlowError, match="2 lines of corner"):
        figures.read_corner(SLOW + "corner = fast\n")


def test_an_untimed_design_fails():
    with pytest.raises(figures.FlowError, match="no path was timed"):
        figures.read_corner(SLOW.replace("0.0421", "1e+21"))
    with pytest.raises(figures.FlowError, match="no path was timed"):
        figures.read_corner(SLOW.replace("0.0421", "inf"))


def test_constraint_issues_fail():
    with pytest.raises(figures.FlowError, match="unclocked or unconstrained"):
        figures.combine([figures.read_corner(SLOW.replace("constraint_issues = 0", "constraint_issues = 3"))])


def test_route_markers_counted_and_checked_against_the_log(tmp_path):
    report, log = tmp_path / "drc.rpt", tmp_path / "route.log"
    report.write_text(REPORT)
    log.write_text("[INFO DRT-0199]   Number of violations = 40.\n[INFO DRT-0199]   Number of violations = 2.\n")
    assert figures.route_violations(report, log) == 2
    report.write_text("")
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    assert figures.route_violations(report, log) == 0


def test_route_report_disagreeing_with_the_log_fails(tmp_path):
    report, log = tmp_path / "drc.rpt", tmp_path / "route.log"
    report.write_text(REPORT)
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(figures.FlowError, match="holds 2 markers but the router logged 0"):
        figures.route_violations(report, log)


def test_a_missing_route_report_or_count_fails(tmp_path):
    report, log = tmp_path / "drc.rpt", tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(figures.FlowError, match="no detailed-route report"):
        figures.route_violations(report, log)
    report.write_text("")
    log.write_text("detailed_route\n")
    with pytest.raises(figures.FlowError, match="no count of violations"):
        figures.route_violations(report, log)


CONGESTION = """[INFO GRT-0096] Final congestion report:
Layer         Resource        Demand        Usage (%)    Max H / Max V / Total Overflow
---------------------------------------------------------------------------------------
M1                   0             0            0.00%             0 /  0 /  0
M2              {m2:>6}        118410           89.30%            12 /  0 / {m2_over}
M3              141201        139012           98.45%             0 /  9 / {m3_over}
M4               91008         90111           99.01%             4 /  0 /  87
---------------------------------------------------------------------------------------
Total           364809        347533           95.27%            12 /  9 / {total}
"""


def test_overflow_is_the_last_table_total(tmp_path):
    log = tmp_path / "grt.log"
    first = CONGESTION.format(m2=132600, m2_over=410, m3_over=1203, total=1700)
    last = CONGESTION.format(m2=132600, m2_over=61, m3_over=220, total=368)
    log.write_text(first + "[INFO GRT-0101] Running extra iterations to remove overflow.\n" + last
                   + "[ERROR GRT-0116] Global routing finished with congestion.\n")
    assert figures.overflow(log) == 368


def test_overflow_missing_garbled_or_zero_fails(tmp_path):
    log = tmp_path / "grt.log"
    with pytest.raises(figures.FlowError, match="no global-route log"):
        figures.overflow(log)
    log.write_text("[ERROR GRT-0116] Global routing finished with congestion.\n")
    with pytest.raises(figures.FlowError, match="no congestion table"):
        figures.overflow(log)
    log.write_text(CONGESTION.format(m2=132600, m2_over=0, m3_over=0, total="x"))
    with pytest.raises(figures.FlowError, match="no congestion table"):
        figures.overflow(log)
    log.write_text(CONGESTION.format(m2=132600, m2_over=0, m3_over=0, total=0))
    with pytest.raises(figures.FlowError, match="without overflow"):
        figures.overflow(log)
