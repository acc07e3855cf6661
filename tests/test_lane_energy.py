import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lane  # noqa: E402
from lib import lane_deck  # noqa: E402
from lib.spice import BenchError  # noqa: E402

VDD = 0.7
PERIOD = 500e-12
CYCLES = 8
OHMS = 100.0


RAMP = 25e-12


def clocked_pins(farads, strobe_farads, step=0.05e-12):
    """A phase source with 25 ps ramps through 100 ohm into two capacitive pin groups; the currents in
    ngspice's signs: the source's negative while it delivers, the strobe pins' positive while they charge."""
    time = np.arange(0, CYCLES * PERIOD, step)
    phase = time % PERIOD
    source = VDD * np.clip(np.minimum(phase / RAMP, (PERIOD / 2 + RAMP - phase) / RAMP), 0, 1)
    tau = OHMS * (farads + strobe_farads)
    pin = np.zeros_like(time)
    for index in range(1, len(time)):
        pin[index] = source[index] + (pin[index - 1] - source[index]) * np.exp(-step / tau)
    into_pins = (source - pin) / OHMS
    return time, source, -into_pins, into_pins * strobe_farads / (farads + strobe_farads), pin


def test_phase_energy_is_c_v_squared_a_cycle():
    time, source, total, strobe, pin = clocked_pins(30e-15, 10e-15)
    span = CYCLES * PERIOD
    dq, wdqs = lane.phase_energy(time, source, total, strobe, 0, span, VDD)
    assert dq == pytest.approx(CYCLES * 30e-15 * VDD ** 2, rel=0.02)
    assert wdqs == pytest.approx(CYCLES * 10e-15 * VDD ** 2, rel=0.02)
    # at the pins, or as the source's own voltage times its current, the ramps give most of it back
    assert abs(lane.delivered(time, pin, total, 0, span)) < 0.1 * (dq + wdqs)
    assert abs(lane.delivered(time, source, total, 0, span)) < 0.5 * (dq + wdqs)


def test_phase_energy_refuses_a_swapped_sign():
    time, source, total, strobe, _ = clocked_pins(30e-15, 10e-15)
    span = CYCLES * PERIOD
    with pytest.raises(BenchError):
        lane.phase_energy(time, source, -total, strobe, 0, span, VDD)
    with pytest.raises(BenchError):
        lane.phase_energy(time, source, total, -strobe, 0, span, VDD)
    with pytest.raises(BenchError):
        lane.phase_energy(time, source, total, strobe, 2 * span, 3 * span, VDD)


def wave_for_write(supply=-1e-3, strobe_supply=-0.5e-3):
    time, source, total, strobe, _ = clocked_pins(30e-15, 10e-15)
    wave = {"i(vdq)": np.full_like(time, supply), "i(vst)": np.full_like(time, strobe_supply)}
    for k in range(4):
        wave[f"v(ck{k * 90}_src)"], wave[f"i(vck{k * 90})"], wave[f"i(vwck{k * 90})"] = source, total, strobe
    return time, wave


def test_write_energy_counts_the_wdqs_path_at_one_eighth():
    time, wave = wave_for_write()
    span = CYCLES * PERIOD
    found = lane.write_energy(time, wave, VDD, (0, span), (0, span), 32)
    dq = 1e-3 * VDD * span + 4 * CYCLES * 30e-15 * VDD ** 2
    wdqs = 0.5e-3 * VDD * span + 4 * CYCLES * 10e-15 * VDD ** 2
    assert found["energy"] == pytest.approx((dq + wdqs / 8) / 32, rel=0.01)
    assert found["dq_power"] == pytest.approx(dq / span, rel=0.01)
    assert found["strobe_power"] == pytest.approx(wdqs / span, rel=0.01)
    assert found["tx_standing"] == pytest.approx((dq + wdqs) / span, rel=0.01)


def test_write_energy_needs_every_input():
    time, wave = wave_for_write()
    del wave["i(vwck90)"]
    with pytest.raises(KeyError):
        lane.write_energy(time, wave, VDD, (0, PERIOD), (0, PERIOD), 32)
    time, wave = wave_for_write()
    with pytest.raises(BenchError):
        lane.write_energy(time, wave, VDD, (0, PERIOD), (0, PERIOD), 0)
    with pytest.raises(BenchError):
        lane.write_energy(time, wave, VDD, (2 * CYCLES * PERIOD, 3 * CYCLES * PERIOD), (0, PERIOD), 32)


def test_pool_size_leaves_a_core_for_the_bench_beside():
    assert lane.pool_size(2) == 1
    assert lane.pool_size(1) == 1
    assert lane.pool_size(8) == 7
    with pytest.raises(BenchError):
        lane.pool_size(0)


def test_lane_threads_reads_the_affinity_or_the_variable(monkeypatch):
    monkeypatch.delenv("LANE_THREADS", raising=False)
    monkeypatch.setattr(lane.os, "sched_getaffinity", lambda pid: {5, 6})
    assert lane.lane_threads() == 1
    monkeypatch.setattr(lane.os, "sched_getaffinity", lambda pid: set(range(8)))
    assert lane.lane_threads() == 7
    monkeypatch.setenv("LANE_THREADS", "2")
    assert lane.lane_threads() == 2
    monkeypatch.setenv("LANE_THREADS", "two")
    with pytest.raises(BenchError):
        lane.lane_threads()


def test_probed_tx_moves_only_the_wdqs_phase_pins():
    text = (lane_deck.ROOT / "cells/lane/lane_tx.spice").read_text()
    probed = lane_deck.probed_tx(text).splitlines()
    assert probed[0].split()[1] == "lane_tx_probed" and probed[0].split()[-4:] == ["ckw0", "ckw90", "ckw180", "ckw270"]
    for line in probed[1:-1]:
        words = line.split()
        if words[0] in ("xserw", "xmuxw"):
            assert "ckw0" in words and "ck0" not in words
        else:
            assert not any(word.startswith("ckw") for word in words)
    assert sum(1 for line in text.splitlines() if line.lower().startswith(("n", "x"))) == len(probed) - 2
    with pytest.raises(BenchError):
        lane_deck.probed_tx(text.replace("xmuxw", "xmuxq"))
    with pytest.raises(BenchError):
        lane_deck.probed_tx("* nothing here\n")


def test_read_sweep_drives_from_the_dram_end():
    env = {"vdd": VDD}
    _, deck = lane.sweep_deck(env, [0, 1, 1, 0], [0, 0, 0, 0], None, 2e-9, "read")
    lines = deck.splitlines()
    assert "xdram vic vddb dq_d vddb dram_io" in lines
    assert "xag1d agg vddb ag_dn1 vddb dram_io" in lines and "xag2d agg vddb ag_dn2 vddb dram_io" in lines
    assert "xhost 0 0 dq_h vddb dram_io" in lines and "xag1h 0 0 ag_hn1 vddb dram_io" in lines
    assert ".save v(dq_d) v(ag_dn1) v(dq_h)" in lines
    assert not any("rout" in line for line in lines)
    assert next(line for line in lines if line.startswith("vagg")) == "vagg agg_src 0 pwl(0.000p 0)"
    _, write = lane.sweep_deck(env, [0, 1, 1, 0], [1, 0, 0, 1], 38.0, 2e-9, "write")
    assert "xvic vic vddb dq_h vddb dram_io rout=38.000" in write.splitlines()
    with pytest.raises(BenchError):
        lane.sweep_deck(env, [0, 1], [0, 0], None, 2e-9, "sideways")


def test_superpose_delays_the_second_response():
    time = np.linspace(0, 1e-9, 1001)
    step = np.where(time >= 0.2e-9, 1.0, 0.0)
    grid = np.arange(0, 1e-9, 0.25e-12)
    both = lane.superpose(grid, (time, 0.5 * step), (time, step), 0.1e-9)
    assert np.interp(0.25e-9, grid, both) == pytest.approx(0.5)
    assert np.interp(0.35e-9, grid, both) == pytest.approx(1.5)
    early = lane.superpose(grid, (time, 0.5 * step), (time, step), -0.1e-9)
    assert np.interp(0.15e-9, grid, early) == pytest.approx(1.0)
    with pytest.raises(BenchError):
        lane.superpose(grid, (time[:1], step[:1]), (time, step), 0.0)


def test_read_plan_leads_the_aggressors_at_the_dram():
    plain, led = lane_deck.read_plan(), lane_deck.read_plan(aggressor_lead=-15.625e-12)
    first = plain.reads[0]["start"]
    assert led.reads[0]["start"] == first
    rises = [time for time, level in plain.wave["ag_d"].points if level == 0][1:2]
    led_rises = [time for time, level in led.wave["ag_d"].points if level == 0][1:2]
    assert led_rises[0] - rises[0] == pytest.approx(-15.625e-12)
    assert plain.wave["dq_d"].points == led.wave["dq_d"].points
