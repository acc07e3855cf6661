import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import channel  # noqa: E402
import driver  # noqa: E402
import mux  # noqa: E402
import ser  # noqa: E402
from lib.pattern import prbs7  # noqa: E402
from lib.spice import BenchError  # noqa: E402

UI = mux.UI
STEP = 0.25e-12
PS = 1e-12


def differential(bits, shifts, delay=20 * PS, ramp=20 * PS, swing=0.3):
    """outp - outn for bits[i] in UI i, the crossing that starts UI i at its opening + delay + shifts[i]."""
    stop = mux.FIRST_RISE + (len(bits) + 1) * UI
    time = np.arange(0, stop, STEP)
    level = 1 if bits[0] else -1
    wave = np.full_like(time, level * swing / 2)
    for i in range(1, len(bits)):
        new = 1 if bits[i] else -1
        if new != level:
            centre = mux.FIRST_RISE + i * UI + delay + shifts[i]
            wave += (new - level) * swing / 2 * np.clip((time - centre) / ramp + 0.5, 0, 1)
            level = new
    return time, wave

# MUX UI WIDTHS


def static_bits(periods):
    return np.tile(mux.STREAM_D, mux.SETTLE_PERIODS + periods + 1)


def test_widths_from_known_crossings():
    periods = 4
    bits = static_bits(periods)
    position_shift = np.array([0.0, 2.0, -1.0, 3.0]) * PS
    shifts = position_shift[np.arange(len(bits)) % 4]
    time, wave = differential(bits, shifts)
    offsets, index, delay = mux.measure_ui(time, wave, periods, bits)
    widths = mux.position_widths(offsets, index)
    expected = UI + np.roll(position_shift, -1) - position_shift
    assert widths == pytest.approx(expected, abs=0.02 * PS)
    assert mux.ui_spread(widths) == pytest.approx(7 * PS, abs=0.02 * PS)  # widths 127, 122, 129, 122 ps
    assert delay == pytest.approx(20 * PS + np.median(position_shift), abs=1 * PS)


def test_spread_is_longest_minus_shortest_in_either_order():
    widths = np.array([124.0, 127.0, 123.5, 125.5]) * PS
    assert mux.ui_spread(widths) == pytest.approx(3.5 * PS)
    assert mux.ui_spread(widths[::-1]) == pytest.approx(3.5 * PS)
    with pytest.raises(BenchError):
        mux.ui_spread(widths[:3])
    with pytest.raises(BenchError):
        mux.ui_spread(np.array([125, np.nan, 125, 125]) * PS)


def test_wrong_polarity_fails():
    periods = 4
    bits = static_bits(periods)
    time, wave = differential(bits, np.zeros(len(bits)))
    with pytest.raises(BenchError):
        mux.measure_ui(time, -wave, periods, bits)


def test_missing_transition_fails():
    periods = 4
    bits = static_bits(periods)
    held = bits.copy()
    held[4 * mux.SETTLE_PERIODS + 5] = held[4 * mux.SETTLE_PERIODS + 4]
    time, wave = differential(held, np.zeros(len(bits)))
    with pytest.raises(BenchError):
        mux.measure_ui(time, wave, periods, bits)


def test_prbs_shift_and_widths():
    periods = 16
    bits = prbs7(0x2D, 4 * (mux.SETTLE_PERIODS + periods + 1))
    # a crossing after a run of two or more equal bits comes 3 ps late, at every position
    shifts = np.zeros(len(bits))
    for i in range(2, len(bits)):
        if bits[i - 1] == bits[i - 2]:
            shifts[i] = 3 * PS
    time, wave = differential(bits, shifts)
    offsets, index, _ = mux.measure_ui(time, wave, periods, bits)
    assert mux.crossing_shift(offsets, index) == pytest.approx(3 * PS, abs=0.02 * PS)
    assert mux.crossing_shift(offsets[::-1], index[::-1]) == pytest.approx(3 * PS, abs=0.02 * PS)

# THE BENCH'S STIMULUS AND ITS SPREADS


def test_stimulus_holds_every_history_at_every_position():
    bits = mux.stimulus()
    _, index = mux.prbs_span()
    assert mux.missing_histories(bits, index) == []
    mux.check_histories(bits, index)
    assert len(bits) == 4 * (mux.PRBS_FIRST + mux.PRBS_PERIODS + 1)
    assert list(bits[:4 * mux.PRBS_FIRST]) == list(mux.STREAM_D) * mux.PRBS_FIRST
    # stream k carries its own PRBS7
    for k, seed in enumerate(mux.STREAM_SEEDS):
        assert list(bits[4 * mux.PRBS_FIRST + k::4]) == list(prbs7(seed, mux.PRBS_PERIODS + 1))


def test_a_stream_missing_one_history_is_reported():
    # 1010 streams: every position holds one serial pattern and one stream pattern
    bits = np.tile([1, 0, 1, 0], 12)
    index = np.arange(8, 40)
    missing = mux.missing_histories(bits, index)
    assert len(missing) == 4 * 2 * 7
    assert (0, "serial", (0, 0, 0)) in missing and (0, "serial", (0, 1, 0)) not in missing
    # one bit of stream 2 flipped: the stream loses its only 111, and nothing else goes
    bits = mux.stimulus().copy()
    _, index = mux.prbs_span()
    bits[54] ^= 1
    assert mux.missing_histories(bits, index) == [(2, "stream", (1, 1, 1))]
    with pytest.raises(BenchError, match="111 of the stream neighbours at position 2"):
        mux.check_histories(bits, index)
    # the last handover bit flipped: position 0 loses its serial 000
    bits = mux.stimulus().copy()
    bits[15] ^= 1
    assert mux.missing_histories(bits, index) == [(0, "serial", (0, 0, 0))]


def test_history_check_refuses_short_or_garbled_bits():
    bits = mux.stimulus()
    _, index = mux.prbs_span()
    with pytest.raises(BenchError):
        mux.missing_histories(bits[:index[-1] + 2], index)
    with pytest.raises(BenchError):
        mux.missing_histories(np.where(bits == 1, 2, 0), index)
    with pytest.raises(BenchError):
        mux.missing_histories(bits, index[:0])


def test_history_classes_read_the_two_bits_before():
    bits = np.array([0, 1, 1, 0, 1, 0, 0])
    assert list(mux.history_classes(bits, np.array([2, 3, 4, 6]))) == [0b011, 0b110, 0b101, 0b100]


def test_balanced_widths_weigh_each_history_once():
    # position 0: history 001 crosses at 10 ps (four times) and 101 at 14 ps (once); the others
    # cross at 12 ps whatever the history. The plain mean puts position 0 at 10.8 ps, the balanced at 12.
    positions = np.array([0, 0, 0, 0, 1, 1, 2, 2, 3, 3, 4, 5, 6, 7])
    classes = np.array([1, 1, 1, 5, 1, 5, 1, 5, 1, 5, 1, 5, 5, 1])
    offsets = np.full(len(positions), 12.0) * PS
    offsets[:3], offsets[3] = 10 * PS, 14 * PS
    offsets[10] = 10 * PS
    plain = mux.position_widths(offsets, positions)
    balanced = mux.position_widths(offsets, positions, classes)
    assert mux.ui_spread(balanced) == pytest.approx(0.0, abs=1e-15)
    assert plain[0] - plain[3] == pytest.approx(2.4 * PS, abs=1e-15)
    assert mux.ui_spread(plain) == pytest.approx(2.4 * PS, abs=1e-15)
    swapped = np.array([5 if c == 1 else 1 for c in classes])
    assert mux.ui_spread(mux.position_widths(offsets, positions, swapped)) == pytest.approx(0.0, abs=1e-15)
    # a position without one of the histories that cross elsewhere fails
    with pytest.raises(BenchError, match="position 2"):
        mux.position_widths(offsets, positions, np.where(positions % 4 == 2, 1, classes))
    with pytest.raises(BenchError):
        mux.position_widths(offsets, positions, classes[:-1])


def test_spreads_of_static_and_prbs_periods():
    bits = mux.stimulus()
    # static periods: position 2 opens 1 ps late. PRBS periods: position 1 opens 2 ps late, and a
    # crossing after two equal bits 3 ps late, which the balanced means take out.
    shifts = np.zeros(len(bits))
    static = np.arange(len(bits)) < 4 * mux.PRBS_FIRST
    shifts[static & (np.arange(len(bits)) % 4 == 2)] = 1 * PS
    for i in range(4 * mux.PRBS_FIRST, len(bits)):
        shifts[i] = (2 * PS if i % 4 == 1 else 0) + (3 * PS if bits[i - 1] == bits[i - 2] else 0)
    time, wave = differential(bits, shifts)
    static_spread, prbs_spread, found = mux.spreads(time, wave, bits)
    assert static_spread == pytest.approx(2 * PS, abs=0.02 * PS)     # widths 125, 126, 124, 125 ps
    assert prbs_spread == pytest.approx(4 * PS, abs=0.02 * PS)       # widths 127, 123, 125, 125 ps
    assert found["prbs"].sum() == 4 * mux.PRBS_PERIODS


def test_fine_crossings_beat_straight_lines_on_coarse_steps():
    tau, step = 12 * PS, 7 * PS
    centres = np.array([103.3, 241.9, 377.2]) * PS
    time = np.arange(0, 500 * PS, step)
    wave = 0.15 * np.tanh((time - centres[0]) / tau) - 0.15 * np.tanh((time - centres[1]) / tau) \
        + 0.15 * np.tanh((time - centres[2]) / tau) + 0.15
    fine = mux.fine_crossings(time, wave, 0.15, 0, 500 * PS)
    coarse = mux.crossings(time, wave, 0.15)
    assert fine == pytest.approx(centres, abs=0.03 * PS)
    assert np.max(np.abs(coarse - centres)) > 2 * np.max(np.abs(fine - centres))
    assert mux.fine_crossings(time, wave, 0.15, 200 * PS, 300 * PS) == pytest.approx(centres[1:2], abs=0.03 * PS)
    assert mux.fine_crossings(time, wave, 0.15, 0, 500 * PS, +1) == pytest.approx(centres[[0, 2]], abs=0.03 * PS)
    assert mux.fine_crossings(time, wave, 0.15, 0, 500 * PS, -1) == pytest.approx(centres[1:2], abs=0.03 * PS)
    line = np.linspace(-1, 1, 21)
    assert mux.fine_crossings(np.arange(21) * PS, line, 0.05, 0, 1) == pytest.approx([10.5 * PS])


def test_crossing_shift_takes_the_worst_position():
    positions = np.arange(16)
    offsets = np.array([10, 11, 10, 10, 12, 11, 10, 10, 11, 11, 14, 10, 10, 11, 10, 10], float) * PS
    # position 0: 10..12, 1: 11, 2: 10..14, 3: 10
    assert mux.crossing_shift(offsets, positions) == pytest.approx(4 * PS)
    assert mux.crossing_shift(offsets[::-1], positions[::-1]) == pytest.approx(4 * PS)
    with pytest.raises(BenchError):
        mux.crossing_shift(offsets[:6], positions[:6])

# SEED STATISTICS


def test_mean_plus_3_sigma():
    assert mux.mean_plus_3_sigma([1.0, 2.0, 3.0]) == pytest.approx(5.0)
    assert mux.mean_plus_3_sigma([3.0, 2.0, 1.0]) == pytest.approx(5.0)
    assert mux.mean_plus_3_sigma([2.0, 2.0]) == pytest.approx(2.0)
    with pytest.raises(BenchError):
        mux.mean_plus_3_sigma([2.0])
    with pytest.raises(BenchError):
        mux.mean_plus_3_sigma([])
    with pytest.raises(BenchError):
        mux.mean_plus_3_sigma([1.0, np.nan])


def test_mismatch_sigma_scales_with_root_fins():
    flat = [[f"Nd{i}", "a", "b", "c", "d", "nmos_rvt", "l=20n", "nfin=4"] for i in range(4000)]
    flat += [[f"Ne{i}", "a", "b", "c", "d", "nmos_rvt", "l=20n", "nfin=1"] for i in range(4000)]
    flat.append(["Rx", "a", "b", "1k"])
    lines, draws = mux.with_mismatch(flat, np.random.default_rng(7))
    four = np.array([shift for _, nfin, shift in draws if nfin == 4])
    one = np.array([shift for _, nfin, shift in draws if nfin == 1])
    assert four.std() == pytest.approx(0.010, rel=0.05)
    assert one.std() == pytest.approx(0.020, rel=0.05)
    assert lines[-1] == "Rx a b 1k"
    assert lines[0].endswith(f"delvtrand={draws[0][2]:.6e}")
    with pytest.raises(BenchError):
        mux.with_mismatch([["Nbad", "a", "b", "c", "d", "nmos_rvt"]], np.random.default_rng(1))


def test_flatten_refuses_a_wrong_port_count(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt inv a y vdd vss\nNp y a vdd vdd pmos_rvt l=20n nfin=1\nNn y a vss vss nmos_rvt l=20n nfin=1\n.ends inv\n")
    flat = mux.flatten(netlist, [["x1", "in", "out", "vdd", "0", "inv"]])
    assert [words[:5] for words in flat] == [["Nx1_np", "out", "in", "vdd", "vdd"], ["Nx1_nn", "out", "in", "0", "0"]]
    with pytest.raises(BenchError):
        mux.flatten(netlist, [["x1", "in", "out", "vdd", "inv"]])


def test_static_wdqs_gates_held_by_sources():
    cell = Path(__file__).resolve().parents[1] / "cells" / "tx" / "cml_mux4.spice"
    instance = [["xw", "vdd", "0", "vdd", "0", "ck0", "ck90", "ck180", "ck270", "nb", "wp", "wn", "vddw", "0", "cml_mux4"]]
    flat = mux.flatten(cell, instance)
    held = mux.hold_static_gates(flat, "xw", (1, 0, 1, 0))
    devices = [words for words in held if words[0][0] == "N"]
    assert len(devices) == 41 - 24
    assert {words[0] for words in devices} >= {"Nxw_ntail", "Nxw_nlo0", "Nxw_nhi3", "Nxw_npos2", "Nxw_nneg1"}
    sources = {words[1]: words[3] for words in held if words[0][0] == "V"}
    assert sources == {"xw.st0": "{vdd}", "xw.sc0": "0", "xw.st1": "0", "xw.sc1": "{vdd}",
                       "xw.st2": "{vdd}", "xw.sc2": "0", "xw.st3": "0", "xw.sc3": "{vdd}"}
    with pytest.raises(BenchError):
        mux.hold_static_gates(held, "xw", (1, 0, 1, 0))
    with pytest.raises(BenchError):
        mux.hold_static_gates(flat, "xother", (1, 0, 1, 0))

# SWING, WAKE, PHASE LOAD


def test_settled_swing_from_runs_of_three():
    periods = 16
    bits = prbs7(0x2D, 4 * (mux.SETTLE_PERIODS + periods + 1))
    opens, index = mux.boundaries(periods)
    time = np.arange(0, opens[-1] + 2 * UI, STEP)
    # outp at 0.70 V for a 1 and 0.38 V for a 0, with the level short of settled in a UI after a change
    level = np.array([0.70 if bit else 0.38 for bit in bits])
    short = np.array([0.0] + [0.03 if bits[i] != bits[i - 1] else 0.0 for i in range(1, len(bits))])
    sample = np.where(np.array(bits) == 1, level - short, level + short)
    wave = np.interp(time, mux.FIRST_RISE + np.arange(len(bits)) * UI + UI / 2, sample)
    around = np.concatenate([bits[index[0] - 2:index[0]], bits[index]])
    assert mux.settled_swing(time, wave, opens, 0.0, around) == pytest.approx(0.32, abs=1e-6)
    with pytest.raises(BenchError):
        mux.settled_swing(time, wave, opens, 0.0, around[2:])
    with pytest.raises(BenchError):
        mux.settled_swing(time, wave, opens, 0.0, np.ones(len(around), int))


def test_settle_time_of_a_known_exponential():
    tau, start = 1e-9, 2e-9
    time = np.arange(0, 20e-9, 5e-12)
    wave = np.where(time < start, 0.0, 400e-6 * (1 - np.exp(-(time - start) / tau)))
    assert mux.settle_time(time, wave, start, 0.02) == pytest.approx(tau * np.log(50), rel=0.01)
    assert mux.settle_time(time, -wave, start, 0.02) == pytest.approx(tau * np.log(50), rel=0.01)
    ramp = np.where(time < start, 0.0, time - start)
    with pytest.raises(BenchError):
        mux.settle_time(time, ramp, start, 0.02)


def test_phase_charge_of_a_known_capacitor():
    time = np.arange(0, 200e-12, 0.1e-12)
    capacitance, vdd = 16e-15, 0.7
    voltage = np.clip((time - 50e-12) / 25e-12, 0, 1) * vdd
    # ngspice's branch current of the source is negative while the source charges the circuit
    current = -capacitance * np.gradient(voltage, time)
    assert mux.phase_charge(time, current, 0, 200e-12) / vdd == pytest.approx(capacitance, rel=0.01)
    with pytest.raises(BenchError):
        mux.phase_charge(time, current, 300e-12, 400e-12)

# SERIALISER WINDOWS


def test_window_margin_outside_and_inside():
    opens = np.array([100.0, 600.0]) * PS
    closes = opens + 125 * PS
    edges = np.array([350.0, 480.0, 900.0]) * PS
    # 480 ps is 120 ps before the second window, the closest of the three
    assert ser.window_margin(edges, opens, closes) == pytest.approx(120 * PS)
    assert ser.window_margin(edges[::-1], opens, closes) == pytest.approx(120 * PS)
    inside = np.array([300.0, 640.0]) * PS
    assert ser.window_margin(inside, opens, closes) == pytest.approx(-40 * PS)
    assert ser.window_margin(inside[::-1], opens[::-1], closes[::-1]) == pytest.approx(-40 * PS)
    with pytest.raises(BenchError):
        ser.window_margin(np.array([]), opens, closes)
    with pytest.raises(BenchError):
        ser.window_margin(edges, closes, opens)


def test_window_errors_count_wrong_and_changing_bits():
    time = np.arange(0, 1000 * PS, STEP)
    stream = np.where((time > 400 * PS) & (time < 650 * PS), 0.7, 0.0)
    opens = np.array([100.0, 450.0, 800.0]) * PS
    closes = opens + 125 * PS
    edges = np.array([400.0, 650.0]) * PS
    assert ser.window_errors(time, stream, 0.35, edges, opens, closes, [0, 1, 0]) == 0
    assert ser.window_errors(time, stream, 0.35, edges, opens, closes, [1, 0, 0]) == 2
    late = np.array([400.0, 500.0]) * PS
    assert ser.window_errors(time, stream, 0.35, late, opens, closes, [0, 1, 0]) == 1

# DRIVER


def pad_wave(rise_ramps, fall_ramps, vdd=0.7, ring=0.0):
    """driver.BITS at the DRAM pad: linear ramps, 0-100 % in the given times, edge n at its UI boundary."""
    time = np.arange(0, driver.STOP, STEP)
    wave = np.full_like(time, vdd * driver.BITS[0])
    rises, falls = iter(rise_ramps), iter(fall_ramps)
    for n in range(1, len(driver.BITS)):
        step = driver.BITS[n] - driver.BITS[n - 1]
        if step:
            ramp = next(rises) if step > 0 else next(falls)
            centre = driver.START + n * driver.UI
            wave += step * vdd * np.clip((time - centre) / ramp + 0.5, 0, 1)
    return time, wave + ring


def edge_count(direction):
    bits = driver.BITS
    return sum(1 for n in range(1, len(bits)) if bits[n] - bits[n - 1] == direction)


def test_driver_edges_20_80_slowest_of_each():
    rises, falls = edge_count(+1), edge_count(-1)
    # only edges after four equal bits count: the first two rises and the first two falls
    for slow in (0, 1):
        rise_ramps = [30 * PS] * rises
        rise_ramps[slow] = 40 * PS
        fall_ramps = [20 * PS] * falls
        fall_ramps[1 - slow] = 25 * PS
        time, wave = pad_wave(rise_ramps, fall_ramps)
        rise, fall = driver.edge_times(time, wave, 0.7)
        assert rise == pytest.approx(0.6 * 40 * PS, abs=0.1 * PS)
        assert fall == pytest.approx(0.6 * 25 * PS, abs=0.1 * PS)


def test_driver_edges_missing_fail():
    time = np.arange(0, driver.STOP, STEP)
    with pytest.raises(BenchError):
        driver.edge_times(time, np.zeros_like(time), 0.7)


def test_driver_resistances_from_the_log():
    text = "pull_up_current 1.07e-02\nother 1\npull_down_current -1.04e-02\n"
    up, down = driver.resistances(text, 0.7)
    assert up == pytest.approx(0.35 / 1.07e-2)
    assert down == pytest.approx(0.35 / 1.04e-2)
    with pytest.raises(BenchError):
        driver.resistances("pull_up_current -1.07e-02\npull_down_current 1.04e-02\n", 0.7)
    with pytest.raises(BenchError):
        driver.resistances("pull_up_current 1.07e-02\n", 0.7)
    with pytest.raises(BenchError):
        driver.resistances("pull_up_current 1.0x-2\npull_down_current -1e-2\n", 0.7)


def test_driver_overshoot_both_rails():
    time = np.arange(0, 2e-9, STEP)
    wave = np.interp(time, [0, 0.5e-9, 0.6e-9, 1.0e-9, 1.1e-9, 1.9e-9], [0, 0.78, 0.7, -0.05, 0.0, 0.9])
    high, low = driver.overshoot(time, wave, 0.7, 0, 1.5e-9)
    assert high == pytest.approx(0.08, abs=1e-4)
    assert low == pytest.approx(0.05, abs=1e-4)
    inside = np.interp(time, [0, 1e-9, 2e-9], [0.1, 0.6, 0.1])
    high, low = driver.overshoot(time, inside, 0.7, 0, 2e-9)
    assert high < 0 and low < 0
    with pytest.raises(BenchError):
        driver.overshoot(time, wave, 0.7, 3e-9, 4e-9)


def test_driver_release_time():
    time = np.arange(0, 3e-9, STEP)
    vdd = 0.7
    oe = np.where(time < 1e-9, vdd, 0.0)
    gate = np.interp(time, [0, 1.1e-9, 1.3e-9, 3e-9], [0, 0, vdd, vdd])
    release = driver.release_time(time, gate, oe, vdd - driver.OFF_MARGIN, +1, vdd, 1e-9)
    assert release == pytest.approx(0.2e-9 * (vdd - driver.OFF_MARGIN) / vdd + 0.1e-9, abs=1 * PS)
    with pytest.raises(BenchError):
        driver.release_time(time, np.zeros_like(time), oe, vdd - driver.OFF_MARGIN, +1, vdd, 1e-9)

# CHANNEL


def test_channel_loss_at_4ghz():
    frequency = np.logspace(7, np.log10(40e9), 500)
    # loss in dB proportional to root frequency, 2 dB at 4 GHz
    s21 = 10 ** (-2.0 * np.sqrt(frequency / 4e9) / 20) * np.exp(-2j * np.pi * frequency * 20 * PS)
    assert channel.loss_db(frequency, s21, 4e9) == pytest.approx(2.0, abs=0.01)
    assert channel.loss_db(frequency, s21, 1e9) == pytest.approx(1.0, abs=0.01)
    data = {"frequency": frequency + 0j, "v(dq_d)": s21 / 2}
    assert channel.s21_of(data)[1] == pytest.approx(s21)
    data["v(dq_d)"] = np.where(frequency > 1e9, np.nan, s21 / 2)
    with pytest.raises(channel.BenchError):
        channel.s21_of(data)


def test_channel_pulse_transform_halves_the_source():
    frequency = np.logspace(7, np.log10(40e9), 600)
    time, wave = channel.pulse_from_s21(frequency, 0.5 * np.exp(-2j * np.pi * frequency * 50 * PS))
    # S21 of 0.5 into a matched load: the far end sees a quarter of the source pulse, 50 ps late
    assert wave.max() == pytest.approx(0.25, abs=0.005)
    rise = channel.crossings(time, wave, 0.125, +1)[0]
    fall = channel.crossings(time, wave, 0.125, -1)[0]
    assert (rise + fall) / 2 == pytest.approx(channel.PULSE_DELAY + channel.PULSE_EDGE / 2 + channel.PULSE_WIDTH / 2 + 50 * PS, abs=0.5 * PS)
    assert fall - rise == pytest.approx(channel.PULSE_WIDTH, abs=1 * PS)
    channel.check_transform(frequency)


def test_channel_pulse_comparison():
    frequency = np.logspace(7, np.log10(40e9), 600)
    s21 = np.exp(-2j * np.pi * frequency * 30 * PS)
    reference_time, reference = channel.pulse_from_s21(frequency, s21)
    time = np.arange(0, 2e-9, 0.25 * PS)
    same = {"time": time, "v(dq_d)": np.interp(time, reference_time, reference)}
    rms, peak = channel.compare_pulse(frequency, s21, same)
    assert rms < 0.1 and peak < 0.1
    double = {"time": time, "v(dq_d)": 2 * np.interp(time, reference_time, reference)}
    rms, peak = channel.compare_pulse(frequency, s21, double)
    assert peak == pytest.approx(100, abs=1)
    short = {"time": time[time < 1e-9], "v(dq_d)": same["v(dq_d)"][time < 1e-9]}
    with pytest.raises(channel.BenchError):
        channel.compare_pulse(frequency, s21, short)


def test_channel_crosstalk_delay_and_resistance():
    time = np.arange(0, 4e-9, 0.5 * PS)
    aggressor = 0.45 * np.clip((time - channel.AGGRESSOR_START - 20 * PS) / channel.STEP_RAMP, 0, 1)
    bump = lambda height: height * np.exp(-((time - 150 * PS) / (10 * PS)) ** 2)  # noqa: E731
    start = channel.VICTIM_START + channel.STEP_RAMP / 2
    far = bump(0.009) + 0.50 * np.clip((time - start - 20 * PS) / channel.STEP_RAMP + 0.5, 0, 1)
    near = bump(0.0045) + 0.55 * np.clip((time - start) / channel.STEP_RAMP + 0.5, 0, 1)
    tran = {"time": time, "v(dq_d)": far, "v(dq_h)": near, "v(ag1_d)": aggressor}
    fext, next_, delay, resistance = channel.crosstalk_and_delay(tran)
    assert fext == pytest.approx(2.0, abs=0.01)
    assert next_ == pytest.approx(1.0, abs=0.01)
    assert delay == pytest.approx(20 * PS, abs=0.1 * PS)
    assert resistance == pytest.approx(5.0, abs=0.01)
    with pytest.raises(channel.BenchError):
        channel.crosstalk_and_delay({name: wave[time < 3e-9] for name, wave in tran.items()})


def test_channel_capacitance():
    omega = 2 * np.pi * 100e6
    data = {"frequency": np.array([100e6 + 0j]), "v(dq_h)": np.array([1 / (1j * omega * 420e-15)])}
    assert channel.capacitance(data) == pytest.approx(420e-15, rel=1e-6)


def test_dram_io_figures():
    time = np.arange(0, 1e-9, 0.25 * PS)
    vddq = channel.VDDQ
    tran = {"time": time,
            "v(pad_open)": vddq * np.clip((time - 100 * PS) / (37.5 * PS), 0, 1),
            "v(pad_load)": np.where(time > 200 * PS, vddq * 40 / 80, 0.0),
            "v(pad_off)": vddq / 2 + 3e-6 * np.sin(time * 1e10)}
    edge, resistance, leak = channel.dram_figures(tran)
    assert edge == pytest.approx(0.8 * 37.5 * PS, abs=0.1 * PS)
    assert resistance == pytest.approx(40, abs=0.01)
    assert leak == pytest.approx(3e-6, rel=0.01)
    tran["v(pad_open)"] = np.zeros_like(time)
    with pytest.raises(channel.BenchError):
        channel.dram_figures(tran)
