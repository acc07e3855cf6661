import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib.spice import BenchError, corner, crossings, fail, figure, read_raw, run  # noqa: E402

UI = 125e-12
EDGE = 20e-12             # bench data and oe edges, 0-100 %
SOURCE_OHMS = 100
START = 200e-12
# 4 UI runs settle at the rails, so 20 and 80 % of vdd are reached on every edge
BITS = [0] * 4 + [1] * 4 + [0] * 4 + [1] * 4 + [0, 1, 0, 1, 1, 0, 0, 1] + [0] * 4
EDGE_END = START + len(BITS) * UI
# release: pad driven high, oe falls; in toggles while released; again from pad low
OE_FALL_HIGH = EDGE_END + 400e-12
IN_WHILE_OFF = OE_FALL_HIGH + 1.2e-9
OE_RISE = IN_WHILE_OFF + 1.0e-9
OE_FALL_LOW = OE_RISE + 1.0e-9
STOP = OE_FALL_LOW + 1.5e-9
OFF_MARGIN = 0.1          # a released output gate is within this of its off rail
CHANNEL = ["channel/interposer.spice", "channel/dram_io.spice"]


def pwl(name, node, steps, vdd):
    points, level = [(0.0, steps[0][1])], steps[0][1]
    for time, new in steps[1:]:
        if new != level:
            points += [(time, level * vdd), (time + EDGE, new * vdd)]
            level = new
    points[0] = (0.0, steps[0][1] * vdd)
    text = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
    return [f"v{name} {name}_src 0 PWL({text})", f"r{name} {name}_src {node} {SOURCE_OHMS}"]


def inverter(name, out, gate, fins):
    area, perimeter = f"{fins * 0.92:.4g}e-15", f"{fins * 0.122:.4g}u"
    junctions = f"ASEJ={area} ADEJ={area} PSEJ={perimeter} PDEJ={perimeter}"
    return [f"N{name}p {out} {gate} vdd vdd pmos_rvt l=20n nfin={fins} {junctions}",
            f"N{name}n {out} {gate} 0 0 nmos_rvt l=20n nfin={fins} {junctions}"]


def resistance_deck(env):
    lines = ["tx_driver output resistance", ".param kwire=1", f".include {env['header']}", f".include {env['netlist']}",
             "vdd vdd 0 {vdd}", "voe oe 0 {vdd}", "vin in 0 {vdd}", "vpad pad 0 {vdd/2}",
             "x1 in oe pad vdd 0 tx_driver",
             ".control", "op", "echo pull_up_current $&i(vpad)", "alter vin dc = 0", "op",
             "echo pull_down_current $&i(vpad)", ".endc", ".end"]
    path = env["dir"] / "driver_resistance.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def edge_deck(env):
    vdd = env["vdd"]
    # the bench inverter stands in for cml2cmos's output stage, so the source is inverted; after the
    # pattern in stays high through the first release, falls while released, and stays low
    steps = [(0.0, 1 - BITS[0])] + [(START + n * UI - EDGE / 2, 1 - bit) for n, bit in enumerate(BITS)]
    steps += [(EDGE_END, 0), (IN_WHILE_OFF - EDGE / 2, 1)]
    oe = [(0.0, 1), (OE_FALL_HIGH - EDGE / 2, 0), (OE_RISE - EDGE / 2, 1), (OE_FALL_LOW - EDGE / 2, 0)]
    lines = ["tx_driver edge and release", ".param kwire=1", f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {Path.cwd() / name}" for name in CHANNEL]
    lines += ["vdd vdd 0 {vdd}", "* DATA, THROUGH A CML2CMOS-SIZED INVERTER"]
    lines += pwl("data", "inx", steps, vdd)
    lines += inverter("drive", "in", "inx", 4)
    lines += ["* OUTPUT ENABLE"]
    lines += pwl("oe", "oe", oe, vdd)
    lines += ["* DRIVER, LINE, DRAM RECEIVER",
              "x1 in oe dq_h vdd 0 tx_driver",
              "xline dq_h ag1_h ag2_h wt_h wc_h rt_h rc_h dq_d ag1_d ag2_d wt_d wc_d rt_d rc_d interposer",
              "xdram 0 0 dq_d vdd dram_io",
              "* QUIET NEIGHBOURS, HELD LOW BY 40 OHM DRIVERS"]
    lines += [f"r{net} {net} 0 40" for net in ("ag1_h", "ag2_h", "wt_h", "wc_h", "rt_h", "rc_h")]
    lines += [f".tran 1p {STOP:.6g} 0 1p", ".save v(in) v(oe) v(dq_h) v(dq_d) v(x1.pg) v(x1.ng)",
              ".control", "run", "write driver_edge.raw", ".endc", ".end"]
    path = env["dir"] / "driver_edge.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def resistances(text, vdd):
    """Pull-up and pull-down resistance from the pad source's currents with the pad held at vdd/2."""
    currents = {}
    for name in ("pull_up_current", "pull_down_current"):
        found = re.search(rf"^{name} (\S+)", text, re.M)
        if not found:
            raise BenchError(f"{name} missing from the log")
        try:
            currents[name] = float(found.group(1))
        except ValueError:
            raise BenchError(f"{name} is not a number: {found.group(1)}") from None
    # the pull-up sources current into the pad source, the pull-down sinks it
    if currents["pull_up_current"] <= 0 or currents["pull_down_current"] >= 0:
        raise BenchError("pad currents have the wrong sign for a pull-up and a pull-down")
    half = vdd / 2
    return half / currents["pull_up_current"], half / -currents["pull_down_current"]


def measure_resistance(env):
    deck = resistance_deck(env)
    return resistances(run(deck, env["dir"] / "driver_resistance.log"), env["vdd"])


def overshoot(time, wave, vdd, start, stop):
    """How far the pad goes above vdd and below 0 between start and stop (negative: it stays inside)."""
    span = (time >= start) & (time <= stop)
    if span.sum() < 2:
        raise BenchError("no pad samples for the overshoot")
    return float(wave[span].max() - vdd), float(-wave[span].min())


def edge_times(time, wave, vdd):
    low, high = 0.2 * vdd, 0.8 * vdd
    rises, falls = [], []
    for n in range(1, len(BITS)):
        if BITS[n] == BITS[n - 1] or n < 4 or BITS[n - 4:n] != [BITS[n - 1]] * 4:
            continue
        begin = START + n * UI - UI / 2
        end = begin + 2 * UI
        if BITS[n]:
            t20 = crossings(time, wave, low, +1, begin, end)
            t80 = crossings(time, wave, high, +1, begin, end)
            if len(t20) == 0 or len(t80) == 0:
                raise BenchError(f"rising edge {n} missing at the DRAM pad")
            rises.append(t80[0] - t20[-1])
        else:
            t80 = crossings(time, wave, high, -1, begin, end)
            t20 = crossings(time, wave, low, -1, begin, end)
            if len(t20) == 0 or len(t80) == 0:
                raise BenchError(f"falling edge {n} missing at the DRAM pad")
            falls.append(t20[0] - t80[-1])
    if len(rises) < 2 or len(falls) < 2:
        raise BenchError("too few settled edges at the DRAM pad")
    return max(rises), max(falls)


def release_time(time, wave, oe, level, direction, vdd, t_fall):
    oe_times = crossings(time, oe, vdd / 2, -1, t_fall - 100e-12, t_fall + 100e-12)
    if len(oe_times) != 1:
        raise BenchError("oe fall not found")
    off = crossings(time, wave, level, direction, oe_times[0], oe_times[0] + 1.5e-9)
    if len(off) == 0:
        raise BenchError("an output gate never reached its off level")
    return off[0] - oe_times[0]


def main():
    env = corner()
    vdd = env["vdd"]
    r_up, r_down = measure_resistance(env)

    deck = edge_deck(env)
    run(deck, env["dir"] / "driver_edge.log")
    if not (env["dir"] / "driver_edge.raw").exists():
        raise BenchError("no raw file from the edge deck")
    raw = read_raw(env["dir"] / "driver_edge.raw")
    time = raw["time"]
    if time[-1] < STOP * 0.999:
        raise BenchError("edge deck stopped early")
    rise, fall = edge_times(time, raw["v(dq_d)"], vdd)
    release_high = release_time(time, raw["v(x1.pg)"], raw["v(oe)"], vdd - OFF_MARGIN, +1, vdd, OE_FALL_HIGH)
    release_low = release_time(time, raw["v(x1.ng)"], raw["v(oe)"], OFF_MARGIN, -1, vdd, OE_FALL_LOW)
    # pad movement when in toggles with both outputs off
    before = np.interp(IN_WHILE_OFF - 50e-12, time, raw["v(dq_h)"])
    after = np.interp(IN_WHILE_OFF + 400e-12, time, raw["v(dq_h)"])

    high, low = overshoot(time, raw["v(dq_d)"], vdd, START, OE_FALL_HIGH)

    figure("r_up_ohm", r_up)
    figure("r_down_ohm", r_down)
    figure("edge_2080_ps", max(rise, fall) * 1e12)
    figure("edge_rise_ps", rise * 1e12)
    figure("edge_fall_ps", fall * 1e12)
    figure("release_ns", max(release_high, release_low) * 1e9)
    figure("released_pad_step_mv", abs(after - before) * 1e3)
    figure("overshoot_high_mv", high * 1e3)
    figure("overshoot_low_mv", low * 1e3)
    figure("overshoot_mv", max(high, low) * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        fail(error)
