import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("budget", ROOT / ".ci" / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


def test_cpu_line_reads_the_last_line(tmp_path):
    (tmp_path / "command.log").write_text("wr_errors = 0\ncpu_s = 12.5\nrd_errors = 0\ncpu_s = 1512.8\n")
    assert budget.cpu_line(tmp_path / "command.log") == 1512.8


def test_cpu_line_missing_or_garbled_is_none(tmp_path):
    assert budget.cpu_line(tmp_path / "command.log") is None
    (tmp_path / "command.log").write_text("cpu_s = twelve\ncpu_s=\n")
    assert budget.cpu_line(tmp_path / "command.log") is None


def test_expected_points_follow_the_rows():
    config = {"corner": [{"name": "tt"}, {"name": "ss"}, {"name": "ff"}],
              "spec": [{"figure": "lane.wr_errors"}, {"figure": "slicer.t_resolve_ps", "corners": ["ss"]},
                       {"figure": "mux.ui_spread_ps", "corners": ["ss"]}, {"figure": "mux.seeds", "corners": ["tt"]}],
              "bench": [{"name": "channel", "no_corners": "a fixed model"}]}
    points = budget.expected_points(config)
    assert points["lane"] == ["ff", "ss", "tt"]
    assert points["slicer"] == ["ss"]
    assert points["mux"] == ["ss", "tt"]
    assert points["channel"] == ["tt"]


def test_shares_print_missing_not_zero(tmp_path):
    (tmp_path / "lane" / "tt").mkdir(parents=True)
    (tmp_path / "lane" / "tt" / "command.log").write_text("cpu_s = 100.0\n")
    (tmp_path / "lane" / "ss").mkdir(parents=True)
    (tmp_path / "lane" / "ss" / "command.log").write_text("bench failed: ngspice\n")
    config = {"corner": [{"name": "tt"}, {"name": "ss"}, {"name": "ff"}], "spec": [{"figure": "lane.wr_errors"}]}
    found = {point: value for _, point, value in budget.shares(config, tmp_path)}
    assert found == {"tt": 100.0, "ss": "no cpu_s line", "ff": "no run folder"}


def test_fault_shares_name_the_fault_and_bench(tmp_path):
    for fault, bench, point, text in (("layout_slip", "flow", "tt", "cpu_s = 250.0\n"),
                                      ("ser_stream1_ck90", "ser", "ss", "cpu_s = 90.5\n"),
                                      ("ser_stream1_ck90", "ser", "ff", "crashed\n")):
        folder = tmp_path / fault / "run" / "spec" / bench / point
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    rows = budget.fault_shares(tmp_path)
    assert ("layout_slip", "flow", "tt", 250.0) in rows
    assert ("ser_stream1_ck90", "ser", "ss", 90.5) in rows
    assert ("ser_stream1_ck90", "ser", "ff", "no cpu_s line") in rows


def test_channel_and_logic_share_one_allotment():
    assert budget.item_of("channel") == budget.item_of("logic") == "channel, logic"
    assert budget.item_of("lane") == "lane"
    assert sum(budget.ALLOTMENTS.values()) == 14000


def test_each_fault_counts_against_its_own_item():
    assert budget.fault_item("routing_adjustment_as_share_kept", "flow") == "flow's planted fault"
    assert budget.fault_item("vref_string_bottom_digit", "model") == "Vref fault, tt alone"
    assert budget.fault_item("ser_stream1_ck90", "ser") == "other planted faults"
    assert budget.fault_item("codes_kept_after_failed_training", "logic") == "other planted faults"
