import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import budget  # noqa: E402

UI = 125e-12
START_PS = 1000.0
DELAY = 40e-12
PARAMS = {"channel_read_delay": DELAY, "tx_rj": 0.6e-12, "strobe_rj": 0.8e-12, "other_rj": 0.0, "supply_rj": 0.0,
          "slicer_aperture_rise": 10e-12, "slicer_aperture_fall": 14e-12}


def sample_line(dq, index, decision, left_ps, right_ps, slicer=0):
    """A sample half a UI into bit index of the burst's first data bit at the DRAM plus the channel delay."""
    time_ps = START_PS + DELAY * 1e12 + (index + 0.5) * UI * 1e12
    return f"sample {dq} {slicer} {time_ps:.3f} {decision} {left_ps:.2f} {right_ps:.2f}"


def margin_file(tmp_path, samples, seed=0x5A, words=1):
    path = tmp_path / "margin.txt"
    path.write_text("# dq slicer time_ps decision left_ps right_ps\n"
                    + f"burst {START_PS:.3f} {seed:02x} {words}\n" + "\n".join(samples) + "\n")
    return path


def bit(seed, dq, index):
    return budget.prbs7(seed ^ dq, index + 1)[index]


def test_known_margin(tmp_path):
    # sigma = 1 ps from 0.6 and 0.8 ps: left 40 - 7.03, right 30 - 7.03, margin 2 x 22.97 / 125
    lines = [sample_line(0, 2, bit(0x5A, 0, 2), 40.0, 50.0), sample_line(1, 5, bit(0x5A, 1, 5), 60.0, 30.0)]
    result = budget.budget(margin_file(tmp_path, lines), PARAMS)
    assert result["sigma_rj"] == pytest.approx(1e-12)
    assert result["margin_left"] == pytest.approx(32.97e-12)
    assert result["margin_right"] == pytest.approx(22.97e-12)
    assert result["margin_ui"] == pytest.approx(2 * 22.97 / 125)
    assert result["right_at"] == (1, 0, 5)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(tmp_path, order):
    lines = [sample_line(0, 2, bit(0x5A, 0, 2), 35.0, 55.0), sample_line(3, 9, bit(0x5A, 3, 9), 50.0, 45.0)]
    if order:
        lines.reverse()
    result = budget.budget(margin_file(tmp_path, lines), PARAMS)
    assert result["left_deterministic"] == pytest.approx(35e-12)
    assert result["right_deterministic"] == pytest.approx(45e-12)
    assert result["margin_ui"] == pytest.approx(2 * (35 - 7.03) / 125)


def test_wrong_decision_leaves_no_margin(tmp_path):
    lines = [sample_line(0, 2, 1 - bit(0x5A, 0, 2), 40.0, 50.0), sample_line(0, 3, bit(0x5A, 0, 3), 40.0, 50.0)]
    result = budget.budget(margin_file(tmp_path, lines), PARAMS)
    assert result["errors"] == 1
    assert result["margin_ui"] < 0


def test_samples_outside_the_burst_are_not_compared(tmp_path):
    lines = [sample_line(0, -3, 1, 1.0, 1.0), sample_line(0, 16, 0, 1.0, 1.0), sample_line(0, 0, bit(0x5A, 0, 0), 50.0, 50.0)]
    result = budget.budget(margin_file(tmp_path, lines), PARAMS)
    assert result["compared"] == 1
    assert result["left_deterministic"] == pytest.approx(50e-12)


def test_garbled_line_fails(tmp_path):
    path = margin_file(tmp_path, [sample_line(0, 2, 1, 40.0, 50.0), "sample 0 x 12.0 1 2 3"])
    with pytest.raises(budget.BudgetError):
        budget.budget(path, PARAMS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        budget.budget(tmp_path / "absent.txt", PARAMS)


def test_missing_jitter_term_fails(tmp_path):
    path = margin_file(tmp_path, [sample_line(0, 2, bit(0x5A, 0, 2), 40.0, 50.0)])
    with pytest.raises(budget.BudgetError):
        budget.budget(path, {key: value for key, value in PARAMS.items() if key != "strobe_rj"})


def test_no_burst_fails(tmp_path):
    path = tmp_path / "margin.txt"
    path.write_text(sample_line(0, 2, 1, 40.0, 50.0) + "\n")
    with pytest.raises(budget.BudgetError):
        budget.budget(path, PARAMS)


def test_prbs7_matches_the_generator():
    # seed 7F sends seven ones, then the x^7 + x^6 + 1 sequence
    assert budget.prbs7(0x7F, 10) == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0]


def test_apertures_each_direction_and_reported(tmp_path):
    assert budget.apertures(PARAMS) == pytest.approx((10e-12, 14e-12))
    swapped = dict(PARAMS, slicer_aperture_rise=14e-12, slicer_aperture_fall=10e-12)
    assert budget.apertures(swapped) == pytest.approx((14e-12, 10e-12))
    result = budget.budget(margin_file(tmp_path, [sample_line(0, 2, bit(0x5A, 0, 2), 40.0, 50.0)]), PARAMS)
    assert "10.00 / 14.00 ps" in budget.report(result)


def test_missing_or_garbled_aperture_fails(tmp_path):
    path = margin_file(tmp_path, [sample_line(0, 2, bit(0x5A, 0, 2), 40.0, 50.0)])
    with pytest.raises(budget.BudgetError):
        budget.budget(path, {key: value for key, value in PARAMS.items() if key != "slicer_aperture_fall"})
    with pytest.raises(budget.BudgetError):
        budget.apertures(dict(PARAMS, slicer_aperture_rise="slicer.txt"))


def test_centre_by_dq(tmp_path):
    # dq 0 samples 10 ps early of its centre (left 30, right 50), dq 1 5 ps late (left 45, right 35)
    lines = [sample_line(0, 2, bit(0x5A, 0, 2), 30.0, 60.0), sample_line(0, 3, bit(0x5A, 0, 3), 40.0, 50.0),
             sample_line(1, 4, bit(0x5A, 1, 4), 45.0, 35.0)]
    result = budget.budget(margin_file(tmp_path, lines), PARAMS)
    assert result["centre"][0] == pytest.approx(10e-12)
    assert result["centre"][1] == pytest.approx(-5e-12)
    assert result["deskew_err"] == pytest.approx(10e-12)
    assert "dq 0, early" in budget.report(result)


def test_centre_late_side_wins(tmp_path):
    lines = [sample_line(0, 2, bit(0x5A, 0, 2), 40.0, 44.0), sample_line(1, 4, bit(0x5A, 1, 4), 50.0, 36.0)]
    result = budget.budget(margin_file(tmp_path, lines), PARAMS)
    assert result["deskew_err"] == pytest.approx(7e-12)
    assert "dq 1, late" in budget.report(result)


def test_no_centre_with_a_wrong_decision(tmp_path):
    lines = [sample_line(0, 2, 1 - bit(0x5A, 0, 2), 40.0, 50.0), sample_line(1, 4, bit(0x5A, 1, 4), 50.0, 36.0)]
    result = budget.budget(margin_file(tmp_path, lines), PARAMS)
    assert result["errors"] == 1
    assert result["deskew_err"] is None
