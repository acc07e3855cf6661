import datetime
import os
import resource
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dline  # noqa: E402
import mux  # noqa: E402
from lib.spice import BenchError, corner, fail, figure  # noqa: E402

PS = dline.PS
ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "hue_strobe.limits.toml"
FINE = 8                       # codes a coarse tap
BOUNDARIES = range(1, dline.CODES // FINE)
SIDES = ("before", "at", "after")
PART = 8                       # boundaries a sweep deck, so that a seed's sweep runs on several cores
# Every sweep deck starts on code 0, as the dline bench's does, and that code is not used: a deck
# that started on code 30 lost an rck rise in its first code at ss.
LEAD = 0
NOMINAL = 0                    # the seed that stands for no mismatch
# strobe amplifier, delay line, divider and rck buffers take mismatch; the slicers and their
# dummies are loads and stay nominal
FLATTENED = ("xamp", "xdl", "xdiv", "xrb0", "xrb90", "xrb180", "xrb270")
WIDTH = 104                    # record's text width
SOURCES = ["benches/dline_seeds.py", "benches/dline.py", "benches/mux.py", "benches/lib", "cells/rx",
           "benches/spice", "signoff/hue_strobe.toml"]


# ---------------- CODES AND STEPS

def boundary_codes(boundaries):
    """Two codes either side of each coarse boundary: the step into the boundary pair, across it and out of it."""
    codes = []
    for boundary in boundaries:
        if boundary not in BOUNDARIES:
            raise BenchError(f"no coarse boundary {boundary}")
        codes += range(FINE * boundary - 2, FINE * boundary + 2)
    if len(set(codes)) != len(codes):
        raise BenchError("a boundary is named twice")
    return codes


def boundary_steps(codes, delays, boundaries):
    """{boundary: {phase: (before, at, after)}}, each the later code's delay less the earlier's."""
    if set(delays) != {0, 90}:
        raise BenchError("rck0 and rck90 delays are both needed")
    if len(set(codes)) != len(codes):
        raise BenchError("a code measured twice")
    index = {code: k for k, code in enumerate(codes)}
    for phase, values in delays.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (len(codes),):
            raise BenchError(f"{values.size} rck{phase} delays for {len(codes)} codes")
        if not np.all(np.isfinite(values)):
            raise BenchError(f"an rck{phase} delay is not a number")
    steps = {}
    for boundary in boundaries:
        pair = FINE * boundary - 1
        missing = [code for code in range(pair - 1, pair + 3) if code not in index]
        if missing:
            raise BenchError(f"boundary {boundary} lacks code {missing[0]}")
        steps[boundary] = {phase: tuple(float(values[index[code + 1]] - values[index[code]])
                                        for code in range(pair - 1, pair + 2))
                           for phase, values in delays.items()}
    return steps


def step_list(results, sides=SIDES):
    """(step, seed, boundary, phase, lower code) of every step on the sides named, over every seed."""
    found = []
    for seed, steps in results.items():
        for boundary, phases in steps.items():
            for phase, values in phases.items():
                for side, value in zip(SIDES, values):
                    if side in sides:
                        found.append((value, seed, boundary, phase, FINE * boundary - 2 + SIDES.index(side)))
    return found


def extremes(found):
    """The smallest and the largest entry of step_list, the first of equals."""
    if not found:
        raise BenchError("no steps")
    if not all(np.isfinite(entry[0]) for entry in found):
        raise BenchError("a step is not a number")
    return min(found, key=lambda entry: entry[0]), max(found, key=lambda entry: entry[0])


def limits():
    """The specification's step rows, from the locked limits file."""
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    try:
        return rows["dline_monotonic"]["min"] * PS, rows["dline_step"]["max"] * PS
    except KeyError as error:
        raise BenchError(f"{LIMITS.name} lacks {error}") from None


# ---------------- MISMATCH

def library(env):
    subckts = {}
    for path in (env["netlist"], dline.PARENTS[0]):
        found, top = mux.read_subckts(path)
        if top:
            raise BenchError(f"{path} holds lines outside subcircuits: {top[0]}")
        subckts.update(found)
    return subckts


class SeededPath:
    """A deck edit that flattens the strobe path and gives each device its own delvtrand. The draws
    start from the seed at every call, so calibration and sweep see the same devices."""

    def __init__(self, subckts, seed):
        self.subckts, self.seed, self.draws = subckts, seed, []

    def __call__(self, lines):
        flat, kept, place, found = [], [], None, 0
        for line in lines:
            words = line.split()
            if words and words[0].lower() in FLATTENED:
                mux.expand(words, [], {}, self.subckts, flat)
                place = len(kept) if place is None else place
                found += 1
            else:
                kept.append(line)
        if found != len(FLATTENED):
            raise BenchError(f"{found} strobe-path instances in the deck, expected {len(FLATTENED)}")
        drawn, self.draws = mux.with_mismatch(flat, np.random.default_rng(self.seed))
        return kept[:place] + [f"* STROBE PATH, flattened, mismatch seed {self.seed}"] + drawn + kept[place:]


def label(seed):
    return "none" if seed == NOMINAL else str(seed)


def calibrate_seed(env, subckts, seed):
    """Seed NOMINAL runs the dline bench's own deck, without mismatch."""
    folder = env["dir"] / f"seed{seed:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    edit = None if seed == NOMINAL else SeededPath(subckts, seed)
    cal = dline.calibrate(dict(env, dir=folder), edit=edit)
    if edit is not None:
        with open(folder / "delvtrand.csv", "w") as table:
            table.write("device,nfin,delvtrand\n")
            for device, nfin, shift in edit.draws:
                table.write(f"{device},{nfin:g},{shift:.6e}\n")
    (folder / "calibrate.raw").unlink()
    return edit, cal


def sweep_part(env, seed, part, boundaries, edit, cal):
    folder = env["dir"] / f"seed{seed:02d}" / f"part{part}"
    folder.mkdir(parents=True, exist_ok=True)
    codes = boundary_codes(boundaries)
    delays, gap = dline.sweep(dict(env, dir=folder), cal["taps"], cal["to_out"], cal["to_weights"], cal["path"],
                              [LEAD] + codes, edit=edit)
    (folder / "sweep.raw").unlink()
    return boundary_steps(codes, {phase: values[1:] for phase, values in delays.items()}, boundaries), gap


def run_seeds(env, settings):
    """Every seed's calibration, then its sweep in parts, JOBS simulations at a time. Returns the
    results of the seeds that ran and the first failure of each that did not."""
    subckts = library(env)
    parts = [settings["boundaries"][k:k + PART] for k in range(0, len(settings["boundaries"]), PART)]
    results, failed = {}, {}
    with ThreadPoolExecutor(max_workers=settings["jobs"]) as pool:
        runs = [NOMINAL] * settings["nominal"] + settings["seeds"]
        calibrations = {seed: pool.submit(calibrate_seed, env, subckts, seed) for seed in runs}
        sweeps = {}
        for seed, done in calibrations.items():
            try:
                edit, cal = done.result()
            except (BenchError, KeyError, ValueError, OSError) as error:
                failed[seed] = f"calibration: {error}"
                print(f"# seed {label(seed)}: {failed[seed]}", flush=True)
                continue
            results[seed] = {"steps": {}, "park": 0.0, "devices": 0 if edit is None else len(edit.draws)}
            sweeps[seed] = [pool.submit(sweep_part, env, seed, part, boundaries, edit, cal)
                            for part, boundaries in enumerate(parts)]
        for seed, futures in sweeps.items():
            for part, done in enumerate(futures):
                try:
                    steps, gap = done.result()
                except (BenchError, KeyError, ValueError, OSError) as error:
                    failed.setdefault(seed, f"sweep part {part}: {error}")
                    continue
                results[seed]["steps"].update(steps)
                results[seed]["park"] = max(results[seed]["park"], gap)
            print(f"# seed {label(seed)}: {failed.get(seed, 'ran')}", flush=True)
    for seed in failed:
        results.pop(seed, None)
    return results, {seed: reason.replace("|", "/") for seed, reason in failed.items()}


# ---------------- RECORD

def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def revision(paths):
    commit = git("log", "-1", "--format=%h", "--", *paths) or "no commit"
    dirty = git("status", "--porcelain", "--", *paths)
    return commit + (" with uncommitted changes" if dirty else "")


def describe(entry):
    step, seed, boundary, phase, code = entry
    return f"{step / PS:.3f} ps | {label(seed)} | {boundary} | rck{phase} | {code} to {code + 1}"


def record(env, settings, results, failed, cpu, made_at):
    """The record of a run. results and failed are keyed by seed, NOMINAL among them where it was run;
    made_at holds the revisions of the sources and of div2 when the run started."""
    low, high = limits()
    seeded = {seed: result["steps"] for seed, result in results.items() if seed != NOMINAL}
    count = len(settings["seeds"])
    runs = " and ".join([f"with mismatch, {count} seed{'s' * (count > 1)}"] * bool(count)
                        + ["once without mismatch"] * settings["nominal"])
    lines = [
        "<!-- generated by benches/dline_seeds.py (make dline-seeds); edit the script, not this file -->",
        f"# Delay-line steps at coarse boundaries {'with' if count else 'without'} mismatch",
        "",
        textwrap.fill(
            f"The strobe path (strobe_amp, dline, div2 and the four rck_buf) was run on the schematic at "
            f"{env['corner']}, {runs}. With mismatch, each device of the path is flattened out of its subcircuit and "
            "given its own threshold shift (delvtrand) from a generator with a fixed seed, 20 mV sigma for one fin "
            "over root fins, and the slicers and their dummies stay nominal loads. The run without mismatch is the "
            "dline bench's own deck, listed as seed \"none\" and left out of the extremes over seeds.", WIDTH),
        "",
        textwrap.fill(
            "Each run is calibrated and swept as in the dline bench, every code on the third strobe cycle after a "
            f"park with div2 reset. A sweep deck holds up to {PART} boundaries, the two codes either side of each, "
            "behind a first code 0 that is not used. The step at a boundary is the delay of its first code (a "
            "multiple of 8) less that of the code before, on rck0 and on rck90, and the fine steps into and out of "
            "that pair are given beside it.", WIDTH),
        "",
        "| item | value |",
        "|---|---|",
        f"| command | `{settings['command']}` |",
        f"| commit of the sources | {made_at['sources']} |",
        f"| div2 | {made_at['div2']} |",
        f"| date | {datetime.datetime.now(datetime.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')} |",
        f"| corner | {env['corner']}, {env['vdd']:g} V, {env['temp']} C, kres {env['kres']}, kcap {env['kcap']} |",
        "| netlist | schematic |",
        f"| seeds | {', '.join(map(str, settings['seeds'])) or 'none'} |",
        f"| run without mismatch | {'yes' if settings['nominal'] else 'no'} |",
        f"| boundaries | {', '.join(map(str, settings['boundaries']))} ({len(settings['boundaries'])} of {len(BOUNDARIES)}) |",
        f"| ngspice runs at once | {settings['jobs']} |",
        f"| CPU-seconds of the simulations | {cpu:.0f} |",
    ]
    if settings["note"]:
        lines += ["", settings["note"]]

    lines += ["", "## Extremes", ""]
    rows = []
    for title, steps in (("", seeded), (" without mismatch", {NOMINAL: results[NOMINAL]["steps"]} if NOMINAL in results else {})):
        if not steps:
            continue
        for where, sides in (("at a boundary", ("at",)), ("over all steps measured", SIDES)):
            smallest, largest = extremes(step_list(steps, sides))
            rows.append(f"| smallest {where}{title} | {describe(smallest)} | {'met' if smallest[0] >= low else 'missed'} |")
            rows.append(f"| largest {where}{title} | {describe(largest)} | {'met' if largest[0] <= high else 'missed'} |")
    if rows:
        lines += [f"Monotonic needs every step at or above {low / PS:g} ps, and the largest step may be {high / PS:g} ps.", "",
                  "| figure | step | seed | boundary | phase | codes | limit |", "|---|---|---|---|---|---|---|"] + rows
    else:
        lines.append("No seed ran to the end, so there are no extremes.")

    order = [NOMINAL] * settings["nominal"] + settings["seeds"]
    lines += ["", "## Seeds", "", "| seed | devices | park | smallest step | largest step | result |", "|---|---|---|---|---|---|"]
    for seed in order:
        if seed in failed:
            lines.append(f"| {label(seed)} | | | | | failed: {failed[seed]} |")
            continue
        smallest, largest = extremes(step_list({seed: results[seed]["steps"]}))
        lines.append(f"| {label(seed)} | {results[seed]['devices']} | {results[seed]['park'] / PS:.1f} ps | "
                     f"{smallest[0] / PS:.3f} ps | {largest[0] / PS:.3f} ps | ran |")

    lines += ["", "## Steps", "", "Steps in ps, each the delay of the later code less that of the earlier.", "",
              "| seed | boundary | codes | rck0 before | rck0 at | rck0 after | rck90 before | rck90 at | rck90 after |",
              "|---|---|---|---|---|---|---|---|---|"]
    for seed in order:
        if seed in failed:
            continue
        for boundary in sorted(results[seed]["steps"]):
            phases = results[seed]["steps"][boundary]
            values = " | ".join(f"{step / PS:.3f}" for phase in (0, 90) for step in phases[phase])
            lines.append(f"| {label(seed)} | {boundary} | {FINE * boundary - 2} to {FINE * boundary + 1} | {values} |")
    return "\n".join(lines) + "\n"


def settings_from(environ):
    count = int(environ.get("DLINE_SEEDS", "10"))
    jobs = int(environ.get("DLINE_SEED_JOBS", "1"))
    nominal = environ.get("DLINE_SEEDS_NOMINAL", "0").strip()
    text = environ.get("DLINE_BOUNDARIES", "all").strip()
    boundaries = list(BOUNDARIES) if text == "all" else [int(word) for word in text.split(",")]
    if nominal not in ("0", "1"):
        raise BenchError("DLINE_SEEDS_NOMINAL is 0 or 1")
    if count < (0 if nominal == "1" else 1) or jobs < 1 or not boundaries:
        raise BenchError("DLINE_SEEDS, DLINE_SEED_JOBS and DLINE_BOUNDARIES need one or more")
    if "DLINE_SEEDS_RECORD" not in environ:
        raise BenchError("DLINE_SEEDS_RECORD names no file for the record")
    words = " ".join(f"{name}={environ[name]}" for name in ("DLINE_SEEDS", "DLINE_SEEDS_NOMINAL", "DLINE_SEED_JOBS", "DLINE_BOUNDARIES")
                     if name in environ)
    return {"seeds": list(range(1, count + 1)), "nominal": nominal == "1", "jobs": jobs, "boundaries": boundaries,
            "record": Path(environ["DLINE_SEEDS_RECORD"]), "note": environ.get("DLINE_SEEDS_NOTE", "").strip(),
            "command": f"{words} signoff sim signoff/hue_strobe.toml dline_seeds --corner {environ['SIGNOFF_CORNER']}"}


def main():
    env = corner()
    settings = settings_from(os.environ)
    boundary_codes(settings["boundaries"])
    made_at = {"sources": revision(SOURCES),
               "div2": f"{revision(['cells/rx/div2.spice'])}, {git('log', '-1', '--format=%s', '--', 'cells/rx/div2.spice')}"}

    results, failed = run_seeds(env, settings)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    settings["record"].parent.mkdir(parents=True, exist_ok=True)
    settings["record"].write_text(record(env, settings, results, failed, usage.ru_utime + usage.ru_stime, made_at))
    figure("seeds_run", len([seed for seed in results if seed != NOMINAL]))
    figure("seeds_failed", len([seed for seed in failed if seed != NOMINAL]))
    for prefix, steps in (("", {seed: result["steps"] for seed, result in results.items() if seed != NOMINAL}),
                          ("nominal_", {seed: result["steps"] for seed, result in results.items() if seed == NOMINAL})):
        if steps:
            at_boundary = extremes(step_list(steps, ("at",)))
            overall = extremes(step_list(steps))
            figure(f"{prefix}min_boundary_step_ps", at_boundary[0][0] / PS)
            figure(f"{prefix}max_boundary_step_ps", at_boundary[1][0] / PS)
            figure(f"{prefix}min_step_ps", overall[0][0] / PS)
            figure(f"{prefix}max_step_ps", overall[1][0] / PS)
    if failed:
        raise BenchError(f"{', '.join(map(label, failed))} failed; see {settings['record']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError) as error:
        fail(error)
