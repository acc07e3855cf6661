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


def edge_train(bits, gbps, start=1e-9, jitter=0.0):
    """A pad waveform at a known rate, each boundary pushed by +-jitter in a pattern."""
    period = 1e-9 / gbps
    time = np.arange(0, start + (len(bits) + 4) * period, STEP)
    wave = np.zeros_like(time)
    level = 0
    for index, bit in enumerate(list(bits) + [0]):
        if bit != level:
            centre = start + index * period + (jitter if index % 3 == 0 else -jitter)
            wave = wave + (bit - level) * 0.7 * np.clip((time - centre) / 20e-12 + 0.5, 0, 1)
            level = bit
    return time, wave


def test_rate_by_slope_known_rates():
    bits = prbs7(lane.WRITE_SEED, 256)
    for gbps in (8.0, 8.02, 7.9):
        time, wave = edge_train(bits, gbps, jitter=6e-12)
        assert lane.rate_by_slope(time, wave, 0.35, 1e-9, len(bits)) == pytest.approx(gbps, abs=1e-3)


def test_rate_by_slope_fails_without_transitions():
    time = np.arange(0, 40e-9, STEP)
    with pytest.raises(BenchError):
        lane.rate_by_slope(time, np.zeros_like(time), 0.35, 1e-9, 256)
    bits = prbs7(0x35, 6)
    time, wave = edge_train(bits, 8.0)
    with pytest.raises(BenchError):
        lane.rate_by_slope(time, wave, 0.35, 1e-9, len(bits))


def test_match_edges_counts_missing_and_extra_apart():
    expected = 5e-9 + UI * np.arange(8 + 32 + 8)
    found = expected + 40e-12
    found = np.delete(found, 2)                                    # a missing preamble edge
    found = np.append(found, expected[-1] + 40e-12 + UI)           # an extra postamble edge
    paired, missing, extra = lane.match_edges(found, expected)
    assert (missing, extra) == (1, 1)
    assert np.isnan(paired[2])
    assert paired[10] == pytest.approx(expected[10] + 40e-12)
    clean = lane.match_edges(expected + 40e-12, expected)
    assert clean[1:] == (0, 0)


def test_match_edges_none_found_and_garbled():
    expected = UI * np.arange(10)
    assert lane.match_edges([], expected)[1:] == (10, 0)
    with pytest.raises(BenchError):
        lane.match_edges([1e-9, np.nan], expected)
    with pytest.raises(BenchError):
        lane.match_edges([1e-9], [])


def pairs(instants, rise=0.0, fall=0.0):
    instants = np.asarray(instants, dtype=float)
    return np.column_stack([instants + rise, instants + fall])


def test_read_slack_left_and_right():
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0])
    time, wave = nrz(bits, 1e-9, 10e-12)
    wave = wave - 0.35
    samples = 1e-9 + UI * np.arange(len(bits)) + 40e-12
    left, right = lane.read_slack(time, wave, pairs(samples), 1e-9, bits)
    assert left == pytest.approx(40e-12, abs=1e-12)
    assert right == pytest.approx(UI - 40e-12, abs=1e-12)
    left, right = lane.read_slack(time, wave, pairs(samples + 30e-12), 1e-9, bits)
    assert left == pytest.approx(70e-12, abs=1e-12)
    assert right == pytest.approx(UI - 70e-12, abs=1e-12)
    early = samples.copy()
    early[8] -= 25e-12
    left, right = lane.read_slack(time, wave, pairs(early), 1e-9, bits)
    assert left == pytest.approx(15e-12, abs=1e-12)


def test_read_slack_takes_each_sides_own_aperture():
    # one rising run: its left edge takes the rising instant, its right edge the falling one
    bits = np.array([1, 1, 1, 1])
    time, wave = nrz(bits, 1e-9, 10e-12)
    clocks = 1e-9 + UI * np.arange(len(bits)) + 30e-12
    left, right = lane.read_slack(time, wave - 0.35, pairs(clocks, 10e-12, 30e-12), 1e-9, bits)
    assert left == pytest.approx(40e-12, abs=1e-12)
    assert right == pytest.approx(UI - 60e-12, abs=1e-12)
    left, right = lane.read_slack(time, wave - 0.35, pairs(clocks, 30e-12, 10e-12), 1e-9, bits)
    assert left == pytest.approx(60e-12, abs=1e-12)
    assert right == pytest.approx(UI - 40e-12, abs=1e-12)
    # the inverted run: a falling left edge and a rising right edge
    left, right = lane.read_slack(time, 0.35 - wave, pairs(clocks, 10e-12, 30e-12), 1e-9, 1 - bits, before=1, after=1)
    assert left == pytest.approx(60e-12, abs=1e-12)
    assert right == pytest.approx(UI - 40e-12, abs=1e-12)


def test_read_slack_fails_on_bad_input():
    bits = np.array([1, 0, 1, 1])
    time, wave = nrz(bits, 1e-9, 10e-12)
    samples = pairs(1e-9 + UI * np.arange(len(bits)) + 60e-12)
    with pytest.raises(BenchError):
        lane.read_slack(time, wave - 0.35, samples[:3], 1e-9, bits)
    with pytest.raises(BenchError):
        lane.read_slack(time, wave - 0.35, samples[:, 0], 1e-9, bits)
    with pytest.raises(BenchError):
        lane.read_slack(time, np.full_like(wave, 0.3), samples, 1e-9, bits)


def test_sampling_instants_merge_phases_and_add_each_aperture():
    time = np.arange(0, 3e-9, STEP)
    rises = [1e-9 + k * UI for k in range(4)]
    clocks = [np.interp(time, [0, rise - 10e-12, rise + 10e-12, 3e-9], [0, 0, 0.7, 0.7]) for rise in rises]
    found = lane.sampling_instants(time, clocks[::-1], 0.35, 0.5e-9, (5e-12, 9e-12))
    assert found[:, 0] == pytest.approx(np.array(rises) + 5e-12, abs=1e-13)
    assert found[:, 1] == pytest.approx(np.array(rises) + 9e-12, abs=1e-13)
    with pytest.raises(BenchError):
        lane.sampling_instants(time, [clocks[0], np.zeros_like(time)], 0.35, 0.5e-9, (5e-12, 9e-12))
    with pytest.raises(BenchError):
        lane.sampling_instants(time, clocks, 0.35, 0.5e-9, (5e-12, np.nan))


def test_bit_samples_from_the_slip():
    samples = pairs(np.arange(10) * UI, 1e-12, 2e-12)
    chosen = lane.bit_samples(samples, 3, 5)
    assert chosen[0] == pytest.approx([3 * UI + 1e-12, 3 * UI + 2e-12])
    assert len(chosen) == 5
    with pytest.raises(BenchError):
        lane.bit_samples(samples, 6, 5)
    with pytest.raises(BenchError):
        lane.bit_samples(samples, -1, 5)


def test_slack_error_in_both_orders():
    assert lane.slack_error(48e-12, 40e-12) == pytest.approx(20.0)
    assert lane.slack_error(32e-12, 40e-12) == pytest.approx(20.0)
    assert lane.slack_error(40e-12, 32e-12) == pytest.approx(25.0)
    with pytest.raises(BenchError):
        lane.slack_error(40e-12, -1e-12)
    with pytest.raises(BenchError):
        lane.slack_error(np.nan, 40e-12)


def model_case(slip):
    bits = prbs7(0x11, 64)
    start = 1e-9
    time, wave = nrz(bits, start + 20e-12, 10e-12)
    # rck rise j from the first RDQS edge, eight edges of preamble; bit n meets rise slip + n
    clocks = start + 20e-12 + (np.arange(len(bits) + 40) - slip) * UI + 30e-12
    return {"bits": bits, "start": start}, (time, wave), clocks


def test_model_read_slack_measured_as_the_transistors():
    burst, wave, clocks = model_case(9)
    left, right = lane.model_read_slack(wave, clocks, burst, 9, 0.35, (10e-12, 30e-12))
    assert left == pytest.approx(40e-12, abs=1e-12)
    assert right == pytest.approx(UI - 60e-12, abs=1e-12)
    # a slip one off moves every instant a UI early, ahead of its bit's first crossing
    left, _ = lane.model_read_slack(wave, clocks, burst, 8, 0.35, (10e-12, 30e-12))
    assert left == pytest.approx(40e-12 - UI, abs=1e-12)
    with pytest.raises(BenchError):
        lane.model_read_slack(wave, clocks[:50], burst, 9, 0.35, (10e-12, 30e-12))


def test_choose_worst_offset_in_both_orders():
    offsets = [-20e-12, 0.0, 20e-12]
    assert lane.choose_worst_offset(offsets, [100e-12, 110e-12, 90e-12]) == (20e-12, 90e-12)
    assert lane.choose_worst_offset(offsets[::-1], [90e-12, 110e-12, 100e-12]) == (20e-12, 90e-12)
    assert lane.choose_worst_offset(offsets, [90e-12, 110e-12, 100e-12]) == (-20e-12, 90e-12)
    with pytest.raises(BenchError):
        lane.choose_worst_offset(offsets, [1.0, np.nan, 2.0])
    with pytest.raises(BenchError):
        lane.choose_worst_offset([], [])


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
    assert lane.energy(time, -current, 0.7, 0, 1e-9) == pytest.approx(-0.7e-12)
    ramp = np.linspace(0, 0.7, len(time))
    assert lane.delivered(time, ramp, current, 0, 1e-9) == pytest.approx(0.35e-12, rel=1e-6)
    with pytest.raises(BenchError):
        lane.energy(time, current, 0.7, 2e-9, 3e-9)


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


def test_slice_power_counts_sixteen_dqs_and_one_strobe_each_way():
    written = {"dq_power": 2e-3, "strobe_power": 1e-3, "dq_standing": 0.5e-3, "strobe_standing": 0.25e-3}
    read = {"dq_power": 0.3e-3, "strobe_power": 0.7e-3, "dq_standing": 0.1e-3, "strobe_standing": 0.05e-3}
    power = lane.slice_power(written, read)
    assert power["slice_write"] == pytest.approx(16 * (2e-3 + 0.1e-3) + 1e-3 + 0.05e-3)
    assert power["slice_read"] == pytest.approx(16 * (0.3e-3 + 0.5e-3) + 0.7e-3 + 0.25e-3)
    assert lane.slice_power(written, read, width=1)["slice_write"] == pytest.approx(2e-3 + 0.1e-3 + 1e-3 + 0.05e-3)
    with pytest.raises(KeyError):
        lane.slice_power({"dq_power": 1e-3}, read)


COLLAPSE_LOG = """Note: Simulation executed from .control section
doAnalyses: TRAN:  Timestep too small; time = 3.5205e-09, timestep = 1.25e-24: trouble with node "vag2#branch"

run simulation(s) aborted
Error: incomplete or empty netlist
       or no ".plot", ".print", or ".fourier" lines in batch mode;
no simulations run!
"""


def test_collapse_after_the_last_time_read_is_not_a_failure():
    from lib.spice import collapsed_after
    assert collapsed_after(COLLAPSE_LOG, 3.501e-9)
    assert not collapsed_after(COLLAPSE_LOG, 3.6e-9)
    assert not collapsed_after(COLLAPSE_LOG + "doAnalyses: Too many iterations without convergence\n", 3.501e-9)
    assert not collapsed_after(COLLAPSE_LOG.replace("Timestep too small; time = 3.5205e-09", "Timestep too small; time = garbled"), 3.501e-9)
    assert not collapsed_after(COLLAPSE_LOG + COLLAPSE_LOG, 3.501e-9)
    assert not collapsed_after("", 3.501e-9)
