import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib.spice import BenchError, corner, crossings, fail, figure, preamble, read_raw, run  # noqa: E402

PS = 1e-12
HALF = 125 * PS          # strobe half period, 4 GHz
SWING = 0.45             # each leg, peak to peak, the low end of the channel's range
EDGE = 30 * PS           # 0-100 % ramp of each leg
STROBE_OHMS = 40         # DRAM driver
CONTROL_OHMS = 100
TMAX = 3 * PS
CODES = 192
TAPS = 25                # taps 0..24 reach the selectors
ROOT = Path(__file__).resolve().parents[1]
PARENTS = [ROOT / "cells" / "rx" / "dline.spice", ROOT / "benches" / "spice" / "rck_dummies.spice"]
SLICER_INPUTS = (0.36, 0.34)   # static dq and vref, so each slicer resolves on every rck edge

# sweep schedule margins
TREE_SETTLE = 40 * PS    # selector nodes follow their taps
PI_CLEAR = 20 * PS       # a measured fall has left the interpolator
CODE_SETTLE = 80 * PS    # code lines, decode, selects and weights settled before an edge reaches them
AFTER_RCK = 30 * PS      # a code's last rck rise complete before div2 is reset
RESET_WIDTH = 40 * PS
RESET_CLEAR = 50 * PS    # reset released before the next rise reaches div2

PHASES = (0, 90, 180, 270)
# Each code, as in a read burst: div2 reset in the park, then three strobe cycles. The first
# edges after a park come late (about 9 ps at ss) and the second still about 2 ps, so the third
# cycle's rise and fall make the measured rck0 and rck90 edges.
CODE_ORDER = (0, 90, 180, 270, 0, 90)
MEASURED = {0: 4, 90: 5}
RESET_RISES = (180, 270)   # div2's reset raises rck180 and rck270 in the park
# One more cycle at the last code after the last park, so that the last code's measured edges
# have a rise behind them in the line as every other code's have (about 0.4 ps at ff).
TRAIL = (0, 90)


# ---------------- DELAY LINE CODE MAP
# Taps 0..24 reach two selector trees, the even taps one and the odd taps the other; the
# interpolator passes from tap coarse to tap coarse + 1, and code3 turns its weights over.

def coarse(code):
    return code >> 3


def tree_taps(code):
    """The taps on the even and the odd tree at this code."""
    c = coarse(code)
    return (c, c + 1) if c % 2 == 0 else (c + 1, c)


def tree_index(code):
    """Each tree's select index (levels 1-4 from bit 0)."""
    c = coarse(code)
    return (c + 1) >> 1, c >> 1


def leaf_tap(tree, index):
    """Tap on a tree's leaf, None for a leaf tied to the parked level."""
    if tree == 0:
        return 2 * index if index <= 12 else None
    return 2 * index + 1 if index <= 11 else None


TREE_LEVELS = 4
TREE_BITS = (3, 4, 5, 6, 7)
WEIGHT_BITS = (0, 1, 2, 3)
WEIGHT_INPUTS = ("a", "b")       # the trees' outputs into the interpolator


def reconnected_taps(old_code, new_code):
    """Every tap that a node on the new paths was connected to before the change, the new taps
    included. Each must be at the parked level when the selects move, or the trees glitch."""
    taps = []
    for tree in (0, 1):
        old, new = tree_index(old_code)[tree], tree_index(new_code)[tree]
        for level in range(TREE_LEVELS + 1):
            mask = (1 << level) - 1
            tap = leaf_tap(tree, (new & ~mask) | (old & mask))
            if tap is not None:
                taps.append(tap)
    return taps


# ---------------- MEASUREMENT

def strobe_edges(time, wave_p, wave_n):
    """Rising and falling zero crossings of the differential strobe."""
    difference = wave_p - wave_n
    return crossings(time, difference, 0.0, +1), crossings(time, difference, 0.0, -1)


def phase_sequence(rises):
    """rises: {phase: array of rise times}. Returns (times, phases) sorted by time."""
    pairs = sorted((float(t), phase) for phase, times in rises.items() for t in times)
    return np.array([t for t, _ in pairs]), [p for _, p in pairs]


def code_delays(rises, edges, codes, start, stop):
    """Delay from each code's measured strobe edges to its rck0 and rck90 rises.

    rises: {phase: rise times}; edges: {'rise': times, 'fall': times} of the strobe. Between
    start and stop the rck rises must run CODE_ORDER, each made by the next strobe edge in
    turn, then the two rises of div2's reset, once a code, and TRAIL at the end; anything else
    (a lost or extra edge, a divider that slipped) is an error. Returns {0: delays, 90: delays}
    in seconds."""
    times, phases = phase_sequence({p: r[(r > start) & (r < stop)] for p, r in rises.items()})
    block = len(CODE_ORDER) + len(RESET_RISES)
    if len(phases) != codes * block + len(TRAIL):
        raise BenchError(f"{len(phases)} rck rises for {codes} codes, expected {codes * block + len(TRAIL)}")
    if tuple(phases[codes * block:]) != TRAIL:
        raise BenchError("rck rises out of order after the last code")
    strobe = np.sort(np.concatenate([edges["rise"], edges["fall"]]))
    strobe = strobe[strobe > start]
    if strobe.size != codes * len(CODE_ORDER) + len(TRAIL):
        raise BenchError(f"{strobe.size} strobe edges for {codes} codes")
    delays = {0: np.zeros(codes), 90: np.zeros(codes)}
    for k in range(codes):
        run = phases[k * block:(k + 1) * block]
        if tuple(run[:len(CODE_ORDER)]) != CODE_ORDER or sorted(run[len(CODE_ORDER):]) != sorted(RESET_RISES):
            raise BenchError(f"rck rises out of order at code {k} of the sweep")
        made = times[k * block:k * block + len(CODE_ORDER)] - strobe[k * len(CODE_ORDER):(k + 1) * len(CODE_ORDER)]
        if np.any(made <= 0):
            raise BenchError("an rck rise before its strobe edge")
        for phase, index in MEASURED.items():
            delays[phase][k] = made[index]
    return delays


def step_extremes(delays):
    """Signed largest and smallest step between adjacent codes over every phase given."""
    if not delays:
        raise BenchError("no delays")
    lengths = {len(d) for d in delays.values()}
    if len(lengths) != 1 or lengths.pop() < 2:
        raise BenchError("phases measured over different or too few codes")
    steps = np.concatenate([np.diff(np.asarray(d, dtype=float)) for d in delays.values()])
    if not np.all(np.isfinite(steps)):
        raise BenchError("a delay is not a number")
    return float(np.max(steps)), float(np.min(steps))


def worst_step(delays):
    """(phase, code, step) of the largest and of the smallest step, for the log."""
    found = []
    for pick in (np.argmax, np.argmin):
        best = None
        for phase, d in delays.items():
            steps = np.diff(d)
            k = int(pick(steps))
            if best is None or pick([best[2], steps[k]]) == 1:
                best = (phase, k, float(steps[k]))
        found.append(best)
    return found


def quadrature_extreme(delays):
    """rck90's delay less rck0's, the code where it is largest in size, signed."""
    skew = np.asarray(delays[90], dtype=float) - np.asarray(delays[0], dtype=float)
    if skew.size == 0 or not np.all(np.isfinite(skew)):
        raise BenchError("no quadrature figure")
    return float(skew[int(np.argmax(np.abs(skew)))])


def code_range(delays):
    """Smallest first-to-last delay over the phases."""
    spans = [float(d[-1] - d[0]) for d in delays.values()]
    if not spans or not np.all(np.isfinite(spans)):
        raise BenchError("no range")
    return min(spans)


def high_time_error(rises, falls, half):
    """Largest |mean high time - half| of a clock, from its rises and the falls after them."""
    highs = []
    for t in rises:
        later = falls[falls > t]
        if later.size:
            highs.append(later[0] - t)
    if len(highs) < 2:
        raise BenchError("too few whole pulses for a duty figure")
    return abs(float(np.mean(highs)) - half)


def phase_error(times, phases, half):
    """Largest gap error between successive rck rises that follow 0, 90, 180, 270 in turn."""
    if len(times) < 5:
        raise BenchError("too few rck rises for a phase figure")
    for a, b in zip(phases, phases[1:]):
        if (a + 90) % 360 != b:
            raise BenchError("rck phases out of order")
    return float(np.max(np.abs(np.diff(times) - half)))


# ---------------- DECKS

def leg_pwl(edges, tstop, positive, vdd):
    """edges: (time of the crossing, rising) for rdqs_t."""
    low, high = vdd / 2 - SWING / 2, vdd / 2 + SWING / 2
    if not positive:
        low, high = high, low
    points = [(0.0, low)]
    for t, rising in edges:
        a, b = (low, high) if rising else (high, low)
        points += [(t - EDGE / 2, a), (t + EDGE / 2, b)]
    points.append((tstop, points[-1][1]))
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def level_pwl(changes, start, tstop, ramp=20 * PS):
    points, level = [(0.0, start)], start
    for t, new in changes:
        if new != level:
            points += [(t, level), (t + ramp, new)]
            level = new
    points.append((tstop, level))
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def deck(env, name, edges, codes, resets, tstop, probes=(), first_code=0, edit=None, loaded=PHASES):
    """codes: (time, code, bits) after first_code at t=0, each moving only the bits named;
    resets: (time, level) after rst high at t=0; edit, if given, rewrites the deck's lines; loaded: the
    phases whose rck carries its slicer and the dummies (every phase's rck_buf loads div2)."""
    vdd = env["vdd"]
    lines = [preamble(f"dline bench, {name}", env).rstrip()]
    lines += [f".include {p}" for p in PARENTS]
    lines += ["", "* SUPPLY, ramped so that the run starts from rest",
              "vdd vdd 0 pwl(0 0 20p {vdd})", "",
              "* STROBE, through the DRAM's 40 ohm, parked t low and c high",
              f"vrt srct 0 pwl({leg_pwl(edges, tstop, True, vdd)})", f"rrt srct inp {STROBE_OHMS}",
              f"vrc srcc 0 pwl({leg_pwl(edges, tstop, False, vdd)})", f"rrc srcc inn {STROBE_OHMS}", "",
              "* CONTROLS, static CMOS levels",
              f"ven srcen 0 {vdd:.4g}", f"ren srcen en {CONTROL_OHMS}",
              f"vrst srcrst 0 pwl({level_pwl(resets, vdd, tstop)})", f"rrst srcrst rst {CONTROL_OHMS}"]
    for bit in range(8):
        changes = sorted((t, vdd * ((c >> bit) & 1)) for t, c, bits in codes if bit in bits)
        lines += [f"vcode{bit} srccode{bit} 0 pwl({level_pwl(changes, vdd * ((first_code >> bit) & 1), tstop)})",
                  f"rcode{bit} srccode{bit} code{bit} {CONTROL_OHMS}"]
    lines += ["", "* STROBE PATH, outb open as in the lane",
              "xamp inp inn en sout soutb vdd 0 strobe_amp",
              "xdl sout code0 code1 code2 code3 code4 code5 code6 code7 dout doutb vdd 0 dline",
              "xdiv dout doutb rst dv0 dv90 dv180 dv270 vdd 0 div2", "",
              "* SLICER CLOCKS, each phase's own slicer and the other 15 DQs' dummies",
              f"vdq dq 0 {SLICER_INPUTS[0]}", f"vvref vref 0 {SLICER_INPUTS[1]}"]
    for phase in PHASES:
        lines.append(f"xrb{phase} dv{phase} rck{phase} vdd 0 rck_buf")
        if phase in loaded:
            lines += [f"xsa{phase} dq vref rck{phase} sp{phase} sn{phase} vdd 0 strongarm",
                      f"xdum{phase} rck{phase} vdd 0 rck_dummies"]
    save = ["v(inp)", "v(inn)", "v(sout)", "v(dout)", "v(doutb)"] + [f"v(rck{p})" for p in PHASES]
    save += list(probes)
    lines += ["", ".save " + " ".join(save), f".tran {TMAX:.6g} {tstop:.9g} 0 {TMAX:.6g}",
              ".control", "run", f"write {name}.raw", ".endc", ".end"]
    if edit is not None:
        lines = edit(lines)
    path = env["dir"] / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    log = run(path, env["dir"] / f"{name}.log")
    if "simulation(s) aborted" in log:
        raise BenchError(f"{name}: simulation aborted")
    wave = read_raw(env["dir"] / f"{name}.raw")
    if wave["time"][-1] < tstop - 1 * PS:
        raise BenchError(f"{name}: stopped at {wave['time'][-1]:.4g} s of {tstop:.4g} s")
    return wave


def rck_rises(env, wave):
    return {p: crossings(wave["time"], wave[f"v(rck{p})"], env["vdd"] / 2, +1) for p in PHASES}


def calibrate(env, edit=None):
    """Code 0 then code 191, each a long toggling run after a park: steady-state delays, the
    first edge after a park, duty and quadrature, and the tap times for the sweep's schedule."""
    cycles = 6
    # the park outlasts the line at code 191 and div2 behind it: about 1.1 ns at ss with doubled wire loads
    t0, park = 400 * PS, 1300 * PS
    edges, resets, codes, parts = [], [(250 * PS, 0.0)], [], []
    start = t0
    for code in (0, CODES - 1):
        parts.append((start, code))
        edges += [(start + i * HALF, i % 2 == 0) for i in range(2 * cycles)]
        end = start + 2 * cycles * HALF + park
        if code == 0:
            resets += [(end - 400 * PS, env["vdd"]), (end - 300 * PS, 0.0)]
            codes.append((end - 350 * PS, CODES - 1, range(8)))
        start = end
    tstop = start
    probes = [f"v(xdl.s{k})" for k in range(TAPS)] + [f"v(xdl.{net})" for net in WEIGHT_INPUTS]
    wave = deck(env, "calibrate", edges, codes, resets, tstop, probes, edit=edit)
    time = wave["time"]
    rise_in, fall_in = strobe_edges(time, wave["v(inp)"], wave["v(inn)"])
    if rise_in.size != 2 * cycles or fall_in.size != 2 * cycles:
        raise BenchError("calibrate: strobe crossings missing")
    rises = rck_rises(env, wave)
    result = {"first_edge": [], "phase": 0.0, "steady": {}}
    for part, (begin, code) in enumerate(parts):
        r = rise_in[part * cycles:(part + 1) * cycles]
        f = fall_in[part * cycles:(part + 1) * cycles]
        window = {p: x[(x > begin) & (x < begin + 2 * cycles * HALF + park)] for p, x in rises.items()}
        if any(window[p].size != cycles // 2 for p in PHASES):
            raise BenchError(f"calibrate: rck rise count wrong at code {code}")
        # rck0 rises on rises 1, 3, 5; rck90 on falls 1, 3, 5
        first = window[0][0] - r[0]
        steady = {0: window[0][-1] - r[-2], 90: window[90][-1] - f[-2]}
        result["steady"][code] = steady
        result["first_edge"].append(first - steady[0])
        times, phases = phase_sequence(window)
        # steady cycles only: the first two after a park are in first_edge_ps
        result["phase"] = max(result["phase"], phase_error(times[4:], phases[4:], HALF))
    out = wave["v(sout)"]
    half = env["vdd"] / 2
    highs = crossings(time, out, half, +1, start=rise_in[1], stop=parts[1][0])
    lows = crossings(time, out, half, -1, start=rise_in[1], stop=parts[1][0])
    result["duty"] = high_time_error(highs, lows, HALF)
    # tap and output times after the last rise at code 0, in steady toggling
    ref = rise_in[cycles - 1]
    taps, after = [], ref
    for k in range(TAPS):
        # the line holds more than one cycle: each tap's rise is the first after the last tap's
        hit = crossings(time, wave[f"v(xdl.s{k})"], half, +1, start=after)
        if hit.size == 0:
            raise BenchError(f"calibrate: tap {k} missing")
        taps.append(hit[0] - ref)
        after = hit[0]
    # code 0 passes tap 0 on the first tree
    first = crossings(time, wave[f"v(xdl.{WEIGHT_INPUTS[0]})"], half, +1, start=ref + taps[0])
    if first.size == 0:
        raise BenchError("calibrate: interpolator input missing")
    # the output rise of this edge follows its interpolator input: from tap 0 the line can hold
    # more than a strobe period (256 ps at ss with doubled wire loads)
    dout = crossings(time, wave["v(dout)"], half, +1, start=first[0])
    if dout.size == 0:
        raise BenchError("calibrate: delay line output missing")
    result["to_weights"] = first[0] - ref - taps[0]
    result["taps"] = np.array(taps)
    result["path"] = result["steady"][0][0] - taps[0]     # tap 0 to rck0 at code 0
    result["to_out"] = dout[0] - ref - taps[0]
    return result


def schedule(taps, to_out, to_weights, path, codes):
    """Park between codes, and when each code bit and div2's reset move in it, measured from the
    last fall.

    Tree selects may move once the last fall has passed every tap that the new paths reconnect,
    and must have settled before the next rise reaches the lowest such tap. Weights may move once
    the fall has left the interpolator, and must have settled before the next rise reaches it. A
    bit that feeds both waits for both. div2 is reset once the last rck rise is complete and
    released before the next rise reaches it. One park length serves every code, so each code
    sees the same park and preamble."""
    step = float(np.max(np.diff(taps)))
    gap, plan = HALF, []
    pairs = list(zip(codes, codes[1:])) + [(codes[-1], codes[-1])]
    for old, new in pairs:
        involved = reconnected_taps(old, new)
        ready = {"tree": taps[max(involved)] + TREE_SETTLE,
                 "weights": taps[max(tree_taps(old))] + to_out + PI_CLEAR}
        deadline = {"tree": taps[min(involved)] - step,
                    "weights": taps[min(tree_taps(new))] + to_weights - step}
        times = {}
        for bit in range(8):
            blocks = [block for block, bits in (("tree", TREE_BITS), ("weights", WEIGHT_BITS)) if bit in bits]
            times[bit] = max(ready[block] for block in blocks)
            gap = max(gap, times[bit] + CODE_SETTLE - min(deadline[block] for block in blocks))
        reset = taps[max(tree_taps(old))] + path + step + AFTER_RCK
        release = taps[min(tree_taps(new))] + to_out - RESET_CLEAR     # after the next rise
        gap = max(gap, reset + RESET_WIDTH - release)
        plan.append((times, reset, release))
    return gap, plan


def sweep(env, taps, to_out, to_weights, path, codes, edit=None):
    gap, plan = schedule(taps, to_out, to_weights, path, codes)
    edges, changes, resets = [], [], [(200 * PS, 0.0)]
    begin = 400 * PS
    for index, code in enumerate(codes):
        edges += [(begin + i * HALF, i % 2 == 0) for i in range(len(CODE_ORDER))]
        last_fall = begin + (len(CODE_ORDER) - 1) * HALF
        times, reset, release = plan[index]
        begin = last_fall + gap
        resets += [(last_fall + reset, env["vdd"]), (begin + release, 0.0)]
        if index + 1 < len(codes):
            changes += [(last_fall + t, codes[index + 1], (bit,)) for bit, t in times.items()]
    edges += [(begin + i * HALF, i % 2 == 0) for i in range(len(TRAIL))]
    tstop = begin + len(TRAIL) * HALF + taps[-1] + path + 150 * PS
    # rck180 and rck270 only keep the order here, and rck_buf isolates their slicer loads from div2, so
    # those loads are left out (every delay within 0.0001 ps over codes 0 to 23 at tt, 6 % less CPU)
    wave = deck(env, "sweep", edges, changes, resets, tstop, first_code=codes[0], edit=edit, loaded=MEASURED)
    rise_in, fall_in = strobe_edges(wave["time"], wave["v(inp)"], wave["v(inn)"])
    delays = code_delays(rck_rises(env, wave), {"rise": rise_in, "fall": fall_in}, len(codes),
                         300 * PS, tstop)
    return delays, gap


def main():
    env = corner()
    cal = calibrate(env)
    delays, gap = sweep(env, cal["taps"], cal["to_out"], cal["to_weights"], cal["path"], list(range(CODES)))
    with open(env["dir"] / "dline_delay.csv", "w") as table:
        table.write("code,rck0_ps,rck90_ps\n")
        for code in range(CODES):
            table.write(f"{code},{delays[0][code] / PS:.3f},{delays[90][code] / PS:.3f}\n")

    largest, smallest = step_extremes(delays)
    for label, (phase, code, step) in zip(("largest", "smallest"), worst_step(delays)):
        print(f"# {label} step: rck{phase} code {code} to {code + 1}, {step / PS:.3f} ps")
    span = code_range(delays)
    settle = max(abs(delays[p][k] - cal["steady"][code][p])
                 for p in (0, 90) for k, code in ((0, 0), (CODES - 1, CODES - 1)))
    figure("max_step_ps", largest / PS)
    figure("min_step_ps", smallest / PS)
    figure("range_ps", span / PS)
    figure("mean_step_ps", span / (CODES - 1) / PS)
    figure("range_rck0_ps", float(delays[0][-1] - delays[0][0]) / PS)
    figure("range_rck90_ps", float(delays[90][-1] - delays[90][0]) / PS)
    figure("delay0_ps", cal["steady"][0][0] / PS)
    figure("delay0_rck90_ps", cal["steady"][0][90] / PS)
    figure("first_edge_ps", max(cal["first_edge"], key=abs) / PS)
    figure("sweep_settle_ps", settle / PS)
    figure("div2_phase_err_ps", cal["phase"] / PS)
    figure("rck90_skew_ps", quadrature_extreme(delays) / PS)
    figure("duty_err_ps", cal["duty"] / PS)
    figure("park_ps", gap / PS)
    figure("tap_ps", float(np.mean(np.diff(cal["taps"]))) / PS)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError) as error:
        fail(error)
