import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib.spice import BenchError, corner, crossings, fail, figure, read_raw, run  # noqa: E402

UI = 125e-12
PERIOD = 4 * UI
EDGE = 25e-12             # phase source edge, 0-100 %
SOURCE_OHMS = 100
FIRST_RISE = 250e-12      # ck0 crosses 50 % here and every PERIOD after
STOP = 4e-9
SETTLE_PERIODS = 2        # periods 0 and 1: flops load, tail node charges
SEEDS = range(1, 31)
SIGMA_ONE_FIN = 0.020     # delvtrand sigma of a one-fin device, over root fins
STREAM_D = (1, 0, 1, 0)   # mux output toggles every UI

# BENCH DECK

def circuit():
    lines = ["* SUPPLIES", "vdd vdd 0 {vdd}", "vddm vddm 0 {vdd}", "vddb vddb 0 {vdd}", "* PHASES"]
    for k in range(4):
        delay = FIRST_RISE + k * UI - EDGE / 2
        lines.append(f"vck{k} src{k} 0 PULSE(0 {{vdd}} {delay:.6g} {EDGE:.6g} {EDGE:.6g} "
                     f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})")
        lines.append(f"rck{k} src{k} ck{90 * k} {SOURCE_OHMS}")
    lines.append("* RETIMING FLOPS, stream k on ck_(k+2)")
    for k in range(4):
        d = "vdd" if STREAM_D[k] else "0"
        lines.append(f"xflop{k} {d} ck{90 * ((k + 2) % 4)} s{k} vdd 0 tspc_dff")
    lines += [
        "* MUX",
        "xbias 0 nbias vddb 0 cml_bias",
        "xmux s0 s1 s2 s3 ck0 ck90 ck180 ck270 nbias outp outn vddm 0 cml_mux4",
        "xconv outp outn 0 out vdd 0 cml2cmos",
        "* LOAD, an inverter of 4+4 fins like tx_driver's input stage",
        "Nloadp load out vdd vdd pmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u",
        "Nloadn load out 0 0 nmos_rvt l=20n nfin=4 ASEJ=3.68e-15 ADEJ=3.68e-15 PSEJ=0.488u PDEJ=0.488u",
        "Cload load 0 {0.15f*kcap*kwire}",
    ]
    return lines


def deck(env, title, netlist, body, raw):
    text = [title, ".param kwire=1", f".include {env['header']}", netlist] + body
    text += [
        "* the flops' dynamic nodes float at DC: 1 Gohm to ground lets the operating point converge",
        ".option rshunt=1e9",
        ".control",
        "set filetype=binary",
        f"tran 0.5p {STOP:.6g} 0 1p",
        f"write {raw} v(outp) v(outn) v(out) i(vddm) i(vddb)",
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


def split_circuit():
    """Bench lines: the cell instances (to flatten) and the rest (kept as written)."""
    cells, rest = [], []
    for line in circuit():
        words = line.split()
        target = cells if words[0][0].lower() == "x" else rest
        target.append(line)
    return cells, rest

# MEASUREMENT


def ui_widths(time, diff):
    """Mean width of each UI over the periods after settling, from the zero crossings of outp - outn."""
    start = FIRST_RISE + SETTLE_PERIODS * PERIOD - UI / 2
    edges = crossings(time, diff, 0.0, start=start, stop=STOP)
    periods = int((STOP - start) // PERIOD)
    boundaries = FIRST_RISE + PERIOD * np.arange(SETTLE_PERIODS, SETTLE_PERIODS + periods + 1)[:, None] \
        + UI * np.arange(4)[None, :]
    boundaries = boundaries.ravel()
    delay = []
    for edge in boundaries:
        near = edges[np.abs(edges - edge - UI / 4) < UI / 2]
        if len(near) == 1:
            delay.append(near[0] - edge)
    if len(delay) < 4:
        raise BenchError("outp - outn shows no clean crossings")
    delay = float(np.median(delay))
    found = []
    for edge in boundaries:
        near = edges[np.abs(edges - edge - delay) < UI / 2]
        if len(near) != 1:
            break
        found.append(near[0])
    count = (len(found) - 1) // 4 * 4
    if count < 16:
        raise BenchError(f"only {len(found)} clean crossings of outp - outn after settling")
    found = np.array(found[:count + 1])
    widths = np.diff(found).reshape(-1, 4)
    middles = (found[:-1] + found[1:]) / 2
    sign = np.sign(np.interp(middles, time, diff)).reshape(-1, 4)
    wanted = np.where(np.array(STREAM_D) > 0, 1, -1)
    if not np.all(sign == wanted[None, :]):
        raise BenchError("outp - outn has the wrong polarity in some UI")
    return widths.mean(axis=0), delay, (found[0], found[-1])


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


def simulate(env, name, netlist, body):
    folder = env["dir"]
    deck_path = folder / f"{name}.sp"
    raw = f"{name}.raw"
    deck_path.write_text(deck(env, f"mux {name}", netlist, body, raw))
    log = run(deck_path, folder / f"{name}.log")
    if not re.search(r"No. of Data Rows", log):
        raise BenchError(f"{name}: no transient data, see {name}.log")
    data = read_raw(folder / raw)
    time = data["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise BenchError(f"{name}: transient stopped at {time[-1]:.4g} s")
    return data


def main():
    env = corner()
    env["dir"].mkdir(parents=True, exist_ok=True)

    data = simulate(env, "nominal", f".include {env['netlist']}", circuit())
    time, diff = data["time"], data["v(outp)"] - data["v(outn)"]
    widths, _, window = ui_widths(time, diff)
    span = (time >= window[0]) & (time <= window[1])
    swing = float(np.ptp(data["v(outp)"][span]))
    duty = duty_error(time, diff, data["v(out)"], env["vdd"], window)
    tail = -float(np.mean(data["i(vddm)"][span]))
    reference = -float(np.mean(data["i(vddb)"][span]))

    # mismatch seeds only at the slow corner, where the row stands
    spreads = []
    if env["corner"] == "ss":
        cells, rest = split_circuit()
        flat = flatten(env["netlist"], [line.split() for line in cells])
        with open(env["dir"] / "delvtrand.csv", "w") as table:
            table.write("seed,device,nfin,delvtrand\n")
            for seed in SEEDS:
                lines, draws = with_mismatch(flat, np.random.default_rng(seed))
                for device, nfin, shift in draws:
                    table.write(f"{seed},{device},{nfin:g},{shift:.6e}\n")
                data = simulate(env, f"seed{seed:02d}", "\n".join(lines), rest)
                seed_widths, _, _ = ui_widths(data["time"], data["v(outp)"] - data["v(outn)"])
                spreads.append(float(np.ptp(seed_widths)))
        spreads = np.array(spreads)
        figure("ui_spread_ps", (spreads.mean() + 3 * spreads.std(ddof=1)) * 1e12)
        figure("seeds", len(spreads))
        figure("ui_spread_max_ps", spreads.max() * 1e12)
    figure("ui_spread_nominal_ps", float(np.ptp(widths)) * 1e12)
    for k in range(4):
        figure(f"ui{k}_ps", widths[k] * 1e12, digits=7)
    figure("swing_v", swing)
    figure("cml2cmos_duty_err_ps", abs(duty) * 1e12)
    figure("tail_ua", tail * 1e6)
    figure("bias_ua", reference * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        fail(error)
