import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dline_seeds  # noqa: E402
from lib.spice import BenchError  # noqa: E402

PS = 1e-12
CELLS = Path(__file__).resolve().parent / "cases" / "strobe_path_cells.spice"
# the strobe path as the dline bench's deck writes it, with a slicer that stays nominal
DECK = [
    "vdd vdd 0 pwl(0 0 20p {vdd})",
    "xamp inp inn en sout soutb vdd 0 strobe_amp",
    "xdl sout code0 code1 code2 code3 code4 code5 code6 code7 dout doutb vdd 0 dline",
    "xdiv dout doutb rst dv0 dv90 dv180 dv270 vdd 0 div2",
] + [f"xrb{phase} dv{phase} rck{phase} vdd 0 rck_buf" for phase in (0, 90, 180, 270)] + [
    "xsa0 dq vref rck0 sp0 sn0 vdd 0 strongarm",
    ".end",
]
MADE_AT = {"sources": "0000000", "div2": "0000000, a divider"}
PATH_DEVICES = 34 + 26 * 8 + 44 + 2 * 86 + 70 + 38 + 4 * 4


# CODES AND STEPS

def test_boundary_codes_straddle_each_coarse_change():
    assert dline_seeds.boundary_codes([4, 20]) == [30, 31, 32, 33, 158, 159, 160, 161]
    assert len(dline_seeds.boundary_codes(dline_seeds.BOUNDARIES)) == 23 * 4
    assert dline_seeds.boundary_codes([23])[-1] == 185


@pytest.mark.parametrize("boundaries", [[0], [24], [4, 4]])
def test_boundary_codes_out_of_range_or_twice_fail(boundaries):
    with pytest.raises(BenchError):
        dline_seeds.boundary_codes(boundaries)


def test_boundary_steps_known_answer():
    codes = dline_seeds.boundary_codes([4, 20])
    rck0 = np.array([400, 402, 401, 404, 700, 703, 707, 708]) * PS
    rck90 = np.array([399, 400, 404, 405, 698, 699, 697, 700]) * PS
    steps = dline_seeds.boundary_steps(codes, {0: rck0, 90: rck90}, [4, 20])
    assert steps[4][0] == pytest.approx((2 * PS, -1 * PS, 3 * PS))
    assert steps[4][90] == pytest.approx((1 * PS, 4 * PS, 1 * PS))
    assert steps[20][0] == pytest.approx((3 * PS, 4 * PS, 1 * PS))
    assert steps[20][90] == pytest.approx((1 * PS, -2 * PS, 3 * PS))


def test_boundary_steps_follow_the_codes_not_the_order_swept():
    codes = [33, 32, 31, 30]
    delays = {0: np.array([404, 401, 402, 400]) * PS, 90: np.array([405, 404, 400, 399]) * PS}
    steps = dline_seeds.boundary_steps(codes, delays, [4])
    assert steps[4][0] == pytest.approx((2 * PS, -1 * PS, 3 * PS))


def test_missing_or_garbled_delays_fail():
    codes = dline_seeds.boundary_codes([4])
    good = np.array([400, 402, 401, 404]) * PS
    with pytest.raises(BenchError):
        dline_seeds.boundary_steps(codes[:3], {0: good[:3], 90: good[:3]}, [4])
    with pytest.raises(BenchError):
        dline_seeds.boundary_steps(codes, {0: good, 90: good[:3]}, [4])
    with pytest.raises(BenchError):
        dline_seeds.boundary_steps(codes, {0: good}, [4])
    with pytest.raises(BenchError):
        dline_seeds.boundary_steps(codes, {0: good, 90: np.array([400, np.nan, 401, 404]) * PS}, [4])
    with pytest.raises(BenchError):
        dline_seeds.boundary_steps([30, 31, 31, 33], {0: good, 90: good}, [4])


# EXTREMES OVER SEEDS

def two_seeds(first, second):
    """Seed 1 and seed 2, each with boundary 4 on rck0 alone carrying the steps given."""
    flat = (1 * PS, 1 * PS, 1 * PS)
    return {1: {4: {0: first, 90: flat}}, 2: {4: {0: second, 90: flat}}}


@pytest.mark.parametrize("swap", [False, True])
def test_extremes_name_the_seed_in_both_orders(swap):
    low, high = (2 * PS, -0.5 * PS, 1 * PS), (1 * PS, 4.5 * PS, 1 * PS)
    results = two_seeds(high, low) if swap else two_seeds(low, high)
    smallest, largest = dline_seeds.extremes(dline_seeds.step_list(results))
    assert smallest[0] == pytest.approx(-0.5 * PS)
    assert largest[0] == pytest.approx(4.5 * PS)
    assert smallest[1:] == ((2 if swap else 1), 4, 0, 31)
    assert largest[1:] == ((1 if swap else 2), 4, 0, 31)


def test_extremes_at_the_boundary_leave_out_the_fine_steps():
    results = two_seeds((-2 * PS, 1.5 * PS, 6 * PS), (1 * PS, 0.5 * PS, 1 * PS))
    smallest, largest = dline_seeds.extremes(dline_seeds.step_list(results, ("at",)))
    assert smallest[:2] == (pytest.approx(0.5 * PS), 2)
    assert largest[:2] == (pytest.approx(1.5 * PS), 1)
    smallest, largest = dline_seeds.extremes(dline_seeds.step_list(results))
    assert (smallest[0], smallest[4]) == (pytest.approx(-2 * PS), 30)
    assert (largest[0], largest[4]) == (pytest.approx(6 * PS), 32)


def test_extremes_of_nothing_or_not_a_number_fail():
    with pytest.raises(BenchError):
        dline_seeds.extremes([])
    with pytest.raises(BenchError):
        dline_seeds.extremes(dline_seeds.step_list(two_seeds((1.0, np.nan, 1.0), (1.0, 1.0, 1.0))))


def test_limits_are_the_specification_rows():
    assert dline_seeds.limits() == (pytest.approx(0.0), pytest.approx(4 * PS))


# MISMATCH

def edited(seed, deck=DECK):
    edit = dline_seeds.SeededPath(dline_seeds.library({"netlist": CELLS}), seed)
    return edit(list(deck)), edit.draws


def test_every_strobe_path_device_gets_its_own_draw():
    lines, draws = edited(1)
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == len(draws) == PATH_DEVICES
    assert all("delvtrand=" in line for line in devices)
    assert len({line.split()[0] for line in devices}) == PATH_DEVICES
    assert "xsa0 dq vref rck0 sp0 sn0 vdd 0 strongarm" in lines
    assert not any(line.split()[0] in dline_seeds.FLATTENED for line in lines if line.strip())
    assert lines[-1] == ".end"


def test_draws_have_twenty_millivolts_for_one_fin():
    _, draws = edited(1)
    scaled = np.array([shift * np.sqrt(nfin) for _, nfin, shift in draws])
    assert np.std(scaled) == pytest.approx(0.020, rel=0.1)
    assert abs(np.mean(scaled)) < 0.003


def test_same_seed_same_draws_other_seed_other_draws():
    first, _ = edited(3)
    again, _ = edited(3)
    other, _ = edited(4)
    assert first == again
    assert first != other


def test_deck_without_the_whole_strobe_path_fails():
    with pytest.raises(BenchError):
        edited(1, [line for line in DECK if not line.startswith("xrb90")])


# SETTINGS AND RECORD

def test_settings_need_a_record_and_whole_numbers():
    environ = {"SIGNOFF_CORNER": "ss", "DLINE_SEEDS_RECORD": "/tmp/record.md"}
    settings = dline_seeds.settings_from(environ)
    assert settings["seeds"] == list(range(1, 11)) and len(settings["boundaries"]) == 23
    assert dline_seeds.settings_from(environ | {"DLINE_BOUNDARIES": "4,20"})["boundaries"] == [4, 20]
    with pytest.raises(BenchError):
        dline_seeds.settings_from({"SIGNOFF_CORNER": "ss"})
    with pytest.raises(BenchError):
        dline_seeds.settings_from(environ | {"DLINE_SEEDS": "0"})
    with pytest.raises(ValueError):
        dline_seeds.settings_from(environ | {"DLINE_BOUNDARIES": "four"})


def test_record_lists_a_failed_seed_and_takes_extremes_from_the_rest():
    environ = {"SIGNOFF_CORNER": "ss", "DLINE_SEEDS_RECORD": "/tmp/record.md", "DLINE_SEEDS": "2"}
    settings = dline_seeds.settings_from(environ) | {"boundaries": [4]}
    results = {1: {"steps": {4: {0: (1 * PS, -0.25 * PS, 2 * PS), 90: (1 * PS, 1 * PS, 1 * PS)}},
                   "park": 300 * PS, "devices": PATH_DEVICES}}
    env = {"corner": "ss", "vdd": 0.665, "temp": "105", "kres": "1.2", "kcap": "1.2"}
    text = dline_seeds.record(env, settings, results, {2: "sweep part 0: 33 rck rises for 4 codes"}, 12.0, MADE_AT)
    assert "| 2 | | | | | failed: sweep part 0: 33 rck rises for 4 codes |" in text
    assert "| commit of the sources | 0000000 |" in text
    assert "| smallest at a boundary | -0.250 ps | 1 | 4 | rck0 | 31 to 32 | missed |" in text
    assert "| largest over all steps measured | 2.000 ps | 1 | 4 | rck0 | 32 to 33 | met |" in text


def test_settings_take_a_run_without_mismatch_alone():
    environ = {"SIGNOFF_CORNER": "ss", "DLINE_SEEDS_RECORD": "/tmp/record.md", "DLINE_SEEDS": "0"}
    assert dline_seeds.settings_from(environ | {"DLINE_SEEDS_NOMINAL": "1"})["seeds"] == []
    with pytest.raises(BenchError):
        dline_seeds.settings_from(environ)
    with pytest.raises(BenchError):
        dline_seeds.settings_from(environ | {"DLINE_SEEDS_NOMINAL": "yes"})


def test_record_keeps_the_run_without_mismatch_out_of_the_seeds_extremes():
    environ = {"SIGNOFF_CORNER": "ss", "DLINE_SEEDS_RECORD": "/tmp/record.md", "DLINE_SEEDS": "1", "DLINE_SEEDS_NOMINAL": "1"}
    settings = dline_seeds.settings_from(environ) | {"boundaries": [4]}
    flat = (1 * PS, 1 * PS, 1 * PS)
    results = {dline_seeds.NOMINAL: {"steps": {4: {0: (1 * PS, 5 * PS, 1 * PS), 90: flat}}, "park": 300 * PS, "devices": 0},
               1: {"steps": {4: {0: (1 * PS, 2 * PS, 1 * PS), 90: flat}}, "park": 300 * PS, "devices": PATH_DEVICES}}
    env = {"corner": "ss", "vdd": 0.665, "temp": "105", "kres": "1.2", "kcap": "1.2"}
    text = dline_seeds.record(env, settings, results, {}, 12.0, MADE_AT)
    assert "| largest at a boundary | 2.000 ps | 1 | 4 | rck0 | 31 to 32 | met |" in text
    assert "| largest at a boundary without mismatch | 5.000 ps | none | 4 | rck0 | 31 to 32 | missed |" in text
    assert "| none | 0 | 300.0 ps | 1.000 ps | 5.000 ps | ran |" in text
