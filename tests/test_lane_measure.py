import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402
from lib.pattern import aggressor, bits_to_words, prbs7, words_to_bits  # noqa: E402
from lib.spice import BenchError, crossings, read_raw  # noqa: E402

UI = lane.UI
STEP = 0.5e-12


def nrz(bits, start, ramp, shifts=None, vdd=0.7, tail=4):
    """Bits as a waveform with linear ramps centred on each boundary, boundary n moved by shifts[n]."""
    time = np.arange(0, start + (len(bits) + tail) * UI, STEP)
    wave = np.zeros_like(time)
    level = 0
    for index, bit in enumerate(list(bits) + [0]):
        if bit != level:
            centre = start + index * UI + (shifts[index] if shifts is not None else 0.0)
            ramp_up = np.clip((time - centre) / ramp + 0.5, 0, 1)
            wave = wave + (bit - level) * vdd * ramp_up
            level = bit
    return time, wave


def test_crossings_rising_and_falling():
    time = np.arange(0, 100e-12, 1e-12)
    wave = np.interp(time, [0, 20e-12, 40e-12, 60e-12, 80e-12], [0, 0, 0.7, 0.7, 0])
    assert crossings(time, wave, 0.35, +1) == pytest.approx([30e-12], abs=1e-15)
    assert crossings(time, wave, 0.35, -1) == pytest.approx([70e-12], abs=1e-15)
    assert len(crossings(time, wave, 0.35, 0)) == 2


def test_eye_width_known_jitter():
    bits = prbs7(0x7F, 127)
    shifts = np.array([10e-12 if n % 2 else -10e-12 for n in range(len(bits) + 1)])
    time, wave = nrz(bits, 1e-9, 20e-12, shifts)
    width, origin = lane.eye_width(time, wave, 0.35, 1e-9, bits)
    assert width == pytest.approx(UI - 20e-12, abs=1e-12)
    assert origin == pytest.approx(1e-9, abs=2e-12)


def test_eye_width_clean_and_closed():
    bits = prbs7(0x35, 64)
    time, wave = nrz(bits, 1e-9, 20e-12)
    assert lane.eye_width(time, wave, 0.35, 1e-9, bits)[0] == pytest.approx(UI, abs=1e-12)
    wrong = bits.copy()
    wrong[10] ^= 1
    assert lane.eye_width(time, wave, 0.35, 1e-9, wrong)[0] == 0.0


def test_eye_width_needs_crossings():
    time = np.arange(0, 5e-9, STEP)
    with pytest.raises(BenchError):
        lane.eye_width(time, np.zeros_like(time), 0.35, 1e-9, prbs7(0x7F, 16))


def test_rate_counts_127_ui():
    bits = prbs7(lane.WRITE_SEEDS[0], 144)
    for gbps in (8.0, 8.02):
        period = 1e-9 / gbps
        time = np.arange(0, 1e-9 + 150 * period, STEP)
        index = np.clip(((time - 1e-9) // period).astype(int), 0, len(bits) - 1)
        wave = np.where(time < 1e-9, 0.0, 0.7 * bits[index])
        spans = lane.rate(time, wave, 0.35, 1e-9, len(bits))
        assert len(spans) >= 8
        assert 127 / np.mean(spans) / 1e9 == pytest.approx(gbps, abs=1e-3)


def test_strobe_edges_counts_with_hysteresis():
    time = np.arange(0, 3e-9, STEP)
    edges = 1e-9 + UI * np.arange(8)
    wave = np.full_like(time, -0.7)
    for index, edge in enumerate(edges):
        wave = np.where(time >= edge, 0.7 if index % 2 == 0 else -0.7, wave)
    glitch = (time > 2.5e-9) & (time < 2.52e-9)
    wave = np.where(glitch, 0.03, wave)
    found = lane.strobe_edges(time, wave, 0, 3e-9, 0.07)
    assert len(found) == 8
    assert found == pytest.approx(edges, abs=STEP)


def test_prbs7_first_bits_and_period():
    bits = prbs7(0x7F, 254)
    assert list(bits[:14]) == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1]
    assert (bits[:127] == bits[127:]).all()
    assert bits[:127].sum() == 64
    with pytest.raises(ValueError):
        prbs7(0, 8)


def test_words_round_trip_lsb_first():
    bits = prbs7(0x35, 32)
    words = bits_to_words(bits)
    assert words[0] & 1 == bits[0]
    assert (words_to_bits(words) == bits).all()


def test_aggressor_moves_with_every_victim_edge_both_ways():
    victim = prbs7(0x7F, 254)
    pattern = aggressor(victim)
    edges = np.nonzero(victim[1:] != victim[:-1])[0] + 1
    assert all(pattern[n] != pattern[n - 1] for n in edges)
    late = sum(pattern[n] != victim[n] for n in edges)
    assert 0 < late < len(edges)
    assert (pattern[:127] == pattern[127:]).all()


def test_energy_sign_and_value():
    time = np.linspace(0, 1e-9, 1001)
    current = np.full_like(time, -1e-3)
    assert lane.energy(time, current, 0.7, 0, 1e-9) == pytest.approx(0.7e-12)
    assert lane.energy(time, current, 0.7, 0.5e-9, 1e-9) == pytest.approx(0.35e-12)


def test_choose_delay_picks_the_eye_centre():
    table = [(0, 80e-12), (96, 200e-12), (191, 320e-12)]
    code, cycles, target = lane.choose_delay(table)
    assert cycles == 1
    assert target == pytest.approx(UI / 2 + UI - lane.APERTURE)
    assert code == round(np.interp(target, [80e-12, 200e-12, 320e-12], [0, 96, 191]))
    with pytest.raises(BenchError):
        lane.choose_delay([(0, 80e-12), (96, 70e-12), (191, 320e-12)])
    with pytest.raises(BenchError):
        lane.choose_delay([(0, 80e-12), (191, 150e-12)])


def test_deser_alignment():
    assert lane.deser_alignment(1) == (7, 0)
    assert lane.deser_alignment(2) == (6, 0)
    with pytest.raises(BenchError):
        lane.deser_alignment(9)


def test_digitise_reports_each_change_once():
    time = np.arange(0, 1e-9, 1e-12)
    waves = {"time": time, "a": np.where(time > 0.3e-9, 0.7, 0.0), "b": np.where(time > 0.6e-9, 0.0, 0.7)}
    events = lane.digitise(waves, ["a", "b"], 0.35, 0.1e-9, 0.9e-9)
    assert [bits for _, bits in events] == [[0, 1], [1, 1], [1, 0]]
    assert events[1][0] == pytest.approx(0.2e-9, abs=2e-12)
    assert events[2][0] == pytest.approx(0.5e-9, abs=2e-12)


def test_read_raw_rejects_garbage(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises((BenchError, ValueError)):
        read_raw(path)


def test_strobe_scan_finds_both_margins():
    bits = prbs7(0x35, 64)
    time, wave = nrz(bits, 1e-9, 10e-12)
    edges = 1e-9 + UI * np.arange(len(bits))
    shifts = np.arange(-40, 41) * UI / 64
    errors = lane.strobe_scan(time, wave, 0.35, edges, bits, shifts)
    early, late = lane.scan_margins(shifts, errors)
    assert errors[40] == 0
    assert late == pytest.approx(UI / 2, abs=UI / 64 + 1e-15)
    assert early == pytest.approx(UI / 2, abs=UI / 64 + 1e-15)
    skewed = lane.strobe_scan(time, wave, 0.35, edges + 20e-12, bits, shifts)
    early2, late2 = lane.scan_margins(shifts, skewed)
    assert late2 < early2
    assert early2 - late2 == pytest.approx(40e-12, abs=2 * UI / 64)


def test_scan_margins_zero_when_centre_fails():
    shifts = np.array([-1.0, 0.0, 1.0])
    assert lane.scan_margins(shifts, np.array([0, 3, 0])) == (0.0, 0.0)
