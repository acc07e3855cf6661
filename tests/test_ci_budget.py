import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("budget", ROOT / ".ci" / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


def test_bench_cpu_reads_the_last_line(tmp_path):
    (tmp_path / "command.log").write_text("wr_errors = 0\ncpu_s = 12.5\nrd_errors = 0\ncpu_s = 1512.8\n")
    assert budget.bench_cpu(tmp_path) == 1512.8


def test_bench_cpu_missing_or_garbled_is_none(tmp_path):
    assert budget.bench_cpu(tmp_path) is None
    (tmp_path / "command.log").write_text("cpu_s = twelve\ncpu_s=\n")
    assert budget.bench_cpu(tmp_path) is None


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


def test_shares_print_missing_not_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(budget, "SPEC", tmp_path)
    (tmp_path / "lane" / "tt").mkdir(parents=True)
    (tmp_path / "lane" / "tt" / "command.log").write_text("cpu_s = 100.0\n")
    (tmp_path / "lane" / "ss").mkdir(parents=True)
    (tmp_path / "lane" / "ss" / "command.log").write_text("bench failed: ngspice\n")
    config = {"corner": [{"name": "tt"}, {"name": "ss"}, {"name": "ff"}], "spec": [{"figure": "lane.wr_errors"}]}
    rows, total = budget.shares(config)
    assert total == 100.0
    found = {point: value for _, point, value in rows}
    assert found == {"tt": 100.0, "ss": "no cpu_s line", "ff": "no run folder"}
