import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import supply_path  # noqa: E402
from lib.spice import BenchError  # noqa: E402

PS = 1e-12
UI = supply_path.UI
PER_PHASE = {0: 300 * PS, 90: 302 * PS, 180: 299 * PS, 270: 301 * PS}


def strobe(count=24):
    host = 2e-9 + np.arange(count) * UI
    rises = {phase: host[k::4] + PER_PHASE[phase] for k, phase in enumerate(supply_path.PHASES)}
    return host, rises


# EDGE DELAYS

def test_each_crossing_paired_with_its_own_phase():
    host, rises = strobe()
    delays = supply_path.edge_delays(host, rises)
    assert delays[0] == pytest.approx(300 * PS)
    assert delays[1] == pytest.approx(302 * PS)
    assert delays[2] == pytest.approx(299 * PS)
    assert delays[7] == pytest.approx(301 * PS)


def test_swapped_phases_fail():
    host, rises = strobe()
    rises[0], rises[90] = rises[90], rises[0]
    with pytest.raises(BenchError):
        supply_path.edge_delays(host, rises)


def test_lost_rise_fails():
    host, rises = strobe()
    rises[180] = rises[180][:-1]
    with pytest.raises(BenchError):
        supply_path.edge_delays(host, rises)


def test_rise_before_its_crossing_fails():
    host, rises = strobe()
    rises[0] = host[0::4] - 5 * PS
    with pytest.raises(BenchError):
        supply_path.edge_delays(host, rises)


# DEVIATION

@pytest.mark.parametrize("swap", [False, True])
def test_deviation_is_the_largest_change_either_sign(swap):
    quiet = np.full(12, 300 * PS)
    noisy = quiet[:8].copy()
    noisy[3] += 3 * PS
    noisy[6] -= 5 * PS
    if swap:
        noisy[3], noisy[6] = quiet[6] - 5 * PS, quiet[3] + 3 * PS
    assert supply_path.deviation(quiet, noisy) == pytest.approx(5 * PS)


def test_noisy_deck_longer_than_quiet_fails():
    with pytest.raises(BenchError):
        supply_path.deviation(np.full(4, 300 * PS), np.full(6, 300 * PS))


def test_not_a_number_fails():
    noisy = np.full(4, 300 * PS)
    noisy[2] = np.nan
    with pytest.raises(BenchError):
        supply_path.deviation(np.full(4, 300 * PS), noisy)


def test_steady_delay_skips_the_burst_start():
    delays = np.r_[np.full(8, 320 * PS), np.full(8, 300 * PS)]
    assert supply_path.steady_delay(delays) == pytest.approx(300 * PS)
    with pytest.raises(BenchError):
        supply_path.steady_delay(delays[:10])


# RIPPLE AND REJECTION

def test_ripple_at_the_noise_frequency_ignores_the_path_ripple():
    time = np.arange(0, 5e-9, 1 * PS)
    quiet = 0.58 + 1e-3 * np.sin(2 * np.pi * 4e9 * time)
    noisy = 0.58 + 1e-3 * np.sin(2 * np.pi * 4e9 * (time - 2 * PS)) + 2e-3 * np.sin(2 * np.pi * 1e9 * time + 1.0)
    peak = supply_path.ripple(time, quiet, time, noisy, 0.0, 1e9)
    assert peak == pytest.approx(2e-3, rel=0.01)
    assert supply_path.rejection_db(peak) == pytest.approx(13.98, abs=0.05)
    assert supply_path.rejection_db(1e-3) == pytest.approx(20.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_ripple_is_averaged_over_an_rck_period(sign):
    time = np.arange(0, 5e-9, 1 * PS)
    quiet = 0.58 + 3e-3 * np.sin(2 * np.pi * 2e9 * time)
    noisy = 0.58 + 3e-3 * np.sin(2 * np.pi * 2e9 * time + 0.5) + sign * 1.5e-3 * (time > 2e-9)
    assert supply_path.ripple(time, quiet, time, noisy, 1e-9) == pytest.approx(1.5e-3, rel=0.01)


def test_too_short_a_span_fails():
    time = np.arange(0, 5e-9, 1 * PS)
    with pytest.raises(BenchError):
        supply_path.ripple(time, time * 0, time, time * 0, 4.9e-9)


def test_burst_drift_takes_the_worst_phase():
    delays = np.tile([300.0, 302.0, 299.0, 301.0], 6) * PS
    delays[2::4] += np.linspace(0, 4, 6) * PS
    delays[1::4] -= np.linspace(0, 1, 6) * PS
    assert supply_path.burst_drift(delays, skip=0) == pytest.approx(4 * PS)


def test_no_ripple_fails():
    with pytest.raises(BenchError):
        supply_path.rejection_db(0.0)


# DECKS

def test_cases_cover_their_span():
    for case, span in supply_path.CASES.items():
        when = supply_path.timeline(case, False, 30)
        assert when["edges"] % 2 == 0
        assert when["first"] + when["edges"] * UI >= when["onset"] + span - UI


def test_long_codes_get_a_longer_drain():
    assert supply_path.timeline("quiet", True, 191)["end"] - supply_path.timeline("quiet", True, 0)["end"] \
        == pytest.approx(191 * supply_path.DRAIN_CODE)


def test_supply_sources():
    text = supply_path.supply_source("sine_100mhz", 0.7, 3e-9)
    assert "sin(0.7 0.01 1e8 3e-09)" in text
    step = supply_path.supply_source("step", 0.7, 3e-9)
    assert "0.69" in step
    with pytest.raises(BenchError):
        supply_path.supply_source("sine_10mhz", 0.7, 3e-9)


# RECORD

def corner_folder(tmp_path, name, record, log="cpu_s = 12.5\n"):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "command.log").write_text(log)
    if record is not None:
        (folder / "supply_path.json").write_text(record)
    return folder


def test_record_reads_cpu_and_rows(tmp_path):
    row = {"supply": "plain", "code": 30, "delay_ps": 294.7, "load_ma": 1.1, "sine_1ghz_ps_per_mv": 0.52,
           "sine_100mhz_ps_per_mv": 0.63, "step_ps_per_mv": 0.64, "ps_per_mv": 0.64, "burst_drift_ps": 0.12}
    folder = corner_folder(tmp_path, "tt", json.dumps({"corner": "tt", "vdd": 0.7, "decap": "200p", "commit": "abc1234",
                                                       "rows": [row]}))
    record = supply_path.read_corner(folder)
    assert record["cpu_s"] == pytest.approx(12.5)
    text = supply_path.record_text({"tt": record}, "now")
    assert "Commit abc1234" in text
    assert "| plain | 30 | 294.7 | 0.520 | 0.630 | 0.640 | 0.640 | 0.12 | 1.100 |" in text


def test_garbled_record_fails(tmp_path):
    folder = corner_folder(tmp_path, "tt", "{\"corner\": \"tt\", ")
    with pytest.raises(ValueError):
        supply_path.read_corner(folder)


def test_record_without_rows_fails(tmp_path):
    folder = corner_folder(tmp_path, "tt", json.dumps({"corner": "tt", "vdd": 0.7}))
    with pytest.raises(BenchError):
        supply_path.read_corner(folder)


def test_failed_bench_is_recorded_as_failed(tmp_path):
    folder = corner_folder(tmp_path, "ss", None, log="bench failed: ngspice failed\ncpu_s = 3.0\n")
    assert supply_path.read_corner(folder) == {"failed": "bench failed: ngspice failed"}


def test_missing_cpu_line_fails(tmp_path):
    folder = corner_folder(tmp_path, "tt", json.dumps({"corner": "tt", "vdd": 0.7, "commit": "abc1234", "rows": []}),
                           log="")
    with pytest.raises(BenchError):
        supply_path.read_corner(folder)
