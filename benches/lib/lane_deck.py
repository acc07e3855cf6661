import math
from pathlib import Path

import numpy as np

from lib.pattern import aggressor, bits_to_words, prbs7, words_to_bits
from lib.spice import BenchError, preamble, read_raw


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
            self.wave["ag_d"].bits(first + self.aggressor_lead, agg_bits, 1, DRAM_EDGE)
            self.wave["ag_d"].step(first + self.aggressor_lead + len(data) * UI, 0, DRAM_EDGE)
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


def read_plan(start=READ_START, aggressor_lead=0.0):
    """Write traffic from tx_driver, the turnaround, then one read burst; the aggressors lead the victim at
    the DRAM's sources by aggressor_lead."""
    plan = Plan(0.0, aggressor_lead)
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


PHASES = ("ck0", "ck90", "ck180", "ck270")
STROBE_CLOCKED = ("xserw", "xmuxw")      # the WDQS path's instances in lane_tx that take the phases


def probed_tx(text):
    """lane_tx as lane_tx_probed: the same devices, with the WDQS path's phase pins brought out on ports
    ckw0 to ckw270, so that the deck can measure the phase current that the WDQS path takes."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt lane_tx ")), None)
    stop = next((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if start is None or stop is None or stop < start:
        raise BenchError("lane_tx: no subcircuit to probe")
    body, changed = [lines[start].replace("lane_tx", "lane_tx_probed", 1) + " " + " ".join(f"ckw{phase[2:]}" for phase in PHASES)], set()
    for line in lines[start + 1:stop]:
        words = line.split()
        if words[0] in STROBE_CLOCKED:
            if not set(PHASES) <= set(words):
                raise BenchError(f"lane_tx: {words[0]} does not take the four phases")
            words = [f"ckw{word[2:]}" if word in PHASES else word for word in words]
            changed.add(words[0])
        body.append(" ".join(words))
    if changed != set(STROBE_CLOCKED):
        raise BenchError("lane_tx: no instance " + ", ".join(sorted(set(STROBE_CLOCKED) - changed)))
    return "\n".join(body + [".ends lane_tx_probed"]) + "\n"


def tx_block(plan, standin, vdd):
    slots = plan.slots()
    if not standin:
        sync = Source("sync")
        sync.step(SYNC_TIME, 1, 25e-12)
        probes = "".join(f"vw{phase} {phase} ckw{phase[2:]} 0\n" for phase in PHASES)
        return (clock_sources() + word_sources("d", plan.dq_words, slots, vdd) + word_sources("e", plan.strobe_words, slots, vdd, range(4), 4)
                + sync.spice("ld_sync_n", 200, vdd)
                + probed_tx((ROOT / "cells/lane/lane_tx.spice").read_text()) + probes
                + "xtx " + " ".join(f"d{bit}" for bit in range(16)) + " e0 e1 e2 e3"
                + " ld_sync_n ck0 ck90 ck180 ck270 pd oe dq_h wt_h wc_h vdd_dq vdd_st 0 "
                + " ".join(f"ckw{phase[2:]}" for phase in PHASES) + " lane_tx_probed\n")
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
            saves += [f"v(ck{k * 90}_src)" for k in range(4)] + [f"i(vck{k * 90})" for k in range(4)]
            saves += [f"i(vwck{k * 90})" for k in range(4)]
    if kind in ("read", "rx"):
        saves += ["v(rt_h)", "v(rc_h)", "v(vref)", *(f"v(q{k})" for k in range(4)), *(f"v(rck{k * 90})" for k in range(4))]
    control = control or ["run", "write lane.raw"]
    # The dynamic TSPC nodes give no operating point, so the run starts from zero and settles
    # (supplies, bias, Vref and ld_sync_n) well before the first compared bit.
    parts.append(f".tran 1p {plan.end * 1e12:.0f}p 0 {tmax * 1e12:g}p uic\n.save {' '.join(saves)}\n"
                 ".control\nset filetype=binary\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "".join(parts)


# RESULTS

def finished(path, end):
    """ngspice can stop a transient early and still exit 0: hold the raw file to the planned end."""
    wave = read_raw(path)
    if wave["time"][-1] < end - 1e-12:
        raise BenchError(f"{path} ends at {wave['time'][-1] * 1e9:.3f} ns, short of {end * 1e9:.3f} ns")
    return wave
