import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lib import lane_deck
from lib.spice import BenchError, crossings, preamble, read_raw
from lib.spice import run as ngspice

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
UI = 125e-12
WORD = 16 * UI
NDQ = 16
STEP = 1e-12                  # table step, and the largest time step of the channel decks
HORIZON = 1.0e-9              # length of every edge response
STOP_PAST = 20e-12            # a deck runs this far past the last time read
CHANNEL = ["channel/interposer.spice", "channel/dram_io.spice"]
PARENTS = ["cells/rx/dline.spice"]
STROBE_CODES = [0, 48, 96, 144, 191]
STROBE_DECKS = 1              # decks that share the strobe codes, whatever the thread count
SEEDS = {"tx_skew": 0x5EED01, "slicer_offset": 0x5EED02}
MISMATCH = 0.020              # threshold sigma of a one-fin device, V
SOURCE_OHMS = 100
Q_BER = 7.03

sys.path.insert(0, str(BENCHES))


def finished(path, end):
    wave = read_raw(path)
    if wave["time"][-1] < end - 1e-12:
        raise BenchError(f"{path} ends at {wave['time'][-1] * 1e9:.3f} ns, short of {end * 1e9:.3f} ns")
    return wave


def pwl(name, node, changes, vdd, ramp, start=0, ohms=SOURCE_OHMS):
    """A bench source stepping to each (time, level) with a ramp centred on the time, through a resistor."""
    points, level = [(0.0, start)], start
    for time, new in changes:
        if new != level:
            points += [(time - ramp / 2, level), (time + ramp / 2, new)]
            level = new
    text = " ".join(f"{time * 1e12:.3f}p {value * vdd:.4g}" for time, value in points)
    return f"v{name} {node}_src 0 pwl({text})\nr{name} {node}_src {node} {ohms}\n"


def inverter(name, out, gate, fins):
    area, perimeter = f"{fins * 0.92:.4g}e-15", f"{fins * 0.122:.4g}u"
    junctions = f"ASEJ={area} ADEJ={area} PSEJ={perimeter} PDEJ={perimeter}"
    return (f"N{name}p {out} {gate} vdd vdd pmos_rvt l=20n nfin={fins} {junctions}\n"
            f"N{name}n {out} {gate} 0 0 nmos_rvt l=20n nfin={fins} {junctions}\n")


def simulate(env, folder, name, body, end, saves, tmax=STEP, includes=(), uic=False, supply="vdd vdd 0 {vdd}\n"):
    folder.mkdir(parents=True, exist_ok=True)
    deck = (preamble(f"model characterisation: {name} at {env['corner']}", env)
            + "".join(f".include {ROOT / path}\n" for path in CHANNEL + PARENTS + list(includes)) + supply + body
            # The run may end on a time step of 1e-24 s left over from summing steps of 1 ps, at
            # whatever stop time is set (Timestep too small, seen at tt and ff). It stops 20 steps past
            # the last time read, and a collapse there is not a failure.
            + f".tran 1p {end * 1e12 + STOP_PAST * 1e12:.1f}p 0 {tmax * 1e12:g}p{' uic' if uic else ''}\n.save {' '.join(saves)}\n"
            + f".control\nset filetype=binary\nrun\nwrite {name}.raw\n.endc\n.end\n")
    (folder / f"{name}.sp").write_text(deck)
    ngspice(folder / f"{name}.sp", folder / f"{name}.log", past=end + STEP)
    return finished(folder / f"{name}.raw", end)


def response(time, wave, start):
    """The wave from start on, resampled at STEP over HORIZON, less its level at start."""
    grid = start + np.arange(0.0, HORIZON + STEP / 2, STEP)
    values = np.interp(grid, time, wave)
    return values - values[0]


def one_crossing(time, wave, level, direction, start, stop, what):
    found = crossings(time, wave, level, direction, start, stop)
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} crossings of {level:.3f} V where one was expected")
    return float(found[0])


# CHANNEL
# Victim edges at EDGES[0] (rise) and EDGES[1] (fall), a rise of neighbour 1 at EDGES[2] with the victim
# held low; every edge response has settled within HORIZON of its edge.
EDGES = (0.2e-9, 1.3e-9, 2.4e-9)
CHANNEL_END = 3.5e-9
DRAM_RAMP = 5e-12             # dram_io shapes its own 30 ps edges from a fast data ramp


def read_channel(env, folder):
    """DRAM drivers (40 ohm, 30 ps) to the host pads, where the released tx_drivers and the strobe
    amplifier load the lines. Times count from the DRAM data ramp's centre."""
    vdd = env["vdd"]
    body = pwl("dq", "dq_data", [(EDGES[0], 1), (EDGES[1], 0)], vdd, DRAM_RAMP, ohms=1)
    body += pwl("ag", "ag_data", [(EDGES[2], 1)], vdd, DRAM_RAMP, ohms=1)
    body += pwl("rt", "rt_data", [(EDGES[0], 1), (EDGES[1], 0)], vdd, DRAM_RAMP, ohms=1)
    body += pwl("rc", "rc_data", [(EDGES[0], 0), (EDGES[1], 1)], vdd, DRAM_RAMP, start=1, ohms=1)
    body += ("xch dq_h ag1_h ag2_h wt_h wc_h rt_h rc_h dq_d ag1_d ag2_d wt_d wc_d rt_d rc_d interposer\n"
             "xdq dq_data vdd dq_d vdd dram_io\nxag1 ag_data vdd ag1_d vdd dram_io\nxag2 0 vdd ag2_d vdd dram_io\n"
             "xrt rt_data vdd rt_d vdd dram_io\nxrc rc_data vdd rc_d vdd dram_io\n"
             "xwtd 0 0 wt_d vdd dram_io\nxwcd 0 0 wc_d vdd dram_io\n"
             "xhost 0 0 dq_h vdd 0 tx_driver\nxhag1 0 0 ag1_h vdd 0 tx_driver\nxhag2 0 0 ag2_h vdd 0 tx_driver\n"
             "xwth 0 0 wt_h vdd 0 tx_driver\nxwch 0 0 wc_h vdd 0 tx_driver\n"
             "xamp rt_h rc_h vdd sa sab vdd 0 strobe_amp\n")
    wave = simulate(env, folder, "read_channel", body, CHANNEL_END, ["v(dq_h)", "v(rt_h)", "v(rc_h)"])
    time, pad = wave["time"], wave["v(dq_h)"]
    strobe = wave["v(rt_h)"] - wave["v(rc_h)"]
    delays = [one_crossing(time, strobe, 0.0, +1, EDGES[0], EDGES[1], "RDQS rise at the host") - EDGES[0],
              one_crossing(time, strobe, 0.0, -1, EDGES[1], EDGES[2], "RDQS fall at the host") - EDGES[1]]
    return {"rise": response(time, pad, EDGES[0]), "fall": response(time, pad, EDGES[1]),
            "coupled": response(time, pad, EDGES[2]), "rdqs_delay": float(np.mean(delays)),
            "delay": one_crossing(time, pad, vdd / 2, +1, EDGES[0], EDGES[1], "read victim rise") - EDGES[0]}


def write_channel(env, folder):
    """tx_drivers, each fed by an inverter the size of cml2cmos's output stage, to the DRAM pads,
    where the released DRAM drivers load the lines. Times count from the driver input's 50 % crossing."""
    vdd = env["vdd"]
    ramp = 20e-12
    # the inverters turn each source over, so the sources carry the complement
    body = pwl("dq", "dq_x", [(EDGES[0], 0), (EDGES[1], 1)], vdd, ramp, start=1)
    body += pwl("ag", "ag_x", [(EDGES[2], 0)], vdd, ramp, start=1)
    body += pwl("wt", "wt_x", [(EDGES[0], 0), (EDGES[1], 1)], vdd, ramp, start=1)
    body += pwl("wc", "wc_x", [(EDGES[0], 1), (EDGES[1], 0)], vdd, ramp, start=0)
    body += "vag2 ag2_in 0 0\n"
    for name in ("dq", "ag", "wt", "wc"):
        body += inverter(f"i{name}", f"{name}_in", f"{name}_x", 4)
    body += ("xch dq_h ag1_h ag2_h wt_h wc_h rt_h rc_h dq_d ag1_d ag2_d wt_d wc_d rt_d rc_d interposer\n"
             "xdq dq_in vdd dq_h vdd 0 tx_driver\nxag1 ag_in vdd ag1_h vdd 0 tx_driver\nxag2 ag2_in vdd ag2_h vdd 0 tx_driver\n"
             "xwt wt_in vdd wt_h vdd 0 tx_driver\nxwc wc_in vdd wc_h vdd 0 tx_driver\n"
             "xrth 0 0 rt_h vdd 0 tx_driver\nxrch 0 0 rc_h vdd 0 tx_driver\n"
             "xdram 0 0 dq_d vdd dram_io\nxag1d 0 0 ag1_d vdd dram_io\nxag2d 0 0 ag2_d vdd dram_io\n"
             "xwtd 0 0 wt_d vdd dram_io\nxwcd 0 0 wc_d vdd dram_io\nxrtd 0 0 rt_d vdd dram_io\nxrcd 0 0 rc_d vdd dram_io\n")
    saves = ["v(dq_in)", "v(ag_in)", "v(wt_in)", "v(wc_in)", "v(dq_d)", "v(wt_d)", "v(wc_d)"]
    wave = simulate(env, folder, "write_channel", body, CHANNEL_END, saves)
    time, pad = wave["time"], wave["v(dq_d)"]
    starts = [one_crossing(time, wave["v(dq_in)"], vdd / 2, +1, 0, EDGES[1] - 0.5e-9, "write victim input rise"),
              one_crossing(time, wave["v(dq_in)"], vdd / 2, -1, EDGES[1] - 0.5e-9, EDGES[2] - 0.5e-9, "write victim input fall"),
              one_crossing(time, wave["v(ag_in)"], vdd / 2, +1, EDGES[2] - 0.5e-9, CHANNEL_END, "write neighbour input rise")]
    inputs, strobe = wave["v(wt_in)"] - wave["v(wc_in)"], wave["v(wt_d)"] - wave["v(wc_d)"]
    delays = []
    for direction, low, high in ((+1, 0, EDGES[1] - 0.5e-9), (-1, EDGES[1] - 0.5e-9, EDGES[2])):
        delays.append(one_crossing(time, strobe, 0.0, direction, low, high, "WDQS at the DRAM")
                      - one_crossing(time, inputs, 0.0, direction, low, high, "WDQS driver inputs"))
    return {"rise": response(time, pad, starts[0]), "fall": response(time, pad, starts[1]),
            "coupled": response(time, pad, starts[2]), "wdqs_delay": float(np.mean(delays)),
            "delay": one_crossing(time, pad, vdd / 2, +1, starts[0], starts[1], "write victim rise") - starts[0]}


# TRANSMITTER
TX_SEED = 0x35
TX_WORDS = 3
TX_FIRST_SLOT = 0


def tx_characterise(env, folder):
    """The lane's transmitter with PRBS7 words: the driver input's crossings against the nominal mux slots,
    fitted as a delay, four UI positions, a rise and fall term and a shift after a single-UI bit."""
    from lib.pattern import bits_to_words, prbs7
    vdd = env["vdd"]
    plan = lane_deck.Plan(0.0)
    plan.wave["oe"].step(0.2e-9, 1, 20e-12)
    bits = prbs7(TX_SEED, 16 * TX_WORDS)
    for slot, word in enumerate(bits_to_words(bits), start=TX_FIRST_SLOT):
        plan.dq_words[slot] = word
        plan.strobe_words[slot] = lane_deck.STROBE_WORD
    plan.end = plan.pad_time(TX_FIRST_SLOT + TX_WORDS) + 0.3e-9
    folder.mkdir(parents=True, exist_ok=True)
    deck = lane_deck.lane_deck(env, plan, {}, False, f"model characterisation: transmitter at {env['corner']}", with_rx=False)
    deck = deck.replace(".save ", ".save v(xtx.cdq) v(xtx.cwt) v(xtx.cwc) ", 1)
    (folder / "deck.sp").write_text(deck)
    ngspice(folder / "deck.sp", folder / "run.log")
    wave = finished(folder / "lane.raw", plan.end)
    time = wave["time"]
    start = plan.pad_time(TX_FIRST_SLOT)

    # DQ
    sent = np.concatenate([[0], bits, [0]])
    edges = np.nonzero(sent[1:] != sent[:-1])[0]
    found = crossings(time, wave["v(xtx.cdq)"], vdd / 2, 0, start - UI / 2, start + (len(bits) + 2) * UI)
    if len(found) != len(edges):
        raise BenchError(f"transmitter run: {len(found)} driver input crossings where {len(edges)} were sent")
    offsets = found - (start + edges * UI)
    if np.ptp(offsets) > UI / 2:
        raise BenchError(f"transmitter run: crossings off the slot grid (spread {np.ptp(offsets) * 1e12:.1f} ps)")
    fit = fit_transmit(edges, sent[edges + 1], offsets)

    # WDQS: the strobe's crossings at its driver inputs against the same slots
    strobe = wave["v(xtx.cwt)"] - wave["v(xtx.cwc)"]
    found_strobe = crossings(time, strobe, 0.0, 0, start - UI / 2, start + (len(bits) + 0.5) * UI)
    if len(found_strobe) < len(bits) - 2:
        raise BenchError(f"transmitter run: {len(found_strobe)} WDQS crossings in {len(bits)} UI")
    nearest = np.round((found_strobe - start - fit["tx_delay"]) / UI)
    strobe_offset = float(np.mean(found_strobe - (start + nearest * UI)))
    return {**fit, "wdqs_tx_offset": strobe_offset - fit["tx_delay"], "tx_edges": len(edges),
            "driver_input_slope": edge_slope(time, wave["v(xtx.cdq)"], vdd / 2, start, start + len(bits) * UI)}


def edge_slope(time, wave, level, start, stop):
    """Mean magnitude of the slope at the crossings of level, from the neighbouring time points."""
    found = crossings(time, wave, level, 0, start, stop)
    if len(found) == 0:
        raise BenchError("slope: no crossing")
    slopes = []
    for when in found:
        index = int(np.searchsorted(time, when))
        slopes.append(abs(wave[index] - wave[index - 1]) / (time[index] - time[index - 1]))
    return float(np.mean(slopes))


def fit_transmit(edges, levels, offsets):
    """Least squares: offset = delay + position[edge mod 4] + (rise or fall) + short_run after a single-UI bit,
    the positions summing to zero and rise = -fall."""
    edges, levels, offsets = np.asarray(edges), np.asarray(levels), np.asarray(offsets, dtype=float)
    if len(edges) < 12 or len(edges) != len(offsets) or len(levels) != len(edges):
        raise BenchError(f"transmit fit: {len(edges)} edges, {len(offsets)} offsets")
    run_before = np.diff(np.concatenate([[edges[0] - 16], edges]))
    rows = [np.ones(len(edges))]
    rows += [(edges % 4 == p).astype(float) - (edges % 4 == 3).astype(float) for p in range(3)]
    rows += [np.where(levels == 1, 1.0, -1.0), (run_before == 1).astype(float)]
    design = np.array(rows).T
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise BenchError("transmit fit: the edges do not tell every term apart")
    fit, *_ = np.linalg.lstsq(design, offsets, rcond=None)
    residual = offsets - design @ fit
    return {"tx_delay": float(fit[0]), "tx_position": [float(value) for value in fit[1:4]] + [-float(np.sum(fit[1:4]))],
            "tx_rise": float(fit[4]), "tx_fall": -float(fit[4]), "tx_short_run": float(fit[5]),
            "tx_fit_rms": float(np.sqrt(np.mean(residual ** 2)))}


# STROBE PATH
# One deck runs a list of codes in turn. For each code the strobe is parked and div2 held in reset
# while the code changes, then div2 is released and STROBE_EDGES edges follow, as in a read burst's
# preamble; the last rck edges drain before the next park.
STROBE_SETTLE = 1.5e-9
STROBE_EDGES = 16
PARK_TO_CODE = 0.1e-9
PARK_TO_RELEASE = 0.4e-9
PARK_TO_FIRST = 0.9e-9


RCK_BUFFER = "cells/rx/rck_buf.spice"
RCK_DUMMIES = "benches/spice/rck_dummies.spice"


def clock_tree():
    """div2 onto the rck nets, through rck_buf and the other 15 DQs' slicer clocks where the lane has them."""
    if not (ROOT / RCK_BUFFER).exists():
        return "xdiv dlo dlob rst rck0 rck90 rck180 rck270 vdd 0 div2\n"
    text = "xdiv dlo dlob rst dv0 dv90 dv180 dv270 vdd 0 div2\n"
    for phase in (0, 90, 180, 270):
        text += f"xrb{phase} dv{phase} rck{phase} vdd 0 rck_buf\nxdum{phase} rck{phase} vdd 0 rck_dummies\n"
    return text


def wire_scale(env):
    """kwire as the corner's header sets it (signoff sim --at kwire=2 puts it there), 1 when it is absent."""
    found = re.findall(r"^\.param\s+kwire\s*=\s*([0-9.eE+-]+)", Path(env["header"]).read_text(), re.M | re.I)
    return float(found[-1]) if found else 1.0


def strobe_schedule(codes, wire=1.0):
    schedule, time = [], STROBE_SETTLE
    for code in codes:
        first = time + PARK_TO_FIRST
        # the line's delay grows with its wire load: at ss with kwire 2 code 144 takes 1.04 ns to rck270
        drain = 0.4e-9 + code * 3e-12 * wire
        schedule.append({"code": code, "change": time + PARK_TO_CODE, "release": time + PARK_TO_RELEASE,
                         "first": first, "park": first + STROBE_EDGES * UI + drain})
        time = schedule[-1]["park"]
    return schedule, time + 0.1e-9


def phase_delays(host, rises, code):
    """rck_k rises on strobe edges k, k + 4, ...: its delay is the mean from the third pairing on, and
    the first edge's penalty is rck0's first delay less that mean."""
    delays = []
    for k in range(4):
        expected = len(range(k, len(host), 4))
        if len(rises[k]) != expected:
            raise BenchError(f"strobe path run, code {code}: rck{k * 90} rose {len(rises[k])} times for {expected} strobe edges")
        if expected < 3:
            raise BenchError(f"strobe path run, code {code}: too few strobe edges")
        paired = np.asarray(rises[k]) - np.asarray(host[k::4])
        delays.append(float(np.mean(paired[2:])))
        if k == 0:
            first = float(paired[0] - delays[0])
    return delays, first


def strobe_characterise(env, folder, codes):
    vdd = env["vdd"]
    schedule, end = strobe_schedule(codes, wire_scale(env))
    edges, resets, bits = [], [(0.0, 1)], {bit: [] for bit in range(8)}
    for entry in schedule:
        edges += [(entry["first"] + index * UI, 1 - index % 2) for index in range(STROBE_EDGES)]
        resets += [(entry["release"], 0), (entry["park"], 1)]
        for bit in range(8):
            bits[bit].append((entry["change"], (entry["code"] >> bit) & 1))
    body = strobe_body(vdd, edges, resets, bits)
    saves = ["v(rt_h)", "v(rc_h)"] + [f"v(rck{k * 90})" for k in range(4)]
    name = "strobe_" + "_".join(map(str, codes))
    includes = [RCK_DUMMIES] if (ROOT / RCK_BUFFER).exists() else []
    # the divider's and the amplifier's latches give no operating point at ff, so the deck starts from
    # zero with div2 in reset and settles for STROBE_SETTLE before the first code
    wave = simulate(env, folder, name, body, end, saves, tmax=3e-12, includes=includes, uic=True)
    time = wave["time"]
    strobe = wave["v(rt_h)"] - wave["v(rc_h)"]
    results = []
    for entry in schedule:
        code, low, high = entry["code"], entry["release"], entry["park"]
        host = crossings(time, strobe, 0.0, 0, low, high)
        if len(host) != STROBE_EDGES:
            raise BenchError(f"strobe path run, code {code}: {len(host)} RDQS crossings at the host for {STROBE_EDGES} edges")
        rises = [crossings(time, wave[f"v(rck{k * 90})"], vdd / 2, +1, low + 50e-12, high) for k in range(4)]
        delays, first = phase_delays(host, rises, code)
        low20 = crossings(time, wave["v(rck0)"], 0.2 * vdd, +1, low + 50e-12, high)
        high80 = crossings(time, wave["v(rck0)"], 0.8 * vdd, +1, low + 50e-12, high)
        rise_times = list(high80[2:] - low20[2:]) if len(low20) == len(high80) == len(rises[0]) else []
        if not rise_times:
            raise BenchError(f"strobe path run, code {code}: rck0's 20-80 % edge could not be measured")
        results.append({"code": code, "delay": delays, "first_edge": first, "rck_rise_2080": float(np.mean(rise_times))})
    return results


def strobe_body(vdd, edges, resets, bits, dram="vdd", line="dline"):
    """The RDQS edges from the DRAM's drivers (on supply node dram) through the channel into strobe_amp,
    the delay line (subcircuit line) at the codes, div2, rck_buf and the slicers as loads. bits: each code
    bit's changes, or one code held from the start."""
    body = pwl("rt", "rt_data", edges, vdd, DRAM_RAMP, ohms=1)
    body += pwl("rc", "rc_data", [(time, 1 - level) for time, level in edges], vdd, DRAM_RAMP, start=1, ohms=1)
    body += pwl("rst", "rst", resets[1:], vdd, 20e-12, start=1)
    body += pwl("en", "en", [(0.25e-9, 1)], vdd, 20e-12)
    if isinstance(bits, int):
        body += "".join(f"vc{bit} c{bit}_src 0 {((bits >> bit) & 1) * vdd:.4g}\nrc{bit} c{bit}_src c{bit} {SOURCE_OHMS}\n"
                        for bit in range(8))
    else:
        body += "".join(pwl(f"c{bit}", f"c{bit}", bits[bit], vdd, 20e-12) for bit in range(8))
    body += ("xch dq_h ag1_h ag2_h wt_h wc_h rt_h rc_h dq_d ag1_d ag2_d wt_d wc_d rt_d rc_d interposer\n"
             f"xrt rt_data {dram} rt_d {dram} dram_io\nxrc rc_data {dram} rc_d {dram} dram_io\n"
             f"xwtd 0 0 wt_d {dram} dram_io\nxwcd 0 0 wc_d {dram} dram_io\n"
             "xwth 0 0 wt_h vdd dram_io\nxwch 0 0 wc_h vdd dram_io\n"
             "rdqh dq_h 0 40\nrdqd dq_d 0 40\nrag1h ag1_h 0 40\nrag2h ag2_h 0 40\nrag1d ag1_d 0 40\nrag2d ag2_d 0 40\n"
             "xamp rt_h rc_h en sa sab vdd 0 strobe_amp\n"
             "xdl sa " + " ".join(f"c{bit}" for bit in range(8)) + f" dlo dlob vdd 0 {line}\n"
             + clock_tree() +
             # the slicers are rck's loads; their inputs sit at mid-supply from a bench divider
             "rvt vdd vin 10k\nrvb vin 0 10k\n"
             + "".join(f"xsa{k} vin vin rck{k * 90} sp{k} sn{k} vdd 0 strongarm\nxsr{k} sn{k} sp{k} q{k} qb{k} vdd 0 sr_latch\n"
                       for k in range(4)))
    return body


# SLICER
# The slicer bench's own decks: the real rck through div2's output stage and rck_buf with the other DQs'
# slicer clocks, the Vref DAC at the code nearest VDD/2, 25 mV resolve cycles and full-swing data edges
# swept against rck to a 0.5 ps bracket for each edge direction, from the same enable run as the bench.
# The model takes no kickback, so its resolve deck holds vref behind the DAC's output resistance and
# capacitors, as the sweep decks do, in place of the DAC's devices.

def slicer_characterise(env, folder, code, vref, output):
    import slicer
    folder.mkdir(parents=True, exist_ok=True)
    found = slicer.timing(dict(env, dir=folder), code, vref, output, dac=False)
    return {"aperture_rise": found["aperture_rise"], "aperture_fall": found["aperture_fall"], "resolve": found["resolve"],
            "run": {"code": code, "vref": vref, "output": output, "steady": found["steady"]}}


# RANDOM JITTER
# A stage is held at its switching point by a source found with a .dc sweep, and .noise gives its
# input-referred noise over NOISE_BAND; sigma_t is that noise over the slope of the stage's input
# edge in the circuit. Stages with cross-coupled keepers have no such point and are run from copies
# with the keepers opened (below). .noise runs with ngspice's sparse solver, because KLU breaks it.
NOISE_BAND = (1e6, 20e9)      # Hz, about 0.35 over the fastest 20-80 % edge
DLINE_STAGES = 25             # the longest path: every coarse tap and the stage ahead of the first


def input_noise(env, folder, name, body, output, sweep):
    """Input-referred noise (V rms over NOISE_BAND) of a stage driven by source vin at its switching point."""
    vdd = env["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    head = (preamble(f"model characterisation: {name} noise at {env['corner']}", env)
            + "".join(f".include {ROOT / path}\n" for path in CHANNEL + PARENTS) + "vdd vdd 0 {vdd}\n")

    # a coarse sweep finds the switching point, a fine one places it
    low, high, step = sweep
    for _ in range(2):
        deck = (head + "vin in 0 dc 0\n" + body + f".dc vin {low:.9g} {high:.9g} {step:.9g}\n.save v({output})\n"
                + f".control\nset filetype=binary\nrun\nwrite {name}_dc.raw\n.endc\n.end\n")
        (folder / f"{name}_dc.sp").write_text(deck)
        ngspice(folder / f"{name}_dc.sp", folder / f"{name}_dc.log")
        wave = read_raw(folder / f"{name}_dc.raw")
        values = np.real(wave[next(key for key in wave if key != f"v({output})")])
        found = crossings(values, np.real(wave[f"v({output})"]), vdd / 2)
        if len(found) != 1:
            raise BenchError(f"{name}: {len(found)} switching points in the .dc sweep")
        bias = float(found[0])
        low, high, step = bias - 5 * step, bias + 5 * step, step / 100

    deck = (head + f"vin in 0 dc {bias:.9g} ac 1\n" + body + ".options sparse\n"
            + f".noise v({output}) vin dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\n"
            + ".control\nrun\nsetplot noise2\nprint inoise_total\n.endc\n.end\n")
    (folder / f"{name}_noise.sp").write_text(deck)
    text = ngspice(folder / f"{name}_noise.sp", folder / f"{name}_noise.log")
    total = re.search(r"^inoise_total\s*=\s*(\S+)", text, re.M)
    if not total:
        raise BenchError(f"{name}: .noise printed no inoise_total")
    return float(total.group(1))


def tx_noise(env, folder):
    """tx_driver into the host pad and the line."""
    body = ("xch dq_h ag1_h ag2_h wt_h wc_h rt_h rc_h dq_d ag1_d ag2_d wt_d wc_d rt_d rc_d interposer\n"
            "xdram 0 0 dq_d vdd dram_io\nxag1d 0 0 ag1_d vdd dram_io\nxag2d 0 0 ag2_d vdd dram_io\n"
            "rag1 ag1_h 0 40\nrag2 ag2_h 0 40\nrwt wt_h 0 40\nrwc wc_h 0 40\nrrt rt_h 0 40\nrrc rc_h 0 40\n"
            "xwtd 0 0 wt_d vdd dram_io\nxwcd 0 0 wc_d vdd dram_io\nxrtd 0 0 rt_d vdd dram_io\nxrcd 0 0 rc_d vdd dram_io\n"
            "xdrv in vdd dq_h vdd 0 tx_driver\n")
    return {"noise": input_noise(env, folder, "tx_driver", body, "dq_h", (0.1, 0.6, 0.0005))}


def dline_noise(env, folder):
    """One delay-line stage loaded by the next; a ramp through two stages gives the slope that a
    stage's input sees from the stage ahead of it."""
    vdd = env["vdd"]
    chain = "xb1 in s1 t1 vdd 0 dl_buf\nxb2 s1 s2 t2 vdd 0 dl_buf\nxb3 s2 s3 t3 vdd 0 dl_buf\n"
    noise = input_noise(env, folder, "dl_buf", chain, "s1", (0.1, 0.6, 0.0005))
    ramp = f"vin in_src 0 pwl(0 0 1n 0 1.03n {vdd:.4f} 2n {vdd:.4f} 2.03n 0)\nrin in_src in 100\n" + chain
    wave = simulate(env, folder, "dl_buf_ramp", ramp, 3e-9, ["v(s1)"])
    slope = edge_slope(wave["time"], wave["v(s1)"], vdd / 2, 0.5e-9, 3e-9)
    return {"noise": noise, "slope": slope}


# VREF DAC

def vref_characterise(env, folder):
    import slicer
    folder.mkdir(parents=True, exist_ok=True)
    local = {**env, "dir": folder}
    levels = slicer.code_sweep(local, runner=ngspice)
    code = int(np.argmin(np.abs(levels - env["vdd"] / 2)))
    final, settle, output = slicer.enable(local, code, float(np.mean(np.diff(levels))), runner=ngspice)
    return {"levels": [float(level) for level in levels], "settle": float(settle), "code": code, "level": float(final),
            "output": float(output)}


# MISMATCH

def fins(path, device):
    found = re.search(rf"^{device}\s.*nfin=(\d+)", (ROOT / path).read_text(), re.M)
    if not found:
        raise BenchError(f"no fin count for {device} in {path}")
    return int(found.group(1))


def mismatch(tx_skew_sigma):
    pair = fins("cells/rx/strongarm.spice", "Nninp")
    sigma = math.sqrt(2) * MISMATCH / math.sqrt(pair)
    offsets = np.random.default_rng(SEEDS["slicer_offset"]).normal(0.0, sigma, (NDQ, 4))
    skews = np.random.default_rng(SEEDS["tx_skew"]).normal(0.0, tx_skew_sigma, NDQ)
    return {"slicer_offset_sigma": sigma, "slicer_pair_fins": pair, "offsets": offsets, "skews": skews}


# TRANSMIT SKEW
# The DQ path from cml_bias and cml_mux4 through cml2cmos and tx_driver into the line is flattened, so
# that every device takes its own delvtrand from a seeded generator, and each seed's mean delay from
# the UI boundaries to the host pad is one DQ's transmit delay. The mux streams are static (1010), so
# the pad toggles every UI, rising and falling at all four UI positions.
TX_MISMATCH_RUNS = 8
TX_MISMATCH_SEED = 0x5EED03
TX_MISMATCH_STREAMS = (1, 0, 1, 0)
TX_MISMATCH_MEASURED = 2      # periods, after mux.SETTLE_PERIODS
TX_PATH = ["xbias 0 nbias vdd 0 cml_bias",
           "xmux s0 s1 s2 s3 ck0 ck90 ck180 ck270 nbias outp outn vdd 0 cml_mux4",
           "xconv outp outn 0 cdq vdd 0 cml2cmos",
           "xdrv cdq vdd dq_h vdd 0 tx_driver"]
TX_SLOPES = {"phase": "ck90", "cml2cmos_oa": "xconv.oa", "cml2cmos_xa": "xconv.xa"}  # stage input edges
HOST_PAD_LOAD = ("xch dq_h ag1_h ag2_h wt_h wc_h rt_h rc_h dq_d ag1_d ag2_d wt_d wc_d rt_d rc_d interposer\n"
                 "xdram 0 0 dq_d vdd dram_io\nxag1d 0 0 ag1_d vdd dram_io\nxag2d 0 0 ag2_d vdd dram_io\n"
                 "rag1 ag1_h 0 40\nrag2 ag2_h 0 40\nrwt wt_h 0 40\nrwc wc_h 0 40\nrrt rt_h 0 40\nrrc rc_h 0 40\n"
                 "xwtd 0 0 wt_d vdd dram_io\nxwcd 0 0 wc_d vdd dram_io\nxrtd 0 0 rt_d vdd dram_io\nxrcd 0 0 rc_d vdd dram_io\n")


def launched_delays(time, wave, level, opens, rising):
    """Delay from each UI boundary to the first crossing of level, in the boundary's own direction, that
    follows it. The boundaries must toggle the wave every UI and the delay must be under 2 UI."""
    opens, rising = np.asarray(opens, dtype=float), np.asarray(rising, dtype=bool)
    if len(opens) < 2 or len(opens) != len(rising):
        raise BenchError("launched delays: boundaries and directions differ in length")
    found = crossings(time, wave, level, 0, opens[0], opens[-1] + 2 * UI)
    delays = []
    for edge, up in zip(opens, rising):
        after = crossings(time, wave, level, +1 if up else -1, edge, edge + 2 * UI)
        if len(after) == 0:
            raise BenchError(f"no {'rising' if up else 'falling'} crossing within 2 UI of the boundary at {edge * 1e12:.1f} ps")
        delays.append(after[0] - edge)
    delays = np.array(delays)
    if np.ptp(delays) > UI / 2:
        raise BenchError(f"crossings do not follow the boundaries (spread {np.ptp(delays) * 1e12:.1f} ps)")
    if len(found) < len(opens) or len(found) > len(opens) + 2:
        raise BenchError(f"{len(found)} crossings of {level:.3f} V for {len(opens)} boundaries")
    return delays


def sample_sigma(values, count):
    values = np.asarray(values, dtype=float)
    if len(values) != count or not np.all(np.isfinite(values)):
        raise BenchError(f"{len(values)} finite values where {count} runs were made")
    return float(np.std(values, ddof=1))


def tx_skew_mismatch(env, folder):
    """Transmit delay of TX_MISMATCH_RUNS seeds of delvtrand (20 mV / sqrt(nfin)) and its sigma."""
    import mux
    folder = Path(folder)
    vdd = env["vdd"]
    flat = mux.flatten(env["netlist"], [line.split() for line in TX_PATH])
    phases = mux.phase_sources() + ["* LUMPED CLOCK PINS"]
    for phase, pins in mux.LUMPED_PINS.items():
        phases += [f"Npin{phase}p vdd ck{phase} vdd vdd pmos_rvt l=20n nfin={pins * mux.PIN_PMOS_FINS} {mux.junctions(pins * mux.PIN_PMOS_FINS)}",
                   f"Npin{phase}n 0 ck{phase} 0 0 nmos_lvt l=20n nfin={pins * mux.PIN_NMOS_FINS} {mux.junctions(pins * mux.PIN_NMOS_FINS)}",
                   f"Cpin{phase} ck{phase} 0 {{0.3f*5*{pins}*kcap*kwire}}"]
    streams = "".join(f"vs{k} s{k}_src 0 {level * vdd:.4g}\nrs{k} s{k}_src s{k} {SOURCE_OHMS}\n"
                      for k, level in enumerate(TX_MISMATCH_STREAMS))
    opens, index = mux.boundaries(TX_MISMATCH_MEASURED)
    rising = np.array([TX_MISMATCH_STREAMS[i % 4] == 1 for i in index])
    end = opens[-1] + 3 * UI
    delays, slopes = [], []
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "delvtrand.csv", "w") as table:
        table.write("run,device,nfin,delvtrand\n")
        for run_index in range(TX_MISMATCH_RUNS):
            lines, draws = mux.with_mismatch(flat, np.random.default_rng([TX_MISMATCH_SEED, run_index]))
            table.writelines(f"{run_index},{device},{nfin:g},{shift:.6e}\n" for device, nfin, shift in draws)
            body = "\n".join(phases + lines) + "\n" + streams + HOST_PAD_LOAD
            name = f"tx_mismatch_{run_index}"
            wave = simulate(env, folder, name, body, end, ["v(dq_h)"] + [f"v({node})" for node in TX_SLOPES.values()], tmax=2e-12)
            delays.append(float(np.mean(launched_delays(wave["time"], wave["v(dq_h)"], vdd / 2, opens, rising))))
            slopes.append([edge_slope(wave["time"], wave[f"v({node})"], vdd / 2, opens[0], end) for node in TX_SLOPES.values()])
            (folder / f"{name}.raw").unlink()
    return {"delays": delays, "sigma": sample_sigma(delays, TX_MISMATCH_RUNS),
            "slopes": dict(zip(TX_SLOPES, np.mean(slopes, axis=0).tolist()))}


# RCK ACROSS THE DQS
# One rck_buf drives the 16 DQs' slicer clocks along a wire of 16 equal segments, the buffer a pitch
# before DQ 0. Each DQ's rck 50 % rise is taken against DQ 0's.
RCK_TAP = "benches/spice/rck_tap.spice"
DQ_PITCH_UM = 20.0            # assumed, no floorplan yet
RCK_LAYER_OHMS_PER_UM = 12.5311   # $FLOW_HOME/platforms/asap7/setRC.tcl, layer M7 (1.25311E-02 kohm/um)
RCK_LAYER_MIN_WIDTH_UM = 0.032    # M7 WIDTH in $FLOW_HOME/platforms/asap7/lef/asap7_tech_1x_201209.lef
RCK_WIDTH_UM = 0.032 * 4      # assumed
RCK_EDGE = 30e-12             # rck_buf input ramp
RCK_START = 0.2e-9


def rck_segment_ohms():
    return RCK_LAYER_OHMS_PER_UM * RCK_LAYER_MIN_WIDTH_UM / RCK_WIDTH_UM * DQ_PITCH_UM


def rck_skews(time, waves, level):
    """Each wave's one rising crossing of level, less the first wave's."""
    if len(waves) < 2:
        raise BenchError("rck skew: fewer than two taps")
    rises = []
    for index, wave in enumerate(waves):
        found = crossings(time, wave, level, +1)
        if len(found) != 1:
            raise BenchError(f"rck skew: tap {index} rises {len(found)} times where once was expected")
        rises.append(float(found[0]))
    return np.array(rises) - rises[0]


def rck_wire(env, folder):
    vdd = env["vdd"]
    ohms = rck_segment_ohms()
    body = pwl("ck", "ck", [(RCK_START, 1)], vdd, RCK_EDGE)
    body += "xrb ck w0 vdd 0 rck_buf\n"
    for index in range(NDQ):
        body += f"rw{index} w{index} w{index + 1} {{{ohms:.5g}*kres}}\nxtap{index} w{index + 1} vdd 0 rck_tap\n"
    saves = [f"v(w{index + 1})" for index in range(NDQ)]
    wave = simulate(env, Path(folder), "rck_wire", body, RCK_START + 0.4e-9, saves, includes=[RCK_TAP])
    skews = rck_skews(wave["time"], [wave[name] for name in saves], vdd / 2)
    return {"skews": skews, "segment_ohms": ohms}


# SWITCHING-POINT NOISE WITH THE KEEPERS OPENED
# cml2cmos, strobe_amp, dl_pi and div2 hold their nodes with weak cross-coupled pairs, which leave no
# DC switching point. For the small-signal runs alone each is copied with the keepers' gates taken to
# held nodes: the cross-coupled pairs of cml2cmos, strobe_amp and dl_pi at mid-supply, where their two
# nodes cross together, and div2's at the levels they hold before rck0 rises. The keepers still load
# and add their own channel noise, but the loop is open, so input_noise() finds one switching point.
HOLD = {"hold_mid": 0.5, "hold_lo": 0.0, "hold_hi": 1.0}
OPENED = {
    "cml2cmos": {"Nkap": "hold_mid", "Nkan": "hold_mid", "Nkbp": "hold_mid", "Nkbn": "hold_mid"},
    "strobe_amp": {name: "hold_mid" for name in ("Npka2", "Nnka2", "Npkb2", "Nnkb2", "Npka3", "Nnka3", "Npkb3", "Nnkb3")},
    "dl_pi": {name: "hold_mid" for name in ("Npky", "Nnky", "Npkz", "Nnkz")},
    # before rck0 rises latch A holds a_qb high and latch B, written from it, holds b_qb high; B's data
    # gates and both keepers are held there, so ck alone moves a_qb
    "div2": {"Nakp": "hold_hi", "Nakn": "hold_hi", "Nakpb": "hold_lo", "Naknb": "hold_lo",
             "Nbkp": "hold_hi", "Nbkn": "hold_hi", "Nbkpb": "hold_lo", "Nbknb": "hold_lo",
             "Nbdn": "hold_hi", "Nbdp": "hold_hi", "Nbdnb": "hold_lo", "Nbdpb": "hold_lo"},
}


def opened_copy(text, cell, held):
    """The cell's subcircuit from netlist text as CELL_open, the gate of each device named in held taken
    to a new port of the given name."""
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no subcircuit {cell} to copy")
    lines = found.group(0).splitlines()
    if any(line.startswith("+") for line in lines):
        raise BenchError(f"{cell}: continuation lines are not copied here")
    ports = sorted(set(held.values()))
    header = lines[0].split()
    lines[0] = " ".join([header[0], f"{cell}_open"] + header[2:] + ports)
    changed = set()
    for index, line in enumerate(lines[1:-1], start=1):
        words = line.split()
        if words and words[0] in held:
            words[2] = held[words[0]]
            lines[index] = " ".join(words)
            changed.add(words[0])
    if changed != set(held):
        raise BenchError(f"{cell}: no device " + ", ".join(sorted(set(held) - changed)))
    lines[-1] = f".ends {cell}_open"
    return "\n".join(lines) + "\n", ports


def held_sources(vdd):
    return "".join(f"v{name} {name} 0 {level * vdd:.4g}\n" for name, level in HOLD.items())


def opened_cells(env, cells):
    """Opened copies of the cells given as {cell: extra}, each holding its OPENED gates and the extra
    ones, and for each cell the nodes of its added ports, stage_in on the swept node."""
    text = Path(env["netlist"]).read_text()
    copies, nodes = "", {}
    for cell, extra in cells.items():
        copy, ports = opened_copy(text, cell, {**OPENED.get(cell, {}), **extra})
        copies += copy
        nodes[cell] = " ".join("in" if port == "stage_in" else port for port in ports)
    return copies, nodes


def driven(*devices):
    return {device: "stage_in" for device in devices}


def cut(*devices):
    return {device: "hold_lo" for device in devices}


# Every stage is one inverting stage (with the passive gates ahead of it), driven at its input by the
# swept source and loaded by the next stage, whose own load is cut by holding the gates after it. One
# .noise run over several stages fails: above the chain's bandwidth the rolled-off gain inflates the
# input-referred noise, and the .dc sweep of a long chain does not converge.
def tx_stage(name, extra, output):
    def deck(nodes):
        if name == "cml_mux4":
            phases = "rck90 in ck90 100\ne270 ck270_src 0 vdd in 1\nrck270 ck270_src ck270 100\n"
        else:
            phases = "rck90 ck90 0 100\nrck270 vdd ck270 100\n"
        return ("vck0 ck0_src 0 {vdd}\nrck0 ck0_src ck0 100\nvck180 ck180_src 0 0\nrck180 ck180_src ck180 100\n" + phases
                + "vs0 s0_src 0 {vdd}\nrs0 s0_src s0 100\nrs1 s1 0 100\nrs2 s2 0 100\nrs3 s3 0 100\n"
                + "xbias 0 nbias vdd 0 cml_bias\nxmux s0 s1 s2 s3 ck0 ck90 ck180 ck270 nbias outp outn vdd 0 cml_mux4\n"
                + f"xconv outp outn 0 cdq vdd 0 {nodes['cml2cmos']} cml2cmos_open\n"
                + f"xdrv cdq 0 pad vdd 0 {nodes['tx_driver']} tx_driver_open\nrpad pad 0 40\n")
    return {"cells": {"cml2cmos": extra, "tx_driver": cut("Npu1d", "Nnu1d", "Npd1d", "Nnd1d")}, "deck": deck, "output": output}


def amp_stage(name, extra, output):
    def deck(nodes):
        if name == "strobe_amp_in":
            source = "rrt in inp 40\nerc rc_src 0 vdd in 1\nrrc rc_src inn 40\n"
        else:
            source = "rrt inp 0 40\nrrc vdd inn 40\n"
        return source + (f"xamp inp inn vdd sa sab vdd 0 {nodes['strobe_amp']} strobe_amp_open\n"
                         f"xb1 sa s1 t1 vdd 0 {nodes['dl_buf']} dl_buf_open\n")
    return {"cells": {"strobe_amp": extra, "dl_buf": cut("Np2", "Nn2", "Np3", "Nn3")}, "deck": deck, "output": output}


PI_INPUTS = ("Npdau", "Nndau", "Npdbu", "Nndbu") + tuple(f"{kind}d{side}g{k}" for kind in ("Np", "Nn") for side in "ab" for k in range(3))


def sel_stage(name, extra, output):
    def deck(nodes):
        leaves = " ".join(["tap"] + ["0"] * 15)
        return ("rtap in tap 100\n" if name == "dl_sel_in" else "rtap tap 0 100\n") + (
            "xdec 0 0 0 0 0 esel0 esel1 esel2 esel3 vdd 0 dl_dec\n"
            f"xsele {leaves} esel0 esel1 esel2 esel3 a vdd 0 {nodes['dl_sel']} dl_sel_open\n"
            f"rb b 0 100\nxpi a b 0 0 0 0 dlo dlob vdd 0 {nodes['dl_pi']} dl_pi_open\n"
            # the unselected gate branches float at DC: 1 Gohm to ground lets the operating point converge at ff
            ".option rshunt=1e9\n")
    return {"cells": {"dl_sel": extra, "dl_pi": cut(*PI_INPUTS)}, "deck": deck, "output": output}


def pi_stage(name, extra, output):
    def deck(nodes):
        return (("ra in a 100\nrb in b 100\n" if name == "dl_pi_in" else "ra a 0 100\nrb b 0 100\n")
                + f"xpi a b 0 0 0 0 dlo dlob vdd 0 {nodes['dl_pi']} dl_pi_open\n"
                + f"xdiv dlo dlob 0 dv0 dv90 dv180 dv270 vdd 0 {nodes['div2']} div2_open\n"
                # the .dc sweep of the output stage stopped on node a at ff: 1 Gohm to ground lets it converge
                + ".option rshunt=1e9\n")
    return {"cells": {"dl_pi": extra, "div2": cut("Nprck0", "Nnrck0", "Nprck180", "Nnrck180", "Nprck90", "Nnrck90",
                                                   "Nprck270", "Nnrck270")}, "deck": deck, "output": output}


def div_stage(name, extra, buffer, output):
    def deck(nodes):
        clock = "rck in dlo 100\neckb ckb_src 0 vdd in 1\nrckb ckb_src dlob 100\n" if name == "div2_in" else "rck dlo 0 100\nrckb vdd dlob 100\n"
        return (clock + f"xdiv dlo dlob 0 dv0 dv90 dv180 dv270 vdd 0 {nodes['div2']} div2_open\n"
                + f"xrb0 dv0 rck0 vdd 0 {nodes['rck_buf']} rck_buf_open\nxdum0 rck0 vdd 0 rck_dummies\n"
                + ".option rshunt=1e9\n")
    return {"cells": {"div2": extra, "rck_buf": buffer}, "deck": deck, "output": output}


def buffer_stage(name, extra, output):
    def deck(nodes):
        return ("rdv in dv0 100\n" if name == "rck_buf_in" else "rdv dv0 0 100\n") + (
            f"xrb0 dv0 rck0 vdd 0 {nodes['rck_buf']} rck_buf_open\nxdum0 rck0 vdd 0 rck_dummies\n")
    return {"cells": {"rck_buf": extra}, "deck": deck, "output": output}


# stage: (deck, input edge)
STAGES = {
    "cml_mux4": (tx_stage("cml_mux4", cut("Nop", "Non"), "xconv.oa"), "phase"),
    "cml2cmos_slicer": (tx_stage("cml2cmos_slicer", driven("Nxap", "Nxan"), "xconv.xa"), "cml2cmos_oa"),
    "cml2cmos_out": (tx_stage("cml2cmos_out", driven("Nop", "Non"), "cdq"), "cml2cmos_xa"),
    "strobe_amp_in": (amp_stage("strobe_amp_in", cut("Npa3", "Nna3", "Npb2", "Nnb2"), "xamp.a1"), "rdqs"),
    "strobe_amp_a2": (amp_stage("strobe_amp_a2", {**driven("Npa2", "Nna2"), **cut("Npout", "Nnout")}, "xamp.a2"), "strobe_amp_a1"),
    "strobe_amp_a3": (amp_stage("strobe_amp_a3", driven("Npa3", "Nna3"), "xamp.a3"), "strobe_amp_a2"),
    "strobe_amp_out": (amp_stage("strobe_amp_out", driven("Npout", "Nnout"), "sa"), "strobe_amp_a3"),
    "dl_sel_in": (sel_stage("dl_sel_in", {}, "xsele.m4"), "tap"),
    "dl_sel_out": (sel_stage("dl_sel_out", driven("Npo", "Nno"), "a"), "selector_m4"),
    "dl_pi_in": (pi_stage("dl_pi_in", cut("Npou", "Nnou", "Npob", "Nnob"), "xpi.z"), "selector"),
    "dl_pi_out": (pi_stage("dl_pi_out", driven("Npou", "Nnou"), "dlo"), "interpolator_z"),
    "div2_in": (div_stage("div2_in", {}, cut("Np1", "Nn1"), "xdiv.a_qb"), "interpolator"),
    "div2_out": (div_stage("div2_out", driven("Nprck0", "Nnrck0"), cut("Np2", "Nn2"), "dv0"), "divider_a_qb"),
    "rck_buf_in": (buffer_stage("rck_buf_in", {}, "xrb0.mid"), "divider_rck0"),
    "rck_buf_out": (buffer_stage("rck_buf_out", driven("Np2", "Nn2"), "rck0"), "buffer_mid"),
}
STAGE_INPUTS = {stage: edge for stage, (_, edge) in STAGES.items()}


def stage_noise(env, folder):
    """Input-referred noise of every stage of STAGES, and the slopes of their input edges."""
    folder = Path(folder)
    vdd = env["vdd"]
    noise = {}
    for stage, (spec, _) in STAGES.items():
        copies, nodes = opened_cells(env, spec["cells"])
        body = copies + (ROOT / RCK_DUMMIES).read_text() + held_sources(vdd) + spec["deck"](nodes)
        noise[stage] = input_noise(env, folder, stage, body, spec["output"], (0.0, vdd, 0.002))
    return {"noise": noise, "slopes": strobe_slopes(env, folder)}


def strobe_slopes(env, folder):
    """Half the differential RDQS slope at the host pads, through the read channel into strobe_amp, with
    the slopes inside strobe_amp, and from a clock through delay stages, selectors, the interpolator and
    div2 (released from reset) into rck_buf, the slope at every stage input on the way to rck0."""
    vdd = env["vdd"]
    edges = [(0.2e-9, 1), (0.5e-9, 0)]
    body = pwl("rt", "rt_data", edges, vdd, DRAM_RAMP, ohms=1)
    body += pwl("rc", "rc_data", [(time, 1 - level) for time, level in edges], vdd, DRAM_RAMP, start=1, ohms=1)
    body += ("xch dq_h ag1_h ag2_h wt_h wc_h rt_h rc_h dq_d ag1_d ag2_d wt_d wc_d rt_d rc_d interposer\n"
             "xrt rt_data vdd rt_d vdd dram_io\nxrc rc_data vdd rc_d vdd dram_io\n"
             "xwtd 0 0 wt_d vdd dram_io\nxwcd 0 0 wc_d vdd dram_io\nxwth 0 0 wt_h vdd dram_io\nxwch 0 0 wc_h vdd dram_io\n"
             "rdqh dq_h 0 40\nrdqd dq_d 0 40\nrag1h ag1_h 0 40\nrag2h ag2_h 0 40\nrag1d ag1_d 0 40\nrag2d ag2_d 0 40\n"
             "xamp rt_h rc_h vdd sa sab vdd 0 strobe_amp\nxb1 sa s1 t1 vdd 0 dl_buf\n")
    body += pwl("in", "in", [(0.4e-9, 1), (0.65e-9, 0), (0.9e-9, 1), (1.15e-9, 0)], vdd, 30e-12)
    body += pwl("rst", "rst", [(0.25e-9, 0)], vdd, 20e-12, start=1)
    body += "xb2 in s2 t2 vdd 0 dl_buf\nxb3 s2 s3 t3 vdd 0 dl_buf\nxb4 s3 s4 t4 vdd 0 dl_buf\nxb5 s4 s5 t5 vdd 0 dl_buf\n"
    body += ("xdec 0 0 0 0 0 esel0 esel1 esel2 esel3 vdd 0 dl_dec\n"
             "xsele " + " ".join(["t3"] + ["0"] * 15) + " esel0 esel1 esel2 esel3 a vdd 0 dl_sel\n"
             "xselo " + " ".join(["t4"] + ["0"] * 15) + " 0 0 0 0 b vdd 0 dl_sel\n"
             "xpi a b 0 0 0 0 dlo dlob vdd 0 dl_pi\nxdiv dlo dlob rst dv0 dv90 dv180 dv270 vdd 0 div2\n"
             + "".join(f"xrb{phase} dv{phase} rck{phase} vdd 0 rck_buf\nxdum{phase} rck{phase} vdd 0 rck_dummies\n"
                       for phase in (0, 90, 180, 270))
             # the selectors' unselected gate branches float at DC: 1 Gohm to ground lets the operating
             # point converge at ff
             + ".option rshunt=1e9\n")
    end = 1.3e-9
    nodes = {"strobe_amp_a1": "xamp.a1", "strobe_amp_a2": "xamp.a2", "strobe_amp_a3": "xamp.a3",
             "tap": "t3", "selector_m4": "xsele.m4", "selector": "a", "interpolator_z": "xpi.z", "interpolator": "dlo",
             "divider_a_qb": "xdiv.a_qb", "divider_rck0": "dv0", "buffer_mid": "xrb0.mid"}
    saves = ["v(rt_h)", "v(rc_h)"] + [f"v({node})" for node in nodes.values()]
    # no operating point at ss with the clocked-CMOS divider: the run starts from zero, and the slopes
    # at tt agree with those from an operating point within 1 %
    wave = simulate(env, folder, "strobe_slopes", body, end, saves, includes=[RCK_DUMMIES], uic=True)
    time = wave["time"]
    half = (wave["v(rt_h)"] - wave["v(rc_h)"]) / 2
    slopes = {"rdqs": edge_slope(time, half, 0.0, 0.1e-9, end)}
    for name, node in nodes.items():
        start = 0.1e-9 if name.startswith("strobe_amp") else 0.3e-9
        slopes[name] = edge_slope(time, wave[f"v({node})"], vdd / 2, start, end)
    return slopes


def stage_jitter(noise, slopes):
    """sigma_t of each stage: its input-referred noise over the slope of its input edge."""
    jitter = {}
    for stage, edge in STAGE_INPUTS.items():
        if stage not in noise or edge not in slopes:
            raise BenchError(f"stage jitter: no {'noise' if stage not in noise else 'slope'} for {stage}")
        if not slopes[edge] > 0 or not noise[stage] >= 0:
            raise BenchError(f"stage jitter: {stage} has noise {noise[stage]} and slope {slopes[edge]}")
        jitter[stage] = noise[stage] / slopes[edge]
    return jitter


# SUPPLY AND JUNCTION
# The strobe path at the trained code, from the RDQS crossing at the host pad to each rck rise, with the
# DRAM's drivers on a quiet supply of their own. One deck runs every disturbance of the slice's supply
# in turn after a quiet stretch that is their common reference: 10 mV at 1 GHz for two periods from a
# zero crossing, a 10 mV step, 10 mV at 10 MHz about its crest and 10 mV at 100 MHz from its crest to
# past its trough. The supply is a PWL on one 10 ps grid, because the time steps move the path's delay by
# up to a few ps and decks on different grids disagree. A deck at the corner's junction + 20 C is held
# against the quiet stretch's pairings at the same places after the park. The slicers' finest sweeps at
# the supply +-10 mV and at + 20 C give the aperture's share.
SUPPLY_NOISE = 10e-3          # V, peak, the project's stated supply noise
TRACK_GUARD = 4               # codes, the TRACK register's guard after reset
SUPPLY_DRIFT = 0.02           # of VDD, after training
TEMP_DRIFT = 20.0             # C, after training
# strobe edges of each stretch, in the deck's order. The quiet stretch and the 1 GHz sine's add the
# path's own delay when a stretch follows, so that the quiet pairings reach past the places of the hot
# deck's and no pairing after the sine still holds part of it. The path follows the step within two
# edges at tt and ss, so the step's last half counts as settled.
SUPPLY_STRETCHES = {"quiet": 12, "sine_1ghz": 16, "step": 16, "sine_10mhz": 8, "sine_100mhz": 48}
RECOVERING = ("quiet", "sine_1ghz")
DISTURBANCES = ("sine_1ghz", "step", "sine_10mhz", "sine_100mhz")
HOT_EDGES = 16
SUPPLY_POINT = 10e-12         # the supplies' PWL grid, 100 points a period at 1 GHz
STEP_SETTLED = 8              # edges after the step from which its level counts as settled


def path_drain(code, wire=1.0):
    """Time from the last strobe edge until its rck rise is safely out: at ss with kwire 2 code 144
    takes 1.04 ns to rck270."""
    return 0.4e-9 + code * 3e-12 * wire


def supply_schedule(code, wire=1.0, stretches=None):
    """Release, first edge, each stretch's first edge time, edge count and end of a supply deck."""
    stretches = SUPPLY_STRETCHES if stretches is None else stretches
    drain = path_drain(code, wire)
    # an even count keeps every stretch on the supply's grid
    recovery = 2 * math.ceil(drain / (2 * UI))
    first = STROBE_SETTLE + PARK_TO_FIRST
    starts, count = {}, 0
    for index, (kind, edges) in enumerate(stretches.items()):
        starts[kind] = first + count * UI
        count += edges + (recovery if kind in RECOVERING and index + 1 < len(stretches) else 0)
    return {"release": STROBE_SETTLE + PARK_TO_RELEASE, "first": first, "starts": starts, "count": count,
            "end": first + count * UI + drain}


def supply_wave(vdd, starts, end):
    """The slice's supply as PWL points (time, volts) for the stretches that start at starts."""
    times = np.arange(0.0, end + SUPPLY_POINT, SUPPLY_POINT)
    levels = np.full_like(times, vdd)
    order = sorted(starts.items(), key=lambda item: item[1])
    for index, (kind, start) in enumerate(order):
        stop = order[index + 1][1] if index + 1 < len(order) else np.inf
        # the grid point at a stretch's start belongs to it, whatever the rounding of either
        inside = (times >= start - SUPPLY_POINT / 2) & (times < stop - SUPPLY_POINT / 2)
        if kind == "sine_1ghz":
            # two whole periods, ending on a zero crossing; the path recovers at VDD after them
            inside &= times < start + SUPPLY_STRETCHES["sine_1ghz"] * UI - SUPPLY_POINT / 2
            levels[inside] = vdd + SUPPLY_NOISE * np.sin(2 * np.pi * 1e9 * (times[inside] - start))
        elif kind == "step":
            levels[inside] = vdd + SUPPLY_NOISE * np.clip((times[inside] - start) / SUPPLY_POINT + 0.5, 0.0, 1.0)
        elif kind == "sine_10mhz":
            crest = start + SUPPLY_STRETCHES["sine_10mhz"] * UI / 2
            levels[inside] = vdd + SUPPLY_NOISE * np.cos(2 * np.pi * 10e6 * (times[inside] - crest))
        elif kind == "sine_100mhz":
            levels[inside] = vdd + SUPPLY_NOISE * np.cos(2 * np.pi * 100e6 * (times[inside] - start))
        elif kind != "quiet":
            raise BenchError(f"no supply stretch {kind}")
    return list(zip(times, levels))


def paired_delays(host, rises, first_pairing=2):
    """Per rck phase: (host crossing time, delay) for each pairing from first_pairing on but the last;
    rck_k rises on host edges k, k + 4, ... The last pairing of a phase comes while the line is no longer
    toggling, and reads up to 0.4 ps off the one before it (strobe-path deck at tt, code 191)."""
    found = []
    for k in range(4):
        edges = host[k::4]
        if len(rises[k]) != len(edges):
            raise BenchError(f"supply run: rck{k * 90} rose {len(rises[k])} times for {len(edges)} strobe edges")
        if len(edges) < first_pairing + 2:
            raise BenchError(f"supply run: rck{k * 90} has {len(edges)} pairings, too few to keep one")
        found.append([(float(edge), float(rise - edge)) for edge, rise in list(zip(edges, rises[k]))[first_pairing:-1]])
    return found


def deviations(pairs, reference, after, before=np.inf):
    """Delay less its phase's quiet reference, for every pairing whose rck rise comes at or after after
    and before before."""
    moved = [delay - reference[k] for k in range(4) for edge, delay in pairs[k] if after <= edge + delay < before]
    if not moved:
        raise BenchError("supply run: no disturbed edges")
    return np.asarray(moved)


def quiet_reference(pairs, before=None):
    """Each phase's mean delay over the pairings whose rck rise comes before before (all when None)."""
    reference = []
    for k in range(4):
        quiet = [delay for edge, delay in pairs[k] if before is None or edge + delay < before]
        if not quiet:
            raise BenchError(f"supply run: no quiet pairing of rck{k * 90} before the disturbance")
        reference.append(float(np.mean(quiet)))
    return reference


def selected_taps(code):
    """The taps that the even and the odd tree pass at code: the even tree's index is code[7:4] + code3,
    the odd tree's code[7:4]."""
    even, odd = (code >> 4) + ((code >> 3) & 1), code >> 4
    return 2 * even, 2 * odd + 1


def held_line(code, text=None):
    """The delay line for a deck that holds code: the decoder, static there, gives way to its outputs tied
    to the rails, and the stages past those whose taps share a level-2 node of either tree with a selected
    tap, less two kept as load, are left out with their leaves on vss. Returns the subcircuit dline_held."""
    text = (ROOT / PARENTS[0]).read_text() if text is None else text
    even, odd = selected_taps(code)
    # a tree's level-2 node gathers four leaves, every second tap
    last = max(8 * (even // 8) + 6, 8 * (odd // 8) + 7)
    keep = min(last + 2, 25)
    index = (code >> 4) + ((code >> 3) & 1)
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "dline"]:
            line = (line.replace(".subckt dline ", ".subckt dline_held ", 1)
                    + f"\n* HELD AT CODE {code}: leaves out dl_dec, its outputs tied, and the stages after xbuf{keep}")
            found.add("subckt")
        elif words and re.fullmatch(r"xbuf\d+", words[0]):
            if int(words[0][4:]) > keep:
                continue
        elif words and words[0] == "xdec":
            lines += [f"resel{bit} esel{bit} {'vdd' if (index >> bit) & 1 else 'vss'} 1" for bit in range(4)]
            found.add("xdec")
            continue
        elif words and words[0] in ("xsele", "xselo"):
            words = ["vss" if re.fullmatch(r"tap\d+", word) and int(word[3:]) > keep else word for word in words]
            line = " ".join(words)
            found.add(words[0])
        elif words[:1] == [".ends"]:
            line = ".ends dline_held"
        lines.append(line)
    if found != {"subckt", "xdec", "xsele", "xselo"}:
        raise BenchError("held delay line: no " + ", ".join(sorted({"subckt", "xdec", "xsele", "xselo"} - found)) + " in dline")
    return "\n".join(lines) + "\n"


def supply_deck(env, folder, name, code, stretches, temp=None):
    vdd = env["vdd"]
    plan = supply_schedule(code, wire_scale(env), stretches)
    edges = [(plan["first"] + index * UI, 1 - index % 2) for index in range(plan["count"])]
    body = ("vddq vddq 0 {vdd}\n" + held_line(int(code))
            + strobe_body(vdd, edges, [(0.0, 1), (plan["release"], 0)], int(code), dram="vddq", line="dline_held"))
    points = supply_wave(vdd, plan["starts"], plan["end"] + STOP_PAST)
    supply = "vdd vdd 0 pwl(" + " ".join(f"{time * 1e12:.3f}p {level:.6g}" for time, level in points) + ")\n"
    if temp is not None:
        body += f".temp {temp:g}\n"
    saves = ["v(rt_h)", "v(rc_h)"] + [f"v(rck{k * 90})" for k in range(4)]
    includes = [RCK_DUMMIES] if (ROOT / RCK_BUFFER).exists() else []
    wave = simulate(env, folder, name, body, plan["end"], saves, tmax=3e-12, includes=includes, uic=True, supply=supply)
    time = wave["time"]
    strobe = wave["v(rt_h)"] - wave["v(rc_h)"]
    host = crossings(time, strobe, 0.0, 0, plan["release"], plan["end"])
    if len(host) != plan["count"]:
        raise BenchError(f"supply run {name}: {len(host)} RDQS crossings at the host for {plan['count']} edges")
    # rck's 50 % point on the supply of the moment
    level = np.interp(time, [point[0] for point in points], [point[1] for point in points]) / 2
    rises = [crossings(time, wave[f"v(rck{k * 90})"] - level, 0.0, +1, plan["release"] + 50e-12, plan["end"]) for k in range(4)]
    return {"pairs": paired_delays(host, rises), "starts": plan["starts"]}


def supply_characterise(env, folder, params, code, threads=2):
    """The strobe path's and the slicers' timing at the trained code under the stated supply noise and
    the drift after training."""
    import slicer
    vdd = env["vdd"]
    folder = Path(folder)
    run = params["slicer_run"]
    nominal = (float(params["slicer_aperture_rise"]), float(params["slicer_aperture_fall"]))
    moved = {"low": {"supply": vdd - SUPPLY_NOISE}, "high": {"supply": vdd + SUPPLY_NOISE},
             "hot": {"temp": float(env["temp"]) + TEMP_DRIFT}}
    folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max(1, threads)) as pool:
        decks = {"supply": pool.submit(supply_deck, env, folder, "supply", code, SUPPLY_STRETCHES),
                 "hot": pool.submit(supply_deck, env, folder, "supply_hot", code, {"quiet": HOT_EDGES},
                                    float(env["temp"]) + TEMP_DRIFT)}
        sweeps = {name: pool.submit(slicer.moved_apertures, dict(env, dir=folder), f"aperture_{name}", run["code"],
                                    run["vref"], run["output"], run["steady"], nominal, **change)
                  for name, change in moved.items()}
        decks = {kind: job.result() for kind, job in decks.items()}
        apertures = {name: job.result() for name, job in sweeps.items()}
    return supply_terms(decks, apertures, nominal, vdd)


def supply_terms(decks, apertures, nominal, vdd):
    """Sensitivity (s/V), the noise term a side, the drift shift and the strobe path's delay, from the
    supply decks' paired delays and the moved apertures."""
    deck, starts = decks["supply"]["pairs"], decks["supply"]["starts"]
    if list(starts) != list(SUPPLY_STRETCHES) or tuple(SUPPLY_STRETCHES)[1:] != DISTURBANCES:
        raise BenchError("supply run: the deck's stretches are not " + ", ".join(SUPPLY_STRETCHES))
    kinds = list(starts)
    stops = {kind: starts[kinds[index + 1]] if index + 1 < len(kinds) else np.inf for index, kind in enumerate(kinds)}
    reference = quiet_reference(deck, stops["quiet"])
    largest = {kind: float(np.max(np.abs(deviations(deck, reference, starts[kind], stops[kind])))) for kind in DISTURBANCES}
    settled = deviations(deck, reference, starts["step"] + STEP_SETTLED * UI, starts["sine_10mhz"])
    path_static = float(np.mean(settled)) / SUPPLY_NOISE

    # the hot deck's pairings against the quiet stretch's at the same places after the park
    hot_pairs = decks["hot"]["pairs"]
    leading = [deck[k][:len(hot_pairs[k])] for k in range(4)]
    if any(edge + delay >= stops["quiet"] for pairs in leading for edge, delay in pairs):
        raise BenchError("supply run: the hot deck has more pairings than the quiet stretch")
    matched = quiet_reference(leading)
    hot = float(np.mean(deviations(hot_pairs, matched, 0.0))) / TEMP_DRIFT

    low, high, warm = apertures["low"], apertures["high"], apertures["hot"]
    aperture_noise = max(abs(value - base) for moved in (low, high) for value, base in zip(moved, nominal))
    aperture_static = max(abs(h - l) for h, l in zip(high, low)) / (2 * SUPPLY_NOISE)
    aperture_hot = max(abs(value - base) for value, base in zip(warm, nominal))

    path_noise = max(largest.values())
    sensitivity = (path_noise + aperture_noise) / SUPPLY_NOISE
    drift = (abs(path_static) + aperture_static) * SUPPLY_DRIFT * vdd + abs(hot) * TEMP_DRIFT + aperture_hot
    return {"supply_s_per_v": sensitivity, "psij": sensitivity * SUPPLY_NOISE, "drift": drift,
            "strobe_delay": float(np.mean(matched)), "strobe_path": float(np.mean(matched)) + float(np.mean(nominal)),
            "path_deviation": largest, "path_static_s_per_v": path_static, "path_s_per_c": hot,
            "aperture_noise": aperture_noise, "aperture_static_s_per_v": aperture_static, "aperture_hot": aperture_hot,
            "apertures": {"low": low, "high": high, "hot": warm}}


# PARAMETER FILE

def write_params(folder, values, command):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by benches/lib/model.py characterise(): {command}"]
    for direction in ("read", "write"):
        for kind in ("rise", "fall", "coupled"):
            name = f"channel_{direction}_{kind}"
            table = values["channel"][direction][kind]
            (folder / f"{name}.txt").write_text(f"# {name}, volts at {STEP:g} s steps, generated by benches/lib/model.py\n"
                                                 + "".join(f"{value:.6e}\n" for value in table))
            lines.append(f"{name} {name}.txt")
    flat = {key: value for key, value in values.items() if key not in ("channel", "slicer_run")}
    for name, value in flat.items():
        if isinstance(value, (list, tuple, np.ndarray)):
            array = np.asarray(value, dtype=float)
            if array.ndim == 1:
                lines += [f"{name}_{index} {item:.9g}" for index, item in enumerate(array)]
            else:
                lines += [f"{name}_{i}_{k} {item:.9g}" for i, row in enumerate(array) for k, item in enumerate(row)]
        else:
            lines.append(f"{name} {value:.9g}")
    (folder / "params.txt").write_text("\n".join(lines) + "\n")
    return folder / "params.txt"


def characterise(env, folder, threads=2):
    folder = Path(folder)
    vdd = env["vdd"]
    with concurrent.futures.ThreadPoolExecutor(max(1, threads)) as pool:
        jobs = {"read": pool.submit(read_channel, env, folder / "channel"),
                "write": pool.submit(write_channel, env, folder / "channel"),
                "tx": pool.submit(tx_characterise, env, folder / "tx"),
                "vref": pool.submit(vref_characterise, env, folder / "vref"),
                "tx_noise": pool.submit(tx_noise, env, folder / "noise"),
                "dline_noise": pool.submit(dline_noise, env, folder / "noise"),
                "tx_skew": pool.submit(tx_skew_mismatch, env, folder / "tx_skew"),
                "rck_wire": pool.submit(rck_wire, env, folder / "rck_wire"),
                "stages": pool.submit(stage_noise, env, folder / "noise")}
        # A code's first-edge figure moves by 0.1 ps with the codes run ahead of it in its deck, so the
        # grouping stays fixed whatever the thread count.
        groups = [STROBE_CODES[index::STROBE_DECKS] for index in range(STROBE_DECKS)]
        strobe_jobs = [pool.submit(strobe_characterise, env, folder / "strobe", group) for group in groups if group]
        results = {name: job.result() for name, job in jobs.items()}
        strobe = sorted((entry for job in strobe_jobs for entry in job.result()), key=lambda entry: entry["code"])
    rck_edge = float(np.mean([entry["rck_rise_2080"] for entry in strobe]))
    vref_levels = results["vref"]["levels"]
    vref = results["vref"]
    slicer = slicer_characterise(env, folder / "slicer", vref["code"], vref["level"], vref["output"])
    spread = mismatch(results["tx_skew"]["sigma"])
    tx = results["tx"]
    slopes = {**results["stages"]["slopes"], **results["tx_skew"]["slopes"]}
    stages = stage_jitter(results["stages"]["noise"], slopes)
    values = {
        "vdd": vdd,
        "channel": {"read": results["read"], "write": results["write"]},
        "channel_step": STEP,
        "channel_read_delay": results["read"]["delay"],
        "channel_write_delay": results["write"]["delay"],
        "rdqs_channel_delay": results["read"]["rdqs_delay"],
        "wdqs_channel_delay": results["write"]["wdqs_delay"] + tx["wdqs_tx_offset"],
        "tx_delay": tx["tx_delay"], "tx_position": tx["tx_position"], "tx_rise": tx["tx_rise"],
        "tx_fall": tx["tx_fall"], "tx_short_run": tx["tx_short_run"], "tx_fit_rms": tx["tx_fit_rms"],
        "tx_skew": spread["skews"], "tx_skew_sigma": results["tx_skew"]["sigma"],
        "tx_mismatch_delay": results["tx_skew"]["delays"],
        "strobe_codes": len(STROBE_CODES), "strobe_code": STROBE_CODES,
        "strobe_first_edge": float(np.mean([entry["first_edge"] for entry in strobe])),
        "rck_rise_2080": rck_edge,
        "rck_skew": results["rck_wire"]["skews"], "rck_segment_ohms": results["rck_wire"]["segment_ohms"],
        "slicer_aperture_rise": slicer["aperture_rise"], "slicer_aperture_fall": slicer["aperture_fall"],
        "slicer_resolve": slicer["resolve"], "slicer_run": slicer["run"],
        "slicer_offset": spread["offsets"], "slicer_offset_sigma": spread["slicer_offset_sigma"],
        "slicer_pair_fins": spread["slicer_pair_fins"],
        "vref_level": vref_levels, "vref_settle": results["vref"]["settle"],
        "other_rj": math.sqrt(sum(value ** 2 for value in stages.values())),
        **{f"{stage}_rj": value for stage, value in stages.items()},
        **{f"{stage}_input_noise": value for stage, value in results["stages"]["noise"].items()},
        **{f"{edge}_slope": value for edge, value in slopes.items()},
        "tx_rj": results["tx_noise"]["noise"] / tx["driver_input_slope"],
        "strobe_rj": math.sqrt(DLINE_STAGES) * results["dline_noise"]["noise"] / results["dline_noise"]["slope"],
        "noise_band_low": NOISE_BAND[0], "noise_band_high": NOISE_BAND[1],
        "tx_driver_input_noise": results["tx_noise"]["noise"], "tx_driver_input_slope": tx["driver_input_slope"],
        "dl_buf_input_noise": results["dline_noise"]["noise"], "dl_buf_input_slope": results["dline_noise"]["slope"],
    }
    for k in range(4):
        for m, entry in enumerate(strobe):
            values[f"strobe_delay_{k}_{m}"] = entry["delay"][k]
    command = f"corner {env['corner']}, vdd {vdd:g} V, temp {env['temp']} C, kres {env['kres']}, kcap {env['kcap']}"
    values["params_file"] = str(write_params(folder, values, command))
    return values


# LOGIC ON THE MODEL

MODEL_SOURCES = ["model/hs_model_pkg.sv", "model/hs_channel.sv", "model/hs_tx_model.sv", "model/hs_dram_model.sv",
                 "model/hs_strobe_model.sv", "model/hs_vref_model.sv", "model/hs_slicer_model.sv", "model/hs_slice_model.sv"]
VERILATOR = ["verilator", "--binary", "--timing", "--timescale", "1ps/1fs", "-Wno-fatal", "-Wno-ZERODLY", "-Wno-WIDTHEXPAND",
             "-Wno-WIDTHTRUNC", "-Wno-UNUSEDSIGNAL", "-Wno-UNOPTFLAT",
             # Loops over the 16 DQs stay loops: unrolled, they made 212,000 lines of C++ and a 232 s build,
             # against 80,000 lines and 84 s with the run-time library unoptimised, for the same margin file.
             "--unroll-count", "1",
             # the per-cycle code is optimised: the training run took 267 s at -O0 against 22 s
             "-MAKEFLAGS", "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]


def build(folder, top, sources, jobs):
    """Verilates the top in the run's own folder, once a run."""
    binary = folder / f"V{top}"
    if binary.exists():
        return binary
    folder.mkdir(parents=True, exist_ok=True)
    command = VERILATOR + ["-j", str(jobs), "--Mdir", str(folder), "--top-module", top, *(str(ROOT / path) for path in sources)]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode or not binary.exists():
        raise BenchError(f"verilator failed on {top}: see {folder / 'build.log'}")
    # The precompiled headers (about 78 MB each) serve only the build, and signoff copies the build
    # tree into every fault's copy of the project.
    for header in folder.glob("*.gch"):
        header.unlink()
    return binary


def simulate_logic(binary, folder, plusargs, name):
    done = subprocess.run([str(binary), *plusargs], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"%Error|%Fatal|\$fatal|Assertion failed", log):
        raise BenchError(f"{name} on the model failed: see {folder / (name + '.log')}")
    return log


def printed(log, name, cast=int):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"the model run printed {name} {len(found)} times")
    return cast(found[0])


def run(env, folder, params, lane_bursts=None, threads=2, supply=True):
    """hs_train on the model, then with supply the strobe path's supply and junction runs at the trained
    code and the budget with their terms; without, the budget has no supply term and no margin figure."""
    folder = Path(folder)
    sys.path.insert(0, str(ROOT / "model"))
    import budget as timing
    rtl = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    work = folder / "logic"
    binary = build(work / "obj", "tb_hs_slice", MODEL_SOURCES + rtl + ["model/tb_hs_slice.sv"], threads)
    params_file = Path(params["params_file"])
    log = simulate_logic(binary, work, [f"+params={params_file}", f"+margin={work / 'margin.txt'}", "+read_seed=5a"], "slice")
    if printed(log, "trained") != 1:
        raise BenchError("training on the model did not pass: see " + str(work / "slice.log"))
    terms = None
    if supply:
        terms = supply_characterise(env, folder / "supply", params, printed(log, "dly_code"), threads)
    result = timing.budget(work / "margin.txt", timing.read_params(params_file), None if terms is None else {
        "sensitivity": terms["supply_s_per_v"], "noise": SUPPLY_NOISE, "drift": terms["drift"]},
        tracking={"guard": TRACK_GUARD, "code": printed(log, "dly_code")})
    (work / "budget.txt").write_text(timing.report(result) + "\n")
    print(timing.report(result), flush=True)
    figures = {
        "sigma_rj_ps": result["sigma_rj"] * 1e12,
        "margin_wrong_decisions": result["errors"],
        "dly_code": printed(log, "dly_code"),
        "vref_code": printed(log, "vref_code"),
        "window_codes": printed(log, "window_codes"),
        "idle_return_cycles": printed(log, "idle_return_cycles"),
        "idle_code_changes": printed(log, "idle_code_changes"),
        "idle_retrains": printed(log, "idle_retrains"),
        "train_clocks": printed(log, "train_clocks"),
        "mission_word_errors": printed(log, "mission_word_errors"),
    }
    # with a wrong decision there is no window to centre on, and the row reads the figure as missing
    if result["deskew_err"] is not None:
        figures["deskew_err_ps"] = result["deskew_err"] * 1e12
    if terms is not None:
        figures.update({
            "margin_ui": result["margin_ui"],
            "margin_left_ps": result["margin_left"] * 1e12,
            "margin_right_ps": result["margin_right"] * 1e12,
            "margin_drift_ui": result["margin_drift_ui"],
            "margin_track_ui": result["margin_track_ui"],
            "strobe_path_ps": terms["strobe_path"] * 1e12,
            "supply_ps_per_mv": terms["supply_s_per_v"] * 1e9,
            "psij_ps": result["supply"]["psij"] * 1e12,
            "drift_ps": terms["drift"] * 1e12,
            "path_static_ps_per_mv": terms["path_static_s_per_v"] * 1e9,
            "path_ps_per_c": terms["path_s_per_c"] * 1e12,
            "aperture_noise_ps": terms["aperture_noise"] * 1e12,
            "aperture_hot_ps": terms["aperture_hot"] * 1e12,
            **{f"path_dev_{kind}_ps": value * 1e12 for kind, value in terms["path_deviation"].items()}})
    codes = {"dly": figures["dly_code"], "vref": figures["vref_code"],
             "slip": [printed(log, f"slip_{index}") for index in range(NDQ)]}
    output = {"figures": figures, "codes": codes}
    if lane_bursts is not None:
        output.update(lane_waves(folder, params, codes, lane_bursts, threads))
    return output


def bit_text(bits):
    text = "".join("1" if int(bit) else "0" for bit in bits)
    if not text:
        raise BenchError("a lane burst has no bits")
    return text


def lane_waves(folder, params, codes, lane_bursts, threads=2):
    """The model's pad waveforms for the lane's own bursts, and the rck rises of DQ 0's slicers at the
    trained code, one for each RDQS edge of the read burst from the first. Write bits start at the driver
    input, read bits at the DRAM."""
    work = folder / "logic"
    binary = build(work / "obj", "tb_hs_slice", MODEL_SOURCES + sorted(
        str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv")) + ["model/tb_hs_slice.sv"], threads)
    lines = [f"code {codes['dly']}"]
    for kind in ("write", "read"):
        burst = lane_bursts[kind]
        if len(burst["aggressor_bits"]) != len(burst["bits"]):
            raise BenchError(f"lane {kind} burst: {len(burst['aggressor_bits'])} aggressor bits for {len(burst['bits'])} bits")
        lines.append(f"{kind} {burst['start_s'] * 1e12:.3f} {burst['aggressor_offset_s'] * 1e12:.3f} "
                     f"{bit_text(burst['bits'])} {bit_text(burst['aggressor_bits'])}")
    (work / "lane.txt").write_text("\n".join(lines) + "\n")
    simulate_logic(binary, work, [f"+params={params['params_file']}", f"+lane={work / 'lane.txt'}",
                                  f"+out={work / 'lane_waves.txt'}"], "lane")
    return read_lane_waves(work / "lane_waves.txt")


def read_lane_waves(path):
    """The model's `write` and `read` pad samples and its `rck` rises (time in ps, then the slicer)."""
    waves, clocks = {"write": [], "read": []}, []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        try:
            if fields and fields[0] in waves and len(fields) == 3:
                waves[fields[0]].append((float(fields[1]) * 1e-12, float(fields[2])))
            elif fields and fields[0] == "rck" and len(fields) == 3:
                clocks.append((float(fields[1]) * 1e-12, int(fields[2])))
            else:
                raise ValueError(line)
        except ValueError:
            raise BenchError(f"unparsed line in the model's lane waves: {line}") from None
    arrays = {}
    for kind, points in waves.items():
        if not points:
            raise BenchError(f"the model wrote no {kind} wave")
        data = np.array(points)
        arrays[kind] = (data[:, 0], data[:, 1])
    if not clocks:
        raise BenchError("the model wrote no rck rise")
    times = np.array([time for time, _ in clocks])
    if not np.all(np.diff(times) > 0) or any(slicer != index % 4 for index, (_, slicer) in enumerate(clocks)):
        raise BenchError("the model's rck rises are out of order or off their slicers")
    return {"waves": arrays, "clocks": times}
