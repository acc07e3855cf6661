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


CODE = 28


def pairs_for(host, delay):
    """Paired delays as supply_deck returns them, from delay(phase, rck rise time) less the phase's base."""
    pairs = []
    for k in range(4):
        pairs.append([(float(edge), BASE[k] + delay(k, edge + BASE[k])) for edge in host[k::4]][2:-1])
    return pairs


def stretch_at(starts, time):
    inside = [kind for kind, start in starts.items() if time >= start]
    return inside[-1] if inside else "quiet"


def decks(step_ps=5.0, settled_ps=4.0, sine_ps=3.0, slow_ps=-4.0, crest_ps=4.5, hot_ps=2.0, lead_ps=0.0):
    """The supply deck and the hot deck. The step moves the path by step_ps for its first STEP_SETTLED
    edges and by settled_ps after; the quiet stretch's first two pairings of each phase sit lead_ps late,
    as the pairings after a park do, and the hot deck is that plus hot_ps."""
    plan = model.supply_schedule(CODE)
    starts = plan["starts"]
    host = plan["first"] + np.arange(plan["count"]) * UI
    settled_at = starts["step"] + model.STEP_SETTLED * UI

    def delay(k, rise):
        kind = stretch_at(starts, rise)
        if kind == "quiet":
            return lead_ps * 1e-12 if rise < plan["first"] + model.HOT_EDGES * UI else 0.0
        return {"sine_1ghz": sine_ps * np.sin(2 * np.pi * 1e9 * (rise - starts["sine_1ghz"])),
                "step": step_ps if rise < settled_at else settled_ps,
                "sine_10mhz": crest_ps, "sine_100mhz": slow_ps}[kind] * 1e-12

    hot_host = host[:model.HOT_EDGES]
    hot = pairs_for(hot_host, lambda k, rise: (lead_ps + hot_ps) * 1e-12)
    return {"supply": {"pairs": pairs_for(host, delay), "starts": starts},
            "hot": {"pairs": hot, "starts": {"quiet": plan["first"]}}}


NOMINAL = (10e-12, 14e-12)
APERTURES = {"low": (10.3e-12, 14.1e-12), "high": (9.8e-12, 13.9e-12), "hot": (10.4e-12, 14.6e-12)}


def test_known_terms():
    found = model.supply_terms(decks(), APERTURES, NOMINAL, VDD)
    # the largest path deviation is the step's 5 ps; the aperture's is 0.3 ps at -10 mV
    assert found["path_deviation"]["step"] == pytest.approx(5e-12)
    assert found["path_deviation"]["sine_100mhz"] == pytest.approx(4e-12)
    assert found["path_deviation"]["sine_10mhz"] == pytest.approx(4.5e-12)
    assert 2.5e-12 < found["path_deviation"]["sine_1ghz"] <= 3e-12
    assert found["supply_s_per_v"] == pytest.approx(5.3e-12 / 10e-3)
    assert found["psij"] == pytest.approx(5.3e-12)
    assert found["path_static_s_per_v"] == pytest.approx(4e-12 / 10e-3)
    assert found["path_s_per_c"] == pytest.approx(2e-12 / 20)
    # drift: path 0.4 ps/mV and aperture 0.5 / 20 ps/mV over 14 mV, 2 ps and 0.6 ps hot
    assert found["drift"] == pytest.approx((4e-12 / 10e-3 + 0.5e-12 / 20e-3) * 14e-3 + 2e-12 + 0.6e-12)
    assert found["strobe_delay"] == pytest.approx(np.mean(BASE))
    assert found["strobe_path"] == pytest.approx(np.mean(BASE) + 12e-12)


def test_hot_deck_against_the_same_places_after_the_park():
    found = model.supply_terms(decks(lead_ps=0.3), APERTURES, NOMINAL, VDD)
    assert found["path_s_per_c"] == pytest.approx(2e-12 / 20)
    assert found["strobe_delay"] == pytest.approx(np.mean(BASE) + 0.3e-12)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_deviation_either_sign(order):
    values = (6.0, -7.0) if order else (-7.0, 6.0)
    found = model.supply_terms(decks(step_ps=values[0], slow_ps=values[1]), APERTURES, NOMINAL, VDD)
    assert max(found["path_deviation"].values()) == pytest.approx(7e-12)
    assert found["supply_s_per_v"] == pytest.approx(7.3e-12 / 10e-3)


def test_deck_without_a_stretch_fails():
    broken = decks()
    del broken["supply"]["starts"]["sine_10mhz"]
    with pytest.raises(BenchError):
        model.supply_terms(broken, APERTURES, NOMINAL, VDD)


def test_hot_deck_longer_than_quiet_stretch_fails():
    broken = decks()
    broken["hot"]["pairs"] = [pairs * 4 for pairs in broken["hot"]["pairs"]]
    with pytest.raises(BenchError):
        model.supply_terms(broken, APERTURES, NOMINAL, VDD)


def test_pairings_leave_out_the_first_two_and_the_last():
    host = 1e-9 + np.arange(16) * UI
    rises = [list(host[k::4] + 200e-12 + np.array([3, 1, 0, 0.4]) * 1e-12) for k in range(4)]
    found = model.paired_delays(host, rises)
    assert [len(pairs) for pairs in found] == [1, 1, 1, 1]
    assert all(pairs[0][1] == pytest.approx(200e-12) and pairs[0][0] == host[k + 8] for k, pairs in enumerate(found))
    with pytest.raises(BenchError):
        model.paired_delays(host[:12], [rise[:3] for rise in rises])


def test_missed_rise_fails():
    host = 1e-9 + np.arange(12) * UI
    rises = [list(host[k::4] + 200e-12) for k in range(4)]
    rises[2] = rises[2][:-1]
    with pytest.raises(BenchError):
        model.paired_delays(host, rises)


def test_supply_schedule():
    plan = model.supply_schedule(CODE)
    starts = plan["starts"]
    assert list(starts) == list(model.SUPPLY_STRETCHES)
    # the quiet and the 1 GHz stretches hold the path's recovery after their own edges
    recovery = starts["step"] - starts["sine_1ghz"] - model.SUPPLY_STRETCHES["sine_1ghz"] * UI
    assert model.path_drain(CODE) <= recovery < model.path_drain(CODE) + 2 * UI
    assert starts["sine_1ghz"] - starts["quiet"] == pytest.approx(model.SUPPLY_STRETCHES["quiet"] * UI + recovery)
    # alone, the quiet stretch takes no recovery
    assert model.supply_schedule(CODE, stretches={"quiet": 16})["count"] == 16
    for start in starts.values():
        assert (start / model.SUPPLY_POINT) == pytest.approx(round(start / model.SUPPLY_POINT), abs=1e-6)
    assert plan["end"] == pytest.approx(plan["first"] + plan["count"] * UI + model.path_drain(CODE))
    wider = model.supply_schedule(CODE, wire=2.0)
    assert wider["count"] >= plan["count"]


def test_supply_wave():
    plan = model.supply_schedule(CODE)
    starts = plan["starts"]
    points = np.array(model.supply_wave(VDD, starts, plan["end"]))
    time, level = points[:, 0], points[:, 1]
    assert np.allclose(np.diff(time), model.SUPPLY_POINT)

    def at(when):
        return float(np.interp(when, time, level))

    assert np.all(np.abs(level[time < starts["sine_1ghz"]] - VDD) < 1e-12)
    ghz = (time >= starts["sine_1ghz"]) & (time < starts["step"])
    assert level[ghz].max() == pytest.approx(VDD + 10e-3, abs=1e-5)
    assert level[ghz].min() == pytest.approx(VDD - 10e-3, abs=1e-5)
    # a rising sine from a zero crossing: crest a quarter period in
    assert at(starts["sine_1ghz"] + 0.25e-9) == pytest.approx(VDD + 10e-3, abs=1e-5)
    assert np.all(np.abs(level[(time >= starts["sine_1ghz"] + 2e-9) & (time < starts["step"] - 5e-12)] - VDD) < 1e-12)
    assert at(starts["step"] - 20e-12) == pytest.approx(VDD)
    assert at(starts["step"] + 20e-12) == pytest.approx(VDD + 10e-3)
    assert at(starts["sine_10mhz"] - 20e-12) == pytest.approx(VDD + 10e-3)
    crest = level[(time >= starts["sine_10mhz"]) & (time < starts["sine_100mhz"])]
    assert crest.min() > VDD + 9.9e-3
    assert crest.max() == pytest.approx(VDD + 10e-3, abs=1e-6)
    # 100 MHz from its crest to its trough, 5 ns later, and on
    assert at(starts["sine_100mhz"]) == pytest.approx(VDD + 10e-3, abs=1e-6)
    assert at(starts["sine_100mhz"] + 2.5e-9) == pytest.approx(VDD, abs=1e-5)
    assert at(starts["sine_100mhz"] + 5e-9) == pytest.approx(VDD - 10e-3, abs=1e-6)
    assert starts["sine_100mhz"] + 5e-9 + model.path_drain(CODE) < plan["end"]
    quiet = np.array(model.supply_wave(VDD, {"quiet": plan["first"]}, 3e-9))
    assert np.all(quiet[:, 1] == VDD)
    with pytest.raises(BenchError):
        model.supply_wave(VDD, {"quiet": 0.0, "ramp": 1e-9}, 3e-9)


BUDGET_PARAMS = {"channel_read_delay": 40e-12, "tx_rj": 0.6e-12, "strobe_rj": 0.8e-12, "other_rj": 0.0,
                 "slicer_aperture_rise": 10e-12, "slicer_aperture_fall": 14e-12}


def one_sample_margin(tmp_path):
    """A margin file with one correct sample, 40 ps from the bit's left edge and 50 ps from its right."""
    path = tmp_path / "margin.txt"
    index = 3
    bit = budget.prbs7(0x5A, index + 1)[index]
    time_ps = 1000.0 + 40.0 + (index + 0.5) * 125.0
    path.write_text(f"burst 1000.000 5a 1\nsample 0 0 {time_ps:.3f} {bit} 40.00 50.00\n")
    return path


def test_budget_supply_term(tmp_path):
    path = one_sample_margin(tmp_path)
    params = dict(BUDGET_PARAMS)
    result = budget.budget(path, params, {"sensitivity": 0.5e-9, "noise": 10e-3, "drift": 3e-12})
    assert result["supply"]["psij"] == pytest.approx(5e-12)
    assert result["margin_left"] == pytest.approx((40 - 7.03 - 5) * 1e-12)
    assert result["margin_ui"] == pytest.approx(2 * (40 - 7.03 - 5) / 125)
    assert result["margin_drift_ui"] == pytest.approx(2 * (40 - 7.03 - 5 - 3) / 125)
    with pytest.raises(budget.BudgetError):
        budget.budget(path, params, {"sensitivity": 0.5e-9, "noise": 10e-3})
    with pytest.raises(budget.BudgetError):
        budget.budget(path, params, {"sensitivity": -0.5e-9, "noise": 10e-3, "drift": 0.0})


def test_selected_taps():
    # code 28: code[7:4] = 1 and code3 = 1, so the even tree takes its leaf 2 and the odd tree its leaf 1
    assert model.selected_taps(28) == (4, 3)
    assert model.selected_taps(16) == (2, 3)
    assert model.selected_taps(191) == (24, 23)


def test_held_line():
    text = model.held_line(28)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.split()}
    assert lines[".subckt"][1] == "dline_held" and lines[".ends"][1] == "dline_held"
    assert "xdec" not in lines
    # the even tree's index 2 on the decoder's outputs
    assert [lines[f"resel{bit}"][2] for bit in range(4)] == ["vss", "vdd", "vss", "vss"]
    assert "xbuf9" in lines and "xbuf10" not in lines
    assert lines["xsele"][1:6] == ["tap0", "tap2", "tap4", "tap6", "tap8"] and lines["xsele"][6] == "vss"
    assert lines["xselo"][1:6] == ["tap1", "tap3", "tap5", "tap7", "tap9"] and lines["xselo"][6] == "vss"
    # at the top of the line every stage stays
    assert "xbuf25" in model.held_line(191)
    with pytest.raises(BenchError):
        model.held_line(28, (model.ROOT / model.PARENTS[0]).read_text().replace("xdec", "xdecoder"))


STROBE = {"strobe_codes": 3, "strobe_code_0": 0, "strobe_code_1": 48, "strobe_code_2": 96,
          "strobe_delay_0_0": 200e-12, "strobe_delay_0_1": 296e-12, "strobe_delay_0_2": 344e-12}


def test_code_step_between_measured_codes():
    # 2 ps a code below code 48, 1 ps above it
    assert budget.code_step(STROBE, 10) == pytest.approx(2e-12)
    assert budget.code_step(STROBE, 60) == pytest.approx(1e-12)
    assert budget.code_step(STROBE, 96) == pytest.approx(1e-12)
    with pytest.raises(budget.BudgetError):
        budget.code_step(STROBE, 97)
    with pytest.raises(budget.BudgetError):
        budget.code_step({**STROBE, "strobe_delay_0_2": 290e-12}, 60)
    with pytest.raises(budget.BudgetError):
        budget.code_step({key: value for key, value in STROBE.items() if key != "strobe_code_1"}, 10)


@pytest.mark.parametrize("drift_ps, left_over_ps", [(3.0, 3.0), (14.0, 10.0)])
def test_budget_with_tracking(tmp_path, drift_ps, left_over_ps):
    # guard 4 at 2 ps a code: tracking leaves at most (4 + 1) x 2 = 10 ps of the drift
    path = one_sample_margin(tmp_path)
    params = {**BUDGET_PARAMS, **STROBE}
    result = budget.budget(path, params, {"sensitivity": 0.5e-9, "noise": 10e-3, "drift": drift_ps * 1e-12},
                           tracking={"guard": 4, "code": 20})
    assert result["tracking"]["left_over"] == pytest.approx(left_over_ps * 1e-12)
    assert result["margin_track_ui"] == pytest.approx(2 * (40 - 7.03 - 5 - left_over_ps) / 125)
    assert result["margin_drift_ui"] == pytest.approx(2 * (40 - 7.03 - 5 - drift_ps) / 125)
    assert "margin 0." in budget.report(result).splitlines()[-1]
