import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import budget  # noqa: E402
from lib import model  # noqa: E402
from lib.spice import BenchError  # noqa: E402

UI = 125e-12
VDD = 0.7
BASE = (200e-12, 210e-12, 220e-12, 230e-12)


def deck(count, disturbed_at, moved, offset=0.0):
    """Paired delays as supply_deck returns them: phase k's base delay and offset, plus moved(rise time)
    for the rck rises from the disturbed edge's time on."""
    host = 1e-9 + np.arange(count) * UI
    disturbed = host[disturbed_at] if disturbed_at < count else host[-1] + UI
    pairs = []
    for k in range(4):
        pairs.append([(float(edge), BASE[k] + offset + (moved(edge + BASE[k]) if edge + BASE[k] >= disturbed else 0.0))
                      for edge in host[k::4]][2:])
    return {"pairs": pairs, "disturbed": float(disturbed)}


def decks(step_ps=5.0, sine_ps=3.0, slow_ps=4.0, crest_ps=4.5, hot_ps=2.0):
    quiet = model.QUIET_EDGES
    # the decks without quiet edges of their own sit 1 ps from the in-deck references, as time steps put them
    return {"step": deck(quiet + 24, quiet, lambda time: step_ps * 1e-12),
            "sine_1ghz": deck(quiet + 16, quiet, lambda time: sine_ps * 1e-12 * np.sin(2 * np.pi * 1e9 * time)),
            "sine_100mhz": deck(quiet + 80, quiet, lambda time: -slow_ps * 1e-12),
            "sine_10mhz": deck(16, 0, lambda time: crest_ps * 1e-12, offset=1e-12),
            "quiet": deck(16, 16, lambda time: 0.0, offset=1e-12),
            "hot": deck(16, 0, lambda time: hot_ps * 1e-12, offset=1e-12)}


NOMINAL = (10e-12, 14e-12)
APERTURES = {"low": (10.3e-12, 14.1e-12), "high": (9.8e-12, 13.9e-12), "hot": (10.4e-12, 14.6e-12)}


def test_known_terms():
    found = model.supply_terms(decks(), APERTURES, NOMINAL, VDD)
    # the largest path deviation is the step's 5 ps; the aperture's is 0.3 ps at -10 mV
    assert found["path_deviation"]["step"] == pytest.approx(5e-12)
    assert found["path_deviation"]["sine_100mhz"] == pytest.approx(4e-12)
    assert found["supply_s_per_v"] == pytest.approx(5.3e-12 / 10e-3)
    assert found["psij"] == pytest.approx(5.3e-12)
    assert found["path_static_s_per_v"] == pytest.approx(5e-12 / 10e-3)
    assert found["path_s_per_c"] == pytest.approx(2e-12 / 20)
    # drift: path 0.5 ps/mV and aperture 0.5 / 20 ps/mV over 14 mV, 2 ps and 0.6 ps hot
    assert found["drift"] == pytest.approx((5e-12 / 10e-3 + 0.5e-12 / 20e-3) * 14e-3 + 2e-12 + 0.6e-12)
    assert found["path_deviation"]["sine_10mhz"] == pytest.approx(4.5e-12)
    assert found["strobe_delay"] == pytest.approx(np.mean(BASE) + 1e-12)
    assert found["strobe_path"] == pytest.approx(np.mean(BASE) + 1e-12 + 12e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_deviation_either_sign(order):
    values = (6.0, -7.0) if order else (-7.0, 6.0)
    found = model.supply_terms(decks(step_ps=values[0], slow_ps=values[1]), APERTURES, NOMINAL, VDD)
    assert max(found["path_deviation"].values()) == pytest.approx(7e-12)


def test_deck_without_quiet_edges_fails():
    broken = decks()
    broken["step"] = deck(20, 0, lambda time: 1e-12)
    with pytest.raises(BenchError):
        model.supply_terms(broken, APERTURES, NOMINAL, VDD)


def test_missed_rise_fails():
    host = 1e-9 + np.arange(12) * UI
    rises = [list(host[k::4] + 200e-12) for k in range(4)]
    rises[2] = rises[2][:-1]
    with pytest.raises(BenchError):
        model.paired_delays(host, rises)


def test_supply_waves():
    start = 3e-9
    step = model.supply_wave("step", VDD, start, 6e-9)
    assert np.interp(start - 20e-12, *zip(*step)) == pytest.approx(VDD)
    assert np.interp(start + 20e-12, *zip(*step)) == pytest.approx(VDD + 10e-3)
    for kind in model.SUPPLY_DECKS:
        times = np.array(model.supply_wave(kind, VDD, start, 6e-9))[:, 0]
        assert np.allclose(np.diff(times), model.SUPPLY_POINT)
    sine = np.array(model.supply_wave("sine_1ghz", VDD, start, 6e-9))
    assert np.all(np.abs(sine[sine[:, 0] <= start, 1] - VDD) < 1e-12)
    assert sine[:, 1].max() == pytest.approx(VDD + 10e-3, abs=1e-5)
    assert sine[:, 1].min() == pytest.approx(VDD - 10e-3, abs=1e-5)
    crest = np.array(model.supply_wave("sine_10mhz", VDD, start, 6e-9))
    edges = (crest[:, 0] >= start) & (crest[:, 0] <= start + model.SUPPLY_DECKS["sine_10mhz"] * UI)
    assert crest[edges, 1].min() > VDD + 9.9e-3
    assert crest[:, 1].max() == pytest.approx(VDD + 10e-3, abs=1e-6)


def test_budget_supply_term(tmp_path):
    path = tmp_path / "margin.txt"
    index = 3
    bit = budget.prbs7(0x5A, index + 1)[index]
    time_ps = 1000.0 + 40.0 + (index + 0.5) * 125.0
    path.write_text(f"burst 1000.000 5a 1\nsample 0 0 {time_ps:.3f} {bit} 40.00 50.00\n")
    params = {"channel_read_delay": 40e-12, "tx_rj": 0.6e-12, "strobe_rj": 0.8e-12, "other_rj": 0.0,
              "slicer_aperture_rise": 10e-12, "slicer_aperture_fall": 14e-12}
    result = budget.budget(path, params, {"sensitivity": 0.5e-9, "noise": 10e-3, "drift": 3e-12})
    assert result["supply"]["psij"] == pytest.approx(5e-12)
    assert result["margin_left"] == pytest.approx((40 - 7.03 - 5) * 1e-12)
    assert result["margin_ui"] == pytest.approx(2 * (40 - 7.03 - 5) / 125)
    assert result["margin_drift_ui"] == pytest.approx(2 * (40 - 7.03 - 5 - 3) / 125)
    with pytest.raises(budget.BudgetError):
        budget.budget(path, params, {"sensitivity": 0.5e-9, "noise": 10e-3})
    with pytest.raises(budget.BudgetError):
        budget.budget(path, params, {"sensitivity": -0.5e-9, "noise": 10e-3, "drift": 0.0})
