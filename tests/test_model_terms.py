import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from lib import model  # noqa: E402
from lib.spice import BenchError  # noqa: E402

UI = 125e-12
VDD = 0.7


def toggling(opens, delay, first_rising=True, step=0.5e-12, ramp=20e-12):
    """A wave toggling delay after each boundary, with linear ramps centred on the crossings."""
    time = np.arange(opens[0] - UI, opens[-1] + 3 * UI, step)
    wave = np.zeros_like(time) if first_rising else np.full_like(time, VDD)
    level = 0.0 if first_rising else VDD
    for edge in opens:
        target = VDD - level
        centre = edge + delay
        fraction = np.clip((time - centre) / ramp + 0.5, 0.0, 1.0)
        wave = np.where(time >= centre - ramp / 2, level + (target - level) * fraction, wave)
        level = target
    return time, wave


# TRANSMIT DELAY

def test_launched_delays_read_the_delay_past_one_ui():
    opens = 1e-9 + np.arange(8) * UI
    rising = np.arange(8) % 2 == 0
    time, wave = toggling(opens, 160e-12)
    delays = model.launched_delays(time, wave, VDD / 2, opens, rising)
    assert np.allclose(delays, 160e-12, atol=0.05e-12)


def test_launched_delays_follow_the_edge_direction():
    opens = 1e-9 + np.arange(8) * UI
    time, wave = toggling(opens, 40e-12, first_rising=False)
    falling_first = np.arange(8) % 2 == 1
    assert np.allclose(model.launched_delays(time, wave, VDD / 2, opens, falling_first), 40e-12, atol=0.05e-12)
    # with the directions swapped each boundary takes the next UI's edge: 165 ps, not 40
    swapped = model.launched_delays(time, wave, VDD / 2, opens[:-1], ~falling_first[:-1])
    assert np.allclose(swapped, 165e-12, atol=0.05e-12)


def test_launched_delays_fail_on_a_missing_edge():
    opens = 1e-9 + np.arange(8) * UI
    time, wave = toggling(opens, 40e-12)
    wave[time > opens[5]] = VDD
    with pytest.raises(BenchError):
        model.launched_delays(time, wave, VDD / 2, opens, np.arange(8) % 2 == 0)


def test_launched_delays_fail_on_a_flat_wave():
    opens = 1e-9 + np.arange(8) * UI
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(BenchError):
        model.launched_delays(time, np.zeros_like(time), VDD / 2, opens, np.arange(8) % 2 == 0)


def test_sample_sigma_is_the_sample_deviation():
    assert model.sample_sigma([1.0, 3.0], 2) == pytest.approx(np.sqrt(2.0))
    with pytest.raises(BenchError):
        model.sample_sigma([1.0, 3.0], 8)
    with pytest.raises(BenchError):
        model.sample_sigma([1.0, float("nan")], 2)


def test_mismatch_scales_the_skew_with_its_sigma():
    one = model.mismatch(1e-12)["skews"]
    three = model.mismatch(3e-12)["skews"]
    assert len(one) == model.NDQ
    assert np.allclose(three, 3 * one)


# RCK ACROSS THE DQS

def test_rck_skews_against_the_first_tap():
    time = np.arange(0, 200e-12, 0.25e-12)
    lates = [0.0, 5e-12, 2e-12]
    waves = [np.clip((time - 50e-12 - late) / 20e-12 + 0.5, 0, 1) * VDD for late in lates]
    assert np.allclose(model.rck_skews(time, waves, VDD / 2), lates, atol=0.01e-12)
    assert np.allclose(model.rck_skews(time, waves[::-1], VDD / 2), [0.0, 3e-12, -2e-12], atol=0.01e-12)


def test_rck_skews_fail_on_a_tap_that_never_rises():
    time = np.arange(0, 200e-12, 0.25e-12)
    rising = np.clip((time - 50e-12) / 20e-12 + 0.5, 0, 1) * VDD
    with pytest.raises(BenchError):
        model.rck_skews(time, [rising, np.zeros_like(time)], VDD / 2)
    with pytest.raises(BenchError):
        model.rck_skews(time, [rising], VDD / 2)


def test_rck_segment_from_the_layer_resistance():
    expected = model.RCK_LAYER_OHMS_PER_UM * model.RCK_LAYER_MIN_WIDTH_UM / model.RCK_WIDTH_UM * model.DQ_PITCH_UM
    assert model.rck_segment_ohms() == pytest.approx(expected)
    assert model.RCK_LAYER_OHMS_PER_UM == pytest.approx(1.25311e-2 * 1e3)


# OPENED COPIES AND STAGE JITTER

CELL = """.subckt pair a b vdd vss
Npa a b vdd vdd pmos_rvt l=20n nfin=1 $ keeper
Nna a b vss vss nmos_rvt l=20n nfin=1
Npb b a vdd vdd pmos_rvt l=20n nfin=1
.ends pair
"""


def test_opened_copy_moves_only_the_named_gates():
    copy, ports = model.opened_copy(CELL, "pair", {"Npa": "hold_mid", "Nna": "hold_lo"})
    lines = copy.splitlines()
    assert lines[0] == ".subckt pair_open a b vdd vss hold_lo hold_mid"
    assert lines[1].split()[:5] == ["Npa", "a", "hold_mid", "vdd", "vdd"]
    assert lines[2].split()[2] == "hold_lo"
    assert lines[3].split()[2] == "a"
    assert lines[-1] == ".ends pair_open"
    assert ports == ["hold_lo", "hold_mid"]


def test_opened_copy_fails_on_a_missing_device_or_cell():
    with pytest.raises(BenchError):
        model.opened_copy(CELL, "pair", {"Nkeep": "hold_mid"})
    with pytest.raises(BenchError):
        model.opened_copy(CELL, "other", {"Npa": "hold_mid"})


def stage_case():
    noise = {stage: 1e-3 for stage in model.STAGE_INPUTS}
    slopes = {edge: 10e9 for edge in model.STAGE_INPUTS.values()}
    return noise, slopes


def test_stage_jitter_divides_each_noise_by_its_own_input_slope():
    noise, slopes = stage_case()
    noise["div2_in"] = 5e-3
    slopes["tap"] = 30e9
    noise["dl_sel_in"] = 3e-3
    jitter = model.stage_jitter(noise, slopes)
    assert jitter["cml_mux4"] == pytest.approx(0.1e-12)
    assert jitter["div2_in"] == pytest.approx(0.5e-12)
    assert jitter["dl_sel_in"] == pytest.approx(0.1e-12)
    assert model.STAGE_INPUTS["div2_out"] == "divider_a_qb"


def test_stage_jitter_fails_on_a_missing_or_zero_slope():
    noise, slopes = stage_case()
    with pytest.raises(BenchError):
        model.stage_jitter(noise, {edge: value for edge, value in slopes.items() if edge != "tap"})
    with pytest.raises(BenchError):
        model.stage_jitter(noise, {**slopes, "interpolator": 0.0})
    with pytest.raises(BenchError):
        model.stage_jitter({stage: value for stage, value in noise.items() if stage != "rck_buf_out"}, slopes)


def test_every_stage_deck_names_its_driven_and_cut_devices():
    text = (Path(__file__).resolve().parents[1] / "cells").glob("*/*.spice")
    netlist = "".join(path.read_text() for path in text)
    for stage, (spec, _) in model.STAGES.items():
        for cell, extra in spec["cells"].items():
            copy, ports = model.opened_copy(netlist, cell, {**model.OPENED.get(cell, {}), **extra})
            assert copy.startswith(f".subckt {cell}_open"), stage
