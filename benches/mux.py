import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib.pattern import prbs7  # noqa: E402
from lib.spice import BenchError, corner, crossings, fail, figure, read_raw, run  # noqa: E402

UI = 125e-12
PERIOD = 4 * UI
EDGE = 25e-12             # phase source edge, 0-100 %
DATA_EDGE = EDGE          # data corners fall on phase corners and add no breakpoints
SOURCE_OHMS = 100
FIRST_RISE = 250e-12      # ck0 crosses 50 % here and every PERIOD after
SETTLE_PERIODS = 2        # periods 0 and 1: flops load, tail node charges
STATIC_PERIODS = 1        # 1010 streams; period 2 alone gives the spread of periods 2 to 5 within 0.005 ps
HANDOVER_PERIODS = 1      # still 1010, but the streams change in it for the first PRBS bits
PRBS_PERIODS = 10         # the fewest in which PRBS7 streams hold every 3-bit history at every position
STREAM_SEEDS = (35, 22, 80, 116)  # PRBS7 seed of stream k, the first set that does it in 10 periods
PRBS_FIRST = SETTLE_PERIODS + STATIC_PERIODS + HANDOVER_PERIODS
MAX_STEP = 7e-12          # seeds: UI spreads within 0.09 ps of a 2 ps run
NOMINAL_MAX_STEP = 2e-12  # cml2cmos duty error 1.30 ps at 7 ps against 0.88 ps at 2 ps
STREAM_D = (1, 0, 1, 0)   # mux output toggles every UI
SIGMA_ONE_FIN = 0.020     # delvtrand sigma of a one-fin device, over root fins
SEEDS = range(1, 1 + int(os.environ.get("HUE_MUX_SEEDS", "30")))  # fewer for the crossed-corner record

# wake and idle deck
WAKE_PD_FALL = 2e-9
WAKE_PD_EDGE = 30e-12
WAKE_STOP = 20e-9
WAKE_MAX_STEP = 20e-12
WAKE_TOLERANCE = 0.02     # tail current within 2 % of its final value

# Clock pins on each phase net in the lane beyond the DQ stream flop: ser16to4's and ser_strobe's
# flops and ck0 buffers (a tx_ckbuf input copies a flop's clock pin), as lumped pin dummies. The
# two ser_strobe flops that feed the WDQS mux hold their data through a burst, so they are lumped
# pins too, and the WDQS mux's inputs sit at the levels they hold.
LUMPED_PINS = {0: 3, 90: 3, 180: 3, 270: 3}
WDQS_BITS = (1, 0, 1, 0)  # ser_strobe's s0 and s2 from one register, s1 and s3 tied low
PIN_PMOS_FINS = 5         # tspc_dff Np2, Np3, Npk2
PIN_NMOS_FINS = 13        # tspc_dff Nn3, Nn5 (lvt)


def stop_time(periods):
    return FIRST_RISE + (SETTLE_PERIODS + periods) * PERIOD + UI


def boundaries(periods, first=SETTLE_PERIODS):
    """Opening time of every UI window of the periods from `first` on; UI i opens branch i mod 4."""
    index = np.arange(4 * first, 4 * (first + periods))
    return FIRST_RISE + index * UI, index

# STIMULUS


def stimulus():
    """Serial bits of the deck: 1010 streams while settling and for the static periods, then stream k
    carries PRBS7 from STREAM_SEEDS[k], one period past the last measured one."""
    static = np.tile(STREAM_D, PRBS_FIRST)
    streams = np.array([prbs7(seed, PRBS_PERIODS + 1) for seed in STREAM_SEEDS])
    return np.concatenate([static, streams.T.reshape(-1)])


def static_span():
    return boundaries(STATIC_PERIODS)


def prbs_span():
    return boundaries(PRBS_PERIODS, PRBS_FIRST)


HISTORIES = [(a, b, c) for a in (0, 1) for b in (0, 1) for c in (0, 1)]


def missing_histories(bits, index):
    """Every 3-bit pattern that the bits at index lack, as (position, neighbours, pattern).

    At each position i mod 4 the serial neighbours (bits i-1, i, i+1) and the stream's own
    neighbours (bits i-4, i, i+4, one stream of the 4:1 mux) must show all eight patterns.
    """
    bits, index = np.asarray(bits), np.asarray(index)
    if len(index) == 0 or index.min() < 4 or index.max() + 4 >= len(bits):
        raise BenchError("history check: bits do not reach four either side of every index")
    if not np.all((bits == 0) | (bits == 1)):
        raise BenchError("history check: bits other than 0 and 1")
    missing = []
    for k in range(4):
        at = index[index % 4 == k]
        for name, step in (("serial", 1), ("stream", 4)):
            seen = set(zip(bits[at - step], bits[at], bits[at + step]))
            missing += [(k, name, pattern) for pattern in HISTORIES if pattern not in seen]
    return missing


def check_histories(bits, index):
    missing = missing_histories(bits, index)
    if missing:
        k, name, pattern = missing[0]
        raise BenchError(f"the PRBS streams lack {len(missing)} 3-bit histories, the first {''.join(map(str, pattern))} "
                         f"of the {name} neighbours at position {k}")


def history_classes(bits, index):
    """Class of the crossing that opens UI i: bits i-2, i-1 and i as one number."""
    bits, index = np.asarray(bits), np.asarray(index)
    return 4 * bits[index - 2] + 2 * bits[index - 1] + bits[index]

# BENCH DECK


def junctions(fins):
    return f"ASEJ={fins * 0.92:.4g}e-15 ADEJ={fins * 0.92:.4g}e-15 PSEJ={fins * 0.122:.4g}u PDEJ={fins * 0.122:.4g}u"


def phase_sources(static_phases=None):
    lines = ["* PHASES"]
    for k in range(4):
        if static_phases is None:
            delay = FIRST_RISE + k * UI - EDGE / 2
            lines.append(f"vck{k} src{k} 0 PULSE(0 {{vdd}} {delay:.6g} {EDGE:.6g} {EDGE:.6g} "
                         f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")
        else:
            lines.append(f"vck{k} src{k} 0 {{vdd*{static_phases[k]}}}")
        lines.append(f"rck{k} src{k} ck{90 * k} {SOURCE_OHMS}")
    return lines


def data_source(name, node, bits, k):
    """Stream k's source: bit i (i = k mod 4) reaches the mux in UI i, its flop taking it 2 UI before the window opens."""
    points, level = [(0.0, int(bits[k]))], int(bits[k])
    for i in range(k, len(bits), 4):
        bit, change = int(bits[i]), FIRST_RISE + (i - 4) * UI
        if bit != level and change > DATA_EDGE:
            points += [(change - DATA_EDGE / 2, level), (change + DATA_EDGE / 2, bit)]
            level = bit
    text = " ".join(f"{t:.6g} {{vdd*{v}}}" for t, v in points)
    return [f"v{name} {node}_src 0 PWL({text})", f"r{name} {node}_src {node} {SOURCE_OHMS}"]


def phase_loads():
    """The lane's other loads on ck0..ck270: both serialisers' clock pins and the WDQS mux."""
    data = " ".join("vdd" if bit else "0" for bit in WDQS_BITS)
    lines = ["* WDQS MUX AS IN THE LANE, sending 1010",
             "* Its converters and driver inputs load wp and wn alone, not the phases, so they are left out.",
             "xwbias 0 wnb vddw 0 cml_bias",
             f"xwmux {data} ck0 ck90 ck180 ck270 wnb wp wn vddw 0 cml_mux4"]
    lines.append("* LUMPED CLOCK PINS")
    for phase, pins in LUMPED_PINS.items():
        lines += [f"Npin{phase}p vdd ck{phase} vdd vdd pmos_rvt l=20n nfin={pins * PIN_PMOS_FINS} {junctions(pins * PIN_PMOS_FINS)}",
                  f"Npin{phase}n 0 ck{phase} 0 0 nmos_lvt l=20n nfin={pins * PIN_NMOS_FINS} {junctions(pins * PIN_NMOS_FINS)}",
                  f"Cpin{phase} ck{phase} 0 {{0.3f*5*{pins}*kcap*kwire}}"]
    return lines


def inverter(name, out, gate, supply, fins=4):
    """tx_driver's input stage, 4+4 fins."""
    return [f"N{name}p {out} {gate} {supply} {supply} pmos_rvt l=20n nfin={fins} {junctions(fins)}",
            f"N{name}n {out} {gate} 0 0 nmos_rvt l=20n nfin={fins} {junctions(fins)}",
            f"C{name} {out} 0 {{0.15f*kcap*kwire}}"]


def circuit(bits=None):
    """The mux bench: static streams (STREAM_D) when bits is None, else stream k carries bits[k::4]."""
    lines = ["* SUPPLIES", "vdd vdd 0 {vdd}", "vddm vddm 0 {vdd}", "vddb vddb 0 {vdd}", "vddw vddw 0 {vdd}"]
    lines += phase_sources()
    lines.append("* RETIMING FLOPS, stream k on ck_(k+2)")
    for k in range(4):
        if bits is None:
            d = "vdd" if STREAM_D[k] else "0"
        else:
            d = f"d{k}"
            lines += data_source(f"d{k}", d, bits, k)
        lines.append(f"xflop{k} {d} ck{90 * ((k + 2) % 4)} s{k} vdd 0 tspc_dff")
    lines += [
        "* MUX",
        "xbias 0 nbias vddb 0 cml_bias",
        "xmux s0 s1 s2 s3 ck0 ck90 ck180 ck270 nbias outp outn vddm 0 cml_mux4",
        "xconv outp outn 0 out vdd 0 cml2cmos",
    ]
    lines += inverter("load", "load", "out", "vdd")
    lines += phase_loads()
    return lines


def wake_circuit():
    """Bias, mux, converter and driver on their own supplies; pd high, then low at WAKE_PD_FALL."""
    lines = ["* SUPPLIES", "vddb vddb 0 {vdd}", "vddm vddm 0 {vdd}", "vddc vddc 0 {vdd}", "vddd vddd 0 {vdd}"]
    lines += phase_sources(static_phases=(1, 0, 0, 1))
    lines += ["* DATA, branch 0 conducts",
              "vs0 s0_src 0 {vdd}", "rs0 s0_src s0 100", "vs1 s1_src 0 0", "rs1 s1_src s1 100",
              "vs2 s2_src 0 0", "rs2 s2_src s2 100", "vs3 s3_src 0 0", "rs3 s3_src s3 100",
              "* POWER DOWN",
              f"vpd pd_src 0 PWL(0 {{vdd}} {WAKE_PD_FALL - WAKE_PD_EDGE / 2:.6g} {{vdd}} {WAKE_PD_FALL + WAKE_PD_EDGE / 2:.6g} 0)",
              "rpd pd_src pd 100",
              "voe oe_src 0 0", "roe oe_src oe 100",
              "xbias pd nbias vddb 0 cml_bias",
              "xmux s0 s1 s2 s3 ck0 ck90 ck180 ck270 nbias outp outn vddm 0 cml_mux4",
              "xconv outp outn pd out vddc 0 cml2cmos",
              "xdrv out oe pad vddd 0 tx_driver",
              "* released pad held at mid-rail by the DRAM end's 40 ohm",
              "vterm term 0 {vdd/2}", "rterm pad term 40",
              "* trapezoidal integration stalled on the pd edge at ff; gear steps through it",
              ".option method=gear"]
    return lines


def deck(env, title, netlist, body, stop, raw, probes, max_step):
    text = [title, ".param kwire=1", f".include {env['header']}", netlist] + body
    text += [
        "* the flops' dynamic nodes float at DC: 1 Gohm to ground lets the operating point converge",
        ".option rshunt=1e9",
        ".control",
        "set filetype=binary",
        f"tran {min(0.5e-12, max_step / 4):.6g} {stop:.6g} 0 {max_step:.6g}",
        f"write {raw} {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n"

# FLATTENING, so that every device instance gets its own delvtrand


def logical_lines(path, seen=None):
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path} included twice")
    seen.add(path)
    out = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise BenchError(f"continuation without a line in {path}")
            out[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".include" or words[0].lower() == ".inc":
            name = words[1].strip("'\"")
            target = Path(name) if Path(name).is_absolute() else path.parent / name
            if not target.exists():
                target = Path.cwd() / name
            out += logical_lines(target, seen)
            continue
        out.append(line.strip())
    return out


def read_subckts(path):
    subckts, current, top = {}, None, []
    for line in logical_lines(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise BenchError(f"nested .subckt {words[1]}")
            if any("=" in word for word in words[2:]):
                raise BenchError(f"subcircuit parameters in {words[1]} cannot be flattened here")
            current = {"name": words[1].lower(), "ports": [w.lower() for w in words[2:]], "body": []}
        elif key == ".ends":
            subckts[current["name"]] = current
            current = None
        elif current is not None:
            if key.startswith("."):
                raise BenchError(f"{key} inside {current['name']} cannot be flattened here")
            current["body"].append(words)
        else:
            top.append(line)
    return subckts, top


def node_count(words):
    kind = words[0][0].lower()
    if kind == "n" or kind == "m":
        return 4
    if kind in "rclvi":
        return 2
    raise BenchError(f"element {words[0]} not handled by the flattener")


def expand(words, path, nodes, subckts, out):
    """Element words in the scope given by nodes (local net -> flat net); appends flat lines to out."""
    def net(name):
        name = name.lower()
        if name in ("0", "gnd"):
            return "0"
        return nodes.get(name, ".".join(path + [name]))

    name = words[0]
    if name[0].lower() == "x":
        params = [w for w in words[1:] if "=" in w]
        if params:
            raise BenchError(f"instance parameters on {name} cannot be flattened here")
        child = subckts.get(words[-1].lower())
        if child is None:
            raise BenchError(f"no subcircuit {words[-1]}")
        actual = words[1:-1]
        if len(actual) != len(child["ports"]):
            raise BenchError(f"{name}: {len(actual)} nodes for {len(child['ports'])} ports")
        scope = {port: net(node) for port, node in zip(child["ports"], actual)}
        for element in child["body"]:
            expand(element, path + [name.lower()], scope, subckts, out)
        return
    count = node_count(words)
    flat_name = name[0].upper() + "_".join(path + [name.lower()])
    out.append([flat_name] + [net(node) for node in words[1:1 + count]] + words[1 + count:])


def flatten(netlist, instances):
    subckts, top = read_subckts(netlist)
    if top:
        raise BenchError(f"{netlist} holds lines outside subcircuits: {top[0]}")
    flat = []
    for words in instances:
        expand(words, [], {}, subckts, flat)
    return flat


def hold_static_gates(flat, instance, bits):
    """Flat lines without the gate inverters of a cml_mux4 instance whose data is static: each pair
    gate is held by a source at the level its inverter holds, st_k at bit k and sc_k at its inverse."""
    gates = {}
    for k, bit in enumerate(bits):
        gates[f"{instance}.st{k}"] = bit
        gates[f"{instance}.sc{k}"] = 1 - bit
    inverters = set(gates) | {f"{instance}.sx{k}" for k in range(len(bits))}
    kept = [words for words in flat if words[1] not in inverters]
    dropped = [words[0] for words in flat if words[1] in inverters]
    devices = [name for name in dropped if name[0] == "N"]
    if len(devices) != 24 or len(dropped) != 36:
        raise BenchError(f"{instance}: {len(devices)} gate inverter devices and {len(dropped) - len(devices)} "
                         "wire loads found where cml_mux4 has 24 and 12")
    for node, level in gates.items():
        kept.append([f"V{node.replace('.', '_')}", node, "0", "{vdd}" if level else "0"])
    return kept


def flat_circuit(env, bits):
    """circuit(bits) with its cells flattened and the WDQS mux's gate inverters held by sources."""
    cells, rest = split_circuit(circuit(bits))
    flat = flatten(env["netlist"], [line.split() for line in cells])
    return hold_static_gates(flat, "xwmux", WDQS_BITS), rest


def with_mismatch(flat, rng):
    lines, draws = [], []
    for words in flat:
        line = " ".join(words)
        if words[0][0] == "N":
            fins = [w for w in words if w.lower().startswith("nfin=")]
            if len(fins) != 1:
                raise BenchError(f"{words[0]}: no nfin")
            nfin = float(fins[0].split("=")[1])
            shift = rng.normal(0.0, SIGMA_ONE_FIN / np.sqrt(nfin))
            line += f" delvtrand={shift:.6e}"
            draws.append((words[0], nfin, shift))
        lines.append(line)
    return lines, draws


def split_circuit(lines):
    """Bench lines: the cell instances (to flatten) and the rest (kept as written)."""
    cells, rest = [], []
    for line in lines:
        words = line.split()
        target = cells if words[0][0].lower() == "x" else rest
        target.append(line)
    return cells, rest

# MEASUREMENT


def fine_crossings(time, wave, level, start, stop, direction=0):
    """Times where wave crosses level (direction +1 rising, -1 falling), each from the cubic through
    the two samples either side.

    The saved points lie up to MAX_STEP apart, and a straight line between two of them misplaces a
    CML crossing by a few hundredths of a ps at 2 ps and by more at larger steps.
    """
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    found = []
    for i in index:
        span = time[i + 1] - time[i]
        linear = time[i] + (level - wave[i]) * span / (wave[i + 1] - wave[i])
        if i < 1 or i + 2 >= len(time):
            found.append(linear)
            continue
        x = (time[i - 1:i + 3] - time[i]) / span
        roots = np.roots(np.polyfit(x, wave[i - 1:i + 3] - level, 3))
        inside = [r.real for r in roots if abs(r.imag) < 1e-9 and 0 <= r.real <= 1]
        found.append(time[i] + inside[0] * span if len(inside) == 1 else linear)
    found = np.array(found)
    return found[(found >= start) & (found <= stop)]


def boundary_crossings(time, diff, opens):
    """The zero crossing of diff that belongs to each UI boundary (NaN where the data holds), and the delay.

    A crossing belongs to the boundary it follows by the median delay, within half a UI.
    """
    if len(opens) < 2:
        raise BenchError("fewer than two UI boundaries")
    edges = fine_crossings(time, diff, 0.0, opens[0], opens[-1] + UI)
    if len(edges) < 2:
        raise BenchError("outp - outn shows no crossings after settling")
    first = opens[0]
    delay = float(np.median((edges - first) % UI))
    found = np.full(len(opens), np.nan)
    for i, edge in enumerate(opens):
        near = edges[np.abs(edges - edge - delay) < UI / 2]
        if len(near) > 1:
            raise BenchError(f"outp - outn crosses {len(near)} times in the UI at {edge * 1e12:.0f} ps")
        if len(near) == 1:
            found[i] = near[0]
    return found, delay


def check_levels(time, diff, opens, delay, bits):
    """Every UI, at its middle, on the side of zero that its bit asks for."""
    middles = opens + delay + UI / 2
    if middles[-1] > time[-1]:
        raise BenchError("the run ends before the last UI")
    sign = np.interp(middles, time, diff) > 0
    wrong = np.nonzero(sign != (np.asarray(bits) > 0))[0]
    if len(wrong):
        raise BenchError(f"outp - outn has the wrong polarity in {len(wrong)} UI, first at {middles[wrong[0]] * 1e12:.0f} ps")


def position_widths(offsets, positions, classes=None):
    """Width of each of the four bits from the mean crossing offset at each boundary position.

    With classes (history_classes of each boundary) every position's mean is the mean of its class
    means, so that each history weighs the same at every position whatever the pattern's mix; every
    class that crosses must then be present at every position.
    """
    offsets, positions = np.asarray(offsets, float), np.asarray(positions)
    if classes is not None:
        classes = np.asarray(classes)
        if classes.shape != offsets.shape:
            raise BenchError("one history class a boundary needed")
        crossing = sorted({int(c) for c in classes[np.isfinite(offsets)]})
    mean = np.empty(4)
    for k in range(4):
        here = (positions % 4 == k) & np.isfinite(offsets)
        if not here.any():
            raise BenchError(f"no crossing at boundary position {k}")
        if classes is None:
            mean[k] = offsets[here].mean()
            continue
        means = []
        for c in crossing:
            values = offsets[here & (classes == c)]
            if not len(values):
                raise BenchError(f"no crossing of history {c:03b} at boundary position {k}")
            means.append(values.mean())
        mean[k] = np.mean(means)
    return UI + np.roll(mean, -1) - mean


def crossing_shift(offsets, positions):
    """Data-dependent shift: the largest spread of crossing offsets at one boundary position."""
    offsets, positions = np.asarray(offsets, float), np.asarray(positions)
    worst = 0.0
    for k in range(4):
        values = offsets[(positions % 4 == k) & np.isfinite(offsets)]
        if len(values) < 2:
            raise BenchError(f"fewer than two crossings at boundary position {k}")
        worst = max(worst, float(np.ptp(values)))
    return worst


def ui_spread(widths):
    widths = np.asarray(widths, float)
    if widths.shape != (4,) or not np.all(np.isfinite(widths)):
        raise BenchError("four finite UI widths needed")
    return float(widths.max() - widths.min())


def mean_plus_3_sigma(values):
    values = np.asarray(values, float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise BenchError("mean + 3 sigma needs two or more finite values")
    return float(values.mean() + 3 * values.std(ddof=1))


def measure_ui(time, diff, periods, bits, first=SETTLE_PERIODS):
    opens, index = boundaries(periods, first)
    found, delay = boundary_crossings(time, diff, opens)
    check_levels(time, diff, opens, delay, bits[index])
    toggles = bits[index] != bits[index - 1]
    if np.any(np.isfinite(found) != toggles):
        raise BenchError("outp - outn crossings do not match the data's transitions")
    return found - opens, index, delay


def settled_swing(time, wave, opens, delay, bits):
    """Settled high level minus settled low level, at the middle of every UI that ends a run of three equal bits."""
    bits = np.asarray(bits)
    if len(bits) != len(opens) + 2:
        raise BenchError("the swing needs the two bits before the first UI")
    settled = (bits[2:] == bits[1:-1]) & (bits[1:-1] == bits[:-2])
    levels = np.interp(opens + delay + UI / 2, time, wave)
    high, low = levels[settled & (bits[2:] == 1)], levels[settled & (bits[2:] == 0)]
    if not len(high) or not len(low):
        raise BenchError("no run of three equal bits of each value for the swing")
    return float(abs(np.median(high) - np.median(low)))


def duty_error(time, diff, out, vdd, window):
    """Mean high width at out minus mean high width of outp - outn: the converter's own duty-cycle error."""
    for direction in (1, -1):
        sent = crossings(time, diff, 0.0, direction=direction, start=window[0], stop=window[1] - UI)
        seen = crossings(time, out, vdd / 2, direction=direction, start=window[0])
        lags = [seen[seen > edge][0] - edge for edge in sent if np.any(seen > edge)]
        if not lags or max(lags) > UI / 2:
            raise BenchError("cml2cmos output does not follow outp - outn within half a UI")

    def high_width(wave, level):
        rises = crossings(time, wave, level, direction=1, start=window[0], stop=window[1])
        falls = crossings(time, wave, level, direction=-1, start=window[0], stop=window[1])
        widths = [falls[falls > r][0] - r for r in rises if np.any(falls > r)]
        if len(widths) < 4:
            raise BenchError("cml2cmos output shows too few pulses")
        return float(np.mean(widths))
    return high_width(out, vdd / 2) - high_width(diff, 0.0)


def settle_time(time, wave, start, tolerance):
    """Time from start until wave stays within tolerance (a fraction) of its final value."""
    tail = time >= time[-1] - 1e-9
    final = float(np.mean(wave[tail]))
    outside = np.nonzero((time >= start) & (np.abs(wave - final) > tolerance * abs(final)))[0]
    if not len(outside):
        return 0.0
    last = time[outside[-1]]
    if last > time[-1] - 2e-9:
        raise BenchError("the wave has not settled 2 ns before the run ends")
    return float(last - start)


def phase_charge(time, current, start, stop):
    """Charge the phase source delivers from start to stop (positive into the circuit)."""
    span = (time >= start) & (time <= stop)
    if span.sum() < 2:
        raise BenchError("no samples in the phase charge window")
    return float(-np.trapezoid(current[span], time[span]))

# RUNS


def simulate(env, name, netlist, body, stop, probes, max_step=MAX_STEP):
    folder = env["dir"]
    deck_path = folder / f"{name}.sp"
    raw = f"{name}.raw"
    deck_path.write_text(deck(env, f"mux {name}", netlist, body, stop, raw, probes, max_step))
    log = run(deck_path, folder / f"{name}.log")
    if not re.search(r"No. of Data Rows", log):
        raise BenchError(f"{name}: no transient data, see {name}.log")
    data = read_raw(folder / raw)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: transient stopped at {data['time'][-1]:.4g} s")
    return data


OUTPUTS = ["v(outp)", "v(outn)", "v(out)", "i(vddm)", "i(vddb)"]
PHASE_CURRENTS = [f"i(vck{k})" for k in range(4)]
MEASURED = STATIC_PERIODS + HANDOVER_PERIODS + PRBS_PERIODS


def spreads(time, diff, bits):
    """UI spread of the static periods and of the PRBS periods of one run, with their offsets."""
    offsets, index, delay = measure_ui(time, diff, MEASURED, bits)
    static = index < 4 * (SETTLE_PERIODS + STATIC_PERIODS)
    prbs = index >= 4 * PRBS_FIRST
    widths = position_widths(offsets[static], index[static])
    data_widths = position_widths(offsets[prbs], index[prbs], history_classes(bits, index[prbs]))
    return ui_spread(widths), ui_spread(data_widths), dict(offsets=offsets, index=index, delay=delay, prbs=prbs, widths=widths)


def main():
    env = corner()
    env["dir"].mkdir(parents=True, exist_ok=True)
    netlist = f".include {env['netlist']}"
    vdd = env["vdd"]
    bits = stimulus()
    check_histories(bits, prbs_span()[1])
    stop = stop_time(MEASURED)

    # NOMINAL, STATIC THEN PRBS STREAMS
    flat, rest = flat_circuit(env, bits)
    data = simulate(env, "nominal", "\n".join(" ".join(words) for words in flat), rest, stop, OUTPUTS + PHASE_CURRENTS,
                    NOMINAL_MAX_STEP)
    time, diff = data["time"], data["v(outp)"] - data["v(outn)"]
    static_spread, prbs_spread, found = spreads(time, diff, bits)
    delay = found["delay"]
    opens, _ = static_span()
    window = (opens[0], opens[-1] + UI)
    span = (time >= window[0]) & (time <= window[1])
    duty_stop = window[1] + HANDOVER_PERIODS * PERIOD
    duty = duty_error(time, diff, data["v(out)"], vdd, (window[0] + delay, duty_stop + delay))
    loads = [phase_charge(time, data[f"i(vck{k})"], opens[k] - UI / 2, opens[k] + UI / 2) / vdd for k in range(4)]
    figure("ui_spread_nominal_ps", static_spread * 1e12)
    for k in range(4):
        figure(f"ui{k}_ps", found["widths"][k] * 1e12, digits=7)
    figure("delay_ps", delay * 1e12)
    figure("cml2cmos_duty_err_ps", abs(duty) * 1e12)
    figure("tail_ua", -float(np.mean(data["i(vddm)"][span])) * 1e6)
    figure("bias_ua", -float(np.mean(data["i(vddb)"][span])) * 1e6)
    figure("phase_load_min_ff", min(loads) * 1e15)
    figure("phase_load_max_ff", max(loads) * 1e15)
    prbs = found["prbs"]
    figure("prbs_shift_ps", crossing_shift(found["offsets"][prbs], found["index"][prbs]) * 1e12)
    figure("ui_spread_prbs_nominal_ps", prbs_spread * 1e12)
    opens, index = prbs_span()
    around = bits[index[0] - 2:index[-1] + 1]
    swings = [settled_swing(time, data[wave], opens, delay, around if wave == "v(outp)" else 1 - around)
              for wave in ("v(outp)", "v(outn)")]
    figure("swing_min_mv", min(swings) * 1e3)

    # WAKE FROM POWER-DOWN, IDLE CURRENT
    data = simulate(env, "wake", netlist, wake_circuit(), WAKE_STOP, ["v(outp)", "v(outn)", "i(vddb)", "i(vddm)", "i(vddc)", "i(vddd)"], WAKE_MAX_STEP)
    idle = {name: -float(data[f"i(vdd{name[0]})"][0]) for name in ("bias", "mux", "conv", "driver")}
    for name, current in idle.items():
        figure(f"idle_{name}_ua", current * 1e6)
    figure("tx_idle_ua", sum(idle.values()) * 1e6)
    figure("bias_wake_ns", settle_time(data["time"], -data["i(vddm)"], WAKE_PD_FALL, WAKE_TOLERANCE) * 1e9)
    figure("swing_dc_mv", float(data["v(outp)"][-1] - data["v(outn)"][-1]) * 1e3)

    # MISMATCH SEEDS, only at the slow corner where the row stands
    if env["corner"] == "ss":
        static_spreads, prbs_spreads = [], []
        with open(env["dir"] / "delvtrand.csv", "w") as table, open(env["dir"] / "seeds.csv", "w") as record:
            table.write("seed,device,nfin,delvtrand\n")
            record.write("seed,ui_spread_static_ps,ui_spread_prbs_ps\n")
            for seed in SEEDS:
                lines, draws = with_mismatch(flat, np.random.default_rng(seed))
                for device, nfin, shift in draws:
                    table.write(f"{seed},{device},{nfin:g},{shift:.6e}\n")
                data = simulate(env, f"seed{seed:02d}", "\n".join(lines), rest, stop, OUTPUTS[:2])
                static_spread, prbs_spread, _ = spreads(data["time"], data["v(outp)"] - data["v(outn)"], bits)
                static_spreads.append(static_spread)
                prbs_spreads.append(prbs_spread)
                record.write(f"{seed},{static_spread * 1e12:.4f},{prbs_spread * 1e12:.4f}\n")
                (env["dir"] / f"seed{seed:02d}.raw").unlink()
        static_figure, prbs_figure = mean_plus_3_sigma(static_spreads), mean_plus_3_sigma(prbs_spreads)
        figure("ui_spread_static_ps", static_figure * 1e12)
        figure("ui_spread_prbs_ps", prbs_figure * 1e12)
        figure("ui_spread_ps", max(static_figure, prbs_figure) * 1e12)
        figure("seeds", len(static_spreads))
        figure("ui_spread_max_ps", max(static_spreads + prbs_spreads) * 1e12)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        fail(error)
