import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import read_window  # noqa: E402

DELAY = {code: 2.0 * code for code in range(0, 200)}   # 2 ps a code


def test_bathtub_symmetry_and_level():
    # Q = 7.03 gives 1.03e-12 on one side
    assert read_window.bathtub(7.03, 100.0, 1.0, 0.0) == pytest.approx(1.03e-12, rel=0.02)
    assert read_window.bathtub(50.0, 50.0, 1.0, 10.0) == pytest.approx(read_window.bathtub(50.0, 50.0, 1.0, -10.0))
    # moving later closes the right side, not the left
    assert read_window.bathtub(50.0, 40.0, 1.0, 35.0) > read_window.bathtub(50.0, 40.0, 1.0, -35.0)


def test_window_known_answer():
    low, high = read_window.window(57.0, 60.25, 0.5954, 1e-12)
    assert low == pytest.approx(-(57.0 - 7.034 * 0.5954), abs=0.01)
    assert high == pytest.approx(60.25 - 7.034 * 0.5954, abs=0.01)
    low, high = read_window.window(57.0, 60.25, 0.5954, 1 / 256)
    assert -57.0 < low < -55.0 and 58.0 < high < 60.25


def test_next_codes_from_slack_then_bracket():
    slack = {"left": 21.0, "right": 9.0}
    # left edge: 21 ps is between 10 and 11 codes; right: 9 ps between 4 and 5 codes
    assert read_window.next_codes(100, {}, DELAY, slack) == [90, 104, 100, 89, 105]
    results = {100: {"errors": 0, "left": 21.0, "right": 9.0}, 90: {"errors": 0, "left": 1.0, "right": 40.0}, 89: {"errors": 5}, 105: {"errors": 0, "left": 20.0, "right": -1.0}}
    assert read_window.next_codes(100, results, DELAY, slack) == [106]
    results[106] = {"errors": 3}
    assert read_window.next_codes(100, results, DELAY, slack) == []


def test_next_codes_steps_out_when_the_prediction_fails():
    slack = {"left": 21.0, "right": 9.0}
    results = {100: {"errors": 0, "left": 21.0, "right": 9.0}, 90: {"errors": 2}, 89: {"errors": 5}, 104: {"errors": 0, "left": 20.0, "right": 3.5}, 105: {"errors": 0, "left": 20.0, "right": 1.0}}
    # left failed early: next to the failure and halfway in; right passed at its predicted first failure: one out
    assert read_window.next_codes(100, results, DELAY, slack) == [91, 106, 95]


def test_edges():
    results = {100: {"errors": 0, "left": 21.0, "right": 9.0}, 91: {"errors": 0}, 90: {"errors": 4}, 105: {"errors": 0}, 106: {"errors": 1}}
    assert read_window.edges(100, results, DELAY) == {"left": (91, 90), "right": (105, 106)}


def test_delays_garbled_and_missing(tmp_path):
    table = tmp_path / "dline_delay.csv"
    table.write_text("code,rck0_ps,rck90_ps\n0,364.35,362.43\n1,366.86,365.33\n")
    assert read_window.delays(table) == {0: 364.35, 1: 366.86}
    table.write_text("code,rck0_ps,rck90_ps\n0,364.35,362.43\n1,abc,365.33\n")
    with pytest.raises(read_window.WindowError):
        read_window.delays(table)
    table.write_text("code,rck0_ps,rck90_ps\n0,364.35,362.43\n2,366.86,365.33\n")
    with pytest.raises(read_window.WindowError):
        read_window.delays(table)
    with pytest.raises(read_window.WindowError):
        read_window.delays(tmp_path / "none.csv")


def test_same_deck_ignores_include_folders():
    ours = "title\n.include /a/b/header.spice\nR1 a b 1\n"
    assert read_window.same_deck(ours, "title\n.include /c/header.spice\nR1 a b 1\n")
    assert not read_window.same_deck(ours, "title\n.include /c/header.spice\nR1 a b 2\n")
    assert not math.isnan(read_window.q_function(0.0))


def test_read_apertures_each_direction():
    params = {"slicer_aperture_rise": 12.99e-12, "slicer_aperture_fall": 17.11e-12}
    assert read_window.read_apertures(params) == pytest.approx((12.99e-12, 17.11e-12))
    with pytest.raises(read_window.WindowError):
        read_window.read_apertures({"slicer_aperture": 13e-12})
    with pytest.raises(read_window.WindowError):
        read_window.read_apertures(dict(params, slicer_aperture_fall="table.txt"))
