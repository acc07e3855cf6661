#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from scipy.special import erfc, erfcinv

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402
import lane  # noqa: E402
from kwire2 import RecordError, read_figures  # noqa: E402
from lib.spice import BenchError, run  # noqa: E402

CORNER = "ss"
MAX_DECKS = 12
JOBS = 3
LANE_FIGURES = ("dly_code", "vref_code", "bit_slip", "rd_errors", "bits_each_way", "rd_slack_left_ps", "rd_slack_right_ps",
                "margin_ui", "margin_left_ps", "margin_right_ps", "sigma_rj_ps", "rd_slack_left_ps_model",
                "rd_slack_right_ps_model", "rd_aggressor_lead_ps")
OFFSETS = [step / 4 for step in range(-320, 321)]   # bathtub, ps


class WindowError(ValueError):
    pass


# INPUTS FROM THE NAMED RUN

def delays(path):
    """rck0 delay in ps at every code, from the delay-line bench's table."""
    path = Path(path)
    if not path.exists():
        raise WindowError(f"{path}: missing")
    table = {}
    with open(path, newline="") as source:
        for number, row in enumerate(csv.DictReader(source), start=2):
            try:
                table[int(row["code"])] = float(row["rck0_ps"])
            except (KeyError, TypeError, ValueError):
                raise WindowError(f"{path}:{number}: unparsed row") from None
    if len(table) < 2 or sorted(table) != list(range(min(table), max(table) + 1)):
        raise WindowError(f"{path}: codes missing")
    return table


def inputs(run_folder):
    folder = Path(run_folder) / "spec" / "lane" / CORNER
    header = folder / "header.spice"
    lines = header.read_text().splitlines() if header.exists() else []
    if not lines or lines[0].strip() != f"* {CORNER}" or any("kwire" in line for line in lines):
        raise WindowError(f"{header}: not the plain {CORNER} header of a sign-off run")
    figures = read_figures(folder / "command.log")
    missing = [name for name in LANE_FIGURES if name not in figures]
    if missing:
        raise WindowError(f"{folder / 'command.log'}: no {', '.join(missing)}")
    params = budget.read_params(folder / "model" / "params.txt")
    model = budget.budget(folder / "model" / "logic" / "margin.txt", params)
    return {"folder": folder, "figures": figures, "params": params, "model": model,
            "delay": delays(Path(run_folder) / "spec" / "dline" / CORNER / "dline_delay.csv")}


def read_apertures(params):
    """The rising and falling apertures of the named run's characterisation, in s."""
    found = []
    for name in ("slicer_aperture_rise", "slicer_aperture_fall"):
        try:
            found.append(float(params[name]))
        except (KeyError, TypeError, ValueError):
            raise WindowError(f"no {name} in the named run's parameters") from None
    return tuple(found)


# MODEL

def q_function(value):
    return 0.5 * erfc(value / math.sqrt(2))


def bathtub(left, right, sigma, offset):
    """The budget's error rate with the sampling instant moved by offset (later is positive): a Gaussian
    tail of sigma_RJ beyond each deterministic edge, as margin_ui's Q = 7.03 assumes."""
    return q_function((left + offset) / sigma) + q_function((right - offset) / sigma)


def window(left, right, sigma, rate):
    """Offsets on each side where one tail alone reaches rate."""
    depth = math.sqrt(2) * erfcinv(2 * rate) * sigma
    return -(left - depth), right - depth


# TRANSISTOR DECKS

def deck(env, code, codes):
    plan = lane.read_plan(aggressor_lead=codes["aggressor_lead"])
    chosen = dict(codes, dly=code)
    title = (f"lane read at {CORNER}, one 16-word burst; leaves out ser16to4, the CML muxes, cml2cmos and the WDQS path; "
             "tx_driver is fed by a bench inverter")
    return plan, chosen, lane.lane_deck(env, plan, chosen, False, title, "read")


def same_deck(ours, theirs):
    """The deck text with every .include reduced to its file name."""
    def plain(text):
        return [re.sub(r"^\.include .*/", ".include ", line) for line in text.splitlines()]
    return plain(ours) == plain(theirs)


def run_code(env, code, codes, apertures, build, simulate=True):
    work = build / f"code_{code:03d}"
    for part in ("read", "logic"):
        (work / part).mkdir(parents=True, exist_ok=True)
    plan, chosen, text = deck(dict(env, dir=work), code, codes)
    # a finished run of the same deck is measured again rather than simulated again
    kept = work / "read" / "deck.sp"
    again = kept.exists() and kept.read_text() == text and (work / "read" / "lane.raw").exists()
    try:
        if again:
            try:
                lane.finished(work / "read" / "lane.raw", plan.end)
            except BenchError:
                again = False
        if not again and not simulate:
            return {"code": code, "failure": "no finished run of this deck is kept"}
        if not again:
            kept.write_text(text)
            run(kept, work / "read" / "run.log")
        result = lane.measure_read(dict(env, dir=work), work, work / "logic", plan, chosen, apertures)
    except (BenchError, OSError, ValueError) as error:
        return {"code": code, "failure": str(error)}
    return {"code": code, "errors": result["errors"], "bits": result["bits"], "left": result["left"] * 1e12,
            "right": result["right"] * 1e12, "simulated": not again, "finished": (work / "read" / "lane.raw").stat().st_mtime}


def next_codes(trained, results, delay, slack):
    """Codes to run next, nearest the predicted edges first: on each side the last code predicted to pass and
    the first predicted to fail, from the slack of the farthest passing deck, inside the bracket found so far."""
    wanted = []
    for side, name in ((-1, "left"), (+1, "right")):
        passing = [code for code, result in results.items() if result.get("errors") == 0 and (code - trained) * side >= 0]
        failing = [code for code, result in results.items() if result.get("errors", 0) > 0 and (code - trained) * side > 0]
        inner = max(passing, key=lambda code: (code - trained) * side, default=trained)
        outer = min(failing, key=lambda code: (code - trained) * side, default=None)
        if outer is not None and abs(outer - inner) == 1:
            continue
        left_over = results[inner][name] if inner in results else slack[name]
        first_fail = inner + side
        while first_fail in delay and abs(delay[first_fail] - delay[inner]) < left_over:
            first_fail += side
        if first_fail not in delay:
            raise WindowError(f"the {name} edge lies beyond the delay line's codes")
        candidates = [first_fail - side, first_fail]
        if outer is not None:
            candidates = [code for code in candidates if (code - inner) * side > 0 and (outer - code) * side > 0]
            if not candidates:
                candidates = [outer - side, inner + side * max(1, abs(outer - inner) // 2)]
        wanted.append([code for code in candidates if code not in results and code != inner])
    order = [side[0] for side in wanted if side] + [trained] * (trained not in results)
    order += [code for side in wanted for code in side[1:]]
    return list(dict.fromkeys(order))


def search(env, trained, codes, apertures, delay, slack, build, jobs):
    results = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        kept = sorted(int(path.parent.parent.name.split("_")[1]) for path in build.glob("code_*/read/lane.raw"))
        for result in pool.map(lambda code: run_code(env, code, codes, apertures, build, simulate=False), kept):
            if "failure" not in result:
                results[result["code"]] = result
                print(f"code {result['code']}, kept run: {result['errors']} errors in {result['bits']} bits", flush=True)
        while len(results) < MAX_DECKS:
            batch = next_codes(trained, results, delay, slack)
            if not batch:
                break
            batch = batch[:min(jobs, MAX_DECKS - len(results))]
            for result in pool.map(lambda code: run_code(env, code, codes, apertures, build), batch):
                results[result["code"]] = result
                print(f"code {result['code']}: " + (result.get("failure") or f"{result['errors']} errors in {result['bits']} bits, "
                      f"slack {result['left']:.2f} / {result['right']:.2f} ps"), flush=True)
            if any("failure" in results[code] for code in batch):
                break
    return results


# RESULTS

def edges(trained, results, delay):
    found = {}
    for side, name in ((-1, "left"), (+1, "right")):
        passing = [code for code, result in results.items() if result.get("errors") == 0 and (code - trained) * side >= 0]
        failing = [code for code, result in results.items() if result.get("errors", 0) > 0 and (code - trained) * side > 0]
        last = max(passing, key=lambda code: (code - trained) * side, default=None)
        first = min(failing, key=lambda code: (code - trained) * side, default=None)
        found[name] = (last, first)
    return found


def write_results(path, csv_path, source, command, results, delay):
    figures, model = source["figures"], source["model"]
    trained = int(figures["dly_code"])
    sigma = model["sigma_rj"] * 1e12
    budget_left, budget_right = model["left_deterministic"] * 1e12, model["right_deterministic"] * 1e12
    lane_left, lane_right = figures["rd_slack_left_ps_model"], figures["rd_slack_right_ps_model"]
    bits = max([result["bits"] for result in results.values() if "bits" in result], default=0)
    times = sorted(result["finished"] for result in results.values() if "finished" in result)
    finished = " to ".join(datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
                           for stamp in dict.fromkeys([times[0], times[-1]])) if times else "none"
    commit = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "benches", "cells", "channel", "rtl", "tb"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    lines = [
        "# written by make read-window: benches/read_window.py, lane read decks on transistors (schematic) at ss, beside the model",
        f"# command: {command}",
        f"# commit {commit}{' with uncommitted changes' if dirty else ''}, decks finished {finished}",
        f"# trained codes, model figures, ss header and netlist: the lane bench at ss in {source['folder']}",
        "# delay per code: the delay-line bench's rck0 table at ss of the same run; offset = delay(code) - delay(trained code)",
        "# the decks are lane.py's read deck with the delay code replaced, run by ngspice outside signoff, one burst of 256 bits each",
        "# 0 errors in one deck bounds the error ratio only near 1/bits, so the edges are set beside the model at",
        "# 1/bits (model_*per_deck*) as well as at 1e-12; model offsets are from the sampling instant at the trained code",
        "# deck: code offset_ps errors bits slack_left_ps slack_right_ps",
    ]
    for code in sorted(results):
        result = results[code]
        if "failure" in result:
            lines.append(f"# deck {code} failed: {result['failure']}")
            continue
        lines.append(f"deck {code} {delay[code] - delay[trained]:.2f} {result['errors']} {result['bits']} "
                     f"{result['left']:.2f} {result['right']:.2f}")
    found = edges(trained, results, delay)
    lines += [f"trained_code = {trained}", f"vref_code = {int(figures['vref_code'])}", f"bit_slip = {int(figures['bit_slip'])}"]
    for name in ("left", "right"):
        last, first = found[name]
        if last is not None:
            lines += [f"last_pass_{name}_code = {last}", f"last_pass_{name}_ps = {delay[last] - delay[trained]:.2f}"]
        if first is not None:
            lines += [f"first_fail_{name}_code = {first}", f"first_fail_{name}_ps = {delay[first] - delay[trained]:.2f}"]
    complete = all(None not in found[name] and abs(found[name][0] - found[name][1]) == 1 for name in found)
    if complete:
        inside = delay[found["right"][0]] - delay[found["left"][0]]
        outside = delay[found["right"][1]] - delay[found["left"][1]]
        lines += [f"window_pass_ps = {inside:.2f}", f"window_fail_ps = {outside:.2f}"]
    simulated = sum(bool(result.get("simulated")) for result in results.values())
    lines += [f"decks = {len(results)}", f"bits_per_deck = {bits}", f"decks_simulated_by_this_command = {simulated}",
              f"cpu_s = {cpu():.1f}"]
    lines += [f"named_run_rd_errors = {int(figures['rd_errors'])}", f"named_run_slack_left_ps = {figures['rd_slack_left_ps']:.2f}",
              f"named_run_slack_right_ps = {figures['rd_slack_right_ps']:.2f}"]

    # model at the same code
    lines += [f"model_margin_ui = {figures['margin_ui']:.4g}", f"model_sigma_rj_ps = {sigma:.4g}",
              f"model_left_deterministic_ps = {budget_left:.2f}", f"model_right_deterministic_ps = {budget_right:.2f}",
              f"model_window_1e12_left_ps = {-figures['margin_left_ps']:.2f}", f"model_window_1e12_right_ps = {figures['margin_right_ps']:.2f}"]
    if bits:
        low, high = window(budget_left, budget_right, sigma, 1 / bits)
        lines += [f"model_window_per_deck_left_ps = {low:.2f}", f"model_window_per_deck_right_ps = {high:.2f}"]
        low, high = window(lane_left, lane_right, sigma, 1 / bits)
        lines += [f"model_lane_burst_left_ps = {-lane_left:.2f}", f"model_lane_burst_right_ps = {lane_right:.2f}",
                  f"model_lane_burst_per_deck_left_ps = {low:.2f}", f"model_lane_burst_per_deck_right_ps = {high:.2f}"]
    path.write_text("\n".join(lines) + "\n")

    with open(csv_path, "w", newline="") as out:
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(["offset_ps", "ber_budget", "ber_lane_burst"])
        for offset in OFFSETS:
            writer.writerow([f"{offset:.2f}", f"{bathtub(budget_left, budget_right, sigma, offset):.4e}",
                             f"{bathtub(lane_left, lane_right, sigma, offset):.4e}"])
    return complete


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "hue_strobe",
                        help="a signoff run folder with the lane and delay-line benches at ss")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "read_window")
    parser.add_argument("--results", type=Path, default=ROOT / "results" / "read_window_ss.txt")
    parser.add_argument("--bathtub", type=Path, default=ROOT / "results" / "bathtub_ss.csv")
    parser.add_argument("-j", type=int, default=JOBS, dest="jobs")
    args = parser.parse_args()
    if Path.cwd().resolve() != ROOT:
        sys.exit(f"read_window: run from {ROOT}, where lane.py finds its decks' includes")
    try:
        source = inputs(args.run)
    except (WindowError, RecordError, budget.BudgetError, OSError) as error:
        sys.exit(f"read_window: {error}")
    figures, params = source["figures"], source["params"]
    env = {"corner": CORNER, "vdd": float(params["vdd"]), "header": str(source["folder"] / "header.spice"),
           "netlist": str(source["folder"] / "cells.spice")}
    trained = int(figures["dly_code"])
    codes = {"dly": trained, "vref": int(figures["vref_code"]), "slip": int(figures["bit_slip"]),
             "aggressor_lead": figures["rd_aggressor_lead_ps"] * 1e-12}
    theirs = source["folder"] / "read" / "deck.sp"
    if not theirs.exists() or not same_deck(deck(env, trained, codes)[2], theirs.read_text()):
        sys.exit(f"read_window: the read deck built here at code {trained} differs from {theirs}")

    # ngspice loads the kit's device models through the start-up file that signoff wrote for the run
    startup = args.run / "spice"
    if not (startup / ".spiceinit").exists() or "osdi" not in (startup / ".spiceinit").read_text():
        sys.exit(f"read_window: no ngspice start-up file with the device models in {startup}")
    os.environ["SPICE_USERINIT_DIR"] = str(startup.resolve())

    args.build.mkdir(parents=True, exist_ok=True)
    slack = {"left": figures["rd_slack_left_ps"], "right": figures["rd_slack_right_ps"]}
    try:
        results = search(env, trained, codes, read_apertures(params), source["delay"], slack, args.build, args.jobs)
    except WindowError as error:
        sys.exit(f"read_window: {error}")
    command = "python3 benches/read_window.py " + " ".join(sys.argv[1:])
    complete = write_results(args.results, args.bathtub, source, command.strip(), results, source["delay"])
    print(args.results.read_text(), end="")
    failed = [code for code, result in results.items() if "failure" in result]
    if failed:
        sys.exit(f"read_window: decks failed at codes {failed}")
    if not complete:
        sys.exit(f"read_window: an edge was not bracketed within {MAX_DECKS} decks")


if __name__ == "__main__":
    main()
