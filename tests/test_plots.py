import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plots  # noqa: E402

WINDOW = """# written by make read-window
# deck: code offset_ps errors bits slack_left_ps slack_right_ps
deck 51 -63.17 12 256 -1.20 120.00
deck 77 0.00 0 256 62.28 57.96
trained_code = 77
first_fail_left_code = 51
"""


def test_window_known_answer(tmp_path):
    path = tmp_path / "read_window_ss.txt"
    path.write_text(WINDOW)
    decks, figures = plots.read_window(path)
    assert decks[0] == {"code": 51, "offset_ps": -63.17, "errors": 12, "bits": 256}
    assert figures == {"trained_code": 77.0, "first_fail_left_code": 51.0}


@pytest.mark.parametrize("text", [WINDOW + "deck 52 -60.81 0 256\n", WINDOW + "window is open\n",
                                  WINDOW.replace("12 256", "twelve 256"), "trained_code = 77\n",
                                  WINDOW.replace("trained_code = 77\n", "")])
def test_window_garbled_fail(tmp_path, text):
    path = tmp_path / "read_window_ss.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_window(path)


def test_bathtub_reader(tmp_path):
    path = tmp_path / "bathtub.csv"
    path.write_text("offset_ps,ber_budget,ber_lane_burst\n-1.00,1e-3,2e-3\n1.00,4e-12,5e-12\n")
    assert plots.read_bathtub(path)["ber_budget"] == [1e-3, 4e-12]
    for text in ("offset_ps,ber_budget\n1,2\n", "offset_ps,ber_budget,ber_lane_burst\n1.00,x,1\n",
                 "offset_ps,ber_budget,ber_lane_burst\n1.00,1e-3\n", "offset_ps,ber_budget,ber_lane_burst\n",
                 "offset_ps,ber_budget,ber_lane_burst\n1.00,1,1\n-1.00,1,1\n"):
        path.write_text(text)
        with pytest.raises(plots.PlotError):
            plots.read_bathtub(path)
    with pytest.raises(plots.PlotError):
        plots.read_bathtub(tmp_path / "none.csv")


def test_kwire2_changes(tmp_path):
    path = tmp_path / "kwire2.csv"
    path.write_text("bench,corner,figure,kwire1,kwire2\nlane,ss,wr_eye_ui,0.72,0.684\nmux,ss,ui_spread_ps,0.8972,\n"
                    "dline,ff,min_step_ps,-0.5,-0.4\n")
    found = plots.changes(plots.read_kwire2(path))
    assert found[("lane", "wr_eye_ui", "ss")] == pytest.approx(-5.0)
    assert found[("dline", "min_step_ps", "ff")] == pytest.approx(20.0)
    assert found[("mux", "ui_spread_ps", "ss")] is None
    assert found[("lane", "wr_eye_ui", "tt")] is None
    path.write_text("bench,corner,figure,kwire1,kwire2\nlane,ss,wr_eye_ui,0.72,0.684\nlane,ss,wr_eye_ui,0.72,0.7\n")
    with pytest.raises(plots.PlotError):
        plots.read_kwire2(path)
    path.write_text("bench,corner,figure,kwire1,kwire2\nlane,ss,wr_eye_ui,0.72,wide\n")
    with pytest.raises(plots.PlotError):
        plots.read_kwire2(path)


def test_training_trace_reads_the_first_training(tmp_path):
    trace = tmp_path / "trace.txt"
    trace.write_text("# header\n"
                     "trace case=1 step=1 code=0 pass=0 dq_pass=3\n"
                     "trace case=1 step=1 code=1 pass=1 dq_pass=16\n"
                     "trace case=1 step=3 code=0 pass=1 dq_pass=16\n"
                     "trace case=1 done passed=1 dly=1 vref=0 window=1\n"
                     "trace case=6 step=1 code=0 pass=1 dq_pass=16\n")
    steps, chosen = plots.read_trace(trace)
    assert steps[1] == [(0, 0, 3), (1, 1, 16)]
    assert steps[3] == [(0, 1, 16)]
    assert chosen == {"passed": 1, "dly": 1, "vref": 0, "window": 1}


def test_training_trace_fails_on_garbled_or_missing_input(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_trace(tmp_path / "none.txt")
    trace = tmp_path / "trace.txt"
    trace.write_text("trace case=1 step=1 code=0 pass=1 dq_pass=16\n")
    with pytest.raises(plots.PlotError):
        plots.read_trace(trace)
    trace.write_text("trace case=1 step=1 code=x pass=1 dq_pass=16\ntrace case=1 done passed=1 dly=1 vref=0 window=1\n")
    with pytest.raises(plots.PlotError):
        plots.read_trace(trace)
