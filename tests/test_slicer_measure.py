import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import slicer  # noqa: E402
from lib.spice import BenchError  # noqa: E402

VDD = 0.7
STEP = 0.25e-12


def ramp(time, centre, width, start, end):
    return start + (end - start) * np.clip((time - centre) / width + 0.5, 0, 1)


def latch_output(time, clock, wants, delays, first=0.0):
    """q stepping to wants[n] (+1 high, -1 low) delays[n] after clock edge n, 10 ps ramps."""
    wave = np.full_like(time, VDD if first > 0 else 0.0)
    level = first
    for edge, want, delay in zip(clock, wants, delays):
        if want != level:
            wave = ramp(time, edge + delay, 10e-12, wave, VDD if want > 0 else 0.0)
            level = want
    return wave


# RESOLVE TIME

def test_resolve_times_known_delays():
    time = np.arange(0, 2e-9, STEP)
    clock = np.array([0.2e-9, 0.7e-9, 1.2e-9])
    wants = [-1, +1, -1]
    q = latch_output(time, clock, wants, [55e-12, 30e-12, 45e-12], first=+1)
    rise, fall, worst = slicer.resolve_times(time, clock, q, wants, VDD)
    assert rise == pytest.approx(30e-12, abs=0.1e-12)
    assert fall == pytest.approx(55e-12, abs=0.1e-12)
    assert worst == pytest.approx(55e-12, abs=0.1e-12)


def test_resolve_times_wrong_direction_fails():
    time = np.arange(0, 1.5e-9, STEP)
    clock = np.array([0.2e-9, 0.7e-9])
    q = latch_output(time, clock, [-1, +1], [40e-12, 40e-12], first=+1)
    with pytest.raises(BenchError):
        slicer.resolve_times(time, clock, q, [+1, -1], VDD)


def test_resolve_times_late_output_fails():
    time = np.arange(0, 1.5e-9, STEP)
    clock = np.array([0.2e-9, 0.7e-9])
    q = latch_output(time, clock, [-1, +1], [40e-12, 300e-12], first=+1)
    with pytest.raises(BenchError):
        slicer.resolve_times(time, clock, q, [-1, +1], VDD)


def test_slower_polarity_either_order():
    assert slicer.slower_polarity([30e-12, 41e-12], [52e-12, 50e-12]) == (41e-12, 52e-12, 52e-12)
    assert slicer.slower_polarity([52e-12, 50e-12], [30e-12, 41e-12]) == (52e-12, 41e-12, 52e-12)


def test_slower_polarity_needs_both():
    with pytest.raises(BenchError):
        slicer.slower_polarity([], [40e-12])
    with pytest.raises(BenchError):
        slicer.slower_polarity([40e-12], [])


def test_hold_droop_known_glitch():
    time = np.arange(0, 1e-9, STEP)
    q = np.full_like(time, VDD)
    q = q - 0.05 * np.exp(-(((time - 0.6e-9) / 10e-12) ** 2))
    assert slicer.hold_droop(time, q, [(0.1e-9, 0.5e-9)]) == pytest.approx(0.0, abs=1e-6)
    assert slicer.hold_droop(time, q, [(0.1e-9, 0.5e-9), (0.5e-9, 0.9e-9)]) == pytest.approx(0.05, abs=1e-4)
    assert slicer.hold_droop(time, q, [(0.5e-9, 0.9e-9), (0.1e-9, 0.5e-9)]) == pytest.approx(0.05, abs=1e-4)
    with pytest.raises(BenchError):
        slicer.hold_droop(time, q, [(2e-9, 3e-9)])


# CLOCK EDGE

def test_edge_time_ten_to_ninety():
    time = np.arange(0, 400e-12, STEP)
    wave = ramp(time, 200e-12, 50e-12, 0.0, VDD)
    assert slicer.edge_time(time, wave, 0.0, VDD) == pytest.approx(40e-12, abs=0.1e-12)


def test_edge_time_falling_only_fails():
    time = np.arange(0, 400e-12, STEP)
    with pytest.raises(BenchError):
        slicer.edge_time(time, ramp(time, 200e-12, 50e-12, VDD, 0.0), 0.0, VDD)


# APERTURE

def test_flip_point_bracket():
    offsets = [-10e-12, 20e-12, 5e-12, 8e-12, 0.0]
    took_new = [True, False, True, False, True]
    assert slicer.flip_point(offsets, took_new) == (5e-12, 8e-12)


def test_flip_point_late_sampling_instant():
    # a slicer that samples 13 ps after its clock: edges before that are taken
    offsets = np.arange(-25e-12, 42e-12, 6e-12)
    low, high = slicer.flip_point(offsets, offsets < 13e-12)
    assert low < 13e-12 < high
    assert high - low == pytest.approx(6e-12)
    # the sign is kept: a slicer sampling 13 ps before its clock
    low, high = slicer.flip_point(offsets, offsets < -13e-12)
    assert low < -13e-12 < high


def test_flip_point_refuses_bad_sweeps():
    with pytest.raises(BenchError):
        slicer.flip_point([0.0, 1e-12, 2e-12], [True, True, True])
    with pytest.raises(BenchError):
        slicer.flip_point([0.0, 1e-12, 2e-12, 3e-12], [True, False, True, False])
    with pytest.raises(BenchError):
        slicer.flip_point([0.0, 1e-12], [True])
    with pytest.raises(BenchError):
        slicer.flip_point([0.0], [True])


def test_fine_grid_inside_bracket():
    grid = slicer.fine_grid((5e-12, 12e-12), 6)
    assert grid == pytest.approx([6e-12, 7e-12, 8e-12, 9e-12, 10e-12, 11e-12])
    with pytest.raises(BenchError):
        slicer.fine_grid((12e-12, 5e-12), 6)


def test_schedule_deals_both_directions():
    rising = [1, 2, 3, 4]
    falling = [-1, -2, -3, -4]
    offsets = slicer.schedule(rising, falling)
    assert offsets == [[1, -3], [-1, 3], [2, -4], [-2, 4]]
    with pytest.raises(BenchError):
        slicer.schedule([1, 2], [-1])


def test_latched_inside_the_run_only():
    time = np.arange(0, 1e-9, STEP)
    q = ramp(time, 0.5e-9, 10e-12, 0.0, VDD)
    assert slicer.latched(time, q, 0.2e-9, VDD) == -1
    assert slicer.latched(time, q, 0.8e-9, VDD) == 1
    with pytest.raises(BenchError):
        slicer.latched(time, q, 1.2e-9, VDD)


def test_decision_levels():
    assert slicer.decision(0.68, VDD) == 1
    assert slicer.decision(0.02, VDD) == -1
    with pytest.raises(BenchError):
        slicer.decision(0.36, VDD)


def test_data_points_edges_at_offsets():
    def rck(k, cycle):
        return 1e-9 + k * 125e-12 + cycle * 500e-12

    points = slicer.data_points(0, 0.35, VDD, 3, [10e-12, -20e-12], False, rck)
    time = np.array([t for t, _ in points])
    wave = np.array([v for _, v in points])
    assert np.all(np.diff(time) > 0)
    fine = np.arange(0, 4e-9, STEP)
    level = np.interp(fine, time, wave)
    # resolve cycles: +25 mV, -25 mV, +25 mV at the samples
    for cycle, sign in enumerate([1, -1, 1]):
        assert np.interp(rck(0, cycle), time, wave) == pytest.approx(0.35 + sign * 25e-3)
    # sweep: rising through vref 10 ps after the cycle-3 clock, falling 20 ps before the cycle-4 clock
    from lib.spice import crossings
    assert crossings(fine, level, 0.35, +1, rck(0, 3) - 100e-12)[0] == pytest.approx(rck(0, 3) + 10e-12, abs=0.5e-12)
    assert crossings(fine, level, 0.35, -1, rck(0, 4) - 100e-12)[0] == pytest.approx(rck(0, 4) - 20e-12, abs=0.5e-12)


def synthetic_sweep(instant, offsets, first_cycle=1):
    """Four slicers that take their data instant after each rck 50 % point."""
    def rck(k, cycle):
        return 1e-9 + k * 125e-12 + cycle * 500e-12

    cycles = first_cycle + len(offsets[0])
    time = np.arange(0, rck(3, cycles) + 300e-12, STEP)
    data = {"time": time, "v(vref)": np.full_like(time, 0.35)}
    for k in range(4):
        clock = np.zeros_like(time)
        for cycle in range(cycles):
            clock = ramp(time, rck(k, cycle), 20e-12, clock, VDD)
            clock = ramp(time, rck(k, cycle) + 250e-12, 20e-12, clock, 0.0)
        points = slicer.data_points(k, 0.35, VDD, first_cycle, offsets[k], k % 2 == 1, rck)
        dq = np.interp(time, [t for t, _ in points], [v for _, v in points])
        q = np.zeros_like(time)
        for cycle in range(cycles):
            high = np.interp(rck(k, cycle) + instant, time, dq) > 0.35
            q = ramp(time, rck(k, cycle) + 40e-12, 10e-12, q, VDD if high else 0.0)
        data.update({f"v(rck{90 * k})": clock, f"v(dq{k})": dq, f"v(q{k})": q})
    return time, data


@pytest.mark.parametrize("instant", [12e-12, -8e-12])
def test_sweep_decisions_find_the_instant(instant):
    grid = np.arange(-25e-12, 42e-12, 6e-12)
    offsets = slicer.schedule(grid, grid)
    time, data = synthetic_sweep(instant, offsets)
    found = slicer.sweep_decisions({"vdd": VDD}, time, data, 1, offsets)
    for direction in (+1, -1):
        measured, took_new = found[direction]
        assert sorted(measured) == pytest.approx(list(grid), abs=0.3e-12)
        low, high = slicer.flip_point(measured, took_new)
        assert low < instant < high
        assert high - low == pytest.approx(6e-12, abs=0.5e-12)


def test_apertures_from_two_sweeps():
    coarse = {+1: ([-5e-12, 5e-12, 15e-12], [True, True, False]),
              -1: ([0.0, 10e-12, 20e-12], [True, True, False])}
    fine = {+1: ([7e-12, 9e-12, 11e-12, 13e-12], [True, True, False, False]),
            -1: ([12e-12, 14e-12, 16e-12, 18e-12], [True, True, True, False])}
    assert slicer.apertures(coarse, fine, grid=2.5e-12) == pytest.approx((10e-12, 17e-12))
    swapped = {+1: fine[-1], -1: fine[+1]}
    assert slicer.apertures(swapped, grid=2.5e-12) == pytest.approx((17e-12, 10e-12))


def test_apertures_on_the_half_ps_grid():
    # a third round inside the fine brackets leaves 0.5 ps; its points may come in any order
    fine = {+1: ([9.5e-12, 11e-12], [True, False]), -1: ([15e-12, 16.5e-12], [True, False])}
    finest = {+1: ([10.5e-12, 10e-12], [False, True]), -1: ([16e-12, 15.5e-12], [False, True])}
    assert slicer.apertures(fine, finest) == pytest.approx((10.25e-12, 15.75e-12))
    with pytest.raises(BenchError, match="rising aperture is bracketed to 1.50 ps"):
        slicer.apertures(fine)


def test_apertures_garbled_sweep_fails():
    flipping = {+1: ([0.0, 0.4e-12, 0.8e-12], [True, False, True]), -1: ([0.0, 0.4e-12], [True, False])}
    with pytest.raises(BenchError):
        slicer.apertures(flipping)
    never = {+1: ([0.0, 0.4e-12], [True, True]), -1: ([0.0, 0.4e-12], [True, False])}
    with pytest.raises(BenchError):
        slicer.apertures(never)


def test_sweep_decisions_missing_clock_fails():
    grid = np.arange(-25e-12, 42e-12, 6e-12)
    offsets = slicer.schedule(grid, grid)
    time, data = synthetic_sweep(10e-12, offsets)
    data["v(rck180)"] = np.zeros_like(time)
    with pytest.raises(BenchError):
        slicer.sweep_decisions({"vdd": VDD}, time, data, 1, offsets)


# MISMATCH AND DAC

def test_offset_sigma_of_pair():
    # 20 mV over root 12 on each side, root 2 for the pair
    assert slicer.offset_sigma(12, 12) == pytest.approx(8.165e-3, abs=1e-6)
    assert slicer.offset_sigma(1, 1) == pytest.approx(28.28e-3, abs=1e-5)
    assert slicer.offset_sigma(4, 16) == pytest.approx(np.hypot(10e-3, 5e-3))
    with pytest.raises(BenchError):
        slicer.offset_sigma(0, 12)


def test_input_pair_fins_from_netlist():
    text = (".subckt strongarm inp inn ck outp outn vdd vss\n"
            "Nntail tail ck vss vss nmos_lvt l=20n nfin=24\n"
            "Nninp xp inp tail vss nmos_slvt l=20n nfin=12  $ pair\n"
            "Nninn xn inn tail vss nmos_slvt l=20n nfin=9\n.ends\n")
    assert slicer.input_pair_fins(text) == (12, 9)
    with pytest.raises(BenchError):
        slicer.input_pair_fins(text.replace("Nninn xn inn", "Nninn xn ck"))
    with pytest.raises(BenchError):
        slicer.input_pair_fins(text.replace("nfin=9", ""))


def test_input_pair_fins_of_the_cell():
    cell = Path(__file__).resolve().parents[1] / "cells" / "rx" / "strongarm.spice"
    fins = slicer.input_pair_fins(slicer.subcircuit(cell.read_text(), "strongarm"))
    assert min(fins) >= 1


def test_subcircuit_picks_one():
    text = (".subckt amp inp inn out vdd vss\nNn1 out inp vss vss nmos_rvt l=20n nfin=3\n.ends amp\n"
            ".subckt strongarm inp inn ck outp outn vdd vss\nNninp xp inp tail vss nmos_slvt l=20n nfin=12\n"
            "Nninn xn inn tail vss nmos_slvt l=20n nfin=12\n.ends strongarm\n")
    assert slicer.input_pair_fins(slicer.subcircuit(text, "strongarm")) == (12, 12)
    assert "nfin=3" not in slicer.subcircuit(text, "strongarm")
    with pytest.raises(BenchError):
        slicer.subcircuit(text, "sr_latch")


def test_seeded_copy_draws():
    text = (".subckt strongarm inp inn ck outp outn vdd vss\n"
            "Nninp xp inp tail vss nmos_slvt l=20n nfin=16  $ pair\n"
            "Nplp outn outp vdd vdd pmos_lvt l=20n nfin=1\n"
            "Cck ck vss {0.3f*5*kcap*kwire}\n.ends strongarm\n")
    copy, shifts = slicer.seeded_copy(text, "strongarm_seed7", np.random.default_rng(7))
    expected = np.random.default_rng(7).normal(0.0, 1.0, 2) * np.array([20e-3 / 4, 20e-3])
    assert shifts == pytest.approx(expected, rel=1e-12)
    assert copy.splitlines()[0] == ".subckt strongarm_seed7 inp inn ck outp outn vdd vss"
    assert f"delvtrand={expected[0]:.6e}" in copy.splitlines()[1]
    assert "$" not in copy
    assert "delvtrand" not in copy.splitlines()[3]
    with pytest.raises(BenchError):
        slicer.seeded_copy(text.replace("nfin=1\n", "\n"), "x", np.random.default_rng(7))


def test_offset_decisions_trip_points():
    period, first = 500e-12, slicer.FIRST_CK
    levels = [list(np.linspace(-40e-3, 40e-3, 6))] * 2
    trips = [12e-3, -20e-3]
    time = np.arange(0, first + 7 * period, STEP)
    clock = np.zeros_like(time)
    data = {}
    for cycle in range(7):
        edge = first + cycle * period
        clock = ramp(time, edge, 20e-12, clock, VDD)
        clock = ramp(time, edge + period / 2, 20e-12, clock, 0.0)
    for k, trip in enumerate(trips):
        q = np.zeros_like(time)
        for cycle, level in enumerate(levels[k], start=1):
            q = ramp(time, first + cycle * period + 40e-12, 10e-12, q, VDD if level > trip else 0.0)
        data[f"v(q{k})"] = q
    data["v(ck)"] = clock
    found = slicer.offset_decisions({"vdd": VDD}, time, data, 2, levels)
    assert slicer.flip_point(*found[0]) == pytest.approx((8e-3, 24e-3))
    assert slicer.flip_point(*found[1]) == pytest.approx((-24e-3, -8e-3))
    data["v(ck)"] = np.where(time < first + 3 * period, clock, 0.0)
    with pytest.raises(BenchError):
        slicer.offset_decisions({"vdd": VDD}, time, data, 2, levels)


def test_dac_steps():
    levels = 0.2 + 4.7e-3 * np.arange(64)
    levels[40] += 1e-3
    high, low = slicer.dac_steps(levels)
    assert high == pytest.approx(5.7e-3)
    assert low == pytest.approx(3.7e-3)
    with pytest.raises(BenchError):
        slicer.dac_steps(levels[:63])
    levels[3] = np.nan
    with pytest.raises(BenchError):
        slicer.dac_steps(levels)


def test_settle_time_rc():
    time = np.arange(0, 20e-9, 5e-12)
    tau = 1e-9
    wave = np.where(time < 1e-9, 0.0, 0.35 * (1 - np.exp(-(time - 1e-9) / tau)))
    settle, final = slicer.settle_time(time, wave, 1e-9, 19e-9, 2.35e-3)
    # within 2.35 mV of 0.35 V after ln(0.35 / 2.35e-3) = 5.0 tau
    assert settle == pytest.approx(tau * np.log(0.35 / 2.35e-3), rel=0.01)
    assert final == pytest.approx(0.35, abs=1e-6)


def test_settle_time_flat_fails():
    time = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(BenchError):
        slicer.settle_time(time, np.full_like(time, 0.35), 1e-9, 9e-9, 2e-3)


# VREF IN THE SWEEP DECKS

DAC = """.subckt vref_dac code0 code1 code2 code3 code4 code5 pd vref vdd vss
Rtop top t63 {647*kres}
Cbyp vref vss {0.4p*kcap}  $ 0.32 pF at the low kcap corner
Cwtop top vss {0.15f*kcap*kwire}
Cwvref vref vss {0.15f*kcap*kwire}
.ends vref_dac
"""


def test_output_capacitors_read_from_the_dac():
    assert slicer.output_capacitors(DAC) == ["{0.4p*kcap}", "{0.15f*kcap*kwire}"]
    with pytest.raises(BenchError):
        slicer.output_capacitors(DAC.replace("vref vss", "top vss"))
    with pytest.raises(BenchError):
        slicer.output_capacitors(DAC.replace("vref_dac", "vref_amp"))


def test_sweep_deck_holds_vref_behind_the_dac_output(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DAC)
    env = {"vdd": VDD, "header": "header.spice", "netlist": str(netlist)}
    offsets = slicer.schedule([0.0, 10e-12], [0.0, 10e-12])
    lines = slicer.slice_deck(env, 31, 0.3487, "fine sweep", 1, offsets, slicer.nominal_rck, 2e-9, 1916.0)
    assert "vvr vrs 0 0.3487" in lines and "rvr vrs vref 1916" in lines and "cvr0 vref 0 {0.4p*kcap}" in lines and "cvr1 vref 0 {0.15f*kcap*kwire}" in lines
    assert not any("vref_dac" in line for line in lines if not line.startswith("*"))
    lines = slicer.slice_deck(env, 31, 0.3487, "slice resolve", 3, [[], [], [], []], slicer.nominal_rck, 2e-9)
    assert "x0 c0 c1 c2 c3 c4 c5 pd vref vdd 0 vref_dac" in lines


def test_overlapping_bracket_either_way():
    import slicer
    low, high = slicer.overlapping_bracket([1e-12, 2e-12, 3e-12, 4e-12], [True, True, False, False])
    assert (low, high) == (2e-12, 3e-12)
    # a decision that turns back once: new at 3.2, old at 3.0
    low, high = slicer.overlapping_bracket([2e-12, 3e-12, 3.2e-12, 4e-12], [True, False, True, False])
    assert (low, high) == (3e-12, 3.2e-12)
    with pytest.raises(BenchError):
        slicer.overlapping_bracket([1e-12, 2e-12], [True, True])
