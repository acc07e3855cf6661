import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib.spice import BenchError, corner, crossings, fail, figure, read_raw, run  # noqa: E402

UI = 125e-12
PERIOD = 4 * UI
EDGE = 25e-12             # phase and data source edges, 0-100 %
CLOCK_OHMS = 100
DATA_OHMS = 50
CODE_OHMS = 100
OVERDRIVE = 25e-3
TARGET_VREF = 0.35
# code sweep: every code held long enough to settle to well under 0.1 mV
HOLD = 6e-9
# enable: pd falls, vref settles, then a 10 uA step gives the output resistance
PD_FALL = 0.5e-9
PROBE_STEP = 12e-9
PROBE_AMPS = 10e-6
ENABLE_STOP = 20e-9
# slicers: ck_k rises at FIRST_EDGE + k * UI; the pad alternates every 4 UI so that every
# slicer sees +25 mV and -25 mV on alternate cycles and its latch toggles each time
FIRST_EDGE = 400e-12
CYCLES = 6
SLICE_STOP = FIRST_EDGE + (CYCLES - 1) * PERIOD + 3 * UI + PERIOD / 2


def preamble(title, env):
    # The DAC decoder's stack nodes between two off devices turn to NaN in BSIM-CMG at ff -10 C and
    # the operating point fails: 10 Gohm from every node to ground settles them, and draws 70 pA a node.
    return [title, ".param kwire=1", f".include {env['header']}", f".include {env['netlist']}",
            ".option rshunt=1e10", "vdd vdd 0 {vdd}"]


def code_sources(code, vdd):
    return [line for bit in range(6) for line in (
        f"vc{bit} cs{bit} 0 {vdd * ((code >> bit) & 1):.4g}", f"rc{bit} cs{bit} c{bit} {CODE_OHMS}")]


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
        text = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
        lines += [f"vc{bit} cs{bit} 0 PWL({text})", f"rc{bit} cs{bit} c{bit} {CODE_OHMS}"]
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


def pad_level(time_index):
    """+1 or -1 for UI number time_index counted from ck0's first rise."""
    return 1 if (time_index // 4) % 2 == 0 else -1


def slice_deck(env, code, vref):
    vdd = env["vdd"]
    lines = preamble("strongarm and sr_latch, four phases on one vref", env) + code_sources(code, vdd)
    lines += ["vpd pd 0 0", "x0 c0 c1 c2 c3 c4 c5 pd vref vdd 0 vref_dac", "* PHASES"]
    for k in range(4):
        delay = FIRST_EDGE + k * UI - EDGE / 2
        lines += [f"vck{k} cks{k} 0 PULSE(0 {{vdd}} {delay:.6g} {EDGE:.6g} {EDGE:.6g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
                  f"rck{k} cks{k} ck{k} {CLOCK_OHMS}"]
    # the pad changes halfway between sampling edges
    points, level = [(0.0, vref + OVERDRIVE * pad_level(0))], pad_level(0)
    for index in range(1, 4 * CYCLES + 1):
        new = pad_level(index)
        if new != level:
            change = FIRST_EDGE + index * UI - UI / 2 - EDGE / 2
            points += [(change, vref + OVERDRIVE * level), (change + EDGE, vref + OVERDRIVE * new)]
            level = new
    text = " ".join(f"{t:.6g} {v:.5g}" for t, v in points)
    lines += ["* HOST PAD", f"vdq dqs 0 PWL({text})", f"rdq dqs dq {DATA_OHMS}", "* SLICERS"]
    for k in range(4):
        lines += [f"xa{k} dq vref ck{k} sp{k} sn{k} vdd 0 strongarm",
                  f"xl{k} sn{k} sp{k} q{k} qb{k} vdd 0 sr_latch",
                  f"cq{k} q{k} 0 1f"]
    saves = " ".join(["v(vref)", "v(dq)"] + [f"v(ck{k}) v(q{k})" for k in range(4)])
    lines += [f".tran 1p {SLICE_STOP:.6g} 0 1p", f".save {saves}",
              ".control", "run", "write slice.raw", ".endc", ".end"]
    return lines


def simulate(env, name, lines):
    deck = env["dir"] / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    run(deck, env["dir"] / f"{name}.log")
    raw = env["dir"] / f"{name}.raw"
    if not raw.exists():
        raise BenchError(f"{name}: no raw file")
    data = read_raw(raw)
    return data["time"], data


def code_sweep(env):
    time, data = simulate(env, "sweep", sweep_deck(env))
    if time[-1] < 64 * HOLD * 0.999:
        raise BenchError("code sweep stopped early")
    levels = np.array([np.interp((code + 1) * HOLD - 0.1e-9, time, data["v(vref)"]) for code in range(64)])
    return levels


def enable(env, code, step):
    time, data = simulate(env, "enable", enable_deck(env, code))
    if time[-1] < ENABLE_STOP * 0.999:
        raise BenchError("enable deck stopped early")
    vref = data["v(vref)"]
    final = np.interp(PROBE_STEP - 0.1e-9, time, vref)
    # settled: within half a step of the final level from then on
    window = (time >= PD_FALL) & (time < PROBE_STEP)
    outside = np.nonzero(window & (np.abs(vref - final) > step / 2))[0]
    if len(outside) == 0 or np.abs(vref[window][0] - final) <= step / 2:
        raise BenchError("vref never left its final level after pd fell")
    settle = time[outside[-1] + 1] - (PD_FALL + EDGE / 2)
    loaded = np.interp(ENABLE_STOP - 0.1e-9, time, vref)
    return final, settle, (loaded - final) / PROBE_AMPS


def resolve_times(env, time, data):
    vdd = env["vdd"]
    rises, falls = [], []
    for k in range(4):
        last = FIRST_EDGE + (CYCLES - 1) * PERIOD + k * UI + UI / 2
        edges = crossings(time, data[f"v(ck{k})"], vdd / 2, +1, stop=last)
        if len(edges) != CYCLES:
            raise BenchError(f"ck{k}: {len(edges)} rising edges, {CYCLES} expected")
        for cycle, edge in enumerate(edges):
            if cycle == 0:
                continue  # the latch's start state is not known
            want = pad_level(4 * cycle + k)
            q = crossings(time, data[f"v(q{k})"], vdd / 2, want, edge, edge + PERIOD / 2)
            if len(q) != 1:
                raise BenchError(f"slicer {k}, cycle {cycle}: q did not go {'high' if want > 0 else 'low'} once")
            (rises if want > 0 else falls).append(q[0] - edge)
    return max(rises), max(falls)


def main():
    env = corner()
    levels = code_sweep(env)
    steps = np.diff(levels)
    code = int(np.argmin(np.abs(levels - TARGET_VREF)))
    final, settle, resistance = enable(env, code, float(np.mean(steps)))

    time, data = simulate(env, "slice", slice_deck(env, code, final))
    if time[-1] < SLICE_STOP * 0.999:
        raise BenchError("slicer deck stopped early")
    rise, fall = resolve_times(env, time, data)
    vref = data["v(vref)"]
    quiet = np.mean(vref[time < FIRST_EDGE - 100e-12])
    kick = np.max(np.abs(vref[time >= FIRST_EDGE - EDGE] - quiet))

    figure("t_resolve_ps", max(rise, fall) * 1e12)
    figure("t_resolve_rise_ps", rise * 1e12)
    figure("t_resolve_fall_ps", fall * 1e12)
    figure("kickback_mv", kick * 1e3)
    figure("vref_min_v", float(levels.min()))
    figure("vref_max_v", float(levels.max()))
    figure("vref_step_max_mv", float(steps.max()) * 1e3)
    figure("vref_step_min_mv", float(steps.min()) * 1e3)
    figure("vref_code", code)
    figure("vref_settle_ns", settle * 1e9)
    figure("vref_rout_ohm", resistance)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(error)
