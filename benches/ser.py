import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib.pattern import prbs7, words_to_bits  # noqa: E402
from lib.spice import BenchError, corner, crossings, fail, figure, read_raw, run  # noqa: E402

UI = 125e-12
PERIOD = 4 * UI
WORD = 4 * PERIOD
EDGE = 25e-12             # phase source edge, 0-100 %
DATA_EDGE = 30e-12
SOURCE_OHMS = 100
PHASE0 = 250e-12          # ck0 crosses 50 % here and every PERIOD after
# ld_sync_n and the words leave word-clock flops at the same edge, a ck0 fall; the registers
# load on the third ck0 rise after ld_sync_n rises, and on every fourth rise from then on
SYNC_TIME = PHASE0 + PERIOD + PERIOD / 2
LOAD_RISE = 3
FIRST_LOAD = PHASE0 + (1 + LOAD_RISE) * PERIOD
WORD_LEAD = 1.25e-9       # words change this long before their load edge
LATENCY = 500e-12         # d0 opens window 0 this long after its load edge
WORDS = 4
SEED = 0x5B
MAX_STEP = 3e-12          # margins, delays and widths within 0.25 ps of a 1 ps run at tt and ss
STOP = FIRST_LOAD + (WORDS - 1) * WORD + LATENCY + 16 * UI + 250e-12
PROBES = ["ck0", "ck90", "ck180", "ck270", "s0", "s1", "s2", "s3", "ld"] + [f"d{i}" for i in range(16)]


def load_time(word):
    return FIRST_LOAD + word * WORD


def pwl(name, node, level0, steps, vdd):
    points, level = [(0.0, level0)], level0
    for time, new in steps:
        if new != level:
            points += [(time - DATA_EDGE / 2, level), (time + DATA_EDGE / 2, new)]
            level = new
    text = " ".join(f"{t:.6g} {v * vdd:.4g}" for t, v in points)
    return [f"v{name} {name}_src 0 PWL({text})", f"r{name} {name}_src {node} {SOURCE_OHMS}"]


def deck(env, words):
    vdd = env["vdd"]
    lines = ["ser16to4 bench", ".param kwire=1", f".include {env['header']}", f".include {env['netlist']}",
             f".include {Path.cwd() / 'cells/tx/ser16to4.spice'}", "* SUPPLIES", "vdd vdd 0 {vdd}", "vddm vddm 0 {vdd}", "* PHASES"]
    for k in range(4):
        delay = PHASE0 + k * UI - EDGE / 2
        lines.append(f"vck{k} cks{k} 0 PULSE(0 {{vdd}} {delay:.6g} {EDGE:.6g} {EDGE:.6g} "
                     f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")
        lines.append(f"rck{k} cks{k} ck{90 * k} {SOURCE_OHMS}")
    lines.append("* WORDS AND LOAD SYNC, word-clock domain")
    for bit in range(16):
        steps = [(load_time(n) - WORD_LEAD, (word >> bit) & 1) for n, word in enumerate(words)]
        lines += pwl(f"d{bit}", f"d{bit}", 0, steps, vdd)
    lines += pwl("sync", "ld_sync_n", 0, [(SYNC_TIME, 1)], vdd)
    lines += [
        "* SERIALISER",
        "xser " + " ".join(f"d{i}" for i in range(16)) + " ld_sync_n ck0 ck90 ck180 ck270 s0 s1 s2 s3 ld vdd 0 ser16to4",
        "* NEXT STAGE",
        "xbias 0 nbias vddm 0 cml_bias",
        "xmux s0 s1 s2 s3 ck0 ck90 ck180 ck270 nbias outp outn vddm 0 cml_mux4",
        "* TSPC stack nodes float at DC: without 1 Gohm to ground the operating point fails at some corners",
        ".option rshunt=1e9",
        ".control",
        "set filetype=binary",
        f"tran 0.5p {STOP:.6g} 0 {MAX_STEP:.6g}",
        "write ser.raw " + " ".join(f"v({p})" for p in PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def last_before(times, t):
    before = times[times < t]
    if not len(before):
        raise BenchError(f"no clock edge before {t * 1e12:.1f} ps")
    return before[-1]


def stimulus():
    bits = prbs7(SEED, 16 * WORDS)
    return [int(sum(int(b) << i for i, b in enumerate(bits[16 * n:16 * n + 16]))) for n in range(WORDS)]


def simulate(env, words):
    path = env["dir"] / "ser.sp"
    path.write_text(deck(env, words))
    log = run(path, env["dir"] / "ser.log")
    if "No. of Data Rows" not in log:
        raise BenchError("ngspice wrote no transient")
    return read_raw(env["dir"] / "ser.raw")


def window_margin(edges, opens, closes):
    """Smallest distance of a stream change from its mux windows' edges; negative for a change inside a window."""
    if not len(edges) or not len(opens) or len(opens) != len(closes) or np.any(closes <= opens):
        raise BenchError("no stream changes, or windows that do not open before they close")
    margin = np.inf
    for edge in edges:
        inside = (edge > opens) & (edge < closes)
        if inside.any():
            i = np.nonzero(inside)[0][0]
            margin = min(margin, -min(edge - opens[i], closes[i] - edge))
        else:
            margin = min(margin, np.min(np.abs(np.concatenate([opens, closes]) - edge)))
    return float(margin)


def window_errors(time, stream, half, edges, opens, closes, want):
    """Windows whose stream level at the middle is not the wanted bit, or in which the stream changes."""
    errors = 0
    for o, c, w in zip(opens, closes, want):
        got = int(np.interp((o + c) / 2, time, stream) > half)
        changed = ((edges > o) & (edges < c)).any()
        errors += int(got != w or changed)
    return errors


def measure(vdd, words, wave):
    half = vdd / 2
    time = wave["time"]
    if time[-1] < STOP * 0.999:
        raise BenchError(f"transient stopped at {time[-1] * 1e12:.0f} ps")
    v = {p: wave[f"v({p})"] for p in PROBES}

    rise = {k: crossings(time, v[f"ck{90 * k}"], half, +1) for k in range(4)}
    fall = {k: crossings(time, v[f"ck{90 * k}"], half, -1) for k in range(4)}
    start = FIRST_LOAD
    stop = load_time(WORDS - 1) + LATENCY + 16 * UI

    # MUX WINDOWS, branch k from ck_k's rise to ck_(k-1)'s fall
    expected = words_to_bits(words)
    margin, errors, clk_q = np.inf, 0, []
    for k in range(4):
        edges = crossings(time, v[f"s{k}"], half, 0, start, stop)
        if not len(edges):
            raise BenchError(f"s{k} never crosses {half:.3f} V in the compared time")
        opens, closes, want = [], [], []
        for n in range(WORDS):
            for j in range(4):
                nominal = load_time(n) + LATENCY + (4 * j + k) * UI
                open_ = rise[k][np.argmin(abs(rise[k] - nominal))]
                if abs(open_ - nominal) > UI / 2:
                    raise BenchError(f"ck{90 * k} has no rise near {nominal * 1e12:.0f} ps")
                later = fall[(k - 1) % 4][fall[(k - 1) % 4] > open_]
                if not len(later):
                    raise BenchError(f"ck{90 * ((k - 1) % 4)} has no fall after {open_ * 1e12:.0f} ps")
                opens.append(open_)
                closes.append(later[0])
                want.append(expected[16 * n + 4 * j + k])
        opens, closes = np.array(opens), np.array(closes)
        margin = min(margin, window_margin(edges, opens, closes))
        errors += window_errors(time, v[f"s{k}"], half, edges, opens, closes, want)
        # retiming clock to q: stream k's last flop is on ck_(k+2)
        clock = rise[(k + 2) % 4]
        for edge in crossings(time, v[f"s{k}"], half, 0, start, None):
            clk_q.append(edge - last_before(clock, edge))

    # LOAD PULSE
    ld_rise = crossings(time, v["ld"], half, +1)
    ld_fall = crossings(time, v["ld"], half, -1)
    if len(ld_rise) < WORDS or len(ld_fall) < WORDS:
        raise BenchError("ld pulses missing")
    if ld_rise[0] < SYNC_TIME:
        raise BenchError("ld rose before ld_sync_n")
    setup, width = [], []
    for n in range(WORDS):
        t_load = load_time(n)
        pulse = ld_rise[(ld_rise < t_load) & (ld_rise > t_load - PERIOD)]
        if len(pulse) != 1:
            raise BenchError(f"no single ld rise in the period before the load at {t_load * 1e12:.0f} ps")
        width.append(ld_fall[ld_fall > pulse[0]][0] - pulse[0])
        change = np.concatenate([crossings(time, v[f"d{i}"], half, 0, t_load - WORD, pulse[0]) for i in range(16)])
        if not len(change):
            raise BenchError(f"word {n} shows no change on d0..d15")
        setup.append(pulse[0] - change.max())
    if np.any(np.diff(ld_rise) < WORD * 0.99):
        raise BenchError("ld pulses more often than once a word")
    return dict(margin=margin, errors=errors, clk_q=max(clk_q), setup=min(setup), width=min(width))


def main():
    env = corner()
    words = stimulus()
    result = measure(env["vdd"], words, simulate(env, words))
    figure("window_margin_ps", result["margin"] * 1e12)
    figure("bit_errors", result["errors"])
    figure("clk_q_ps", result["clk_q"] * 1e12)
    figure("ld_setup_ps", result["setup"] * 1e12)
    figure("ld_width_ps", result["width"] * 1e12)
    figure("bits", 16 * WORDS)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError, IndexError) as error:
        fail(error)
