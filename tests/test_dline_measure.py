import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dline  # noqa: E402
from lib.spice import BenchError  # noqa: E402

PS = 1e-12
HALF = dline.HALF


def ramp(count, step):
    return np.arange(count) * step


# STEP EXTREMES

@pytest.mark.parametrize("swap", [False, True])
def test_steps_plus_three_and_minus_five_over_both_phases(swap):
    rising = np.cumsum([300, 1, 3, 1, 1, 1]) * PS
    falling = np.cumsum([300, 1, 1, 1, -5, 1]) * PS
    delays = {0: falling, 90: rising} if swap else {0: rising, 90: falling}
    largest, smallest = dline.step_extremes(delays)
    assert largest == pytest.approx(3 * PS)
    assert smallest == pytest.approx(-5 * PS)


@pytest.mark.parametrize("order", [(3, -5), (-5, 3)])
def test_steps_in_both_orders_along_the_codes(order):
    steps = [1, order[0], 1, order[1], 1]
    delays = {0: np.cumsum([300] + steps) * PS, 90: np.cumsum([300] + [1] * 5) * PS}
    largest, smallest = dline.step_extremes(delays)
    assert largest == pytest.approx(3 * PS)
    assert smallest == pytest.approx(-5 * PS)


def test_largest_step_on_rck90_alone_is_found():
    delays = {0: np.array([300, 301, 302]) * PS, 90: np.array([300, 301, 306]) * PS}
    largest, smallest = dline.step_extremes(delays)
    assert largest == pytest.approx(5 * PS)
    assert smallest == pytest.approx(1 * PS)
    (phase_hi, code_hi, _), (phase_lo, _, _) = dline.worst_step(delays)
    assert (phase_hi, code_hi) == (90, 1)


def test_garbled_delays_fail():
    with pytest.raises(BenchError):
        dline.step_extremes({0: np.array([300, np.nan, 302]) * PS, 90: np.array([1, 2, 3]) * PS})
    with pytest.raises(BenchError):
        dline.step_extremes({0: np.array([300, 301]) * PS, 90: np.array([300, 301, 302]) * PS})
    with pytest.raises(BenchError):
        dline.step_extremes({})
    with pytest.raises(BenchError):
        dline.code_range({0: np.array([1.0, np.inf])})


@pytest.mark.parametrize("sign", [1, -1])
def test_quadrature_extreme_keeps_its_sign(sign):
    rck0 = np.array([300, 310, 320]) * PS
    rck90 = rck0 + sign * np.array([1, -3, 2]) * PS
    assert dline.quadrature_extreme({0: rck0, 90: rck90}) == pytest.approx(-3 * sign * PS)
    with pytest.raises(BenchError):
        dline.quadrature_extreme({0: rck0, 90: np.array([1.0, np.nan, 2.0])})


def test_range_is_the_smaller_phase_span():
    delays = {0: np.array([300, 450]) * PS, 90: np.array([302, 440]) * PS}
    assert dline.code_range(delays) == pytest.approx(138 * PS)


# EDGE PAIRING

def synthetic_sweep(codes, rck0, rck90, gap=260 * PS):
    """Strobe edges of the sweep's shape (three cycles a code after a park with div2 reset) and
    the rck rises they make: the third cycle's rise and fall carry rck0 and rck90 in the given
    delays, earlier edges 2 ps later, and the reset raises rck180 and rck270 in the park."""
    edges, rises = [], {p: [] for p in dline.PHASES}
    begin = 400 * PS
    for k in range(codes):
        cycle = [(begin + i * HALF, i % 2 == 0) for i in range(6)]
        edges += cycle
        for (t, _), phase, late in zip(cycle, dline.CODE_ORDER, (2, 2, 2, 2, 0, 0)):
            delay = rck0[k] if phase in (0, 180) else rck90[k]
            rises[phase].append(t + delay + late * PS)
        last_fall = cycle[-1][0]
        reset = last_fall + rck90[k] + 40 * PS
        rises[270].append(reset + 10 * PS)
        rises[180].append(reset + 11 * PS)
        begin = last_fall + gap
    for i, phase in enumerate(dline.TRAIL):
        edges.append((begin + i * HALF, i % 2 == 0))
        rises[phase].append(begin + i * HALF + rck0[-1])
    rise = np.array([t for t, r in edges if r])
    fall = np.array([t for t, r in edges if not r])
    return {"rise": rise, "fall": fall}, {p: np.array(v) for p, v in rises.items()}


def test_code_delays_known_answer():
    rck0 = np.array([330, 333, 335, 341]) * PS
    rck90 = np.array([328, 330, 336, 337]) * PS
    edges, rises = synthetic_sweep(4, rck0, rck90)
    delays = dline.code_delays(rises, edges, 4, 0.0, 1e-6)
    assert np.allclose(delays[0], rck0, atol=1e-15)
    assert np.allclose(delays[90], rck90, atol=1e-15)


def test_code_delays_with_delays_beyond_a_code_period():
    rck0 = np.array([860, 862, 865]) * PS
    rck90 = np.array([859, 861, 866]) * PS
    edges, rises = synthetic_sweep(3, rck0, rck90)
    delays = dline.code_delays(rises, edges, 3, 0.0, 1e-6)
    assert np.allclose(delays[0], rck0, atol=1e-15)
    assert np.allclose(delays[90], rck90, atol=1e-15)


def test_code_delays_missing_or_extra_rise_fails():
    rck = np.array([330, 332, 334]) * PS
    edges, rises = synthetic_sweep(3, rck, rck)
    short = dict(rises)
    short[0] = np.delete(rises[0], 1)
    with pytest.raises(BenchError):
        dline.code_delays(short, edges, 3, 0.0, 1e-6)
    extra = dict(rises)
    extra[180] = np.sort(np.append(rises[180], rises[180][0] + HALF / 2))
    with pytest.raises(BenchError):
        dline.code_delays(extra, edges, 3, 0.0, 1e-6)
    with pytest.raises(BenchError):
        dline.code_delays(rises, {"rise": edges["rise"][:-1], "fall": edges["fall"]}, 3, 0.0, 1e-6)
    no_trail = dict(rises)
    no_trail[90] = rises[90][:-1]
    with pytest.raises(BenchError):
        dline.code_delays(no_trail, edges, 3, 0.0, 1e-6)


def test_code_delays_slipped_divider_fails():
    rck = np.array([330, 332, 334]) * PS
    edges, rises = synthetic_sweep(3, rck, rck)
    swapped = dict(rises)
    swapped[0], swapped[180] = rises[180], rises[0]
    with pytest.raises(BenchError):
        dline.code_delays(swapped, edges, 3, 0.0, 1e-6)


# DUTY AND QUADRATURE

def test_high_time_error_known_answer():
    rises = ramp(6, 250 * PS)
    falls = rises + 130 * PS
    assert dline.high_time_error(rises, falls, HALF) == pytest.approx(5 * PS)
    assert dline.high_time_error(rises, rises + 115 * PS, HALF) == pytest.approx(10 * PS)


def test_high_time_error_needs_pulses():
    with pytest.raises(BenchError):
        dline.high_time_error(np.array([0.0]), np.array([]), HALF)


def test_phase_error_known_answer_and_order():
    times = ramp(8, HALF)
    times[5:] += 3 * PS
    phases = [0, 90, 180, 270] * 2
    assert dline.phase_error(times, phases, HALF) == pytest.approx(3 * PS)
    with pytest.raises(BenchError):
        dline.phase_error(times, [0, 180, 90, 270] * 2, HALF)


# SCHEDULE

def test_code_map_walks_the_taps_in_zig_zag():
    assert dline.tree_taps(0) == (0, 1)
    assert dline.tree_taps(8) == (2, 1)
    assert dline.tree_taps(191) == (24, 23)
    for code in range(dline.CODES):
        even, odd = dline.tree_taps(code)
        index_even, index_odd = dline.tree_index(code)
        assert dline.leaf_tap(0, index_even) == even and dline.leaf_tap(1, index_odd) == odd


def test_reconnected_taps_cover_the_new_paths():
    taps = dline.reconnected_taps(7, 8)
    assert min(taps) == 0 and max(taps) == 2
    # odd tree from index 7 to 8: its level-3 node was on leaf 15, tied; level 2 on leaf 11
    taps = dline.reconnected_taps(15 * 8 + 7, 16 * 8)
    assert min(taps) == 15 and max(taps) == 23
