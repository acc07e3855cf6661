#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib import model  # noqa: E402
from lib.lane_deck import (BURST_WORDS, CHANNEL, DRAM_EDGE, READ_SEED, ROOT, STROBE_PRE,  # noqa: E402
                           STROBE_WORD, TMAX, TMAX_SHORT, UI, WORD, WRITE_SEED, Plan, Source, finished, lane_deck,
                           read_plan, write_plan)
from lib.pattern import aggressor, bits_to_words, prbs7  # noqa: E402
from lib.spice import BenchError, corner, crossings, fail, figure, run  # noqa: E402


# CHARACTERISATION AT THE CORNER

def tx_characterise(env, folder):
    """The transmitter's delay from the nominal mux slot to the host pad's 50 % crossing."""
    plan = Plan(0.0)
    plan.wave["oe"].step(0.2e-9, 1, 20e-12)
    for slot in range(1, 3):
        plan.dq_words[slot] = STROBE_WORD
        plan.strobe_words[slot] = STROBE_WORD
    plan.end = plan.pad_time(3) + 0.3e-9
    folder.mkdir(parents=True, exist_ok=True)
    deck = lane_deck(env, plan, {}, False, "lane transmitter delay", "tx", tmax=TMAX_SHORT)
    (folder / "deck.sp").write_text(deck)
    run(folder / "deck.sp", folder / "run.log")
    wave = finished(folder / "lane.raw", plan.end)
    found = crossings(wave["time"], wave["v(dq_h)"], env["vdd"] / 2, 0, plan.pad_time(1) - 0.2e-9, plan.pad_time(3) + 0.2e-9)
    expected = plan.pad_time(1) + UI * np.arange(32)
    if len(found) != len(expected):
        raise BenchError(f"transmitter delay run: {len(found)} pad crossings where {len(expected)} were sent")
    # the delay is close to a UI, so crossings pair with bits in order, not by nearness
    offsets = found - expected
    if np.ptp(offsets) > UI / 2:
        raise BenchError(f"transmitter delay run: crossings off the slot grid (spread {np.ptp(offsets) * 1e12:.1f} ps)")
    return float(np.mean(offsets))


# AGGRESSORS AT THEIR WORST

SWEEP_STEPS = 16          # aggressor offsets a UI apart in the channel-only sweep
SWEEP_START = 1.0e-9
SWEEP_GRID = 0.25e-12     # the superposed waves' time step
SWEEP_PADS = {"write": ("v(dq_h)", "v(ag_hn1)", "v(dq_d)"), "read": ("v(dq_d)", "v(ag_dn1)", "v(dq_h)")}


def driver_resistance(env, folder):
    """tx_driver's pull-up and pull-down at the corner, from the driver bench's own deck."""
    import driver
    folder.mkdir(parents=True, exist_ok=True)
    return driver.measure_resistance({**env, "dir": folder})


def sweep_deck(env, victim_bits, aggressor_bits, rout, end, direction="write"):
    """The channel alone, driven from one end with the other end released. Write: the victim from a bench
    driver of the corner's tx_driver resistance, the two aggressors from 40 ohm bench drivers, all at the
    host. Read: the victim and both aggressors from the DRAM's 40 ohm drivers. Victim and aggressors start
    together; a source whose bits are all zero holds its line low."""
    start = SWEEP_START
    victim, agg = Source("vic"), Source("agg")
    victim.bits(start, victim_bits, 1, DRAM_EDGE)
    agg.bits(start, aggressor_bits, 1, DRAM_EDGE)
    parts = [f"{direction} aggressor sweep, channel alone\n", f".param vdd={env['vdd']}\n"]
    parts += [f".include {ROOT / path}\n" for path in CHANNEL]
    parts += ["vbench vddb 0 {vdd}\n", victim.spice("vic", 1, env["vdd"]), agg.spice("agg", 1, env["vdd"])]
    if direction == "write":
        parts += [f"xvic vic vddb dq_h vddb dram_io rout={rout:.3f}\n",
                  "xch dq_h ag_hn1 ag_hn2 wt_h wc_h rt_h rc_h dq_d ag_dn1 ag_dn2 wt_d wc_d rt_d rc_d interposer\n",
                  "xdram 0 0 dq_d vddb dram_io\nxrdqst 0 0 rt_d vddb dram_io\nxrdqsc 0 0 rc_d vddb dram_io\n"
                  "xwdqst 0 0 wt_d vddb dram_io\nxwdqsc 0 0 wc_d vddb dram_io\n"
                  "xag1d 0 0 ag_dn1 vddb dram_io\nxag2d 0 0 ag_dn2 vddb dram_io\n"
                  "xag1h agg vddb ag_hn1 vddb dram_io\nxag2h agg vddb ag_hn2 vddb dram_io\n"]
    elif direction == "read":
        parts += ["xhost 0 0 dq_h vddb dram_io\n",
                  "xch dq_h ag_hn1 ag_hn2 wt_h wc_h rt_h rc_h dq_d ag_dn1 ag_dn2 wt_d wc_d rt_d rc_d interposer\n",
                  "xdram vic vddb dq_d vddb dram_io\nxrdqst 0 0 rt_d vddb dram_io\nxrdqsc 0 0 rc_d vddb dram_io\n"
                  "xwdqst 0 0 wt_d vddb dram_io\nxwdqsc 0 0 wc_d vddb dram_io\n"
                  "xag1d agg vddb ag_dn1 vddb dram_io\nxag2d agg vddb ag_dn2 vddb dram_io\n"
                  "xag1h 0 0 ag_hn1 vddb dram_io\nxag2h 0 0 ag_hn2 vddb dram_io\n"]
    else:
        raise BenchError(f"aggressor sweep: no direction {direction}")
    parts += [f".tran 1p {end * 1e12:.0f}p 0 {TMAX * 1e12:g}p\n.save {' '.join(SWEEP_PADS[direction])}\n"
              ".control\nset filetype=binary\nrun\nwrite sweep.raw\n.endc\n.end\n"]
    return start, "".join(parts)


def superpose(grid, first, second, shift):
    """first + second delayed by shift, each a (time, wave) pair, on grid. The channel alone is linear and
    rests at 0 V with every source low, so the sum is the response to both sources at once."""
    (time_a, wave_a), (time_b, wave_b) = first, second
    if len(time_a) < 2 or len(time_b) < 2 or len(time_a) != len(wave_a) or len(time_b) != len(wave_b):
        raise BenchError("superposition: a response without time points")
    return np.interp(grid, time_a, wave_a) + np.interp(grid - shift, time_b, wave_b, left=wave_b[0])


def source_delay(time, wave, level, start, count):
    """Mean delay of a pad's crossings after the bench source's bit boundaries."""
    found = crossings(time, wave, level, 0, start, start + (count + 0.5) * UI)
    if len(found) < 8:
        raise BenchError(f"sweep: {len(found)} pad crossings in {count} bits")
    boundary = start + np.floor((found - start) / UI) * UI
    return float(np.mean(found - boundary))


def aggressor_sweep(env, folder, rout, bits, pool, direction="write"):
    """Eye at the far pad against the aggressors' offset. One run drives the victim alone and one the
    aggressors alone, and each offset's waves are their sum with the aggressors' run delayed by it.
    Returns the offset as the aggressors' crossings at the driving end's pads against the victim's, the
    aggressors' source lead against the victim's pad at the driving end, and the eye."""
    offsets = (np.arange(SWEEP_STEPS + 1) / SWEEP_STEPS - 0.5) * UI
    end = SWEEP_START + (len(bits) + 4) * UI
    near, near_agg, far = SWEEP_PADS[direction]
    quiet = np.zeros(len(bits), dtype=int)

    def one(name, victim_bits, aggressor_bits):
        where = folder / name
        where.mkdir(parents=True, exist_ok=True)
        start, text = sweep_deck(env, victim_bits, aggressor_bits, rout, end, direction)
        (where / "deck.sp").write_text(text)
        run(where / "deck.sp", where / "run.log")
        return start, finished(where / "sweep.raw", end)

    (start, alone), (_, others) = pool.map(lambda part: one(*part), [("victim", bits, quiet), ("aggressors", quiet, aggressor(bits))])
    grid = np.arange(0.0, end, SWEEP_GRID)
    results = []
    for offset in offsets:
        wave = {pad: superpose(grid, (alone["time"], alone[pad]), (others["time"], others[pad]), offset) for pad in SWEEP_PADS[direction]}
        victim = source_delay(grid, wave[near], env["vdd"] / 2, start, len(bits))
        agg = source_delay(grid, wave[near_agg], env["vdd"] / 2, start + offset, len(bits))
        results.append((victim, agg, eye_width(grid, wave[far], env["vdd"] / 2, start + victim, bits)[0]))
    victim = np.mean([result[0] for result in results])
    agg = np.mean([result[1] for result in results])
    worst, eye = choose_worst_offset(offsets, [result[2] for result in results])
    return {"pad_offset": worst + agg - victim, "lead": worst - victim, "source_offset": worst, "eye": eye,
            "eyes": [result[2] for result in results], "offsets": offsets + agg - victim}


# LOGIC IN THE LOOP

def icarus(folder, name, sources, plusargs):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{name}.vvp"
    if not binary.exists():
        built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / path) for path in sources]],
                               capture_output=True, text=True)
        if built.returncode:
            raise BenchError(f"iverilog failed on {name}: {built.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^(fatal|error)\b|error:", done.stdout + done.stderr):
        raise BenchError(f"{name} failed: see {folder / (name + '.log')}")
    return done.stdout


def transmit_words(folder, seed, count):
    """The transmit words from hs_prbs7_gen, checked against the bench's own PRBS7 (the DRAM model uses it)."""
    out = folder / f"words_{seed:02x}.txt"
    icarus(folder, "gen_words", ["rtl/hs_prbs7_gen.sv", "tb/gen_words.sv"], [f"+seed={seed:02x}", f"+words={count}", f"+out={out}"])
    words = [int(line, 16) for line in out.read_text().split()]
    if words != bits_to_words(prbs7(seed, 16 * count)):
        raise BenchError(f"hs_prbs7_gen and the bench's PRBS7 disagree for seed {seed:02x}")
    return words


def digitise(wave, names, level, start, stop):
    """Events of the logic-level view of the named waves: time, then one bit per name."""
    time = wave["time"]
    keep = (time >= start) & (time <= stop)
    columns = [wave[name][keep] > level for name in names]
    stamps = time[keep]
    changes = np.zeros(len(stamps), dtype=bool)
    changes[0] = True
    for column in columns:
        changes[1:] |= column[1:] != column[:-1]
    events = []
    for index in np.nonzero(changes)[0]:
        if index == 0:
            when = start
        else:
            # the crossing lies between two time points: take the later one
            when = stamps[index]
        events.append((when - start, [int(column[index]) for column in columns]))
    return events


def replay(folder, wave, burst, level, slip, first, words, index):
    names = ["v(q3)", "v(q2)", "v(q1)", "v(q0)", "v(rck270)", "v(rck180)", "v(rck90)", "v(rck0)", "v(rst)"]
    start, stop = burst["release"] - 0.5e-9, burst["parked"] + 0.25e-9
    events = digitise(wave, names, level, start, stop)
    path = folder / f"events{index}.txt"
    with open(path, "w") as out:
        for when, bits in events:
            out.write(f"{int(round(when * 1e15))} {''.join(map(str, bits[:4]))} {''.join(map(str, bits[4:8]))} {1 - bits[8]}\n")
    text = icarus(folder, "replay_read", ["rtl/hs_deser.sv", "rtl/hs_prbs7_chk.sv", "rtl/hs_prbs7_gen.sv", "tb/replay_read.sv"],
                  [f"+events={path}", f"+slip={slip}", f"+first={first}", f"+words={words}", f"+seed={burst['seed']:02x}"])
    found = dict(line.replace(" ", "").split("=") for line in text.splitlines() if line.startswith("rd_"))
    if "rd_errors" not in found or "rd_bits" not in found:
        raise BenchError(f"replay_read printed no result for read burst {index}")
    return int(found["rd_errors"]), int(found["rd_bits"])


# MEASUREMENTS

def strobe_edges(time, wave, start, stop, hysteresis):
    """Edges of a differential strobe as a receiver with hysteresis counts them, at the zero crossing."""
    keep = np.nonzero((time >= start) & (time <= stop))[0]
    state, edges, last_zero = None, [], None
    for index in keep[1:]:
        value, before = wave[index], wave[index - 1]
        if (before <= 0) != (value <= 0):
            last_zero = time[index - 1] + (0 - before) * (time[index] - time[index - 1]) / (value - before)
        if value > hysteresis and state is not True:
            if state is False and last_zero is not None:
                edges.append(last_zero)
            state = True
        elif value < -hysteresis and state is not False:
            if state is True and last_zero is not None:
                edges.append(last_zero)
            state = False
    return np.array(edges)


def eye_width(time, wave, level, start, bits, step=0.25e-12):
    """Horizontal opening at level: the longest span of sampling phases at which every bit is on its side,
    around the grid fitted to the pad's crossings. Returns the width and the grid's start."""
    found = crossings(time, wave, level, 0, start - UI / 2, start + (len(bits) + 0.5) * UI)
    if len(found) < 8:
        raise BenchError(f"eye: {len(found)} crossings in {len(bits)} bits")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (found - start) / UI)))
    best = (0.0, start)
    for shift in (-1, 0, 1):
        origin = start + (angle / (2 * np.pi) + shift) * UI
        phases = np.arange(-UI / 2, 1.5 * UI, step)
        ok = np.ones(len(phases), dtype=bool)
        for index, bit in enumerate(bits):
            ok &= (np.interp(origin + index * UI + phases, time, wave) > level) == bool(bit)
        run_length, longest = 0, 0
        for value in ok:
            run_length = run_length + 1 if value else 0
            longest = max(longest, run_length)
        if longest * step > best[0]:
            best = (longest * step, origin)
    return best


def rate_by_slope(time, wave, level, origin, count):
    """Data rate in Gb/s: the inverse of the least-squares slope of the transition times against their UI
    index over the burst."""
    found = crossings(time, wave, level, 0, origin - UI / 2, origin + (count + 0.5) * UI)
    if len(found) < 8:
        raise BenchError(f"rate: {len(found)} transitions in {count} bits")
    # index each transition from the one before it, so that a rate off 8 Gb/s does not drift out of its UI
    steps = np.round(np.diff(found) / UI)
    if np.any(steps < 1):
        raise BenchError("rate: two transitions in one UI")
    index = np.round((found[0] - origin) / UI) + np.concatenate([[0], np.cumsum(steps)])
    slope = np.polyfit(index, found, 1)[0]
    if not slope > 0:
        raise BenchError("rate: transition times do not advance")
    return 1 / slope / 1e9


def match_edges(found, expected, tolerance=UI / 2):
    """Pairs each expected strobe edge with a found one after removing their common delay (the median of
    each found edge's distance to its nearest expected edge). Returns the paired found time of every expected
    edge (nan where none was found), the count missing and the count extra."""
    found, expected = np.asarray(found, dtype=float), np.asarray(expected, dtype=float)
    if len(expected) == 0 or not np.all(np.isfinite(expected)) or not np.all(np.isfinite(found)):
        raise BenchError("strobe edges: no expected edges, or an unreadable edge time")
    if len(found) == 0:
        return np.full(len(expected), np.nan), len(expected), 0
    nearest = np.abs(found[:, None] - expected[None, :]).argmin(axis=1)
    delay = float(np.median(found - expected[nearest]))
    paired, used = np.full(len(expected), np.nan), np.zeros(len(found), dtype=bool)
    for index, when in enumerate(expected + delay):
        distance = np.where(used, np.inf, np.abs(found - when))
        best = int(np.argmin(distance))
        if distance[best] <= tolerance:
            paired[index], used[best] = found[best], True
    return paired, int(np.sum(np.isnan(paired))), int(np.sum(~used))


def sampling_instants(time, clocks, level, start, apertures):
    """Every slicer's sampling instants in time order, one row a rck rise at level: the rise plus the
    rising aperture (for a rising data edge), and plus the falling aperture (for a falling one)."""
    rise, fall = apertures
    if not (np.isfinite(rise) and np.isfinite(fall)):
        raise BenchError("sampling instants: an aperture was not measured")
    found = [crossings(time, clock, level, +1, start) for clock in clocks]
    if any(len(one) == 0 for one in found):
        raise BenchError("sampling instants: an rck phase never rose")
    rises = np.sort(np.concatenate(found))
    return np.column_stack([rises + rise, rises + fall])


def read_slack(time, wave, samples, origin, bits, before=0, after=0):
    """Smallest time from the crossing that starts each bit to its sampling instant (left), and from the
    sampling instant to the crossing that ends it (right). wave is the pad minus vref; bit n spans the
    boundaries origin + n UI and origin + (n + 1) UI, and samples[n] holds its sampling instants for a
    rising and for a falling data edge: each side takes the one of its own crossing's direction. A bit
    whose run starts or ends beyond the compared bits has no crossing on that side and sets no slack there."""
    bits = np.asarray(bits, dtype=int)
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (len(bits), 2) or len(bits) == 0 or not np.all(np.isfinite(samples)):
        raise BenchError(f"read slack: sampling instants of shape {samples.shape} for {len(bits)} bits")
    levels = np.concatenate([[before], bits, [after]])
    found = crossings(time, wave, 0.0, 0, origin - UI, origin + (len(bits) + 1) * UI)

    def near(boundary):
        centre = origin + boundary * UI
        return found[(found >= centre - UI / 2) & (found < centre + UI / 2)]

    def instant(index, boundary):
        return samples[index][0 if levels[boundary + 1] > levels[boundary] else 1]

    lefts, rights = [], []
    for index in range(len(bits)):
        start = index
        while start > 0 and levels[start] == levels[start + 1]:
            start -= 1
        stop = index + 1
        while stop <= len(bits) and levels[stop] == levels[stop + 1]:
            stop += 1
        if levels[start] != levels[start + 1] and (start > 0 or before != bits[0]):
            pair = near(start)
            if len(pair) == 0:
                raise BenchError(f"read slack: no crossing at the boundary before bit {index}")
            lefts.append(instant(index, start) - pair[-1])
        if stop <= len(bits) and levels[stop] != levels[stop + 1]:
            pair = near(stop)
            if len(pair) == 0:
                raise BenchError(f"read slack: no crossing at the boundary after bit {index}")
            rights.append(pair[0] - instant(index, stop))
    if not lefts or not rights:
        raise BenchError("read slack: the bits have no transition")
    return min(lefts), min(rights)


def bit_samples(samples, slip, count):
    """The sampling instants of bits 0 to count - 1: bit n is sampled by the (slip + n)-th rck rise after
    div2's release, as hs_deser counts them."""
    chosen = np.asarray(samples)[slip:slip + count]
    if slip < 0 or len(chosen) < count:
        raise BenchError(f"read: {len(samples)} sampling instants, {slip + count} needed at slip {slip}")
    return chosen


def slack_error(model, transistors):
    """100 x |model - transistors| / transistors on one side's read slack."""
    if not (np.isfinite(model) and np.isfinite(transistors)):
        raise BenchError("read slack: a figure to compare was not measured")
    if not transistors > 0:
        raise BenchError(f"read slack on transistors is {transistors * 1e12:.2f} ps, so the model cannot be compared with it")
    return 100 * abs(model - transistors) / transistors


def choose_worst_offset(offsets, eyes):
    """The aggressor offset that leaves the narrowest eye, and that eye."""
    offsets, eyes = np.asarray(offsets, dtype=float), np.asarray(eyes, dtype=float)
    if len(offsets) == 0 or len(offsets) != len(eyes) or not np.all(np.isfinite(eyes)) or not np.all(np.isfinite(offsets)):
        raise BenchError("aggressor sweep: no offsets, or an eye that was not measured")
    worst = int(np.argmin(eyes))
    return float(offsets[worst]), float(eyes[worst])


def strobe_scan(time, pad, level, edges, bits, shifts):
    """Write errors against extra WDQS delay at the DRAM: the sample of each data edge moves by each shift."""
    return np.array([int(np.sum((np.interp(edges + UI / 2 + shift, time, pad) > level).astype(int) != bits))
                     for shift in shifts])


def scan_margins(shifts, errors):
    """The largest extra delay, early and late, that keeps the samples error-free around no shift."""
    centre = int(np.argmin(np.abs(shifts)))
    if errors[centre]:
        return 0.0, 0.0
    late = centre
    while late + 1 < len(shifts) and errors[late + 1] == 0:
        late += 1
    early = centre
    while early > 0 and errors[early - 1] == 0:
        early -= 1
    return -shifts[early], shifts[late]


def energy(time, current, vdd, start, stop):
    """Energy that a supply at vdd delivers between start and stop (ngspice's source current is negative)."""
    return delivered(time, np.full_like(current, vdd), current, start, stop)


def delivered(time, volts, current, start, stop):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise BenchError("energy: the window holds no time points")
    return -np.trapezoid(volts[keep] * current[keep], time[keep])


def slice_power(written, read, width=16):
    """Whole slice of `width` DQs and one strobe each way: the active direction plus the other's standing power."""
    return {"slice_write": width * (written["dq_power"] + read["dq_standing"]) + written["strobe_power"] + read["strobe_standing"],
            "slice_read": width * (read["dq_power"] + written["dq_standing"]) + read["strobe_power"] + written["strobe_standing"]}


def eye_plot(path, time, wave, origin, count, title, vdd):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        raise BenchError(f"eye plot needs matplotlib: {error}")
    figure_, axes = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    for index in range(count):
        keep = (time >= origin + (index - 0.5) * UI) & (time <= origin + (index + 1.5) * UI)
        axes.plot((time[keep] - origin - index * UI) * 1e12, wave[keep], color="tab:blue", alpha=0.15, linewidth=0.6)
    axes.axhline(vdd / 2, color="grey", linewidth=0.5)
    axes.set_xlim(-UI / 2 * 1e12, 1.5 * UI * 1e12)
    axes.set_xlabel("time in UI window (ps)")
    axes.set_ylabel("V")
    axes.set_title(title, fontsize=8)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


def scan_plot(path, shifts, errors, bits, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure_, axes = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    axes.semilogy(shifts, np.maximum(errors, 0.5) / bits, color="tab:red", marker=".", linewidth=0.8)
    axes.set_xlabel("extra WDQS delay at the DRAM (UI)")
    axes.set_ylabel("error ratio (none: drawn at 0.5 bit)", fontsize=8)
    axes.set_title(title, fontsize=8)
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


# MODEL

MODEL_FIGURES = ("sigma_rj_ps", "dly_code", "vref_code", "window_codes",
                 "idle_return_cycles", "idle_code_changes", "idle_retrains", "train_clocks")
# the margin with its supply term, and the supply and junction runs behind it, are the model bench's
SUPPLY_FIGURES = ("margin_ui", "margin_left_ps", "margin_right_ps", "margin_drift_ui", "margin_track_ui", "strobe_path_ps", "supply_ps_per_mv",
                  "psij_ps", "drift_ps", "path_static_ps_per_mv", "path_ps_per_c", "aperture_noise_ps", "aperture_hot_ps",
                  "path_dev_step_ps", "path_dev_sine_1ghz_ps", "path_dev_sine_100mhz_ps", "path_dev_sine_10mhz_ps")


def driver_delay(folder, vdd):
    """tx_driver's delay from its input to the host pad, read from the model's transmitter run."""
    wave = finished(folder / "tx" / "lane.raw", 0.0)
    time = wave["time"]
    inputs = crossings(time, wave["v(xtx.cdq)"], vdd / 2, 0, 1e-9)
    pads = crossings(time, wave["v(dq_h)"], vdd / 2, 0, 1e-9)
    if len(inputs) < 8 or len(inputs) != len(pads):
        raise BenchError(f"transmitter run: {len(inputs)} driver input and {len(pads)} pad crossings")
    return float(np.mean(pads - inputs))


def model_bursts(write, read, write_offset, read_offset, driver):
    """DQ 0's bits, its neighbours' bits and their offsets, as the transistor decks send them. The model starts
    write bits at the driver input and read bits at the DRAM; each offset is the aggressors' crossing at the
    driving end's pads against the victim's."""
    return {"write": {"bits": [int(bit) for bit in write["bits"]], "aggressor_bits": [int(bit) for bit in write["aggressor_bits"]],
                      "aggressor_offset_s": write_offset, "start_s": write["start"] - driver},
            "read": {"bits": [int(bit) for bit in read["bits"]], "aggressor_bits": [int(bit) for bit in read["aggressor_bits"]],
                     "aggressor_offset_s": read_offset, "start_s": read["start"]}}


def pool_size(cores, beside=1):
    """Threads for a bench's own pool: the cores it may use, less those that signoff gives the bench
    beside it, and at least one."""
    if cores < 1:
        raise BenchError("no cores in the process's affinity")
    return max(1, cores - beside)


def lane_threads():
    """LANE_THREADS when it is set, else from the process's CPU affinity."""
    given = os.environ.get("LANE_THREADS", "")
    if given:
        if not given.isdigit() or int(given) < 1:
            raise BenchError(f"LANE_THREADS={given} is not a thread count")
        return int(given)
    return pool_size(len(os.sched_getaffinity(0)))


def eye_error(model_wave, burst, level, transistor_eye):
    """100 x |model - transistors| / transistors on the eye width, the model's eye measured as the transistors'."""
    time, volts = (np.asarray(part, dtype=float) for part in model_wave)
    width = eye_width(time, volts, level, burst["start"], burst["bits"])[0]
    if not transistor_eye > 0:
        raise BenchError("the transistor eye is closed, so the model cannot be compared with it")
    return 100 * abs(width - transistor_eye) / transistor_eye, width


def model_read_slack(model_wave, clocks, burst, slip, vref, apertures):
    """The model's read slack measured as the transistors': DQ 0's pad minus vref on the lane's read burst,
    bit n sampled by the (slip + n)-th rck rise from the first RDQS edge, each side at the aperture of its
    own crossing's direction."""
    time, volts = (np.asarray(part, dtype=float) for part in model_wave)
    bits = burst["bits"]
    _, origin = eye_width(time, volts - vref, 0.0, burst["start"], bits)
    rises = np.asarray(clocks, dtype=float)
    samples = bit_samples(np.column_stack([rises + apertures[0], rises + apertures[1]]), slip, len(bits))
    return read_slack(time, volts - vref, samples, origin, bits)


# WRITE MEASUREMENTS

def measure_write(env, work, plan, name):
    vdd = env["vdd"]
    wave = finished(work / name / "lane.raw", plan.end)
    time, pad = wave["time"], wave["v(dq_d)"]
    burst = plan.writes[0]
    sent, start = burst["bits"], burst["start"]
    low, high = burst["oe"]
    found = strobe_edges(time, wave["v(wt_d)"] - wave["v(wc_d)"], low, plan.end, 0.1 * vdd)
    paired, missing, extra = match_edges(found, burst["strobe"])
    data_edges = paired[2 * STROBE_PRE:2 * STROBE_PRE + len(sent)]
    if len(burst["strobe"]) != 2 * STROBE_PRE + len(sent) + 2 * STROBE_PRE:
        raise BenchError(f"write plan: {len(burst['strobe'])} WDQS edges planned")
    have = np.isfinite(data_edges)
    sampled = (np.interp(data_edges[have] + UI / 2, time, pad) > vdd / 2).astype(int)
    errors = int(np.sum(sampled != sent[have])) + int(np.sum(~have))
    width, origin = eye_width(time, pad, vdd / 2, start, sent)
    result = {"errors": errors, "bits": len(sent), "missing": missing, "extra": extra, "eye": width, "origin": origin,
              "rate": rate_by_slope(time, pad, vdd / 2, origin, len(sent)), "time": time, "pad": pad,
              "data_edges": data_edges}
    stop = start + len(sent) * UI
    quiet = (plan.quiet_until - WORD, plan.quiet_until)
    result.update(write_energy(time, wave, vdd, (start, stop), quiet, len(sent)))
    return result


def phase_energy(time, source, total, strobe_pins, start, stop, vdd):
    """Energy that one phase source costs, as the charge it delivers at its own node, before its resistor,
    times the supply: a clock driver draws that charge from its supply on each rise. Its product with the
    source's voltage would not serve, because the bench source's 25 ps ramps take most of the charge back
    on the fall. total is the source's current (negative while it delivers), strobe_pins the current into
    the WDQS path's pins. Returns (DQ path, WDQS path)."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise BenchError("phase energy: the window holds no time points")
    when, volts = time[keep], np.asarray(source, dtype=float)[keep]
    out, strobe = -np.asarray(total, dtype=float)[keep], np.asarray(strobe_pins, dtype=float)[keep]
    rising = np.gradient(volts, when) > 0
    if not np.trapezoid(np.where(rising, out, 0.0), when) > 0 or not np.trapezoid(np.where(rising, strobe, 0.0), when) >= 0:
        raise BenchError("phase energy: the source takes charge in while it rises (a current's sign is swapped)")
    dq = np.trapezoid(np.maximum(out - strobe, 0.0), when)
    return vdd * float(dq), vdd * float(np.trapezoid(np.maximum(strobe, 0.0), when))


def write_energy(time, wave, vdd, burst, quiet, bits):
    """Write energy a bit over the burst, with one eighth of the WDQS path (its supply and its phase pins),
    and the standing and burst powers of one DQ's path and of the WDQS path. The quiet window is the
    transmitter clocking zero words with oe low."""
    def path(window):
        phases = [phase_energy(time, wave[f"v(ck{k * 90}_src)"], wave[f"i(vck{k * 90})"], wave[f"i(vwck{k * 90})"], *window, vdd)
                  for k in range(4)]
        return (energy(time, wave["i(vdq)"], vdd, *window) + sum(dq for dq, _ in phases),
                energy(time, wave["i(vst)"], vdd, *window) + sum(strobe for _, strobe in phases))

    if bits < 1:
        raise BenchError("write energy: no compared bits")
    dq, strobe = path(burst)
    dq_quiet, strobe_quiet = path(quiet)
    span, quiet_span = burst[1] - burst[0], quiet[1] - quiet[0]
    return {"energy": (dq + strobe / 8) / bits, "tx_standing": (dq_quiet + strobe_quiet) / quiet_span,
            "dq_power": dq / span, "strobe_power": strobe / span,
            "dq_standing": dq_quiet / quiet_span, "strobe_standing": strobe_quiet / quiet_span}


def write_figures(result):
    figure("wr_errors", result["errors"])
    figure("wr_strobe_edge_errors", result["missing"] + result["extra"])
    figure("wr_strobe_missing_edges", result["missing"])
    figure("wr_strobe_extra_edges", result["extra"])
    figure("wr_eye_ui", result["eye"] / UI)
    rate = result["rate"]
    if not np.isfinite(rate):
        raise BenchError("rate_gbps could not be measured")
    print(f"rate_gbps = {rate:.3f}", flush=True)


def strobe_scan_figures(env, work, plan, result):
    """Write errors against extra WDQS delay at the DRAM (the quarter-UI case of the plan review)."""
    sent = plan.writes[0]["bits"]
    shifts = np.arange(-40, 41) * UI / 64
    edges = result["data_edges"]
    if np.all(np.isfinite(edges)):
        scan = strobe_scan(result["time"], result["pad"], env["vdd"] / 2, edges, sent, shifts)
    else:
        scan = np.full(len(shifts), len(sent))
    early, late = scan_margins(shifts, scan)
    figure("wr_strobe_early_ui", early / UI)
    figure("wr_strobe_late_ui", late / UI)
    figure("wr_errors_strobe_quarter_late", int(scan[np.argmin(np.abs(shifts - UI / 4))]))
    figure("wr_errors_strobe_half_late", int(scan[np.argmin(np.abs(shifts - UI / 2))]))
    scan_plot(work / "write_strobe_scan.png", shifts / UI, scan, len(sent),
              f"write: errors against extra WDQS delay, {env['corner']}, schematic, {len(sent)} bits")


# READ MEASUREMENTS

def measure_read(env, work, logic, plan, codes, apertures):
    vdd = env["vdd"]
    wave = finished(work / "read" / "lane.raw", plan.end)
    time, pad = wave["time"], wave["v(dq_h)"]
    burst = plan.reads[0]
    sent = burst["bits"]
    errors, bits = replay(logic, wave, burst, vdd / 2, codes["slip"], 0, BURST_WORDS, 0)
    width, origin = eye_width(time, pad, vdd / 2, burst["start"], sent)
    samples = sampling_instants(time, [wave[f"v(rck{k * 90})"] for k in range(4)], vdd / 2, burst["release"], apertures)
    chosen = bit_samples(samples, codes["slip"], len(sent))
    vref = wave["v(vref)"]
    _, origin_vref = eye_width(time, pad - vref, 0.0, burst["start"], sent)
    left, right = read_slack(time, pad - vref, chosen, origin_vref, sent)
    stop = burst["start"] + len(sent) * UI
    result = {"errors": errors, "bits": bits, "eye": width, "origin": origin, "left": left, "right": right,
              "centre": origin_vref + UI / 2, "samples": chosen, "time": time, "pad": pad}
    result["energy"] = (energy(time, wave["i(vrx)"], vdd, burst["start"], stop)
                        + energy(time, wave["i(vrs)"], vdd, burst["start"], stop) / 8) / len(sent)
    # the receiver's standing power while the host writes: strobe parked, div2 in reset, Vref on
    quiet = (plan.traffic_start, burst["window"][0])
    result["rx_standing"] = (energy(time, wave["i(vrx)"], vdd, *quiet) + energy(time, wave["i(vrs)"], vdd, *quiet)) / (quiet[1] - quiet[0])
    result["dq_power"] = energy(time, wave["i(vrx)"], vdd, burst["start"], stop) / (stop - burst["start"])
    result["strobe_power"] = energy(time, wave["i(vrs)"], vdd, burst["start"], stop) / (stop - burst["start"])
    result["dq_standing"] = energy(time, wave["i(vrx)"], vdd, *quiet) / (quiet[1] - quiet[0])
    result["strobe_standing"] = energy(time, wave["i(vrs)"], vdd, *quiet) / (quiet[1] - quiet[0])
    return result


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop", choices=["model"], help="stop before the transistor decks")
    args = parser.parse_args()
    env = corner()
    work, vdd = env["dir"], env["vdd"]
    # `make quiet-eye` sets LANE_DECKS=quiet: the write deck alone with quiet neighbours
    quiet = os.environ.get("LANE_DECKS", "") == "quiet"
    if os.environ.get("LANE_DECKS", "") not in ("", "quiet"):
        raise BenchError(f"LANE_DECKS={os.environ['LANE_DECKS']} is not a deck set of this bench")
    write_bits = prbs7(WRITE_SEED, 16 * BURST_WORDS)
    read_bits = prbs7(READ_SEED, 16 * BURST_WORDS)
    threads = lane_threads()

    with concurrent.futures.ThreadPoolExecutor(threads) as pool:
        if not quiet:
            params = model.characterise(env, work / "model", threads=threads)
            driver = driver_delay(work / "model", vdd)
            tx_delay = float(params["tx_delay"]) + driver
            figure("tx_delay_ps", tx_delay * 1e12)
        else:
            # the receiver is only the pad's load here, so a mid-scale Vref serves
            tx_delay, codes = tx_characterise(env, work / "tx_delay"), {"dly": 0, "vref": 32, "slip": 0, "vref_level": vdd / 2}
        # the model's read waves take the read aggressors' offset, so both benches sweep the read channel;
        # the write sweep serves the write deck alone
        if quiet or args.stop == "model":
            write_sweep = {"lead": 0.0, "pad_offset": 0.0}
        else:
            r_up, r_down = driver_resistance(env, work / "driver")
            write_sweep = aggressor_sweep(env, work / "sweep", (r_up + r_down) / 2, write_bits, pool)
            figure("wr_aggressor_offset_ps", write_sweep["pad_offset"] * 1e12)
            figure("wr_eye_channel_ui", write_sweep["eye"] / UI)
        if not quiet:
            read_sweep = aggressor_sweep(env, work / "read_sweep", None, read_bits, pool, "read")
            figure("rd_aggressor_offset_ps", read_sweep["pad_offset"] * 1e12)
            # the read deck's aggressors lead its victim at the DRAM's sources by a step of the sweep's grid,
            # printed in full so that `make read-window` rebuilds the same deck
            figure("rd_aggressor_lead_ps", read_sweep["source_offset"] * 1e12, digits=9)
            figure("rd_eye_channel_ui", read_sweep["eye"] / UI)
    plans = {"write": write_plan(tx_delay, write_sweep["lead"], aggressors=not quiet)}
    if not quiet:
        plans["read"] = read_plan(aggressor_lead=read_sweep["source_offset"])

    outcome = None
    if not quiet:
        # hs_train on the model chooses the codes that the transistor decks run with
        bursts = model_bursts(plans["write"].writes[0], plans["read"].reads[0], write_sweep["pad_offset"],
                              read_sweep["pad_offset"], driver)
        outcome = model.run(env, work / "model", params, bursts, threads=threads, supply=args.stop == "model")
        for name in MODEL_FIGURES + (SUPPLY_FIGURES if args.stop == "model" else ()):
            figure(name, outcome["figures"][name])
        if args.stop == "model" and "deskew_err_ps" in outcome["figures"]:
            figure("deskew_err_ps", outcome["figures"]["deskew_err_ps"])
        chosen = outcome["codes"]
        codes = {"dly": int(chosen["dly"]), "vref": int(chosen["vref"]), "slip": int(chosen["slip"][0])}
        codes["vref_level"] = float(params["vref_level"][codes["vref"]])
        figure("bit_slip", codes["slip"])
        apertures = (float(params["slicer_aperture_rise"]), float(params["slicer_aperture_fall"]))
        figure("aperture_rise_ps", apertures[0] * 1e12)
        figure("aperture_fall_ps", apertures[1] * 1e12)
        model_left, model_right = model_read_slack(outcome["waves"]["read"], outcome["clocks"], plans["read"].reads[0],
                                                   codes["slip"], codes["vref_level"], apertures)
        figure("rd_slack_left_ps_model", model_left * 1e12)
        figure("rd_slack_right_ps_model", model_right * 1e12)
    else:
        figure("tx_delay_ps", tx_delay * 1e12)
    if args.stop == "model":
        return

    logic = work / "logic"
    transmit_words(logic, WRITE_SEED, BURST_WORDS)
    for name, plan in plans.items():
        (work / name).mkdir(parents=True, exist_ok=True)
        kind = "read" if name == "read" else "write"
        leaves = {"write": "the strobe path (in reset, loading only the RDQS pads), the slicer clocks, held at "
                           "div2's reset levels, and the Vref DAC, a source at its level; neighbours "
                           + ("quiet" if quiet else "switching"),
                  "read": "ser16to4, the CML muxes, cml2cmos and the WDQS path; tx_driver is fed by a bench inverter"}[kind]
        title = f"lane {name} at {env['corner']}, one 16-word burst; leaves out {leaves}"
        (work / name / "deck.sp").write_text(lane_deck(env, plan, codes, False, title, kind))
    with concurrent.futures.ThreadPoolExecutor(min(threads, len(plans))) as pool:
        jobs = {name: pool.submit(run, work / name / "deck.sp", work / name / "run.log") for name in plans}
        for job in jobs.values():
            job.result()

    if quiet:
        result = measure_write(env, work, plans["write"], "write")
        figure("wr_errors_quiet", result["errors"])
        figure("wr_eye_quiet_ui", result["eye"] / UI)
        figure("bits_quiet", result["bits"])
        return

    # WRITE
    written = measure_write(env, work, plans["write"], "write")
    write_figures(written)
    strobe_scan_figures(env, work, plans["write"], written)
    eye_plot(work / "eye_write.png", written["time"], written["pad"], written["origin"], written["bits"],
             f"write, DRAM-side pad, {env['corner']}, schematic, {written['bits']} bits", vdd)

    # READ
    read = measure_read(env, work, logic, plans["read"], codes, apertures)
    figure("rd_errors", read["errors"])
    figure("rd_eye_ui", read["eye"] / UI)
    figure("rd_slack_left_ps", read["left"] * 1e12)
    figure("rd_slack_right_ps", read["right"] * 1e12)
    eye_plot(work / "eye_read.png", read["time"], read["pad"], read["origin"], len(plans["read"].reads[0]["bits"]),
             f"read, host-side pad, {env['corner']}, schematic, {len(plans['read'].reads[0]['bits'])} bits", vdd)
    figure("bits_each_way", min(written["bits"], read["bits"]))
    figure("wr_energy_pj_bit", written["energy"] * 1e12)
    figure("rd_energy_pj_bit", read["energy"] * 1e12)
    figure("energy_pj_bit", max(written["energy"], read["energy"]) * 1e12)
    figure("tx_standing_mw", written["tx_standing"] * 1e3)
    figure("rx_standing_mw", read["rx_standing"] * 1e3)
    for name, power in slice_power(written, read).items():
        figure(f"{name}_mw", power * 1e3)

    # MODEL AGAINST TRANSISTORS
    if outcome is None:
        return
    waves = outcome["waves"]
    error, width = eye_error(waves["write"], plans["write"].writes[0], vdd / 2, written["eye"])
    figure("wr_eye_model_ui", width / UI)
    figure("wr_eye_err_pct", error)
    error, width = eye_error(waves["read"], plans["read"].reads[0], vdd / 2, read["eye"])
    figure("rd_eye_model_ui", width / UI)
    figure("rd_eye_err_pct", error)
    # the model's sampling instant, placed at its left slack from the transistor eye's left edge
    figure("center_err_ps", (model_left - (read["left"] + read["right"]) / 2) * 1e12)
    figure("read_slack_left_err_pct", slack_error(model_left, read["left"]))
    figure("read_slack_right_err_pct", slack_error(model_right, read["right"]))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        fail(error)
