import argparse
import datetime
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lib.model import (CHANNEL, DRAM_RAMP, PARENTS, PARK_TO_FIRST, PARK_TO_RELEASE, RCK_DUMMIES,  # noqa: E402
                       STROBE_SETTLE, UI, pwl)
from lib.spice import BenchError, corner, crossings, fail, figure, preamble, read_raw, run  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PS = 1e-12
NS = 1e-9
TMAX = 3 * PS
PHASES = (0, 90, 180, 270)
RCK_PERIOD = 4 * UI
NOISE = 0.010                 # the project's stated supply noise, peak
FREQUENCIES = {"sine_1ghz": 1e9, "sine_100mhz": 1e8, "step": None}
CODES = (30, 105)
RANGE_CODES = (0, 191)
RANGE_CORNERS = ("ss",)       # whether the line still spans a UI is asked where it is fastest to fail
SUPPLIES = ("plain", "ldo")

# The regulated strobe-path supply. The reference is a quiet bench source standing for a bandgap's
# output; the decoupling is a bench capacitance, scaled by kcap as every capacitor here is.
REFERENCE = 0.58
DECAP = "200p"

# Each case runs this long after the noise starts; the quiet deck runs as long as the longest.
NOISE_LEAD = 8 * UI           # strobe edges before the noise starts, past the burst's first edges
CASES = {"quiet": 10.5 * NS, "sine_1ghz": 3.0 * NS, "sine_100mhz": 10.5 * NS, "step": 5.0 * NS}
RANGE_EDGES = 16
# last strobe edge to the end of a deck: on the regulated supply at ss code 105 takes about 0.7 ns
DRAIN = 0.6 * NS
DRAIN_CODE = 4 * PS
LDO_SETTLE = 4.0 * NS         # extra settling for the regulator's loop before div2 is released


# ---------------- MEASUREMENT

def edge_delays(host, rises):
    """Delay from each host-pad strobe crossing j to the rck rise it makes: rck_k rises on
    crossings k, k + 4, ... after div2's release. A lost or extra rise is an error."""
    host = np.asarray(host, dtype=float)
    if host.size < 8:
        raise BenchError(f"{host.size} strobe crossings, too few to measure")
    delays = np.full(host.size, np.nan)
    for k, phase in enumerate(PHASES):
        made = np.asarray(rises[phase], dtype=float)
        mine = host[k::4]
        if made.size != mine.size:
            raise BenchError(f"rck{phase} rose {made.size} times for {mine.size} strobe crossings")
        delays[k::4] = made - mine
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise BenchError("an rck rise before its strobe crossing")
    if np.any(np.abs(np.diff(delays)) > 0.5 * UI):
        raise BenchError("rck rises do not follow the strobe crossings in turn")
    return delays


def deviation(quiet, noisy):
    """Largest |noisy - quiet| delay over the crossings both decks hold; the noisy deck may be the
    shorter, and both start alike, so crossing j is the same edge in each."""
    quiet, noisy = np.asarray(quiet, dtype=float), np.asarray(noisy, dtype=float)
    if noisy.size == 0 or quiet.size < noisy.size:
        raise BenchError(f"{noisy.size} noisy crossings against {quiet.size} quiet ones")
    differences = noisy - quiet[:noisy.size]
    if not np.all(np.isfinite(differences)):
        raise BenchError("a delay is not a number")
    return float(np.max(np.abs(differences)))


def steady_delay(delays, skip=8):
    """Mean delay after the burst's first crossings, whose rises come late after the park."""
    delays = np.asarray(delays, dtype=float)
    if delays.size <= skip + 4:
        raise BenchError("too few crossings for a steady delay")
    return float(np.mean(delays[skip:]))


def phase_means(delays, skip=8):
    """Each phase's mean delay after the burst's first crossings."""
    delays = np.asarray(delays, dtype=float)
    if delays.size <= skip + 4:
        raise BenchError("too few crossings for a phase delay")
    return {phase: float(np.mean(delays[skip + k::4])) for k, phase in enumerate(PHASES)}


def ripple(time_quiet, quiet, time_noisy, noisy, start, frequency=None):
    """Peak change of a node against the quiet deck from start on. With a frequency, the amplitude of
    the change at that frequency over whole periods; without, the largest change averaged over one rck
    period, so that the path's own ripple at the strobe's harmonics drops out in both."""
    stop = min(time_quiet[-1], time_noisy[-1])
    if frequency:
        stop = start + np.floor((stop - start) * frequency) / frequency
    grid = np.arange(start, stop, 1 * PS)
    if grid.size < RCK_PERIOD / PS or stop <= start:
        raise BenchError("no span to compare the node over")
    change = np.interp(grid, time_noisy, noisy) - np.interp(grid, time_quiet, quiet)
    if not np.all(np.isfinite(change)):
        raise BenchError("a node value is not a number")
    if frequency:
        phase = 2 * np.pi * frequency * (grid - start)
        return float(2 * np.hypot(np.mean(change * np.sin(phase)), np.mean(change * np.cos(phase))))
    width = int(round(RCK_PERIOD / PS))
    averaged = np.convolve(change, np.ones(width) / width, mode="valid")
    return float(np.max(np.abs(averaged)))


def burst_drift(delays, skip=2):
    """Largest spread of one phase's delays over a quiet burst, past the first edges after the park."""
    delays = np.asarray(delays, dtype=float)
    if delays.size < skip + 8:
        raise BenchError("too few crossings for a drift figure")
    return float(max(np.ptp(delays[skip + k::4]) for k in range(4)))


def rejection_db(node_peak, supply_peak=NOISE):
    if not node_peak > 0 or not supply_peak > 0:
        raise BenchError("rejection needs a ripple and a supply swing above zero")
    return float(-20 * np.log10(node_peak / supply_peak))


# ---------------- DECKS

def timeline(case, regulated, code):
    """Release, first edge, noise start, edge count and end of a deck."""
    settle = STROBE_SETTLE + (LDO_SETTLE if regulated else 0.0)
    release, first = settle + PARK_TO_RELEASE, settle + PARK_TO_FIRST
    onset = first + NOISE_LEAD
    if case == "range":
        edges = RANGE_EDGES
    else:
        edges = int(round((NOISE_LEAD + CASES[case]) / UI))
    edges += edges % 2
    end = first + edges * UI + DRAIN + code * DRAIN_CODE
    return {"release": release, "first": first, "onset": onset, "edges": edges, "end": end}


def supply_source(case, vdd, onset):
    if case in ("quiet", "range"):
        return f"vdd vdd 0 {vdd:.4g}\n"
    if case == "sine_1ghz":
        return f"vdd vdd 0 sin({vdd:.4g} {NOISE:g} 1e9 {onset:.6g})\n"
    if case == "sine_100mhz":
        return f"vdd vdd 0 sin({vdd:.4g} {NOISE:g} 1e8 {onset:.6g})\n"
    if case == "step":
        # downward, towards the regulator's dropout
        return f"vdd vdd 0 pwl(0 {vdd:.4g} {onset - 10 * PS:.6g} {vdd:.4g} {onset + 10 * PS:.6g} {vdd - NOISE:.4g})\n"
    raise BenchError(f"no supply case {case}")


def strobe_path_supply(regulated):
    # the regulator's parked load follows div2's reset, high while the strobe is parked
    if not regulated:
        return "vsp vdd vsp 0\n"
    return ("* REGULATOR, its reference a quiet bench source\n"
            f"vref ref 0 {REFERENCE:g}\n"
            "vldo vdd ldo_in 0\n"
            "xldo ref rst ldo_out ldo_in 0 strobe_ldo\n"
            # the decoupling sits ahead of vsp's current probe, so that the probe reads the path alone
            f"cdec ldo_out 0 {{{DECAP}*kcap}}\n"
            "vsp ldo_out vsp 0\n")


def deck_text(env, name, case, regulated, code):
    vdd = env["vdd"]
    when = timeline(case, regulated, code)
    edges = [(when["first"] + index * UI, 1 - index % 2) for index in range(when["edges"])]
    body = supply_source(case, vdd, when["onset"]) + f"vddq vddq 0 {vdd:.4g}\n" + strobe_path_supply(regulated)
    body += pwl("rt", "rt_data", edges, vdd, DRAM_RAMP, ohms=1)
    body += pwl("rc", "rc_data", [(time, 1 - level) for time, level in edges], vdd, DRAM_RAMP, start=1, ohms=1)
    body += pwl("rst", "rst", [(when["release"], 0)], vdd, 20 * PS, start=1)
    body += pwl("en", "en", [(0.25 * NS, 1)], vdd, 20 * PS)
    body += "".join(f"vc{bit} c{bit} 0 {vdd * ((code >> bit) & 1):.4g}\n" for bit in range(8))
    body += ("xch dq_h ag1_h ag2_h wt_h wc_h rt_h rc_h dq_d ag1_d ag2_d wt_d wc_d rt_d rc_d interposer\n"
             "xrt rt_data vddq rt_d vddq dram_io\nxrc rc_data vddq rc_d vddq dram_io\n"
             "xwtd 0 0 wt_d vddq dram_io\nxwcd 0 0 wc_d vddq dram_io\n"
             "xwth 0 0 wt_h vdd dram_io\nxwch 0 0 wc_h vdd dram_io\n"
             "rdqh dq_h 0 40\nrdqd dq_d 0 40\nrag1h ag1_h 0 40\nrag2h ag2_h 0 40\nrag1d ag1_d 0 40\nrag2d ag2_d 0 40\n"
             "xamp rt_h rc_h en sa sab vsp 0 strobe_amp\n"
             "xdl sa " + " ".join(f"c{bit}" for bit in range(8)) + " dlo dlob vsp 0 dline\n"
             "xdiv dlo dlob rst dv0 dv90 dv180 dv270 vsp 0 div2\n")
    for phase in PHASES:
        body += f"xrb{phase} dv{phase} rck{phase} vsp 0 rck_buf\nxdum{phase} rck{phase} vdd 0 rck_dummies\n"
    # the slicers are rck's loads on the slice's supply; their inputs sit at mid-supply from a bench divider
    body += "rvt vdd vin 10k\nrvb vin 0 10k\n"
    body += "".join(f"xsa{k} vin vin rck{k * 90} sp{k} sn{k} vdd 0 strongarm\nxsr{k} sn{k} sp{k} q{k} qb{k} vdd 0 sr_latch\n"
                    for k in range(4))
    saves = ["v(rt_h)", "v(rc_h)", "v(vsp)", "v(vdd)", "i(vsp)"] + [f"v(rck{phase})" for phase in PHASES]
    if regulated:
        saves += ["i(vldo)"]
        # the loop starts near its working point; uic leaves every other node at zero
        body += f".ic v(vsp)={REFERENCE:g} v(ldo_out)={REFERENCE:g}\n"
    text = (preamble(f"strobe-path supply bench: {name} at {env['corner']}", env)
            + "".join(f".include {ROOT / path}\n" for path in CHANNEL + PARENTS + [RCK_DUMMIES]) + body
            + f".tran 1p {when['end'] / PS:.1f}p 0 {TMAX / PS:g}p uic\n.save {' '.join(saves)}\n"
            + f".control\nset filetype=binary\nrun\nwrite {name}.raw\n.endc\n.end\n")
    return text, when


def simulate(env, case, regulated, code):
    supply = "ldo" if regulated else "plain"
    name = f"{supply}_c{code}_{case}"
    text, when = deck_text(env, name, case, regulated, code)
    path = env["dir"] / f"{name}.sp"
    path.write_text(text)
    log = run(path, env["dir"] / f"{name}.log")
    if "simulation(s) aborted" in log:
        raise BenchError(f"{name}: simulation aborted")
    wave = read_raw(env["dir"] / f"{name}.raw")
    if wave["time"][-1] < when["end"] - 1 * PS:
        raise BenchError(f"{name}: stopped at {wave['time'][-1]:.4g} s of {when['end']:.4g} s")
    return measure(env, wave, when, regulated, name)


def measure(env, wave, when, regulated, name):
    time = wave["time"]
    level = (REFERENCE if regulated else env["vdd"]) / 2
    host = crossings(time, wave["v(rt_h)"] - wave["v(rc_h)"], 0.0, 0, when["release"], when["end"])
    if host.size != when["edges"]:
        raise BenchError(f"{name}: {host.size} strobe crossings at the host pad for {when['edges']} edges")
    rises = {phase: crossings(time, wave[f"v(rck{phase})"], level, +1, when["release"] + 50 * PS, when["end"])
             for phase in PHASES}
    delays = edge_delays(host, rises)
    result = {"delays": delays, "time": time, "vsp": wave["v(vsp)"], "onset": when["onset"]}
    # currents from the first edge's burst on; before it the path is parked
    burst = (time > when["first"] + NOISE_LEAD) & (time < when["first"] + (when["edges"] - 2) * UI)
    parked = (time > when["release"] - 0.3 * NS) & (time < when["release"])
    result["load_ma"] = average(time, wave["i(vsp)"], burst) * 1e3
    result["parked_load_ma"] = average(time, wave["i(vsp)"], parked) * 1e3
    if regulated:
        drawn = average(time, wave["i(vldo)"], burst) * 1e3
        parked_drawn = average(time, wave["i(vldo)"], parked) * 1e3
        result["standing_ua"] = (drawn - result["load_ma"]) * 1e3
        result["parked_standing_ua"] = (parked_drawn - result["parked_load_ma"]) * 1e3
        result["vsp_burst_v"] = average(time, wave["v(vsp)"], burst)
        result["vsp_parked_v"] = average(time, wave["v(vsp)"], parked)
    return result


def average(time, wave, mask):
    """Time average of a wave over the span where mask holds."""
    if np.count_nonzero(mask) < 2:
        raise BenchError("no span to average over")
    t, w = time[mask], wave[mask]
    return float(np.trapezoid(w, t) / (t[-1] - t[0]))


# ---------------- BENCH

def jobs(supplies, codes, range_codes):
    wanted = [(case, supply == "ldo", code) for supply in supplies for code in codes for case in CASES]
    wanted += [("range", supply == "ldo", code) for supply in supplies for code in range_codes]
    return wanted


def main():
    env = corner()
    # the commit the decks are built from, taken before they run
    commit = commit_line()
    supplies = os.environ.get("SUPPLY_PATH_SUPPLIES", ",".join(SUPPLIES)).split(",")
    codes = [int(c) for c in os.environ.get("SUPPLY_PATH_CODES", ",".join(map(str, CODES))).split(",")]
    default = ",".join(map(str, RANGE_CODES)) if env["corner"] in RANGE_CORNERS else ""
    range_codes = [int(c) for c in os.environ.get("SUPPLY_PATH_RANGE", default).split(",") if c]
    if any(s not in SUPPLIES for s in supplies):
        raise BenchError(f"supplies are {', '.join(SUPPLIES)}")
    wanted = jobs(supplies, codes, range_codes)
    with ThreadPoolExecutor(max_workers=max(1, len(os.sched_getaffinity(0)))) as pool:
        done = dict(zip(wanted, pool.map(lambda job: simulate(env, *job), wanted)))

    record = {"corner": env["corner"], "vdd": env["vdd"], "reference_v": REFERENCE, "decap": DECAP,
              "noise_v": NOISE, "commit": commit, "rows": []}
    for supply in supplies:
        regulated = supply == "ldo"
        for code in codes:
            quiet = done[("quiet", regulated, code)]
            row = {"supply": supply, "code": code, "delay_ps": steady_delay(quiet["delays"]) / PS,
                   "load_ma": quiet["load_ma"], "parked_load_ma": quiet["parked_load_ma"]}
            row["burst_drift_ps"] = burst_drift(quiet["delays"]) / PS
            figure(f"{supply}_c{code}_delay_ps", row["delay_ps"])
            figure(f"{supply}_c{code}_burst_drift_ps", row["burst_drift_ps"])
            for case in CASES:
                if case == "quiet":
                    continue
                noisy = done[(case, regulated, code)]
                row[f"{case}_ps_per_mv"] = deviation(quiet["delays"], noisy["delays"]) / PS / (NOISE * 1e3)
                figure(f"{supply}_c{code}_{case}_ps_per_mv", row[f"{case}_ps_per_mv"])
                if regulated:
                    peak = ripple(quiet["time"], quiet["vsp"], noisy["time"], noisy["vsp"], noisy["onset"],
                                  FREQUENCIES[case])
                    row[f"{case}_rejection_db"] = rejection_db(peak)
                    figure(f"{supply}_c{code}_{case}_rejection_db", row[f"{case}_rejection_db"])
            row["ps_per_mv"] = max(row[f"{case}_ps_per_mv"] for case in CASES if case != "quiet")
            figure(f"{supply}_c{code}_ps_per_mv", row["ps_per_mv"])
            figure(f"{supply}_c{code}_load_ma", row["load_ma"])
            if regulated:
                for key in ("standing_ua", "parked_standing_ua", "vsp_burst_v", "vsp_parked_v"):
                    row[key] = quiet[key]
                    figure(f"{supply}_c{code}_{key}", row[key])
            record["rows"].append(row)
        if range_codes:
            delays = {code: phase_means(done[("range", regulated, code)]["delays"]) for code in range_codes}
            low, high = min(range_codes), max(range_codes)
            span = min(delays[high][phase] - delays[low][phase] for phase in PHASES) / PS
            figure(f"{supply}_delay_c{low}_ps", delays[low][0] / PS)
            figure(f"{supply}_delay_c{high}_ps", delays[high][0] / PS)
            figure(f"{supply}_range_ps", span)
            record["rows"].append({"supply": supply, "range_codes": [low, high], "range_ps": span,
                                   "delay_low_ps": delays[low][0] / PS, "delay_high_ps": delays[high][0] / PS})
    (env["dir"] / "supply_path.json").write_text(json.dumps(record, indent=1) + "\n")


# ---------------- RECORD

def cpu_seconds(log_text):
    found = [line for line in log_text.splitlines() if line.startswith("cpu_s = ")]
    if not found:
        raise BenchError("no cpu_s line in the bench's log")
    return float(found[-1].split("=")[1])


def read_corner(folder):
    """A corner's record and CPU-seconds from the copy of its run folder, or its failure line."""
    folder = Path(folder)
    log = (folder / "command.log").read_text() if (folder / "command.log").exists() else ""
    failed = [line for line in log.splitlines() if line.startswith("bench failed")]
    if failed or not (folder / "supply_path.json").exists():
        return {"failed": failed[-1] if failed else "no record written"}
    record = json.loads((folder / "supply_path.json").read_text())
    for key in ("corner", "vdd", "rows"):
        if key not in record:
            raise BenchError(f"{folder}: record lacks {key}")
    record["cpu_s"] = cpu_seconds(log)
    return record


def commit_line():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise BenchError("no commit to name")
    return head.stdout.strip() + (" with uncommitted changes to cells or benches" if dirty.stdout.strip() else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def record_text(corners, when):
    out = ["# Strobe-path delay against supply noise", "",
           "Written by `make supply-path` (benches/supply_path.py, its --record step) from `signoff sim "
           f"benches/supply_path.toml supply_path` at {', '.join(corners)}, schematic, written {when}.",
           "The supply of the slice carries nothing, a 10 mV sine at 1 GHz, a 10 mV sine at 100 MHz over one "
           "period, or a 10 mV step down. Each figure is the largest change of the delay from the host-pad RDQS "
           "crossing to the rck rise it makes, against the quiet deck's same edge, over 10 mV. The DRAM drivers "
           "sit on their own quiet supply. The regulated path runs on strobe_ldo from a quiet 0.58 V bench "
           "reference with a bench decoupling capacitance.", ""]
    for name, record in corners.items():
        out.append(f"## {name}")
        out.append("")
        if "failed" in record:
            out += [f"The bench did not finish: {record['failed']}", ""]
            continue
        out.append(f"Commit {record.get('commit', 'not recorded by the run')}, VDD {record['vdd']:g} V, decoupling {record['decap']}F scaled by kcap, "
                   f"{record['cpu_s']:.1f} CPU-seconds for the bench.")
        out.append("")
        rows = [r for r in record["rows"] if "code" in r]
        out.append(table(["supply", "code", "delay ps", "1 GHz ps/mV", "100 MHz ps/mV", "step ps/mV", "worst ps/mV",
                          "burst drift ps", "load mA"],
                         [[r["supply"], str(r["code"]), f"{r['delay_ps']:.1f}", f"{r['sine_1ghz_ps_per_mv']:.3f}",
                           f"{r['sine_100mhz_ps_per_mv']:.3f}", f"{r['step_ps_per_mv']:.3f}", f"{r['ps_per_mv']:.3f}",
                           f"{r['burst_drift_ps']:.2f}", f"{r['load_ma']:.3f}"] for r in rows]))
        regulated = [r for r in rows if r["supply"] == "ldo"]
        if regulated:
            out += ["", table(["code", "1 GHz dB", "100 MHz dB", "step dB", "standing uA", "parked standing uA",
                               "vsp in burst V", "vsp parked V"],
                              [[str(r["code"]), f"{r['sine_1ghz_rejection_db']:.1f}", f"{r['sine_100mhz_rejection_db']:.1f}",
                                f"{r['step_rejection_db']:.1f}", f"{r['standing_ua']:.0f}", f"{r['parked_standing_ua']:.0f}",
                                f"{r['vsp_burst_v']:.4f}", f"{r['vsp_parked_v']:.4f}"] for r in regulated])]
        spans = [r for r in record["rows"] if "range_ps" in r]
        if spans:
            out += ["", table(["supply", "codes", "rck0 delay, low code ps", "rck0 delay, high code ps", "range ps",
                               "covers a UI"],
                              [[r["supply"], f"{r['range_codes'][0]} to {r['range_codes'][1]}", f"{r['delay_low_ps']:.1f}",
                                f"{r['delay_high_ps']:.1f}", f"{r['range_ps']:.1f}",
                                "yes" if r["range_ps"] >= UI / PS else "no"] for r in spans])]
        out.append("")
    return "\n".join(out)


def write_record(runs, output):
    corners = {folder.name: read_corner(folder) for folder in sorted(Path(runs).iterdir()) if folder.is_dir()}
    if not corners:
        raise BenchError(f"no corner runs under {runs}")
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    Path(output).write_text(record_text(corners, when))
    return corners


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", nargs=2, metavar=("RUNS", "OUTPUT"))
    arguments = parser.parse_args()
    try:
        if arguments.record:
            written = write_record(*arguments.record)
            sys.exit(1 if any("failed" in record for record in written.values()) else 0)
        main()
    except (BenchError, KeyError, ValueError, OSError) as error:
        fail(error)
