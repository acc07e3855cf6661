import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lib.spice import BenchError, crossings, preamble, read_raw, run as ngspice

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
UI = 125e-12
WORD = 16 * UI
NDQ = 16
STEP = 1e-12                  # table step, and the largest time step of the channel decks
HORIZON = 1.0e-9              # length of every edge response
CHANNEL = ["channel/interposer.spice", "channel/dram_io.spice"]
PARENTS = ["cells/rx/dline.spice"]
STROBE_CODES = [0, 48, 96, 144, 191]
SEEDS = {"tx_skew": 0x5EED01, "slicer_offset": 0x5EED02}
MISMATCH = 0.020              # threshold sigma of a one-fin device, V
SOURCE_OHMS = 100
Q_BER = 7.03
TX_SKEW_SIGMA = 1.0e-12       # per-DQ transmit skew, s (see docs/model.md)
SUPPLY_RJ = 0.3e-12           # random jitter from supply noise, s (see docs/model.md)
TX_RJ_ASSUMED = 0.5e-12       # used only while no .noise run gives the figure
STROBE_RJ_ASSUMED = 0.7e-12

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


def simulate(env, folder, name, body, end, saves, tmax=STEP):
    folder.mkdir(parents=True, exist_ok=True)
    deck = (preamble(f"model characterisation: {name} at {env['corner']}", env)
            + "".join(f".include {ROOT / path}\n" for path in CHANNEL + PARENTS) + "vdd vdd 0 {vdd}\n" + body
            + f".tran 1p {end * 1e12:.0f}p 0 {tmax * 1e12:g}p\n.save {' '.join(saves)}\n"
            + f".control\nset filetype=binary\nrun\nwrite {name}.raw\n.endc\n.end\n")
    (folder / f"{name}.sp").write_text(deck)
    ngspice(folder / f"{name}.sp", folder / f"{name}.log")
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


def tx_characterise(env, folder):
    """The lane's transmitter with PRBS7 words: the driver input's crossings against the nominal mux slots,
    fitted as a delay, four UI positions, a rise and fall term and a shift after a single-UI bit."""
    import lane
    from lib.pattern import bits_to_words, prbs7
    vdd = env["vdd"]
    plan = lane.Plan(0.0)
    plan.wave["oe"].step(0.2e-9, 1, 20e-12)
    bits = prbs7(TX_SEED, 16 * TX_WORDS)
    for slot, word in enumerate(bits_to_words(bits), start=1):
        plan.dq_words[slot] = word
        plan.strobe_words[slot] = lane.STROBE_WORD
    plan.end = plan.pad_time(TX_WORDS + 1) + 0.3e-9
    folder.mkdir(parents=True, exist_ok=True)
    deck = lane.lane_deck(env, plan, {}, False, f"model characterisation: transmitter at {env['corner']}", with_rx=False)
    deck = deck.replace(".save ", ".save v(xtx.cdq) v(xtx.cwt) v(xtx.cwc) ", 1)
    (folder / "deck.sp").write_text(deck)
    ngspice(folder / "deck.sp", folder / "run.log")
    wave = finished(folder / "lane.raw", plan.end)
    time = wave["time"]
    start = plan.pad_time(1)

    # DQ
    sent = np.concatenate([[0], bits, [0]])
    edges = np.nonzero(sent[1:] != sent[:-1])[0]
    found = crossings(time, wave["v(xtx.cdq)"], vdd / 2, 0, start - UI / 2, start + (len(bits) + 2) * UI)
    if len(found) != len(edges):
        raise BenchError(f"transmitter run: {len(found)} driver input crossings where {len(edges)} were sent")
    offsets = found - (start + edges * UI)
    if np.ptp(offsets) > UI / 2:
        raise BenchError(f"transmitter run: crossings off the slot grid (spread {np.ptp(offsets) * 1e12:.1f} ps)")
    run_before = np.diff(np.concatenate([[edges[0] - 16], edges]))
    rows = [np.ones(len(edges))]
    rows += [(edges % 4 == p).astype(float) - (edges % 4 == 3).astype(float) for p in range(3)]
    rows += [np.where(sent[edges + 1] == 1, 1.0, -1.0), (run_before == 1).astype(float)]
    design = np.array(rows).T
    fit, *_ = np.linalg.lstsq(design, offsets, rcond=None)
    residual = offsets - design @ fit
    positions = list(fit[1:4]) + [-float(np.sum(fit[1:4]))]

    # WDQS: the strobe's crossings at its driver inputs against the same slots
    strobe = wave["v(xtx.cwt)"] - wave["v(xtx.cwc)"]
    found_strobe = crossings(time, strobe, 0.0, 0, start - UI / 2, start + (len(bits) + 0.5) * UI)
    if len(found_strobe) < len(bits) - 2:
        raise BenchError(f"transmitter run: {len(found_strobe)} WDQS crossings in {len(bits)} UI")
    nearest = np.round((found_strobe - start - fit[0]) / UI)
    strobe_offset = float(np.mean(found_strobe - (start + nearest * UI)))
    return {"tx_delay": float(fit[0]), "tx_position": positions, "tx_rise": float(fit[4]), "tx_fall": -float(fit[4]),
            "tx_short_run": float(fit[5]), "tx_fit_rms": float(np.sqrt(np.mean(residual ** 2))),
            "wdqs_tx_offset": strobe_offset - float(fit[0]), "tx_edges": len(edges)}


# STROBE PATH
# One deck runs a list of codes in turn. For each code the strobe is parked and div2 held in reset
# while the code changes, then div2 is released and STROBE_EDGES edges follow, as in a read burst's
# preamble; the last rck edges drain before the next park.
STROBE_SETTLE = 1.5e-9
STROBE_EDGES = 16
PARK_TO_CODE = 0.1e-9
PARK_TO_RELEASE = 0.4e-9
PARK_TO_FIRST = 0.9e-9


def strobe_schedule(codes):
    schedule, time = [], STROBE_SETTLE
    for code in codes:
        first = time + PARK_TO_FIRST
        drain = 0.4e-9 + code * 3e-12
        schedule.append({"code": code, "change": time + PARK_TO_CODE, "release": time + PARK_TO_RELEASE,
                         "first": first, "park": first + STROBE_EDGES * UI + drain})
        time = schedule[-1]["park"]
    return schedule, time + 0.1e-9


def strobe_characterise(env, folder, codes):
    vdd = env["vdd"]
    schedule, end = strobe_schedule(codes)
    edges, resets, bits = [], [(0.0, 1)], {bit: [] for bit in range(8)}
    for entry in schedule:
        edges += [(entry["first"] + index * UI, 1 - index % 2) for index in range(STROBE_EDGES)]
        resets += [(entry["release"], 0), (entry["park"], 1)]
        for bit in range(8):
            bits[bit].append((entry["change"], (entry["code"] >> bit) & 1))
    body = pwl("rt", "rt_data", edges, vdd, DRAM_RAMP, ohms=1)
    body += pwl("rc", "rc_data", [(time, 1 - level) for time, level in edges], vdd, DRAM_RAMP, start=1, ohms=1)
    body += pwl("rst", "rst", resets[1:], vdd, 20e-12, start=1)
    body += pwl("en", "en", [(0.25e-9, 1)], vdd, 20e-12)
    body += "".join(pwl(f"c{bit}", f"c{bit}", bits[bit], vdd, 20e-12) for bit in range(8))
    body += ("xch dq_h ag1_h ag2_h wt_h wc_h rt_h rc_h dq_d ag1_d ag2_d wt_d wc_d rt_d rc_d interposer\n"
             "xrt rt_data vdd rt_d vdd dram_io\nxrc rc_data vdd rc_d vdd dram_io\n"
             "xwtd 0 0 wt_d vdd dram_io\nxwcd 0 0 wc_d vdd dram_io\n"
             "xwth 0 0 wt_h vdd dram_io\nxwch 0 0 wc_h vdd dram_io\n"
             "rdqh dq_h 0 40\nrdqd dq_d 0 40\nrag1h ag1_h 0 40\nrag2h ag2_h 0 40\nrag1d ag1_d 0 40\nrag2d ag2_d 0 40\n"
             "xamp rt_h rc_h en sa sab vdd 0 strobe_amp\n"
             "xdl sa " + " ".join(f"c{bit}" for bit in range(8)) + " dlo dlob vdd 0 dline\n"
             "xdiv dlo dlob rst rck0 rck90 rck180 rck270 vdd 0 div2\n"
             # the slicers are rck's loads; their inputs sit at mid-supply from a bench divider
             "rvt vdd vin 10k\nrvb vin 0 10k\n"
             + "".join(f"xsa{k} vin vin rck{k * 90} sp{k} sn{k} vdd 0 strongarm\nxsr{k} sn{k} sp{k} q{k} qb{k} vdd 0 sr_latch\n"
                       for k in range(4)))
    saves = ["v(rt_h)", "v(rc_h)"] + [f"v(rck{k * 90})" for k in range(4)]
    name = "strobe_" + "_".join(map(str, codes))
    wave = simulate(env, folder, name, body, end, saves, tmax=3e-12)
    time = wave["time"]
    strobe = wave["v(rt_h)"] - wave["v(rc_h)"]
    results = []
    for entry in schedule:
        code, low, high = entry["code"], entry["release"], entry["park"]
        host = crossings(time, strobe, 0.0, 0, low, high)
        if len(host) != STROBE_EDGES:
            raise BenchError(f"strobe path run, code {code}: {len(host)} RDQS crossings at the host for {STROBE_EDGES} edges")
        delays, first, rise_times = [], None, []
        for k in range(4):
            rises = crossings(time, wave[f"v(rck{k * 90})"], vdd / 2, +1, low + 50e-12, high)
            expected = len(range(k, STROBE_EDGES, 4))
            if len(rises) != expected:
                raise BenchError(f"strobe path run, code {code}: rck{k * 90} rose {len(rises)} times for {expected} strobe edges")
            paired = rises - host[k::4]
            delays.append(float(np.mean(paired[2:])))
            if k == 0:
                first = float(paired[0] - np.mean(paired[2:]))
                low20 = crossings(time, wave["v(rck0)"], 0.2 * vdd, +1, low + 50e-12, high)
                high80 = crossings(time, wave["v(rck0)"], 0.8 * vdd, +1, low + 50e-12, high)
                if len(low20) == len(high80) == len(rises):
                    rise_times = list(high80[2:] - low20[2:])
        if not rise_times:
            raise BenchError(f"strobe path run, code {code}: rck0's 20-80 % edge could not be measured")
        results.append({"code": code, "delay": delays, "first_edge": first, "rck_rise_2080": float(np.mean(rise_times))})
    return results


# SLICER
# A slicer clocked by a ramp as slow as rck's own edge; its input steps by 2 x 25 mV across vref at a
# different offset from each clock edge, so the decisions show where it samples. The cycles after the
# sweep hold the input 25 mV from vref long before the edge and give the resolve time.
APERTURE_OFFSETS = np.arange(-30e-12, 30.1e-12, 2e-12)
SETTLED_CYCLES = 8
OVERDRIVE = 25e-3
PERIOD = 4 * UI
CLOCK_FIRST = 0.5e-9


def slicer_characterise(env, folder, rck_rise_2080, vref):
    vdd = env["vdd"]
    cycles = len(APERTURE_OFFSETS) + SETTLED_CYCLES
    ramp = rck_rise_2080 / 0.6
    clock, data, level = [], [], 0
    for cycle in range(cycles):
        edge = CLOCK_FIRST + cycle * PERIOD
        clock += [(edge, 1), (edge + PERIOD / 2, 0)]
        level = 1 - level
        offset = APERTURE_OFFSETS[cycle] if cycle < len(APERTURE_OFFSETS) else -PERIOD / 2
        data.append((edge + offset, level))
    end = CLOCK_FIRST + cycles * PERIOD
    body = pwl("ck", "ck", clock, vdd, ramp)
    low, high = (vref - OVERDRIVE) / vdd, (vref + OVERDRIVE) / vdd
    body += pwl("dq", "dq", [(time, high if value else low) for time, value in data], vdd, 5e-12, start=low, ohms=50)
    body += f"vref vref_src 0 {vref:.5f}\nrref vref_src vref 1k\ncref vref 0 {{300f*kcap}}\n"
    body += "xsa dq vref ck sp sn vdd 0 strongarm\nxsr sn sp q qb vdd 0 sr_latch\ncq q 0 {1f*kcap}\n"
    wave = simulate(env, folder, "slicer", body, end, ["v(ck)", "v(q)", "v(dq)"], tmax=2e-12)
    time = wave["time"]
    edges = crossings(time, wave["v(ck)"], vdd / 2, +1)
    if len(edges) != cycles:
        raise BenchError(f"slicer run: {len(edges)} clock edges for {cycles} cycles")
    decided = np.array([np.interp(edge + PERIOD / 2 - 20e-12, time, wave["v(q)"]) > vdd / 2 for edge in edges])
    wanted = np.array([value for _, value in data], dtype=bool)
    new = decided == wanted          # the decision took the level after the input's step
    sweep = new[:len(APERTURE_OFFSETS)]
    if not sweep[0] or sweep[-1]:
        raise BenchError("slicer run: the sweep does not bracket the sampling instant")
    flips = np.nonzero(sweep[:-1] != sweep[1:])[0]
    # the sampling instant is where the decisions turn from the new level to the old one
    aperture = float(np.mean([(APERTURE_OFFSETS[i] + APERTURE_OFFSETS[i + 1]) / 2 for i in flips]))
    resolve = []
    for cycle in range(len(APERTURE_OFFSETS), cycles):
        if decided[cycle - 1] == wanted[cycle]:
            continue
        direction = +1 if wanted[cycle] else -1
        found = crossings(time, wave["v(q)"], vdd / 2, direction, edges[cycle], edges[cycle] + PERIOD / 2)
        if len(found) != 1:
            raise BenchError(f"slicer run, cycle {cycle}: q did not settle once")
        resolve.append(found[0] - edges[cycle])
    return {"aperture": aperture, "resolve": float(max(resolve)), "aperture_flips": len(flips)}


# VREF DAC

def vref_characterise(env, folder):
    import slicer
    folder.mkdir(parents=True, exist_ok=True)
    local = {**env, "dir": folder}
    levels = slicer.code_sweep(local)
    code = int(np.argmin(np.abs(levels - env["vdd"] / 2)))
    final, settle, _ = slicer.enable(local, code, float(np.mean(np.diff(levels))))
    return {"levels": [float(level) for level in levels], "settle": float(settle)}


# MISMATCH

def fins(path, device):
    found = re.search(rf"^{device}\s.*nfin=(\d+)", (ROOT / path).read_text(), re.M)
    if not found:
        raise BenchError(f"no fin count for {device} in {path}")
    return int(found.group(1))


def mismatch():
    pair = fins("cells/rx/strongarm.spice", "Nninp")
    sigma = math.sqrt(2) * MISMATCH / math.sqrt(pair)
    offsets = np.random.default_rng(SEEDS["slicer_offset"]).normal(0.0, sigma, (NDQ, 4))
    skews = np.random.default_rng(SEEDS["tx_skew"]).normal(0.0, TX_SKEW_SIGMA, NDQ)
    return {"slicer_offset_sigma": sigma, "slicer_pair_fins": pair, "offsets": offsets, "skews": skews}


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
    flat = {key: value for key, value in values.items() if key != "channel"}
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
                "vref": pool.submit(vref_characterise, env, folder / "vref")}
        groups = [STROBE_CODES[index::max(1, threads)] for index in range(max(1, threads))]
        strobe_jobs = [pool.submit(strobe_characterise, env, folder / "strobe", group) for group in groups if group]
        results = {name: job.result() for name, job in jobs.items()}
        strobe = sorted((entry for job in strobe_jobs for entry in job.result()), key=lambda entry: entry["code"])
    rck_edge = float(np.mean([entry["rck_rise_2080"] for entry in strobe]))
    vref_levels = results["vref"]["levels"]
    slicer = slicer_characterise(env, folder / "slicer", rck_edge, vref_levels[int(np.argmin(np.abs(np.array(vref_levels) - vdd / 2)))])
    spread = mismatch()
    tx = results["tx"]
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
        "tx_skew": spread["skews"], "tx_skew_sigma": TX_SKEW_SIGMA,
        "strobe_codes": len(STROBE_CODES), "strobe_code": STROBE_CODES,
        "strobe_first_edge": float(np.mean([entry["first_edge"] for entry in strobe])),
        "rck_rise_2080": rck_edge,
        "rck_skew": np.zeros(NDQ),
        "slicer_aperture": slicer["aperture"], "slicer_resolve": slicer["resolve"],
        "slicer_offset": spread["offsets"], "slicer_offset_sigma": spread["slicer_offset_sigma"],
        "slicer_pair_fins": spread["slicer_pair_fins"],
        "vref_level": vref_levels, "vref_settle": results["vref"]["settle"],
        "supply_rj": SUPPLY_RJ, "tx_rj": TX_RJ_ASSUMED, "strobe_rj": STROBE_RJ_ASSUMED, "rj_from_noise": 0,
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
             "-Wno-WIDTHTRUNC", "-Wno-UNUSEDSIGNAL", "-Wno-UNOPTFLAT"]


def build(folder, top, sources, jobs):
    """Verilates the top once in its own folder."""
    binary = folder / f"V{top}"
    if binary.exists():
        return binary
    folder.mkdir(parents=True, exist_ok=True)
    command = VERILATOR + ["-j", str(jobs), "--Mdir", str(folder), "--top-module", top,
                           *[str(ROOT / path) for path in sources]]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode or not binary.exists():
        raise BenchError(f"verilator failed on {top}: see {folder / 'build.log'}")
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


def run(env, folder, params, lane_bursts=None, threads=2):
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
    result = timing.budget(work / "margin.txt", timing.read_params(params_file))
    (work / "budget.txt").write_text(timing.report(result) + "\n")
    print(timing.report(result), flush=True)
    figures = {
        "margin_ui": result["margin_ui"],
        "margin_left_ps": result["margin_left"] * 1e12,
        "margin_right_ps": result["margin_right"] * 1e12,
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
    codes = {"dly": figures["dly_code"], "vref": figures["vref_code"],
             "slip": [printed(log, f"slip_{index}") for index in range(NDQ)]}
    output = {"figures": figures, "codes": codes}
    if lane_bursts is not None:
        output.update(lane_waves(folder, params, codes, lane_bursts, threads))
        output["figures"].update(output.pop("slack"))
    return output
