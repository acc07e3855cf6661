#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/hue_strobe.toml"
CORNERS = ["tt", "ss", "ff"]
SOURCES = ["cells", "benches", "model", "rtl", "channel", "tb", "signoff"]
# longest first, so that the three workers finish together
COST = {"lane": 6, "dline": 5, "model": 4, "mux": 3, "ser": 2, "slicer": 2, "logic": 1}


def benches():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return [(bench["name"], "no_corners" in bench) for bench in config["bench"]]


def runs(names=None, corners=None):
    """Every (bench, corner) of the study, or of the benches and corners named; a bench with no corners
    runs once, at tt."""
    planned = []
    for name, fixed in benches():
        if names and name not in names:
            continue
        planned += [(name, corner) for corner in (["tt"] if fixed else CORNERS) if not corners or corner in corners]
    return sorted(planned, key=lambda run: -COST.get(run[0], 0))


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def revision():
    commit = git("log", "-1", "--format=%h")
    dirty = git("status", "--porcelain", "--", *SOURCES)
    return commit + (" with uncommitted changes" if dirty else "")


def command(bench, corner, folder):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", "kwire=2", "-j", "1", "--out", str(folder)]


def run(bench, corner, build, made_at):
    folder = build / f"{bench}_{corner}"
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    # one simulator at a time inside each run, whatever the affinity gives the lane
    environment = os.environ | {"LANE_THREADS": "1"}
    done = subprocess.run(command(bench, corner, folder), cwd=ROOT, capture_output=True, text=True, env=environment)
    (build / f"{folder.name}.out").write_text(done.stdout + done.stderr)
    (build / f"{folder.name}.code").write_text(f"{done.returncode}\n")
    (build / f"{folder.name}.rev").write_text(f"{made_at}\n{started}\n")
    return bench, corner, done.returncode


# RECORD

FIGURE = re.compile(r"^(\w+) = (.*)$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
# the margins that the datasheet carries, in its order
MARGINS = [("lane", "wr_eye_ui"), ("lane", "rd_eye_ui"), ("mux", "ui_spread_ps"), ("dline", "max_step_ps"),
           ("dline", "min_step_ps"), ("dline", "range_ps"), ("slicer", "t_resolve_ps"), ("slicer", "aperture_ps"),
           ("ser", "window_margin_ps"), ("driver", "edge_2080_ps"), ("lane", "rd_slack_left_ps"),
           ("lane", "rd_slack_right_ps"), ("model", "margin_ui"), ("model", "dly_code"), ("model", "vref_code"),
           ("model", "idle_return_cycles"), ("lane", "energy_pj_bit")]


class RecordError(ValueError):
    pass


def read_figures(path):
    """Every "name = number" line of a bench's log, in order; a figure line that is not a number fails."""
    path = Path(path)
    if not path.exists():
        raise RecordError(f"{path}: missing")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        found = FIGURE.match(line)
        if not found:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: unparsed figure: {line}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: figure {name} is {text}")
        if name in figures:
            raise RecordError(f"{path}:{number}: figure {name} printed twice")
        figures[name] = value
    if not figures:
        raise RecordError(f"{path}: no figures")
    return figures


def read_rows(text):
    """signoff sim's verdict on each row: {name: (status, limits, detail)}."""
    rows = {}
    for line in text.splitlines():
        found = ROW.match(line)
        if not found:
            continue
        name, status, detail = found.groups()
        limits = re.search(r"\((at (?:least|most) [^)]*)\)", detail)
        rows[name] = (status.strip(), limits.group(1) if limits else "", detail.strip())
    return rows


def specs():
    """Every row of the configuration and its locked include: name, figure, corners, locked."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    locked = tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])
    return ([dict(spec, locked=True) for spec in locked]
            + [dict(spec, locked=False) for spec in config.get("spec", [])])


def bench_failure(log, out, bench):
    """The bench's own failure line, or signoff's word that its command failed; None for a run that ended."""
    for line in Path(log).read_text(errors="replace").splitlines():
        if line.startswith("bench failed"):
            return line
    found = re.search(rf"the command of bench {bench} exited with \d+", out)
    return found.group(0) if found else None


def run_log(folder, bench, corner):
    """command.log of one bench at one corner in a signoff run folder (a folder per --at setting)."""
    found = sorted((Path(folder) / "spec" / bench).glob(f"{corner}*/command.log"))
    if len(found) != 1:
        raise RecordError(f"{Path(folder) / 'spec' / bench}: {len(found)} logs at {corner}")
    return found[0]


def change(old, new):
    if old is None or new is None:
        return ""
    return f"{new - old:+.4g}"


def number(value):
    return "" if value is None else f"{value:.6g}"


def record(build, kwire1, kwire1_command, kwire1_commit, document, table, names=None, corners=None):
    made, results, failures = {}, {}, []
    for bench, corner in runs(names, corners):
        folder = build / f"{bench}_{corner}"
        out, code, rev = (build / f"{folder.name}.{suffix}" for suffix in ("out", "code", "rev"))
        entry = {"new": {}, "old": {}, "rows": {}, "failure": None, "old_failure": None}
        if not (out.exists() and code.exists() and rev.exists()):
            entry["failure"] = "not run"
        else:
            made.setdefault(tuple(rev.read_text().splitlines()[:1]), []).append(rev.read_text().splitlines()[1])
            returncode = int(code.read_text())
            entry["rows"] = read_rows(out.read_text())
            try:
                entry["new"] = read_figures(run_log(folder, bench, corner))
                entry["failure"] = bench_failure(run_log(folder, bench, corner), out.read_text(), bench)
            except RecordError as error:
                entry["failure"] = str(error)
            if returncode not in (0, 1) and entry["failure"] is None:
                entry["failure"] = f"signoff sim exited with {returncode}"
        try:
            entry["old"] = read_figures(run_log(kwire1, bench, corner))
        except RecordError as error:
            entry["old_failure"] = str(error)
        if entry["failure"]:
            entry["failure"] = entry["failure"].replace(f"{ROOT}/", "")
            failures.append(f"{bench} at {corner}: {entry['failure']}")
        results[(bench, corner)] = entry
    document.write_text(markdown(results, made, kwire1, kwire1_command, kwire1_commit, names, corners))
    with open(table, "w", newline="") as out:
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(["bench", "corner", "figure", "kwire1", "kwire2"])
        for (bench, corner), entry in results.items():
            for name in dict.fromkeys([*entry["old"], *entry["new"]]):
                if name != "cpu_s":
                    writer.writerow([bench, corner, name, number(entry["old"].get(name)), number(entry["new"].get(name))])
    return failures


def changed_since(commit):
    """Design and bench files that differ between the kwire = 1 run's commit and this one."""
    paths = ["cells", "channel", "model", "rtl", "tb", "benches/lib", "benches/spice", "benches/standin", "benches/timed.py"]
    paths += sorted({f"benches/{name}.py" for name, _ in benches()})
    done = subprocess.run(["git", "diff", "--name-only", commit, "HEAD", "--", *paths], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise RecordError(f"git diff against {commit} failed: {done.stderr.strip()}")
    return done.stdout.split()


def scope(names, corners):
    """The study's scope in words, for the record's opening."""
    if not names and not corners:
        return ("Every bench of the sign-off configuration was run on the schematic at tt, ss and ff with kwire = 2 "
                "(the two benches with no corner once, at tt)")
    which = ", ".join(names) if names else "every bench of the sign-off configuration"
    where = ", ".join(corners) if corners else "tt, ss and ff"
    return f"The benches {which} were run on the schematic at {where} with kwire = 2, and no other bench or corner"


def markdown(results, made, kwire1, kwire1_command, kwire1_commit, names=None, corners=None):
    rows = specs()
    by_figure = {}
    for spec in rows:
        bench, name = spec["figure"].split(".", 1)
        by_figure.setdefault((bench, name), []).append(spec)
    stamps = sorted(stamp for dates in made.values() for stamp in dates)
    commits = ", ".join(commit for (commit,) in made) or "none"
    old_dates = sorted({datetime.datetime.fromtimestamp(run_log(kwire1, bench, corner).stat().st_mtime, datetime.timezone.utc)
                        .strftime("%Y-%m-%d %H:%M UTC") for (bench, corner), entry in results.items() if not entry["old_failure"]})
    changed = changed_since(kwire1_commit) if re.fullmatch(r"[0-9a-f]{7,40}", kwire1_commit) else None
    lines = [
        "<!-- generated by benches/kwire2.py (make kwire2, make kwire2-record); edit the script, not this file -->",
        "# Doubled wire loads",
        "",
        "No analog block of the slice is drawn, so every wire load doubled (kwire = 2) stands in for layout.",
        f"{scope(names, corners)}, one signoff run folder each, and each figure is set beside the same",
        "figure from a run at kwire = 1. A bench that failed is named with its own failure line. The row",
        "columns give signoff's own verdict at kwire = 2 for every row on the figure, at the corner of the line,",
        "also where the row itself is set at other corners (its corners are named). The model figures come from the",
        "model fed by the block runs of the same bench at kwire = 2. These runs are a record and gate nothing.",
        "",
        "| run | command | commit | made |",
        "|---|---|---|---|",
        f"| kwire = 1 | {kwire1_command}, read from `{kwire1}` | {kwire1_commit} | "
        + (f"{old_dates[0]} to {old_dates[-1]} (logs written)" if old_dates else "no logs") + " |",
        f"| kwire = 2 | `python3 benches/kwire2.py` (make kwire2): `{' '.join(command('BENCH', 'CORNER', Path('build/kwire2/BENCH_CORNER')))}` "
        f"with LANE_THREADS=1 | {commits} | " + (f"{stamps[0]} to {stamps[-1]} (runs started)" if stamps else "not run") + " |",
        "",
    ]
    if changed is not None:
        circuits = [path for path in changed if path.split("/")[0] in ("cells", "channel", "model", "rtl")]
        lines += [f"Circuits, models and RTL changed between the two commits: {', '.join(circuits) or 'none'}. "
                  f"Testbench and bench files changed: {', '.join(path for path in changed if path not in circuits) or 'none'}.", ""]
    if any(key[0] in ("logic", "channel") for key in results):
        lines += [
            "Two benches are not reached by kwire:",
            "",
            "- logic runs the RTL around the model with the committed tt parameter file (tests/cases/model_params_tt),",
            "  so its figures are those of kwire = 1 by construction.",
            "- channel is the interposer and DRAM bench model outside the IP. Its decks include neither the corner",
            "  header nor any wire load, so kwire does not enter them. The lane and model benches load the same",
            "  channel decks, with kwire reaching only the IP around them.",
            "",
        ]

    # MISSES
    misses, outside, unmeasured = [], [], []
    for (bench, corner), entry in results.items():
        found = [spec for (row_bench, _), specs_ in by_figure.items() if row_bench == bench for spec in specs_]
        held = [spec for spec in found if not spec.get("corners") or corner in spec["corners"]]
        if entry["failure"]:
            names = ", ".join(f"{spec['name']} ({'locked' if spec['locked'] else 'project'})" for spec in held)
            unmeasured.append(f"{bench} at {corner}: {entry['failure']}" + (f". Rows set here and not measured: {names}" if names else ""))
            continue
        for spec in found:
            status, limits, detail = entry["rows"].get(spec["name"], ("no verdict printed", "", ""))
            if status.startswith("met") or status.startswith("measured"):
                continue
            text = (f"{spec['name']} ({'locked' if spec['locked'] else 'project'}{', stretch' if spec.get('stretch') else ''}) "
                    f"at {corner}: {status}, {detail or 'no figure'}")
            (misses if spec in held else outside).append(text)
    lines += ["## Misses at kwire = 2", ""]
    lines += [f"- {text}" for text in misses] or ["No row is missed at a corner where the row is set."]
    if unmeasured:
        lines += ["", "Runs that failed, so that their rows are not measured at kwire = 2:", ""]
        lines += [f"- {text}" for text in unmeasured]
    if outside:
        lines += ["", "Missed only at corners where the row is not set (shown for the record):", ""]
        lines += [f"- {text}" for text in outside]
    lines.append("")

    # MARGINS
    lines += ["## Margins", "", "| bench | figure | corner | kwire = 1 | kwire = 2 | change | limit | verdict at kwire = 2 |",
              "|---|---|---|---|---|---|---|---|"]
    for bench, name in MARGINS:
        for corner in CORNERS:
            entry = results.get((bench, corner))
            if entry is None:
                continue
            old, new = entry["old"].get(name), entry["new"].get(name)
            limit, verdict = verdicts(by_figure.get((bench, name), []), entry["rows"])
            lines.append(f"| {bench} | {name} | {corner} | {number(old) or 'not printed'} | {number(new) or 'not printed'} | "
                         f"{change(old, new)} | {limit} | {verdict} |")
    lines.append("")

    # EVERY FIGURE
    lines += ["## Every printed figure", ""]
    for bench, _ in benches():
        if not any(key[0] == bench for key in results):
            continue
        lines += [f"### {bench}", "", "| figure | corner | kwire = 1 | kwire = 2 | change | limit | verdict at kwire = 2 |",
                  "|---|---|---|---|---|---|---|"]
        for corner in CORNERS:
            entry = results.get((bench, corner))
            if entry is None:
                continue
            if entry["failure"]:
                lines.append(f"| (all) | {corner} | | | | | failed: {entry['failure']} |")
            if entry["old_failure"] and entry["new"]:
                lines.append(f"| (all) | {corner} | not in the kwire = 1 run | | | | |")
            for name in dict.fromkeys([*entry["old"], *entry["new"]]):
                old, new = entry["old"].get(name), entry["new"].get(name)
                limit, verdict = verdicts(by_figure.get((bench, name), []), entry["rows"])
                lines.append(f"| {name} | {corner} | {number(old)} | {number(new)} | {change(old, new)} | {limit} | {verdict} |")
        lines.append("")
    return "\n".join(lines)


def limit_text(spec):
    bars = [f"at {word} {spec[key]:g}" for word, key in (("least", "min"), ("most", "max")) if key in spec]
    return ", ".join(bars) + (f" {spec['unit']}" if spec.get("unit") else "")


def verdicts(found, rows):
    limits, words = [], []
    for spec in found:
        status = rows.get(spec["name"], ("no verdict printed",))[0]
        held = ", ".join(spec.get("corners", [])) or "every corner"
        limits.append(f"{limit_text(spec)} ({spec['name']}, set at {held}{', stretch' if spec.get('stretch') else ''})")
        words.append(status)
    return "; ".join(limits), "; ".join(words)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, help="only these corners")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "kwire2")
    parser.add_argument("-j", type=int, default=3, dest="jobs")
    parser.add_argument("--record", action="store_true", help="write the record from the kept runs, running nothing")
    parser.add_argument("--kwire1", type=Path, default=ROOT / "build" / "signoff" / "hue_strobe", help="a signoff run folder at kwire = 1")
    parser.add_argument("--kwire1-command", default="signoff run signoff/hue_strobe.toml")
    parser.add_argument("--kwire1-commit", default="not recorded")
    parser.add_argument("--document", type=Path, default=ROOT / "results" / "kwire2.md")
    parser.add_argument("--table", type=Path, default=ROOT / "results" / "kwire2.csv")
    args = parser.parse_args()
    known = [name for name, _ in benches()]
    if unknown := [name for name in args.benches if name not in known]:
        sys.exit(f"kwire2: no bench {', '.join(unknown)}")

    if args.record:
        if not (args.kwire1 / "spec").is_dir():
            sys.exit(f"kwire2: {args.kwire1} is not a signoff run folder")
        try:
            failures = record(args.build, args.kwire1, args.kwire1_command, args.kwire1_commit, args.document, args.table,
                              args.benches, args.corners)
        except RecordError as error:
            sys.exit(f"kwire2: {error}")
        print(f"wrote {args.document} and {args.table}")
        if failures:
            sys.exit("kwire2: " + "; ".join(failures))
        return

    args.build.mkdir(parents=True, exist_ok=True)
    made_at = revision()
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(run, bench, corner, args.build, made_at) for bench, corner in runs(args.benches, args.corners)]
        for job in concurrent.futures.as_completed(jobs):
            bench, corner, code = job.result()
            # signoff sim exits 1 for a missed row, which the record shows
            failed += code not in (0, 1)
            print(f"{bench} at {corner}, kwire 2: signoff sim exited with {code}", flush=True)
    if failed:
        sys.exit(f"kwire2: {failed} runs failed; see {args.build}")


if __name__ == "__main__":
    main()
