#!/usr/bin/env python3
import argparse
import concurrent.futures
import importlib
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib.char_cache import cached_run  # noqa: E402
from lib.pattern import aggressor, bits_to_words, prbs7, words_to_bits  # noqa: E402
from lib.spice import BenchError, corner, crossings, fail, figure, preamble, read_raw, run  # noqa: E402

ROOT = Path.cwd()
UI = 125e-12
WORD = 16 * UI
QUARTER = 4 * UI
PHASE0 = 250e-12          # ck0's first rise, 50 % point
CLOCK_EDGE = 25e-12
DRAM_EDGE = 5e-12         # dram_io shapes its own 30 ps edges from a fast data ramp
BURST_WORDS = 16          # 256 bits: two PRBS7 periods a direction
STROBE_PRE = 4            # write and read toggling preamble, strobe cycles
READ_POST = 16            # read postamble, strobe cycles: two rck/4 words to move the last word
TMAX = 5e-12              # largest time step of the lane decks: 0.8 ps from a 1 ps run on the pad crossings
TMAX_SHORT = 3e-12        # largest time step of the characterisation decks
WRITE_SEED = 0x35
READ_SEED = 0x11
TRAFFIC_SEED = 0x4C
TRAFFIC_BITS = 16         # opposite-direction traffic ahead of each burst, at least 16 UI
READ_START = 1.5e-9       # the Vref DAC is within 0.3 mV of its level 6 ns after the start, before the burst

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

    def __init__(self, tx_delay, aggressor_lead=0.0, aggressors=True):
        self.tx_delay, self.aggressor_lead, self.aggressors = tx_delay, aggressor_lead, aggressors
        self.dq_words, self.strobe_words = {}, {}
        self.wave = {name: Source(name) for name in (
            "oe", "ren", "rst", "dq_d", "den", "rt_d", "rc_d", "ag_h", "agen_h", "ag_d", "agen_d")}
        for name in ("rst", "rc_d"):
            self.wave[name] = Source(name, 1.0)
        self.wave["txin"] = Source("txin", 1.0)      # read deck: inverter input, high for a low pad
        self.writes, self.reads, self.end = [], [], 0.0

    def pad_time(self, slot):
        return load_time(slot) + SER_LATENCY + self.tx_delay

    def first_slot(self, time):
        return max(0, math.ceil((time - self.pad_time(0)) / WORD - 1e-9))

    def strobe_edges(self, first, last):
        """Host-pad times of the WDQS stream's transitions over slots first..last."""
        stream = [(words_to_bits([self.strobe_words.get(slot, 0)]), self.pad_time(slot)) for slot in range(first, last + 1)]
        edges, level = [], 0
        for bits, start in stream:
            for index, bit in enumerate(bits):
                if bit != level:
                    edges.append(start + index * UI)
                    level = bit
        return np.array(edges)

    def host_write(self, time, seed, words):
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
        agg_bits = aggressor(data)
        if self.aggressors:
            self.wave["ag_h"].bits(start + self.aggressor_lead, agg_bits, 1, DRAM_EDGE)
            self.wave["ag_h"].step(start + self.aggressor_lead + len(data) * UI, 0, DRAM_EDGE)
        oe_off = self.pad_time(post) + 8 * UI + 2 * UI
        self.wave["oe"].step(oe_off, 0, 20e-12)
        self.wave["agen_h"].step(oe_off, 0, 20e-12)
        self.writes.append({"seed": seed, "bits": data, "aggressor_bits": agg_bits, "start": start, "oe": (oe_on, oe_off),
                            "strobe": self.strobe_edges(slot, post)})
        return oe_off + 0.5e-9

    def host_traffic(self, time):
        """Write traffic ahead of a read burst, from tx_driver alone: the bench inverter's input carries the
        complement of the bits."""
        bits = prbs7(TRAFFIC_SEED, TRAFFIC_BITS)
        self.wave["oe"].step(time, 1, 20e-12)
        first = time + 0.5e-9
        self.wave["txin"].bits(first, 1 - bits, 1, 25e-12)
        self.wave["txin"].step(first + len(bits) * UI, 1, 25e-12)
        oe_off = first + (len(bits) + 2) * UI
        self.wave["oe"].step(oe_off, 0, 20e-12)
        return oe_off + 1.0e-9

    def dram_traffic(self, time):
        """Read traffic ahead of a write burst: DQ and RDQS with a short preamble and postamble."""
        bits = prbs7(TRAFFIC_SEED, TRAFFIC_BITS)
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
        agg_bits = aggressor(data)
        if self.aggressors:
            self.wave["ag_d"].bits(first, agg_bits, 1, DRAM_EDGE)
            self.wave["ag_d"].step(first + len(data) * UI, 0, DRAM_EDGE)
        parked = first + (len(data) + 2 * READ_POST) * UI
        self.wave["rst"].step(parked + 0.25e-9, 1, 20e-12)
        self.wave["ren"].step(parked + 0.25e-9, 0, 20e-12)
        self.wave["den"].step(parked + 0.5e-9, 0, 20e-12)
        self.wave["agen_d"].step(parked + 0.5e-9, 0, 20e-12)
        self.reads.append({"seed": seed, "bits": data, "aggressor_bits": agg_bits, "start": first, "release": release,
                           "parked": parked, "window": (time, parked + 0.5e-9)})
        return parked + 1.0e-9

    def slots(self):
        return max([*self.dq_words, *self.strobe_words], default=0) + 2


def write_plan(tx_delay, aggressor_lead, aggressors=True, start=1.0e-9):
    """Read traffic, the turnaround, then one write burst."""
    plan = Plan(tx_delay, aggressor_lead, aggressors)
    plan.quiet_until = plan.dram_traffic(start)
    plan.end = plan.host_write(plan.quiet_until, WRITE_SEED, BURST_WORDS)
    return plan


def read_plan(start=READ_START):
    """Write traffic from tx_driver, the turnaround, then one read burst."""
    plan = Plan(0.0)
    plan.traffic_start = start
    time = plan.host_traffic(start)
    plan.end = plan.dram_read(time, READ_SEED, BURST_WORDS)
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


def tx_turnaround():
    """The read deck's transmitter: tx_driver alone, fed from the bench through an inverter sized as
    cml2cmos's output stage, for the write traffic and the release ahead of the read burst."""
    return ("* TRANSMITTER FOR THE TURNAROUND\n"
            "Nbp txd txin vdd_dq vdd_dq pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u\n"
            "Nbn txd txin 0 0 nmos_rvt l=20n nfin=5 ASEJ=4.6e-15 ADEJ=4.6e-15 PSEJ=0.61u PDEJ=0.61u\n"
            "ctxd txd 0 {0.15f*kcap*kwire}\n"
            "xdrvd txd oe dq_h vdd_dq 0 tx_driver\n")


# The Vref DAC's output resistance at its trained code: 1.9 kohm at tt, 2.6 at ss, 1.4 at ff (.ac at 1 MHz).
VREF_OHMS = 2e3


def rx_loads(codes):
    """The receiver as the write deck needs it: the slicers' inputs on the host pad, their clocks at the levels
    that div2 holds in reset (rck0 and rck90 low, rck180 and rck270 high). The Vref DAC loads no pad, and
    with the slicers held it is static, so a bench source at its level for the code stands for it."""
    text = "* RECEIVER AS THE PAD'S LOAD\n"
    text += f"vvref vref_src 0 {codes['vref_level']:.6g}\nrvref vref_src vref {VREF_OHMS:g}\n"
    clocks = ["0", "0", "vdd_rx", "vdd_rx"]
    text += "".join(f"xsa{k} dq_h vref {clocks[k]} sp{k} sn{k} vdd_rx 0 strongarm\n" for k in range(4))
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


def lane_deck(env, plan, codes, standin, title, kind=None, control=None, tmax=TMAX, with_tx=True, with_rx=True):
    """kind: "write" (whole transmitter, receiver as the pad's load), "read" (whole receiver, tx_driver alone
    for the turnaround), "tx" (transmitter alone) or "rx" (receiver alone). Without kind, with_tx=False
    gives "rx" and with_rx=False gives "tx", as the model's characterisation asks."""
    if kind is None:
        if with_tx == with_rx:
            raise BenchError("lane deck: name its kind")
        kind = "tx" if with_tx else "rx"
    parts = [preamble(title, env)]
    parents = {"write": ["cells/tx/ser16to4.spice", "cells/tx/ser_strobe.spice", "cells/lane/lane_tx.spice"],
               "tx": ["cells/tx/ser16to4.spice", "cells/tx/ser_strobe.spice", "cells/lane/lane_tx.spice"],
               "read": ["cells/rx/dline.spice", "benches/spice/rck_dummies.spice", "cells/lane/lane_rx.spice"],
               "rx": ["cells/rx/dline.spice", "benches/spice/rck_dummies.spice", "cells/lane/lane_rx.spice"]}[kind]
    if standin:
        parents = [] if kind in ("write", "tx") else ["benches/standin/lane_rx.spice"]
    parts += [f".include {ROOT / path}\n" for path in CHANNEL + parents]
    # the Vref DAC's unselected string taps float while their switches are off, so the bench gives every
    # node a 10 Gohm path to ground
    parts.append(".option rshunt=1e10\n")
    parts.append("vdq vdd_dq 0 {vdd}\nvst vdd_st 0 {vdd}\nvrs vdd_rs 0 {vdd}\nvrx vdd_rx 0 {vdd}\nvbench vddb 0 {vdd}\n"
                 "vpd pd 0 0\n")
    if kind in ("write", "tx"):
        parts.append(tx_block(plan, standin, env["vdd"]))
    if kind == "read":
        parts.append(tx_turnaround() + plan.wave["txin"].spice("txin", 100, env["vdd"]))
    if kind == "write" and not standin:
        parts.append(rx_loads(codes))
    if kind in ("read", "rx"):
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
    saves = ["v(dq_h)", "v(dq_d)", "v(rst)", "v(oe)", "i(vdq)", "i(vst)", "i(vrs)", "i(vrx)"]
    if kind in ("write", "tx"):
        saves += ["v(wt_d)", "v(wc_d)", "v(wt_h)", "v(wc_h)"]
        if not standin:
            saves += [f"v(ck{k * 90})" for k in range(4)] + [f"i(vck{k * 90})" for k in range(4)]
    if kind in ("read", "rx"):
        saves += ["v(rt_h)", "v(rc_h)", "v(vref)", *(f"v(q{k})" for k in range(4)), *(f"v(rck{k * 90})" for k in range(4))]
    control = control or ["run", "write lane.raw"]
    # The dynamic TSPC nodes give no operating point, so the run starts from zero and settles
    # (supplies, bias, Vref and ld_sync_n) well before the first compared bit.
    parts.append(f".tran 1p {plan.end * 1e12:.0f}p 0 {tmax * 1e12:g}p uic\n.save {' '.join(saves)}\n"
                 ".control\nset filetype=binary\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "".join(parts)


# CHARACTERISATION AT THE CORNER

def finished(path, end):
    """ngspice can stop a transient early and still exit 0: hold the raw file to the planned end."""
    wave = read_raw(path)
    if wave["time"][-1] < end - 1e-12:
        raise BenchError(f"{path} ends at {wave['time'][-1] * 1e9:.3f} ns, short of {end * 1e9:.3f} ns")
    return wave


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


# WRITE AGGRESSORS AT THEIR WORST

SWEEP_STEPS = 16          # aggressor offsets a UI apart in the channel-only sweep


def driver_resistance(env, folder):
    """tx_driver's pull-up and pull-down at the corner, from the driver bench's own deck."""
    import driver
    folder.mkdir(parents=True, exist_ok=True)
    return driver.measure_resistance({**env, "dir": folder})


def sweep_deck(env, bits, offset, rout, end):
    """The channel alone: the victim from a bench driver of the corner's tx_driver resistance, the two
    write aggressors from 40 ohm bench drivers offset by offset, the DRAM end as in the lane."""
    start = 1.0e-9
    victim, agg = Source("vic"), Source("agg")
    victim.bits(start, bits, 1, DRAM_EDGE)
    agg.bits(start + offset, aggressor(bits), 1, DRAM_EDGE)
    parts = [f"write aggressor sweep, channel alone, offset {offset * 1e12:.2f} ps\n", f".param vdd={env['vdd']}\n"]
    parts += [f".include {ROOT / path}\n" for path in CHANNEL]
    parts += ["vbench vddb 0 {vdd}\n", victim.spice("vic", 1, env["vdd"]), agg.spice("agg", 1, env["vdd"]),
              f"xvic vic vddb dq_h vddb dram_io rout={rout:.3f}\n",
              "xch dq_h ag_hn1 ag_hn2 wt_h wc_h rt_h rc_h dq_d ag_dn1 ag_dn2 wt_d wc_d rt_d rc_d interposer\n",
              "xdram 0 0 dq_d vddb dram_io\nxrdqst 0 0 rt_d vddb dram_io\nxrdqsc 0 0 rc_d vddb dram_io\n"
              "xwdqst 0 0 wt_d vddb dram_io\nxwdqsc 0 0 wc_d vddb dram_io\n"
              "xag1d 0 0 ag_dn1 vddb dram_io\nxag2d 0 0 ag_dn2 vddb dram_io\n"
              "xag1h agg vddb ag_hn1 vddb dram_io\nxag2h agg vddb ag_hn2 vddb dram_io\n",
              f".tran 1p {end * 1e12:.0f}p 0 {TMAX * 1e12:g}p\n.save v(dq_h) v(dq_d) v(ag_hn1)\n"
              ".control\nset filetype=binary\nrun\nwrite sweep.raw\n.endc\n.end\n"]
    return start, "".join(parts)


def source_delay(time, wave, level, start, count):
    """Mean delay of a pad's crossings after the bench source's bit boundaries."""
    found = crossings(time, wave, level, 0, start, start + (count + 0.5) * UI)
    if len(found) < 8:
        raise BenchError(f"sweep: {len(found)} pad crossings in {count} bits")
    boundary = start + np.floor((found - start) / UI) * UI
    return float(np.mean(found - boundary))


def aggressor_sweep(env, folder, rout, bits, pool):
    """Eye at the DRAM-side pad against the aggressors' offset: the offset as the aggressors' host-pad
    crossings against the victim's, the aggressors' source lead against the victim's host pad, and the eye."""
    offsets = (np.arange(SWEEP_STEPS + 1) / SWEEP_STEPS - 0.5) * UI
    end = 1.0e-9 + (len(bits) + 4) * UI

    def one(index):
        where = folder / f"offset{index}"
        where.mkdir(parents=True, exist_ok=True)
        start, text = sweep_deck(env, bits, offsets[index], rout, end)
        (where / "deck.sp").write_text(text)
        cached_run(where / "deck.sp", where / "run.log")
        wave = finished(where / "sweep.raw", end)
        time = wave["time"]
        victim = source_delay(time, wave["v(dq_h)"], env["vdd"] / 2, start, len(bits))
        agg = source_delay(time, wave["v(ag_hn1)"], env["vdd"] / 2, start + offsets[index], len(bits))
        eye = eye_width(time, wave["v(dq_d)"], env["vdd"] / 2, start + victim, bits)[0]
        return victim, agg, eye

    results = list(pool.map(one, range(len(offsets))))
    victim = np.mean([result[0] for result in results])
    agg = np.mean([result[1] for result in results])
    worst, eye = choose_worst_offset(offsets, [result[2] for result in results])
    return {"pad_offset": worst + agg - victim, "lead": worst - victim, "eye": eye,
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

MODEL_FIGURES = ("margin_ui", "margin_left_ps", "margin_right_ps", "sigma_rj_ps", "dly_code", "vref_code", "window_codes",
                 "idle_return_cycles", "idle_code_changes", "idle_retrains", "train_clocks")


def real_model():
    """benches/lib/model.py when it is in the tree; its own import errors are not hidden."""
    if importlib.util.find_spec("lib.model") is None:
        return None
    return importlib.import_module("lib.model")


def driver_delay(folder, vdd):
    """tx_driver's delay from its input to the host pad, read from the model's transmitter run."""
    wave = finished(folder / "tx" / "lane.raw", 0.0)
    time = wave["time"]
    inputs = crossings(time, wave["v(xtx.cdq)"], vdd / 2, 0, 1e-9)
    pads = crossings(time, wave["v(dq_h)"], vdd / 2, 0, 1e-9)
    if len(inputs) < 8 or len(inputs) != len(pads):
        raise BenchError(f"transmitter run: {len(inputs)} driver input and {len(pads)} pad crossings")
    return float(np.mean(pads - inputs))


def model_bursts(write, read, pad_offset, driver):
    """DQ 0's bits, its neighbours' bits and their offset, as the transistor decks send them. The model starts
    write bits at the driver input and read bits at the DRAM; the offset is the aggressors' host-pad crossing
    against the victim's."""
    return {"write": {"bits": [int(bit) for bit in write["bits"]], "aggressor_bits": [int(bit) for bit in write["aggressor_bits"]],
                      "aggressor_offset_s": pad_offset, "start_s": write["start"] - driver},
            "read": {"bits": [int(bit) for bit in read["bits"]], "aggressor_bits": [int(bit) for bit in read["aggressor_bits"]],
                     "aggressor_offset_s": 0.0, "start_s": read["start"]}}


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
    phases = sum(delivered(time, wave[f"v(ck{k * 90})"], wave[f"i(vck{k * 90})"], start, stop) for k in range(4))
    result["energy"] = (energy(time, wave["i(vdq)"], vdd, start, stop) + energy(time, wave["i(vst)"], vdd, start, stop) / 8
                        + phases) / len(sent)
    # the transmitter's standing power: clocking zero words with oe low, over the last word before the write
    quiet = (plan.quiet_until - WORD, plan.quiet_until)
    standing = (energy(time, wave["i(vdq)"], vdd, *quiet) + energy(time, wave["i(vst)"], vdd, *quiet)
                + sum(delivered(time, wave[f"v(ck{k * 90})"], wave[f"i(vck{k * 90})"], *quiet) for k in range(4)))
    result["tx_standing"] = standing / WORD
    # powers of one DQ's path (phase sources included) and of the WDQS path, in the burst and standing
    result["dq_power"] = (energy(time, wave["i(vdq)"], vdd, start, stop) + phases) / (stop - start)
    result["strobe_power"] = energy(time, wave["i(vst)"], vdd, start, stop) / (stop - start)
    result["dq_standing"] = (standing - energy(time, wave["i(vst)"], vdd, *quiet)) / WORD
    result["strobe_standing"] = energy(time, wave["i(vst)"], vdd, *quiet) / WORD
    return result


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
    model = None if quiet else real_model()
    if not quiet and model is None:
        raise BenchError("the codes come from hs_train on the model, and benches/lib/model.py is not there")
    threads = int(os.environ.get("LANE_THREADS", "3"))

    with concurrent.futures.ThreadPoolExecutor(threads) as pool:
        if model:
            params = model.characterise(env, work / "model", threads=threads)
            driver = driver_delay(work / "model", vdd)
            tx_delay = float(params["tx_delay"]) + driver
            figure("tx_delay_ps", tx_delay * 1e12)
        elif quiet:
            # the receiver is only the pad's load here, so a mid-scale Vref serves
            tx_delay, codes = tx_characterise(env, work / "tx_delay"), {"dly": 0, "vref": 32, "slip": 0, "vref_level": vdd / 2}
        if quiet or args.stop == "model":
            # no write deck follows, and the read slack that the model bench prints does not depend on the
            # write aggressors' offset
            sweep = {"lead": 0.0, "pad_offset": 0.0}
        else:
            r_up, r_down = driver_resistance(env, work / "driver")
            sweep = aggressor_sweep(env, work / "sweep", (r_up + r_down) / 2, write_bits, pool)
            figure("wr_aggressor_offset_ps", sweep["pad_offset"] * 1e12)
            figure("wr_eye_channel_ui", sweep["eye"] / UI)
    plans = {"write": write_plan(tx_delay, sweep["lead"], aggressors=not quiet)}
    if not quiet:
        plans["read"] = read_plan()

    outcome = None
    if model:
        # hs_train on the model chooses the codes that the transistor decks run with
        outcome = model.run(env, work / "model", params, model_bursts(plans["write"].writes[0], plans["read"].reads[0],
                                                                      sweep["pad_offset"], driver), threads=threads)
        for name in MODEL_FIGURES:
            figure(name, outcome["figures"][name])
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
