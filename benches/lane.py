#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib.pattern import aggressor, bits_to_words, prbs7, words_to_bits  # noqa: E402
from lib.spice import BenchError, corner, crossings, fail, figure, preamble, read_raw, run  # noqa: E402

ROOT = Path.cwd()
UI = 125e-12
WORD = 16 * UI
QUARTER = 4 * UI
PHASE0 = 250e-12          # ck0's first rise, 50 % point
CLOCK_EDGE = 25e-12
DRAM_EDGE = 5e-12         # dram_io shapes its own 30 ps edges from a fast data ramp
BURST_WORDS = 9           # 144 bits: a PRBS7 period plus the 17 bits that the rate needs
STROBE_PRE = 4            # write and read toggling preamble, strobe cycles
READ_POST = 16            # read postamble, strobe cycles: two rck/4 words to move the last word
TMAX = 5e-12              # largest time step: 0.8 ps from a 1 ps run on the pad crossings
APERTURE = 5e-12          # StrongARM sampling point after its clock's 50 % crossing
WRITE_SEEDS = (0x35, 0x5A)     # ten transitions each in the first 17 bits, for the rate
READ_SEEDS = (0x7F, 0x11)
TRAFFIC_SEED = 0x4C

# ser16to4 timing: ld_sync_n rises between ck0 rises; the registers load on the LOAD_RISE-th
# ck0 rise after it, and every fourth rise from then on.
SYNC_TIME = PHASE0 + 2 * QUARTER + QUARTER / 2
LOAD_RISE = 3
FIRST_LOAD = PHASE0 + (2 + LOAD_RISE) * QUARTER
SER_LATENCY = 500e-12     # d0 opens mux window 0 this long after its load edge

PREAMBLE_WORD = 0x5500    # four strobe cycles in the second half
STROBE_WORD = 0x5555
POSTAMBLE_WORD = 0x0055   # four strobe cycles in the first half

CELL_PARENTS = ["cells/tx/ser16to4.spice", "cells/tx/ser_strobe.spice", "cells/rx/dline.spice", "cells/lane/lane_tx.spice", "cells/lane/lane_rx.spice"]
CHANNEL = ["channel/interposer.spice", "channel/dram_io.spice"]


def load_time(slot):
    return FIRST_LOAD + slot * WORD


class Source:
    """A bench source: a piecewise-linear wave through a resistor."""

    def __init__(self, name, level=0.0):
        self.name, self.points, self.level = name, [(0.0, level)], level

    def step(self, time, level, ramp):
        if level == self.level:
            return
        start = max(time - ramp / 2, self.points[-1][0] + 1e-15)
        self.points += [(start, self.level), (start + ramp, level)]
        self.level = level

    def bits(self, start, bits, high, ramp):
        for index, bit in enumerate(bits):
            self.step(start + index * UI, high * bit, ramp)

    def spice(self, node, resistance, high):
        text = " ".join(f"{time * 1e12:.3f}p {level * high:.4g}" for time, level in self.points)
        return f"v{self.name} {node}_src 0 pwl({text})\nr{self.name} {node}_src {node} {resistance}\n"


class Plan:
    """Everything that the bench drives, in time order, and what it compares."""

    def __init__(self, tx_delay, aggressors=True):
        self.tx_delay, self.aggressors = tx_delay, aggressors
        self.dq_words, self.strobe_words = {}, {}
        self.wave = {name: Source(name) for name in (
            "oe", "ren", "rst", "dq_d", "den", "rt_d", "rc_d", "ag_h", "agen_h", "ag_d", "agen_d")}
        self.wave["rst"].level = 1.0
        self.wave["rst"].points = [(0.0, 1.0)]
        self.wave["rc_d"].level = 1.0
        self.wave["rc_d"].points = [(0.0, 1.0)]
        self.writes, self.reads, self.end = [], [], 0.0

    def pad_time(self, slot):
        return load_time(slot) + SER_LATENCY + self.tx_delay

    def first_slot(self, time):
        return max(0, math.ceil((time - self.pad_time(0)) / WORD - 1e-9))

    def host_write(self, time, seed, words, compare):
        """oe at time, then a preamble slot, the data words, a postamble slot; returns when the host lets go."""
        oe_on = time
        slot = self.first_slot(oe_on + 0.5e-9 - WORD / 2)
        self.wave["oe"].step(oe_on, 1, 20e-12)
        data = prbs7(seed, 16 * words)
        data_words = bits_to_words(data)
        self.strobe_words[slot] = PREAMBLE_WORD
        for index, word in enumerate(data_words):
            self.dq_words[slot + 1 + index] = word
            self.strobe_words[slot + 1 + index] = STROBE_WORD
        post = slot + 1 + words
        self.strobe_words[post] = POSTAMBLE_WORD
        start = self.pad_time(slot + 1)
        self.wave["agen_h"].step(start - 4 * UI, 1, 20e-12)
        if self.aggressors:
            self.wave["ag_h"].bits(start, aggressor(data), 1, DRAM_EDGE)
            self.wave["ag_h"].step(start + len(data) * UI, 0, DRAM_EDGE)
        oe_off = self.pad_time(post) + 8 * UI + 2 * UI
        self.wave["oe"].step(oe_off, 0, 20e-12)
        self.wave["agen_h"].step(oe_off, 0, 20e-12)
        if compare:
            self.writes.append({"seed": seed, "bits": data, "start": start, "oe": (oe_on, oe_off),
                                "edges": 2 * STROBE_PRE + len(data) + 2 * STROBE_PRE})
        return oe_off + 1.0e-9

    def host_traffic(self, time):
        """Write traffic ahead of a read burst: two words of DQ, four strobe cycles of preamble and postamble."""
        slot = self.first_slot(time + 0.25e-9)
        self.wave["oe"].step(time, 1, 20e-12)
        data = bits_to_words(prbs7(TRAFFIC_SEED, 32))
        self.dq_words[slot], self.dq_words[slot + 1] = data
        self.strobe_words[slot], self.strobe_words[slot + 1] = PREAMBLE_WORD, POSTAMBLE_WORD
        oe_off = self.pad_time(slot + 1) + 10 * UI
        self.wave["oe"].step(oe_off, 0, 20e-12)
        return oe_off + 1.0e-9

    def dram_traffic(self, time):
        """Read traffic ahead of a write burst: DQ and RDQS for 16 UI with a short preamble and postamble."""
        bits = prbs7(TRAFFIC_SEED, 16)
        self.wave["den"].step(time, 1, 20e-12)
        self.wave["agen_d"].step(time, 1, 20e-12)
        first = time + 2 * UI + 2 * STROBE_PRE * UI
        self.strobe(first - 2 * STROBE_PRE * UI, 2 * STROBE_PRE + len(bits) + 2 * STROBE_PRE)
        self.wave["dq_d"].bits(first, bits, 1, DRAM_EDGE)
        self.wave["dq_d"].step(first + len(bits) * UI, 0, DRAM_EDGE)
        end = first + (len(bits) + 2 * STROBE_PRE) * UI + 2 * UI
        self.wave["den"].step(end, 0, 20e-12)
        self.wave["agen_d"].step(end, 0, 20e-12)
        return end + 0.25e-9

    def strobe(self, start, edges):
        for index in range(edges):
            level = 1 if index % 2 == 0 else 0
            self.wave["rt_d"].step(start + index * UI, level, DRAM_EDGE)
            self.wave["rc_d"].step(start + index * UI, 1 - level, DRAM_EDGE)

    def dram_read(self, time, seed, words):
        """A read burst as the DRAM sends it: parked strobe, static preamble of one word clock in which the
        host enables its receiver and releases div2, toggling preamble, data, postamble, parked."""
        data = prbs7(seed, 16 * words)
        self.wave["den"].step(time, 1, 20e-12)
        self.wave["agen_d"].step(time, 1, 20e-12)
        self.wave["ren"].step(time + 0.25e-9, 1, 20e-12)
        release = time + 1.5e-9
        self.wave["rst"].step(release, 0, 20e-12)
        first = time + WORD + 2 * STROBE_PRE * UI
        self.strobe(first - 2 * STROBE_PRE * UI, 2 * STROBE_PRE + len(data) + 2 * READ_POST)
        self.wave["dq_d"].bits(first, data, 1, DRAM_EDGE)
        self.wave["dq_d"].step(first + len(data) * UI, 0, DRAM_EDGE)
        if self.aggressors:
            self.wave["ag_d"].bits(first, aggressor(data), 1, DRAM_EDGE)
            self.wave["ag_d"].step(first + len(data) * UI, 0, DRAM_EDGE)
        parked = first + (len(data) + 2 * READ_POST) * UI
        self.wave["rst"].step(parked + 0.25e-9, 1, 20e-12)
        self.wave["ren"].step(parked + 0.25e-9, 0, 20e-12)
        self.wave["den"].step(parked + 0.5e-9, 0, 20e-12)
        self.wave["agen_d"].step(parked + 0.5e-9, 0, 20e-12)
        self.reads.append({"seed": seed, "bits": data, "start": first, "release": release, "parked": parked,
                           "window": (time, parked + 0.5e-9)})
        return parked + 1.0e-9

    def slots(self):
        return max([*self.dq_words, *self.strobe_words], default=0) + 2


def write_plan(tx_delay, start=1.0e-9, aggressors=True):
    plan = Plan(tx_delay, aggressors)
    time = plan.dram_traffic(start)
    time = plan.host_write(time, WRITE_SEEDS[0], BURST_WORDS, True)
    time = plan.dram_traffic(time)
    time = plan.host_write(time, WRITE_SEEDS[1], BURST_WORDS, True)
    plan.end = time
    return plan


def read_plan(tx_delay, start=1.0e-9):
    plan = Plan(tx_delay)
    time = plan.host_traffic(start)
    time = plan.dram_read(time, READ_SEEDS[0], BURST_WORDS)
    time = plan.host_traffic(time)
    time = plan.dram_read(time, READ_SEEDS[1], BURST_WORDS)
    plan.end = time
    return plan


# DECKS

def word_sources(prefix, words, slots, vdd, bits=range(16), stride=1):
    """Word-clock data on the pins, changing 1.25 ns ahead of each load edge; pin n carries bit n*stride."""
    text = []
    for bit in bits:
        wave = Source(f"{prefix}{bit}")
        for slot in range(slots):
            wave.step(load_time(slot) - 1.25e-9, (words.get(slot, 0) >> (bit * stride)) & 1, 30e-12)
        text.append(wave.spice(f"{prefix}{bit}", 200, vdd))
    return "".join(text)


def clock_sources():
    text = []
    for index in range(4):
        delay = PHASE0 + index * UI - CLOCK_EDGE / 2
        name = f"ck{index * 90}"
        text.append(f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay * 1e12:.3f}p {CLOCK_EDGE * 1e12:g}p "
                    f"{CLOCK_EDGE * 1e12:g}p {(QUARTER / 2 - CLOCK_EDGE) * 1e12:g}p {QUARTER * 1e12:g}p)\n"
                    f"r{name} {name}_src {name} 100\n")
    return "".join(text)


def tx_block(plan, standin, vdd):
    slots = plan.slots()
    if not standin:
        sync = Source("sync")
        sync.step(SYNC_TIME, 1, 25e-12)
        return (clock_sources() + word_sources("d", plan.dq_words, slots, vdd) + word_sources("e", plan.strobe_words, slots, vdd, range(4), 4)
                + sync.spice("ld_sync_n", 200, vdd)
                + "vpd pd 0 0\n"
                + "xtx " + " ".join(f"d{bit}" for bit in range(16)) + " e0 e1 e2 e3"
                + " ld_sync_n ck0 ck90 ck180 ck270 pd oe dq_h wt_h wc_h vdd_dq vdd_st 0 lane_tx\n")
    # Behavioural stand-in: the serial streams that the transmitter should send, from ideal drivers.
    dq, strobe = Source("sdq"), Source("swt")
    for slot in range(slots):
        dq.bits(plan.pad_time(slot), words_to_bits([plan.dq_words.get(slot, 0)]), 1, DRAM_EDGE)
        strobe.bits(plan.pad_time(slot), words_to_bits([plan.strobe_words.get(slot, 0)]), 1, DRAM_EDGE)
    complement = Source("swc", 1.0)
    complement.points = [(time, 1 - level) for time, level in strobe.points]
    return (dq.spice("sdq", 1, vdd) + strobe.spice("swt", 1, vdd) + complement.spice("swc", 1, vdd)
            + "xsdq sdq oe dq_h vdd_dq dram_io\nxswt swt oe wt_h vdd_st dram_io\nxswc swc oe wc_h vdd_st dram_io\n")


def rx_loads(codes):
    """The receiver as the write deck needs it: the slicers' inputs on the host pad with their clocks
    held low, and the Vref DAC. The strobe path sits in reset during writes and is left out."""
    text = "".join(f"vv{bit} v{bit} 0 {{{(codes['vref'] >> bit) & 1}*vdd}}\n" for bit in range(6))
    text += "xvref v0 v1 v2 v3 v4 v5 pd vref vdd_rx 0 vref_dac\n"
    text += "".join(f"xsa{k} dq_h vref 0 sp{k} sn{k} vdd_rx 0 strongarm\n" for k in range(4))
    return text


def rx_block(codes, standin):
    dly, vref = codes["dly"], codes["vref"]
    pins = " ".join(f"c{bit}" for bit in range(8)) + " " + " ".join(f"v{bit}" for bit in range(6))
    text = "".join(f"vc{bit} c{bit} 0 {{{(dly >> bit) & 1}*vdd}}\n" for bit in range(8))
    text += "".join(f"vv{bit} v{bit} 0 {{{(vref >> bit) & 1}*vdd}}\n" for bit in range(6))
    text += f"xrx dq_h rt_h rc_h ren rst {pins} pd q0 q1 q2 q3 rck0 rck90 rck180 rck270 vref vdd_rx vdd_rs 0 lane_rx"
    text += f" dly={codes['standin_delay'] * 1e12:.3f}p\n" if standin else "\n"
    # capture flops of the logic
    text += "".join(f"cq{k} q{k} 0 {{1f*kcap}}\ncr{k} rck{k * 90} 0 {{1f*kcap}}\n" for k in range(4))
    return text



def lane_deck(env, plan, codes, standin, title, with_tx=True, with_rx=True, control=None):
    parts = [preamble(title, env)]
    parents = CELL_PARENTS if not standin else ["benches/standin/lane_rx.spice"]
    parts += [f".include {ROOT / path}\n" for path in CHANNEL + parents]
    parts.append("vdq vdd_dq 0 {vdd}\nvst vdd_st 0 {vdd}\nvrs vdd_rs 0 {vdd}\nvrx vdd_rx 0 {vdd}\nvbench vddb 0 {vdd}\n")
    if with_tx:
        parts.append(tx_block(plan, standin, env["vdd"]))
    if with_rx == "loads" and not standin:
        parts.append(rx_loads(codes))
    elif with_rx:
        parts.append(rx_block(codes, standin))
    waves = plan.wave
    for name in ("oe", "ren", "rst"):
        parts.append(waves[name].spice(name, 100, env["vdd"]))
    for name in ("dq_d", "den", "rt_d", "rc_d", "ag_h", "agen_h", "ag_d", "agen_d"):
        parts.append(waves[name].spice(name + "_b", 1, env["vdd"]))
    parts.append(
        "xch dq_h ag_hn1 ag_hn2 wt_h wc_h rt_h rc_h dq_d ag_dn1 ag_dn2 wt_d wc_d rt_d rc_d interposer\n"
        "xdram dq_d_b den_b dq_d vddb dram_io\n"
        "xrdqst rt_d_b den_b rt_d vddb dram_io\nxrdqsc rc_d_b den_b rc_d vddb dram_io\n"
        "xwdqst wt_d_b 0 wt_d vddb dram_io\nxwdqsc wc_d_b 0 wc_d vddb dram_io\n"
        "xag1d ag_d_b agen_d_b ag_dn1 vddb dram_io\nxag2d ag_d_b agen_d_b ag_dn2 vddb dram_io\n"
        "xag1h ag_h_b agen_h_b ag_hn1 vddb dram_io\nxag2h ag_h_b agen_h_b ag_hn2 vddb dram_io\n"
        "vwt_d_b wt_d_b 0 0\nvwc_d_b wc_d_b 0 {vdd}\n")
    saves = ["v(dq_h)", "v(dq_d)", "v(wt_d)", "v(wc_d)", "v(wt_h)", "v(wc_h)", "v(rt_h)", "v(rc_h)", "v(rst)", "v(oe)",
             "i(vdq)", "i(vst)", "i(vrs)", "i(vrx)"]
    if with_rx is True:
        saves += [*(f"v(q{k})" for k in range(4)), *(f"v(rck{k * 90})" for k in range(4))]
    control = control or ["run", "write lane.raw"]
    # The dynamic TSPC nodes give no operating point, so the run starts from zero and settles
    # (supplies, bias, Vref and ld_sync_n) well before the first compared bit.
    parts.append(f".tran 1p {plan.end * 1e12:.0f}p 0 {TMAX * 1e12:g}p uic\n.save {' '.join(saves)}\n"
                 ".control\nset filetype=binary\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "".join(parts)


# CHARACTERISATION AT THE CORNER

def finished(path, end):
    """ngspice can stop a transient early and still exit 0: hold the raw file to the planned end."""
    wave = read_raw(path)
    if wave["time"][-1] < end - 1e-12:
        raise BenchError(f"{path} ends at {wave['time'][-1] * 1e9:.3f} ns, short of {end * 1e9:.3f} ns")
    return wave


def tx_characterise(env, folder, standin):
    """The transmitter's delay from the nominal mux slot to the host pad's 50 % crossing."""
    if standin:
        return 60e-12
    plan = Plan(0.0)
    plan.wave["oe"].step(0.2e-9, 1, 20e-12)
    for slot in range(1, 3):
        plan.dq_words[slot] = STROBE_WORD
        plan.strobe_words[slot] = STROBE_WORD
    plan.end = plan.pad_time(3) + 0.3e-9
    folder.mkdir(parents=True, exist_ok=True)
    deck = lane_deck(env, plan, {}, False, "lane transmitter delay", with_rx=False)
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


STROBE_GRID = [0, 48, 96, 144, 191]


def rx_characterise(env, folder, standin):
    """Strobe path delay from the host pads' differential crossing to the rck edges, over a grid of codes."""
    if standin:
        return [(0, 80e-12), (191, 300e-12)]
    folder.mkdir(parents=True, exist_ok=True)
    plan = Plan(0.0)
    plan.dram_read(0.3e-9, READ_SEEDS[0], 1)
    plan.end = plan.reads[0]["start"] + 20 * UI
    control = []
    for code in STROBE_GRID:
        control += [f"alter vc{bit} dc = {((code >> bit) & 1) * env['vdd']}" for bit in range(8)]
        control += ["run", f"write code{code}.raw", "destroy all"]
    deck = lane_deck(env, plan, {"dly": 0, "vref": 32}, False, "lane strobe path delay", with_tx=False, control=control)
    (folder / "deck.sp").write_text(deck)
    run(folder / "deck.sp", folder / "run.log")
    table = []
    for code in STROBE_GRID:
        wave = finished(folder / f"code{code}.raw", plan.end)
        time, strobe = wave["time"], wave["v(rt_h)"] - wave["v(rc_h)"]
        edges = crossings(time, strobe, 0.0, 0, plan.reads[0]["release"])
        clocks = np.sort(np.concatenate([crossings(time, wave[f"v(rck{k * 90})"], env["vdd"] / 2, +1, plan.reads[0]["release"])
                                         for k in range(4)]))
        count = min(len(edges), len(clocks), 16)
        if count < 8:
            raise BenchError(f"strobe path run, code {code}: {len(clocks)} rck edges for {len(edges)} strobe edges")
        table.append((code, float(np.mean(clocks[:count] - edges[:count]))))
    return table


def vref_characterise(env, folder):
    """Vref DAC output at every code, from the slicer bench's code sweep."""
    import slicer
    folder.mkdir(parents=True, exist_ok=True)
    return list(slicer.code_sweep({**env, "dir": folder}))


def choose_delay(table):
    codes = np.array([code for code, _ in table], dtype=float)
    delays = np.array([delay for _, delay in table])
    if np.any(np.diff(delays) <= 0):
        raise BenchError("strobe path delay is not monotonic over the code grid")
    cycles = math.ceil((delays[0] + APERTURE - UI / 2) / UI)
    target = UI / 2 + cycles * UI - APERTURE
    if target > delays[-1]:
        raise BenchError(f"the strobe path cannot reach {target * 1e12:.1f} ps")
    return int(round(float(np.interp(target, delays, codes)))), cycles, target


# LOGIC IN THE LOOP

def deser_alignment(cycles):
    """hs_deser numbers its samples from the first rck rise after release, and word k holds samples
    16k + slip on. The first data bit arrives with strobe edge 2*STROBE_PRE and is sampled by the edge
    `cycles` before it, so word 0 starts at sample 2*STROBE_PRE - cycles."""
    slip = 2 * STROBE_PRE - cycles
    if not 0 <= slip <= 15:
        raise BenchError(f"no bit slip fits a strobe delay of {cycles} UI")
    return slip, 0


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


def rate(time, wave, level, origin, count):
    found = crossings(time, wave, level, 0, origin - UI / 2, origin + (count + 0.5) * UI)
    boundary = np.round((found - origin) / UI).astype(int)
    where = dict(zip(boundary, found))
    spans = [where[n + 127] - where[n] for n in where if n + 127 in where]
    return spans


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
    keep = (time >= start) & (time <= stop)
    return -vdd * np.trapezoid(current[keep], time[keep])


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


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standin", action="store_true", help="behavioural receiver and ideal transmitter drivers")
    args = parser.parse_args()
    env = corner()
    work, vdd, standin = env["dir"], env["vdd"], args.standin

    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        tx_job = pool.submit(tx_characterise, env, work / "tx_delay", standin)
        rx_job = pool.submit(rx_characterise, env, work / "strobe_delay", standin)
        vref_job = None if standin else pool.submit(vref_characterise, env, work / "vref")
        tx_delay, table = tx_job.result(), rx_job.result()
        vref_levels = [0.2 + code_ * 0.3 / 63 for code_ in range(64)] if standin else vref_job.result()
    code, cycles, target = choose_delay(table)
    vref_code = int(np.argmin(np.abs(np.array(vref_levels) - vdd / 2)))
    slip, first = deser_alignment(cycles)
    figure("tx_delay_ps", tx_delay * 1e12)
    figure("strobe_delay0_ps", table[0][1] * 1e12)
    figure("dly_code", code)
    figure("vref_code", vref_code)
    figure("bit_slip", slip)

    logic = work / "logic"
    for seed in WRITE_SEEDS:
        transmit_words(logic, seed, BURST_WORDS)
    codes = {"dly": code, "vref": vref_code, "standin_delay": target}
    plans = {"write": write_plan(tx_delay), "read": read_plan(tx_delay)}
    if env["corner"] == "ss":
        # the write eye with quiet neighbours, beside the one with aggressors (plan review R11)
        plans["quiet"] = write_plan(tx_delay, aggressors=False)
    for name, plan in plans.items():
        (work / name).mkdir(parents=True, exist_ok=True)
        receiver = True if name == "read" else "loads"
        (work / name / "deck.sp").write_text(lane_deck(env, plan, codes, standin, f"lane {name} at {env['corner']}", with_rx=receiver))
    with concurrent.futures.ThreadPoolExecutor(len(plans)) as pool:
        jobs = {name: pool.submit(run, work / name / "deck.sp", work / name / "run.log") for name in plans}
        for job in jobs.values():
            job.result()

    # WRITE
    plan = plans["write"]
    wave = finished(work / "write" / "lane.raw", plan.end)
    time = wave["time"]
    strobe = wave["v(wt_d)"] - wave["v(wc_d)"]
    wr_errors = wr_bits = extra_edges = 0
    eyes, spans, joules = [], [], []
    shifts = np.arange(-40, 41) * UI / 64
    scan = np.zeros(len(shifts), dtype=int)
    for index, burst in enumerate(plan.writes):
        low, high = burst["oe"]
        edges = strobe_edges(time, strobe, low, high + 1.2e-9, 0.1 * vdd)
        extra_edges += abs(len(edges) - burst["edges"])
        data_edges = edges[2 * STROBE_PRE:2 * STROBE_PRE + len(burst["bits"])]
        sampled = (np.interp(data_edges + UI / 2, time, wave["v(dq_d)"]) > vdd / 2).astype(int)
        sent = burst["bits"]
        wr_errors += int(np.sum(sampled != sent[:len(sampled)])) + len(sent) - len(sampled)
        wr_bits += len(sent)
        if len(data_edges) == len(sent):
            scan += strobe_scan(time, wave["v(dq_d)"], vdd / 2, data_edges, sent, shifts)
        else:
            scan += len(sent)
        width, origin = eye_width(time, wave["v(dq_d)"], vdd / 2, burst["start"], sent)
        eyes.append(width)
        spans += rate(time, wave["v(dq_d)"], vdd / 2, origin, len(sent))
        stop = burst["start"] + len(sent) * UI
        joules.append((energy(time, wave["i(vdq)"], vdd, burst["start"], stop)
                       + energy(time, wave["i(vst)"], vdd, burst["start"], stop) / 8) / len(sent))
        if index == 0:
            eye_plot(work / "eye_write.png", time, wave["v(dq_d)"], origin, len(sent),
                     f"write, DRAM-side pad, {env['corner']}, schematic, {len(sent)} bits", vdd)
    write_energy = max(joules)
    if not spans:
        raise BenchError("rate: no transition found with its copy 127 UI later")
    figure("wr_errors", wr_errors)
    figure("wr_strobe_edge_errors", extra_edges)
    figure("wr_eye_ui", min(eyes) / UI)
    early, late = scan_margins(shifts, scan)
    figure("wr_strobe_early_ui", early / UI)
    figure("wr_strobe_late_ui", late / UI)
    figure("wr_errors_strobe_quarter_late", int(scan[np.argmin(np.abs(shifts - UI / 4))]))
    figure("wr_errors_strobe_half_late", int(scan[np.argmin(np.abs(shifts - UI / 2))]))
    scan_plot(work / "write_strobe_scan.png", shifts / UI, scan, wr_bits,
              f"write: errors against extra WDQS delay, {env['corner']}, schematic, {wr_bits} bits")
    figure("rate_gbps", round(127 / np.mean(spans) / 1e9, 3))

    if "quiet" in plans:
        plan = plans["quiet"]
        wave = finished(work / "quiet" / "lane.raw", plan.end)
        figure("wr_eye_quiet_ui", min(eye_width(wave["time"], wave["v(dq_d)"], vdd / 2, burst["start"], burst["bits"])[0]
                                      for burst in plan.writes) / UI)

    # READ
    plan = plans["read"]
    wave = finished(work / "read" / "lane.raw", plan.end)
    time = wave["time"]
    rd_errors = rd_bits = 0
    eyes, joules = [], []
    for index, burst in enumerate(plan.reads):
        errors, bits = replay(logic, wave, burst, vdd / 2, slip, first, BURST_WORDS, index)
        rd_errors += errors
        rd_bits += bits
        width, origin = eye_width(time, wave["v(dq_h)"], vdd / 2, burst["start"], burst["bits"])
        eyes.append(width)
        stop = burst["start"] + len(burst["bits"]) * UI
        joules.append((energy(time, wave["i(vrx)"], vdd, burst["start"], stop)
                       + energy(time, wave["i(vrs)"], vdd, burst["start"], stop) / 8) / len(burst["bits"]))
        if index == 0:
            eye_plot(work / "eye_read.png", time, wave["v(dq_h)"], origin, len(burst["bits"]),
                     f"read, host-side pad, {env['corner']}, schematic, {len(burst['bits'])} bits", vdd)
    figure("rd_errors", rd_errors)
    figure("rd_eye_ui", min(eyes) / UI)
    figure("bits_each_way", min(wr_bits, rd_bits))
    figure("energy_pj_bit", max(write_energy, max(joules)) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        fail(error)
