import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib.spice import BenchError, corner, crossings, fail, figure, read_raw, run  # noqa: E402

DUMMIES = Path(__file__).resolve().parent / "spice" / "rck_dummies.spice"
UI = 125e-12
PERIOD = 4 * UI           # rck, 2 GHz
EDGE = 25e-12             # bench source edges, 0-100 %
DATA_EDGE = 30e-12        # the DRAM driver's edge, for the aperture sweep
CLOCK_OHMS = 100
DATA_OHMS = 50
CODE_OHMS = 100
OVERDRIVE = 25e-3
STEP = 1e-12

# code sweep: every code held long enough to settle to well under 0.1 mV
HOLD = 6e-9
# enable: pd falls, vref settles, then a 10 uA step gives the output resistance
PD_FALL = 0.5e-9
PROBE_STEP = 12e-9
PROBE_AMPS = 10e-6
ENABLE_STOP = 20e-9

# clocking: div2 is held in reset with the strobe parked, then its first ck rise starts rck0
RESET_RELEASE = 100e-12
FIRST_CK = 300e-12
DIV2_GUESS = 90e-12       # ck rise to rck0 rise, only to place the resolve deck's input changes
SAMPLE_AFTER = PERIOD / 2  # q is read this long after its own rck rise
RESOLVE_CYCLES = 3        # cycle 0 starts the latches, 1 and 2 take -25 mV and +25 mV
COARSE = np.arange(-25e-12, 46e-12, 10e-12)  # aperture sweep, data edge against rck 50 %
REFINE = (("fine", 6), ("finest", 4))  # points inside each bracket: 10 ps, then 1.43 ps, then 0.29 ps
GRID = 0.5e-12            # the final bracket of each direction, at most
SWEEP_PAST = 25e-12       # a sweep deck runs this far past its last decision
SIGMA_ONE_FIN = 20e-3     # the specification's threshold mismatch for a one-fin device
SEEDS = (1, 2, 3, 4)      # one seeded StrongARM each in the offset decks
OFFSET_COARSE = np.linspace(-40e-3, 40e-3, 6)
OFFSET_FINE = 6


# MEASUREMENT

def slower_polarity(rises, falls):
    """Worst time of each q polarity and the slower of the two."""
    if len(rises) == 0 or len(falls) == 0:
        raise BenchError("resolve times of both q polarities are needed")
    rise, fall = float(np.max(rises)), float(np.max(falls))
    return rise, fall, max(rise, fall)


def resolve_times(time, clock, q, wants, vdd, window=SAMPLE_AFTER):
    """clock: rck rise times; wants: +1 where q must rise after that edge, -1 where it must fall."""
    rises, falls = [], []
    for edge, want in zip(clock, wants):
        found = crossings(time, q, vdd / 2, want, edge, edge + window)
        if len(found) != 1:
            raise BenchError(f"q did not go {'high' if want > 0 else 'low'} exactly once after the rck edge at {edge * 1e12:.1f} ps")
        (rises if want > 0 else falls).append(found[0] - edge)
    return slower_polarity(rises, falls)


def hold_droop(time, q, windows):
    """Largest move of q from its level at the start of each window, while the latch holds."""
    droop = 0.0
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if not inside.any():
            raise BenchError("a hold window holds no time points")
        droop = max(droop, float(np.max(np.abs(q[inside] - np.interp(start, time, q)))))
    return droop


def edge_time(time, wave, low, high, start=None, stop=None):
    """10-90 % time of the first rising edge of wave between start and stop."""
    span = high - low
    up = crossings(time, wave, low + 0.9 * span, +1, start, stop)
    down = crossings(time, wave, low + 0.1 * span, +1, start, stop)
    if len(up) == 0 or len(down) == 0 or up[0] < down[0]:
        raise BenchError("no whole rising edge to time")
    return float(up[0] - down[0])


def latched(time, q, at, vdd):
    """Decision held by q at time at, which must lie inside the run."""
    if not time[0] <= at <= time[-1]:
        raise BenchError(f"q read at {at * 1e12:.1f} ps, outside the run")
    return decision(float(np.interp(at, time, q)), vdd)


def decision(level, vdd):
    """+1 or -1 from a latched q level; a level near the middle is undecided and fails."""
    if abs(level - vdd / 2) < vdd / 4:
        raise BenchError(f"q undecided at {level:.3f} V")
    return 1 if level > vdd / 2 else -1


def flip_point(offsets, took_new):
    """Data edge offset where the decision turns from the new level (edge early) to the old
    (edge late): returns the bracket (latest offset that took the new level, earliest that kept
    the old one). A sweep that never flips or flips more than once fails."""
    offsets = np.asarray(offsets, dtype=float)
    took_new = np.asarray(took_new, dtype=bool)
    if offsets.size != took_new.size or offsets.size < 2:
        raise BenchError("aperture sweep needs two or more points")
    order = np.argsort(offsets)
    offsets, took_new = offsets[order], took_new[order]
    if took_new.all() or not took_new.any():
        raise BenchError("the aperture sweep never crossed the sampling instant")
    last_new = int(np.nonzero(took_new)[0][-1])
    first_old = int(np.nonzero(~took_new)[0][0])
    if first_old != last_new + 1:
        raise BenchError("decisions along the aperture sweep flip more than once")
    return float(offsets[last_new]), float(offsets[first_old])


def apertures(*sweeps, grid=GRID):
    """Sampling instant after rck's 50 % point for rising and falling data edges, each the middle
    of its final bracket over all sweeps; a final bracket wider than grid fails."""
    middles = []
    for direction, (low, high) in zip((+1, -1), brackets(sweeps)):
        if high - low > grid:
            raise BenchError(f"the {'rising' if direction > 0 else 'falling'} aperture is bracketed to "
                             f"{(high - low) * 1e12:.2f} ps, wider than {grid * 1e12:.2f} ps")
        middles.append((low + high) / 2)
    return middles[0], middles[1]


def brackets(sweeps):
    """The rising and the falling edges' brackets over all sweeps so far."""
    return [flip_point([value for sweep in sweeps for value in sweep[direction][0]],
                       [value for sweep in sweeps for value in sweep[direction][1]]) for direction in (+1, -1)]


def fine_grid(bracket, count):
    low, high = bracket
    if not high > low:
        raise BenchError("aperture bracket is empty")
    return low + (high - low) * np.arange(1, count + 1) / (count + 1)


def offset_sigma(fins_p, fins_n, one_fin=SIGMA_ONE_FIN):
    """Input-referred offset sigma of a differential pair from each side's threshold sigma."""
    if fins_p < 1 or fins_n < 1:
        raise BenchError("an input device needs one fin or more")
    return float(np.hypot(one_fin / np.sqrt(fins_p), one_fin / np.sqrt(fins_n)))


def subcircuit(text, name):
    """The lines of one subcircuit of a netlist."""
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"subcircuit {name} not in the netlist")
    return found.group(0)


def input_pair_fins(text):
    """nfin of the StrongARM's input devices (on inp and inn) from its subcircuit."""
    fins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Nn" and words[2] in ("inp", "inn"):
            found = re.search(r"\bnfin=(\d+)", line)
            if not found:
                raise BenchError(f"input device without nfin: {line.strip()}")
            fins[words[2]] = int(found.group(1))
    if set(fins) != {"inp", "inn"}:
        raise BenchError("the StrongARM's input pair was not found")
    return fins["inp"], fins["inn"]


def seeded_copy(text, name, rng, one_fin=SIGMA_ONE_FIN):
    """A subcircuit renamed, each device with a threshold shift drawn at 20 mV / sqrt(nfin)."""
    lines, shifts = [], []
    for line in text.splitlines():
        line = re.split(r"\s\$", line, maxsplit=1)[0].rstrip()
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = name
            line = " ".join(words)
        elif words and words[0][0] in "Nn":
            found = re.search(r"\bnfin=(\d+)", line)
            if not found:
                raise BenchError(f"device without nfin: {line}")
            shift = rng.normal(0.0, one_fin / np.sqrt(int(found.group(1))))
            line += f" delvtrand={shift:.6e}"
            shifts.append(shift)
        lines.append(line)
    if not shifts:
        raise BenchError(f"no devices in the subcircuit copied to {name}")
    return "\n".join(lines) + "\n", shifts


def output_capacitors(text):
    """The values of the Vref DAC's capacitors from vref to ground (bypass and wire), as the netlist writes them."""
    found = [words[3] for words in (line.split() for line in subcircuit(text, "vref_dac").splitlines())
             if len(words) >= 4 and words[0][0] in "Cc" and words[1] == "vref" and words[2] in ("vss", "0")]
    if not found:
        raise BenchError("no capacitor on the Vref DAC's output")
    return found


def dac_steps(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.size != 64 or not np.all(np.isfinite(levels)):
        raise BenchError("a level at each of the 64 codes is needed")
    steps = np.diff(levels)
    return float(steps.max()), float(steps.min())


def settle_time(time, wave, start, stop, band):
    """From start until wave stays within band of its level at stop."""
    final = np.interp(stop, time, wave)
    window = (time >= start) & (time <= stop)
    outside = np.nonzero(window & (np.abs(wave - final) > band))[0]
    if len(outside) == 0:
        raise BenchError("the wave never left its final level")
    return float(time[outside[-1] + 1] - start), float(final)


# DECKS

def preamble(title, env):
    # The DAC decoder's stack nodes between two off devices turn to NaN in BSIM-CMG at ff -10 C and
    # the operating point fails: 10 Gohm from every node to ground settles them, and draws 70 pA a node.
    return [title, ".param kwire=1", f".include {env['header']}", f".include {env['netlist']}",
            ".option rshunt=1e10", "vdd vdd 0 {vdd}"]


def code_sources(code, vdd):
    return [line for bit in range(6) for line in (
        f"vc{bit} cs{bit} 0 {vdd * ((code >> bit) & 1):.4g}", f"rc{bit} cs{bit} c{bit} {CODE_OHMS}")]


def pwl(points):
    return " ".join(f"{t:.6g} {v:.5g}" for t, v in points)


def sweep_deck(env):
    vdd = env["vdd"]
    lines = preamble("vref_dac code sweep", env) + ["vpd pd 0 0"]
    for bit in range(6):
        points, level = [(0.0, 0.0)], 0.0
        for code in range(64):
            new = vdd * ((code >> bit) & 1)
            if new != level:
                points += [(code * HOLD, level), (code * HOLD + EDGE, new)]
                level = new
        lines += [f"vc{bit} cs{bit} 0 PWL({pwl(points)})", f"rc{bit} cs{bit} c{bit} {CODE_OHMS}"]
    lines += ["x1 c0 c1 c2 c3 c4 c5 pd vref vdd 0 vref_dac",
              f".tran 10p {64 * HOLD:.6g} 0 200p", ".save v(vref)",
              ".control", "run", "write sweep.raw", ".endc", ".end"]
    return lines


def enable_deck(env, code):
    lines = preamble("vref_dac enable and output resistance", env) + code_sources(code, env["vdd"])
    lines += [f"vpd pds 0 PWL(0 {env['vdd']:.4g} {PD_FALL:.6g} {env['vdd']:.4g} {PD_FALL + EDGE:.6g} 0)",
              f"rpd pds pd {CODE_OHMS}",
              f"iprobe 0 vref PWL(0 0 {PROBE_STEP:.6g} 0 {PROBE_STEP + EDGE:.6g} {PROBE_AMPS:.4g})",
              "x1 c0 c1 c2 c3 c4 c5 pd vref vdd 0 vref_dac",
              f".tran 5p {ENABLE_STOP:.6g} 0 20p", ".save v(vref)",
              ".control", "run", "write enable.raw", ".endc", ".end"]
    return lines


def clock_stage():
    """The strobe after the delay line: complementary ck and ckb from 3-fin inverters (the delay
    line's output stage) into div2, whose outputs reach the slicers through rck_buf as in the lane."""
    lines = ["* STROBE INTO div2, parked with ck low",
             f"vsk sks 0 PULSE({{vdd}} 0 {FIRST_CK - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 4 - EDGE:.6g} {PERIOD / 2:.6g})",
             f"rsk sks skin {CLOCK_OHMS}",
             f"vskb skbs 0 PULSE(0 {{vdd}} {FIRST_CK - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 4 - EDGE:.6g} {PERIOD / 2:.6g})",
             f"rskb skbs skbin {CLOCK_OHMS}"]
    for name, node in (("ck", "skin"), ("ckb", "skbin")):
        lines += [f"Nps{name} {name} {node} vdd vdd pmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u",
                  f"Nns{name} {name} {node} 0 0 nmos_rvt l=20n nfin=3 ASEJ=2.76e-15 ADEJ=2.76e-15 PSEJ=0.366u PDEJ=0.366u",
                  f"cw{name} {name} 0 {{0.15f*kcap*kwire}}"]
    lines += [f"vrst rsts 0 PWL(0 {{vdd}} {RESET_RELEASE:.6g} {{vdd}} {RESET_RELEASE + EDGE:.6g} 0)",
              f"rrst rsts rst {CODE_OHMS}",
              "xdiv ck ckb rst dv0 dv90 dv180 dv270 vdd 0 div2",
              "* SLICER CLOCK BUFFERS, the other 15 DQs' slicer clocks and the logic's capture flop on each"]
    for k in range(4):
        lines += [f"xrb{k} dv{90 * k} rck{90 * k} vdd 0 rck_buf", f"xdum{k} rck{90 * k} vdd 0 rck_dummies",
                  f"crl{k} rck{90 * k} 0 {{1f*kcap}}"]
    return lines


def nominal_rck(k, cycle):
    return FIRST_CK + DIV2_GUESS + k * UI + cycle * PERIOD


def data_points(k, vref, vdd, resolve, offsets, starts_high, rck):
    """Slicer k's input: resolve cycles at vref -+25 mV changing half a period from its samples,
    then one full-swing edge a cycle at rck + offset, alternating in direction."""
    signs = [1 if cycle % 2 == 0 else -1 for cycle in range(resolve)]
    level = vref + OVERDRIVE * signs[0] if resolve else (vdd if starts_high else 0.0)
    points = [(0.0, level)]

    def move(at, new, ramp):
        nonlocal level
        points.extend([(at - ramp / 2, level), (at + ramp / 2, new)])
        level = new

    for cycle in range(1, resolve):
        move(rck(k, cycle) - PERIOD / 2, vref + OVERDRIVE * signs[cycle], EDGE)
    high = starts_high
    if resolve and offsets:
        move(rck(k, resolve) - PERIOD / 2, vdd if high else 0.0, EDGE)
    # a full-swing ramp crosses vref away from its middle when vref is away from VDD/2: the ramp is
    # moved so that its crossing of vref, which the sweep measures, lands at the offset asked for
    lead = DATA_EDGE * (vref / vdd - 0.5)
    for index, offset in enumerate(offsets):
        high = not high
        move(rck(k, resolve + index) + offset - (lead if high else -lead), vdd if high else 0.0, DATA_EDGE)
    return points


def slice_deck(env, code, vref, title, resolve, offsets, rck, stop, output=None, supply=None, temp=None):
    """offsets[k]: slicer k's data edge offsets, one a cycle after the resolve cycles. output: the Vref
    DAC's output resistance, which puts its level behind that resistance and the DAC's own output
    capacitors in place of the DAC. supply and temp move the slice's supply and the junction from the
    corner's; the data keeps the corner's swing, as the DRAM's own supply does."""
    vdd = env["vdd"]
    lines = preamble(title, env) + [f".include {DUMMIES}"]
    if supply is not None:
        lines = [f"vdd vdd 0 {supply:.6g}" if line == "vdd vdd 0 {vdd}" else line for line in lines]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if output is None:
        lines += code_sources(code, vdd) + ["vpd pd 0 0", "x0 c0 c1 c2 c3 c4 c5 pd vref vdd 0 vref_dac"]
    else:
        # The DAC's devices cost four fifths of a sweep deck. Without them the finest deck at tt took
        # the same decisions, with q's crossings within 0.02 ps.
        lines += [f"* VREF DAC AT CODE {code}, its output alone", f"vvr vrs 0 {vref:.6g}", f"rvr vrs vref {output:.6g}"]
        lines += [f"cvr{index} vref 0 {value}" for index, value in enumerate(output_capacitors(Path(env["netlist"]).read_text()))]
    lines += clock_stage()
    lines.append("* SLICERS, each from its own source; slicers 1 and 3 start the sweep high")
    for k in range(4):
        points = data_points(k, vref, vdd, resolve, list(offsets[k]), k % 2 == 1, rck)
        lines += [f"vdq{k} dqs{k} 0 PWL({pwl(points)})", f"rdq{k} dqs{k} dq{k} {DATA_OHMS}",
                  f"xa{k} dq{k} vref rck{90 * k} sp{k} sn{k} vdd 0 strongarm",
                  f"xl{k} sn{k} sp{k} q{k} qb{k} vdd 0 sr_latch",
                  f"cq{k} q{k} 0 {{1f*kcap}}"]
    saves = ["v(vref)"] + [f"v(dq{k}) v(rck{90 * k}) v(q{k})" for k in range(4)]
    lines += [f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}", f".save {' '.join(saves)}",
              ".control", "run", f"write {title.split()[0]}.raw", ".endc", ".end"]
    return lines


def offset_deck(env, vref, seeds, levels, name):
    """Seeded StrongARMs on one rck_buf with the dummy clocks, each input pair between its own
    data source and a shared reference source; levels[k][n] is slicer k's input in cycle n + 1."""
    vdd = env["vdd"]
    strongarm = subcircuit(Path(env["netlist"]).read_text(), "strongarm")
    lines = preamble(f"{name} seeded strongarm offsets", env) + [f".include {DUMMIES}"]
    for seed in seeds:
        lines += seeded_copy(strongarm, f"strongarm_seed{seed}", np.random.default_rng(seed))[0].splitlines()
    first = FIRST_CK
    lines += [f"vcks cks 0 PULSE(0 {{vdd}} {first - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
              f"rcks cks ckin {CLOCK_OHMS}", "xrb ckin ck vdd 0 rck_buf", "xdum ck vdd 0 rck_dummies",
              f"vrf refs 0 {vref:.6g}", f"rrf refs vref {DATA_OHMS}"]
    for k, seed in enumerate(seeds):
        points = [(0.0, vref + levels[k][0])]
        for cycle, level in enumerate(levels[k][1:], start=1):
            change = first + cycle * PERIOD - PERIOD / 2
            points += [(change - EDGE / 2, points[-1][1]), (change + EDGE / 2, vref + level)]
        lines += [f"vdq{k} dqs{k} 0 PWL({pwl(points)})", f"rdq{k} dqs{k} dq{k} {DATA_OHMS}",
                  f"xa{k} dq{k} vref ck sp{k} sn{k} vdd 0 strongarm_seed{seed}",
                  f"xl{k} sn{k} sp{k} q{k} qb{k} vdd 0 sr_latch", f"cq{k} q{k} 0 {{1f*kcap}}"]
    stop = first + (len(levels[0]) - 1) * PERIOD + SAMPLE_AFTER + 150e-12
    saves = ["v(ck)"] + [f"v(q{k})" for k in range(len(seeds))]
    lines += [f".tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}", f".save {' '.join(saves)}",
              ".control", "run", f"write {name}.raw", ".endc", ".end"]
    return lines, stop


def offset_decisions(env, time, data, count, levels):
    """Per slicer, the input levels and whether q stayed low (the input below the slicer's trip point)."""
    clock = crossings(time, data["v(ck)"], env["vdd"] / 2, +1, FIRST_CK - EDGE)
    if len(clock) < len(levels[0]) + 1:
        raise BenchError(f"offset deck: {len(clock)} clock edges, {len(levels[0]) + 1} expected")
    found = []
    for k in range(count):
        low = [latched(time, data[f"v(q{k})"], edge + SAMPLE_AFTER, env["vdd"]) < 0
               for edge in clock[1:len(levels[k]) + 1]]
        found.append((list(levels[k]), low))
    return found


def simulate(env, name, lines, stop, runner=run):
    deck = env["dir"] / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    runner(deck, env["dir"] / f"{name}.log")
    raw = env["dir"] / f"{name}.raw"
    if not raw.exists():
        raise BenchError(f"{name}: no raw file")
    data = read_raw(raw)
    if data["time"][-1] < stop * 0.999:
        raise BenchError(f"{name} stopped at {data['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return data["time"], data


# RUNS

def code_sweep(env, runner=run):
    """Vref at every code 0..63."""
    time, data = simulate(env, "sweep", sweep_deck(env), 64 * HOLD, runner)
    return np.array([np.interp((code + 1) * HOLD - 0.1e-9, time, data["v(vref)"]) for code in range(64)])


def enable(env, code, step, runner=run):
    time, data = simulate(env, "enable", enable_deck(env, code), ENABLE_STOP, runner)
    vref = data["v(vref)"]
    # settled: within half a step of the final level from then on
    settle, final = settle_time(time, vref, PD_FALL + EDGE / 2, PROBE_STEP - 0.1e-9, step / 2)
    loaded = np.interp(ENABLE_STOP - 0.1e-9, time, vref)
    return final, settle, (loaded - final) / PROBE_AMPS


def rck_rises(env, time, data, k, count):
    edges = crossings(time, data[f"v(rck{90 * k})"], env["vdd"] / 2, +1, FIRST_CK)
    if len(edges) < count:
        raise BenchError(f"rck{90 * k}: {len(edges)} rising edges, {count} expected")
    return edges[:count]


def sweep_decisions(env, time, data, first_cycle, offsets):
    """Per data edge direction, the measured offsets and whether q took the new level."""
    vdd, found = env["vdd"], {+1: ([], []), -1: ([], [])}
    for k in range(4):
        clock = rck_rises(env, time, data, k, first_cycle + len(offsets[k]))
        dq = data[f"v(dq{k})"]
        for index in range(len(offsets[k])):
            edge = clock[first_cycle + index]
            crossing = crossings(time, dq, data["v(vref)"][0], 0, edge - PERIOD / 4, edge + PERIOD / 4)
            if len(crossing) != 1:
                raise BenchError(f"slicer {k}: data edge {index} crosses vref {len(crossing)} times")
            direction = 1 if np.interp(crossing[0] + DATA_EDGE, time, dq) > data["v(vref)"][0] else -1
            taken = latched(time, data[f"v(q{k})"], edge + SAMPLE_AFTER, vdd)
            found[direction][0].append(crossing[0] - edge)
            found[direction][1].append(taken == direction)
    return found


def schedule(rising, falling):
    """Offsets a slicer a cycle: slicers 0 and 2 see rising edges on even cycles, 1 and 3 on odd ones,
    and each direction's offsets are dealt out in order."""
    rising, falling = list(rising), list(falling)
    if len(rising) != len(falling) or len(rising) % 2:
        raise BenchError("each edge direction needs the same, even number of offsets")
    offsets = [[], [], [], []]
    for cycle in range(len(rising) // 2):
        for k in range(4):
            pool = rising if (k % 2 == 0) == (cycle % 2 == 0) else falling
            offsets[k].append(pool.pop(0))
    return offsets


def timing(env, code, vref, output, runner=run, dac=True):
    """The slicers' timing with the real rck: div2's output stage, rck_buf and the other DQs' slicer
    clocks, the Vref DAC at code. Resolve times at 25 mV, the latch's hold droop, the rck edge and the
    kickback on vref from one deck, then rising and falling apertures by the large-signal method: full
    swing data edges swept against each slicer's own rck 50 % point, a coarse deck and then a deck for
    each round of REFINE inside the brackets found so far, the last leaving each bracket within GRID.
    The sweep decks hold vref at its level behind output, the DAC's output resistance. Without dac the
    resolve deck does so too and gives no kickback."""
    vdd = env["vdd"]

    # resolve cycles; their rck edges place the aperture sweeps of the decks after them
    stop = nominal_rck(3, RESOLVE_CYCLES - 1) + SAMPLE_AFTER + 200e-12
    time, data = simulate(env, "slice", slice_deck(env, code, vref, "slice resolve", RESOLVE_CYCLES,
                                                   [[], [], [], []], nominal_rck, stop, None if dac else output),
                          stop, runner)
    rises, falls, clocks = [], [], {}
    for k in range(4):
        clocks[k] = rck_rises(env, time, data, k, RESOLVE_CYCLES)
        # cycle 1 takes -25 mV and cycle 2 +25 mV
        rise, fall, _ = resolve_times(time, clocks[k][1:], data[f"v(q{k})"], [-1, +1], vdd)
        rises.append(rise)
        falls.append(fall)
    rise, fall, resolve = slower_polarity(rises, falls)
    # the latch holds from a quarter period after its decision until the next rck edge
    droop = max(hold_droop(time, data[f"v(q{k})"], [(edge + PERIOD / 4, edge + PERIOD) for edge in clocks[k][1:]])
                for k in range(4))
    rck_edge = max(edge_time(time, data[f"v(rck{90 * k})"], 0.0, vdd, clocks[k][1] - PERIOD / 4, clocks[k][1] + PERIOD / 4)
                   for k in range(4))
    before = np.mean(data["v(vref)"][time < FIRST_CK])
    kick = float(np.max(np.abs(data["v(vref)"] - before))) if dac else None

    # the first rck edge after the park comes late, the third is within a fraction of a ps of steady
    steady = {k: clocks[k][2] - 2 * PERIOD for k in range(4)}

    def rck(k, cycle):
        return steady[k] + cycle * PERIOD

    sweeps = []
    for name, points in (("coarse", None),) + REFINE:
        if points is None:
            offsets = schedule(COARSE, COARSE)
        else:
            offsets = schedule(*(fine_grid(bracket, points) for bracket in brackets(sweeps)))
        stop = rck(3, len(offsets[0])) + SAMPLE_AFTER + SWEEP_PAST
        time, data = simulate(env, name, slice_deck(env, code, vref, f"{name} sweep", 1, offsets, rck, stop, output), stop, runner)
        sweeps.append(sweep_decisions(env, time, data, 1, offsets))
    rising, falling = apertures(*sweeps)
    return {"resolve": resolve, "resolve_rise": rise, "resolve_fall": fall, "droop": droop, "rck_edge": rck_edge,
            "kick": kick, "aperture_rise": rising, "aperture_fall": falling, "steady": steady}


MOVED_SPAN = 4e-12            # each side of the aperture, for a supply or junction moved
MOVED_POINTS = (8, 6)         # points a direction: 1.14 ps over the span, then 0.16 ps inside its bracket


def moved_apertures(env, name, code, vref, output, steady, centre, supply=None, temp=None, runner=run):
    """Rising and falling apertures with the slice's supply or the junction moved, from a sweep over
    centre +- MOVED_SPAN and one inside its brackets, on the rck timing of the corner's own run. Vref
    follows the supply, since the DAC's string hangs from it; the data keep their swing."""
    level = vref if supply is None else vref * supply / env["vdd"]
    measured = dict(env, vdd=env["vdd"] if supply is None else supply)
    steady = dict(steady)

    def rck(k, cycle):
        return steady[k] + cycle * PERIOD

    sweeps = []
    for round_name, points in zip(("span", "inside"), MOVED_POINTS):
        if not sweeps:
            grids = [np.linspace(value - MOVED_SPAN, value + MOVED_SPAN, points) for value in centre]
        else:
            grids = [fine_grid(bracket, points) for bracket in brackets(sweeps)]
        offsets = schedule(*grids)
        stop = rck(3, len(offsets[0])) + SAMPLE_AFTER + SWEEP_PAST
        lines = slice_deck(env, code, level, f"{name}_{round_name} sweep", 1, offsets, rck, stop, output, supply, temp)
        time, data = simulate(env, f"{name}_{round_name}", lines, stop, runner)
        sweeps.append(sweep_decisions(measured, time, data, 1, offsets))
        # rck moves with the supply and the junction, so the next round's edges go by this deck's rck
        for k in range(4):
            rises = rck_rises(measured, time, data, k, 1 + len(offsets[k]))[2:]
            steady[k] = float(np.mean(rises - np.arange(2, 2 + len(rises)) * PERIOD))
    middles = []
    for direction in (+1, -1):
        low, high = overlapping_bracket([value for sweep in sweeps for value in sweep[direction][0]],
                                        [value for sweep in sweeps for value in sweep[direction][1]])
        if high - low > GRID:
            raise BenchError(f"{name}: the {'rising' if direction > 0 else 'falling'} aperture is bracketed to "
                             f"{(high - low) * 1e12:.2f} ps, wider than {GRID * 1e12:.2f} ps")
        middles.append((low + high) / 2)
    return middles[0], middles[1]


def overlapping_bracket(offsets, took_new):
    """The flip's bracket from the latest offset that took the new level and the earliest that kept
    the old one. At points 0.16 ps apart a decision may turn back once (seen at tt + 20 C), so the two
    may cross, and then the flip lies between them the other way round."""
    offsets = np.asarray(offsets, dtype=float)
    took_new = np.asarray(took_new, dtype=bool)
    if offsets.size != took_new.size or took_new.all() or not took_new.any():
        raise BenchError("the aperture sweep never crossed the sampling instant")
    latest_new, earliest_old = float(offsets[took_new].max()), float(offsets[~took_new].min())
    return min(latest_new, earliest_old), max(latest_new, earliest_old)


def main():
    env = corner()
    vdd = env["vdd"]
    levels = code_sweep(env)
    step_max, step_min = dac_steps(levels)
    code = int(np.argmin(np.abs(levels - vdd / 2)))
    vref, settle, resistance = enable(env, code, float(np.mean(np.diff(levels))))
    slicers = timing(env, code, vref, resistance)

    # seeded offsets: a coarse then a fine sweep of each slicer's input level
    coarse = [list(OFFSET_COARSE)] * len(SEEDS)
    lines, stop = offset_deck(env, vref, SEEDS, [[0.0] + row for row in coarse], "offset")
    time, data = simulate(env, "offset", lines, stop)
    first = offset_decisions(env, time, data, len(SEEDS), coarse)
    fine = [list(fine_grid(flip_point(*sweep), OFFSET_FINE)) for sweep in first]
    lines, stop = offset_deck(env, vref, SEEDS, [[0.0] + row for row in fine], "offset_fine")
    time, data = simulate(env, "offset_fine", lines, stop)
    second = offset_decisions(env, time, data, len(SEEDS), fine)
    seeded = [round(float(np.mean(flip_point(a[0] + b[0], a[1] + b[1]))), 6) for a, b in zip(first, second)]

    fins = input_pair_fins(subcircuit(Path(env["netlist"]).read_text(), "strongarm"))
    figure("t_resolve_ps", slicers["resolve"] * 1e12)
    figure("t_resolve_rise_ps", slicers["resolve_rise"] * 1e12)
    figure("t_resolve_fall_ps", slicers["resolve_fall"] * 1e12)
    figure("aperture_ps", max(slicers["aperture_rise"], slicers["aperture_fall"]) * 1e12)
    figure("aperture_rise_ps", slicers["aperture_rise"] * 1e12)
    figure("aperture_fall_ps", slicers["aperture_fall"] * 1e12)
    figure("rck_edge_ps", slicers["rck_edge"] * 1e12)
    figure("q_hold_droop_mv", slicers["droop"] * 1e3)
    figure("slicer_offset_sigma_mv", offset_sigma(*fins) * 1e3)
    for seed, offset in zip(SEEDS, seeded):
        figure(f"offset_seed{seed}_mv", offset * 1e3)
    figure("offset_seeds_rms_mv", float(np.sqrt(np.mean(np.square(seeded)))) * 1e3)
    figure("kickback_mv", slicers["kick"] * 1e3)
    figure("vref_min_v", float(levels.min()))
    figure("vref_max_v", float(levels.max()))
    figure("vref_step_max_mv", step_max * 1e3)
    figure("vref_step_min_mv", step_min * 1e3)
    figure("vref_code", code)
    figure("vref_settle_ns", settle * 1e9)
    figure("vref_rout_ohm", resistance)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(error)
