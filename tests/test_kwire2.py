import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import kwire2  # noqa: E402


def test_figures_known_answer(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("left: 52.81 ps, right: 56.06 ps\nmargin_ui = 0.845\nanswering: 21 clocks after IDLE = 0\n"
                   "dly_code = 77\nrate_gbps = 8.000\ncenter_err_ps = -1.426e0\n")
    assert kwire2.read_figures(log) == {"margin_ui": 0.845, "dly_code": 77.0, "rate_gbps": 8.0, "center_err_ps": -1.426}


@pytest.mark.parametrize("text", ["margin_ui = 0.845\nrd_eye_ui = none\n", "margin_ui = nan\n",
                                  "margin_ui = 0.8\nmargin_ui = 0.9\n", "no figures here\n", ""])
def test_figures_garbled_fail(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(kwire2.RecordError):
        kwire2.read_figures(log)


def test_figures_missing_fail(tmp_path):
    with pytest.raises(kwire2.RecordError):
        kwire2.read_figures(tmp_path / "command.log")


def test_rows_status_and_limit():
    text = ("dline ss kwire=2.0: max_step_ps=3.1\n"
            "row dline_step, met on the schematic: 3.1 ps (at most 4) at ss kwire=2.0\n"
            "row dline_range, missed on the schematic: 120.5 ps (at least 140) at ss kwire=2.0\n"
            "row flow_setup, not measured: there is no [[bench]] named flow yet\n")
    rows = kwire2.read_rows(text)
    assert rows["dline_step"][:2] == ("met on the schematic", "at most 4")
    assert rows["dline_range"][:2] == ("missed on the schematic", "at least 140")
    assert rows["flow_setup"][:2] == ("not measured", "")


def test_run_log_picks_the_corner(tmp_path):
    for corner in ("ss_kwire_2.0", "ff_kwire_2.0"):
        (tmp_path / "spec" / "dline" / corner).mkdir(parents=True)
        (tmp_path / "spec" / "dline" / corner / "command.log").write_text("x = 1\n")
    assert kwire2.run_log(tmp_path, "dline", "ss").parent.name == "ss_kwire_2.0"
    with pytest.raises(kwire2.RecordError):
        kwire2.run_log(tmp_path, "dline", "tt")


def test_every_bench_at_every_corner_once():
    planned = kwire2.runs()
    assert len(planned) == len(set(planned))
    assert ("lane", "ss") in planned and ("mux", "tt") in planned
    assert [corner for bench, corner in planned if bench in ("logic", "channel")] == ["tt", "tt"]
    assert planned[0][0] == "lane"


def test_bench_failure_found(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("tx_delay_ps = 165.1\nbench failed: strobe path run, code 0: rck0 rose 3 times for 4 strobe edges\ncpu_s = 231.9\n")
    assert kwire2.bench_failure(log, "", "lane").startswith("bench failed: strobe path run")
    log.write_text("tx_delay_ps = 165.1\ncpu_s = 231.9\n")
    assert kwire2.bench_failure(log, "lane ss kwire=2.0: the command of bench lane exited with 1: cpu_s = 1", "lane") == \
        "the command of bench lane exited with 1"
    assert kwire2.bench_failure(log, "row prbs_write, met on the schematic: 0 bits (at most 0) at ss", "lane") is None


def test_runs_narrowed_to_benches_and_corners():
    planned = kwire2.runs(["lane", "model", "logic"], ["ss"])
    assert sorted(planned) == [("lane", "ss"), ("model", "ss")]
    assert "lane, model at ss" in kwire2.scope(["lane", "model"], ["ss"]).replace(" were run on the schematic", "").replace("The benches ", "")
