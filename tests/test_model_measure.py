import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from lib import model  # noqa: E402
from lib.spice import BenchError  # noqa: E402

UI = 125e-12


def transmit_case():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0])
    sent = np.concatenate([[0], bits, [0]])
    edges = np.nonzero(sent[1:] != sent[:-1])[0]
    levels = sent[edges + 1]
    single = np.diff(np.concatenate([[edges[0] - 16], edges])) == 1
    position = np.array([1.0, -0.5, 2.0, -2.5]) * 1e-12
    offsets = 50e-12 + position[edges % 4] + np.where(levels == 1, 0.8e-12, -0.8e-12) + np.where(single, -2e-12, 0.0)
    return edges, levels, offsets, position


def test_transmit_fit_recovers_every_term():
    edges, levels, offsets, position = transmit_case()
    fit = model.fit_transmit(edges, levels, offsets)
    assert fit["tx_delay"] == pytest.approx(50e-12, abs=1e-15)
    assert np.allclose(fit["tx_position"], position, atol=1e-15)
    assert fit["tx_rise"] == pytest.approx(0.8e-12, abs=1e-15)
    assert fit["tx_fall"] == pytest.approx(-0.8e-12, abs=1e-15)
    assert fit["tx_short_run"] == pytest.approx(-2e-12, abs=1e-15)
    assert fit["tx_fit_rms"] < 1e-15


def test_transmit_fit_keeps_the_sign_of_rise_and_fall():
    edges, levels, offsets, _ = transmit_case()
    swapped = offsets - 2 * np.where(levels == 1, 0.8e-12, -0.8e-12)
    assert model.fit_transmit(edges, levels, swapped)["tx_rise"] == pytest.approx(-0.8e-12, abs=1e-15)


def test_transmit_fit_refuses_too_few_edges():
    edges, levels, offsets, _ = transmit_case()
    with pytest.raises(BenchError):
        model.fit_transmit(edges[:5], levels[:5], offsets[:5])
    with pytest.raises(BenchError):
        model.fit_transmit(edges, levels, offsets[:-1])


def test_phase_delays_and_first_edge():
    host = 1e-9 + UI * np.arange(16)
    delay = np.array([200.0, 203.0, 201.0, 204.0]) * 1e-12
    rises = [host[k::4] + delay[k] for k in range(4)]
    rises[0] = rises[0].copy()
    rises[0][0] += 6e-12
    delays, first = model.phase_delays(host, rises, 96)
    assert np.allclose(delays, delay)
    assert first == pytest.approx(6e-12)


def test_phase_delays_count_missing_rises():
    host = 1e-9 + UI * np.arange(16)
    rises = [host[k::4] + 200e-12 for k in range(4)]
    rises[2] = rises[2][:-1]
    with pytest.raises(BenchError):
        model.phase_delays(host, rises, 0)


def test_response_starts_at_zero_and_reads_the_step():
    time = np.arange(0, 3e-9, 1e-12)
    wave = 0.2 + 0.5 * np.clip((time - 1.1e-9) / 50e-12, 0, 1)
    values = model.response(time, wave, 1.0e-9)
    assert values[0] == 0.0
    assert len(values) == round(model.HORIZON / model.STEP) + 1
    assert values[100] == pytest.approx(0.0)
    assert values[125] == pytest.approx(0.25)
    assert values[-1] == pytest.approx(0.5)


def square(transitions, level_after, end):
    time = np.arange(0, end, 0.5e-12)
    wave = np.zeros(len(time))
    for when, level in zip(transitions, level_after):
        wave = np.where(time >= when, level, wave)
    # 10 ps ramps, so that crossings fall midway
    kernel = np.ones(20) / 20
    return time, np.convolve(wave, kernel, mode="same")


def lane_file(tmp_path, lines):
    path = tmp_path / "lane_waves.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_lane_waves_known_file(tmp_path):
    lines = ["write 1000.0 0.100000", "write 1001.0 0.200000", "read 2000.0 0.300000", "read 2001.0 0.400000"]
    lines += [f"rck {3000.0 + 125.0 * j:.3f} {j % 4}" for j in range(6)]
    found = model.read_lane_waves(lane_file(tmp_path, lines))
    assert found["waves"]["read"][0] == pytest.approx([2000e-12, 2001e-12])
    assert found["waves"]["write"][1] == pytest.approx([0.1, 0.2])
    assert found["clocks"] == pytest.approx(3000e-12 + 125e-12 * np.arange(6))


@pytest.mark.parametrize("broken", [
    ["rck 3000.0 0", "rck 3125.0 2"],                # off its slicer
    ["rck 3125.0 0", "rck 3000.0 1"],                # out of order
    ["rck 3000.0 0", "rck 3125.0"],                  # garbled
    ["rck 3000.0 0", "sample 3125.0 1"],             # the old line
])
def test_read_lane_waves_garbled_fails(tmp_path, broken):
    lines = ["write 1000.0 0.1", "read 2000.0 0.3"] + broken
    with pytest.raises(BenchError):
        model.read_lane_waves(lane_file(tmp_path, lines))


def test_read_lane_waves_without_a_wave_or_clock_fails(tmp_path):
    with pytest.raises(BenchError):
        model.read_lane_waves(lane_file(tmp_path, ["write 1000.0 0.1", "rck 3000.0 0"]))
    with pytest.raises(BenchError):
        model.read_lane_waves(lane_file(tmp_path, ["write 1000.0 0.1", "read 2000.0 0.3"]))


def test_parameter_file_round_trip(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
    import budget
    table = np.linspace(0, 0.7, 5)
    values = {"channel": {direction: {kind: table for kind in ("rise", "fall", "coupled")} for direction in ("read", "write")},
              "vdd": 0.7, "tx_position": [1e-12, -1e-12, 0.0, 0.0], "slicer_offset": np.ones((2, 4)) * 1e-3}
    path = model.write_params(tmp_path, values, "test")
    read = budget.read_params(path)
    assert read["vdd"] == 0.7
    assert read["tx_position_1"] == -1e-12
    assert read["slicer_offset_1_3"] == 1e-3
    assert read["channel_write_fall"] == "channel_write_fall.txt"
    assert (tmp_path / "channel_write_fall.txt").read_text().splitlines()[1:] == [f"{value:.6e}" for value in table]


def test_edge_slope_reads_rising_and_falling_ramps():
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.interp(time, [0, 100e-12, 120e-12, 500e-12, 540e-12, 1e-9], [0, 0, 0.7, 0.7, 0, 0])
    # 0.7 V in 20 ps rising, in 40 ps falling
    assert model.edge_slope(time, wave, 0.35, 0, 1e-9) == pytest.approx((35e9 + 17.5e9) / 2, rel=1e-6)


def test_edge_slope_without_a_crossing_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(BenchError):
        model.edge_slope(time, np.zeros(len(time)), 0.35, 0, 1e-9)


def test_strobe_schedule_drains_longer_with_doubled_wires(tmp_path):
    plain, end_plain = model.strobe_schedule([0, 144])
    doubled, end_doubled = model.strobe_schedule([0, 144], wire=2.0)
    assert plain[0]["park"] == pytest.approx(doubled[0]["park"])
    assert doubled[1]["park"] - doubled[1]["first"] == pytest.approx(plain[1]["park"] - plain[1]["first"] + 144 * 3e-12)
    header = tmp_path / "header.spice"
    header.write_text("* ss kwire=2.0\n.param kwire=1\n.param kwire=2.0\n")
    assert model.wire_scale({"header": header}) == 2.0
    header.write_text("* tt\n.param vdd=0.7\n")
    assert model.wire_scale({"header": header}) == 1.0


# SLICER TIMING WITHOUT THE DAC

class Stopped(Exception):
    pass


@pytest.mark.parametrize("dac", [True, False])
def test_resolve_deck_holds_vref_behind_the_dac_output(monkeypatch, tmp_path, dac):
    import slicer
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vref_dac c0 c1 c2 c3 c4 c5 pd vref vdd vss\ncout vref vss 12f\n.ends vref_dac\n")
    decks = []

    def first_deck(env, name, lines, stop, runner):
        decks.append(lines)
        raise Stopped

    monkeypatch.setattr(slicer, "simulate", first_deck)
    env = {"vdd": 0.7, "header": str(tmp_path / "header.spice"), "netlist": str(netlist), "dir": tmp_path}
    with pytest.raises(Stopped):
        slicer.timing(env, 31, 0.35, 1500.0, dac=dac)
    text = "\n".join(decks[0])
    assert ("vref_dac" in text) == dac
    assert ("rvr vrs vref 1500" in text) != dac
