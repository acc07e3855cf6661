#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/hue_strobe.toml"

CROSSINGS = [
    ("ss, -10 C", ["--corner", "ss", "--at", "temp=-10"]),
    ("ff, 105 C, 0.665 V", ["--corner", "ff", "--at", "temp=105", "--at", "vdd=0.665"]),
    ("ss, kres 0.8, kcap 0.8", ["--corner", "ss", "--at", "kres=0.8", "--at", "kcap=0.8"]),
    ("ff, kres 1.2, kcap 1.2", ["--corner", "ff", "--at", "kres=1.2", "--at", "kcap=1.2"]),
    ("tt, -10 C", ["--corner", "tt", "--at", "temp=-10"]),
    ("tt, 105 C", ["--corner", "tt", "--at", "temp=105"]),
]
BENCHES = ["ser", "driver", "mux", "slicer", "dline"]
# the design files behind each bench, for the revision the table names
SOURCES = {
    "ser": ["benches/ser.py", "cells/tx"],
    "driver": ["benches/driver.py", "cells/tx/tx_driver.spice", "channel"],
    "mux": ["benches/mux.py", "cells/tx"],
    "slicer": ["benches/slicer.py", "cells/rx"],
    "dline": ["benches/dline.py", "cells/rx"],
}


def row_corners():
    """Where each row of the configuration and its locked include applies."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    specs = list(config.get("spec", []))
    include = config.get("include")
    if include:
        specs += tomllib.loads((ROOT / include).read_text()).get("spec", [])
    return {spec["name"]: ", ".join(spec.get("corners", [])) or "every corner" for spec in specs}


def revision(bench):
    paths = SOURCES[bench] + ["benches/lib", "benches/timed.py"]
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", *paths], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not commit:
        raise RuntimeError(f"no commit holds {bench}'s sources")
    return commit + (" with uncommitted changes" if dirty else "")


def run(bench, arguments, folder, mux_seeds):
    command = ["signoff", "sim", CONFIG, bench, *arguments, "-j", "1", "--out", str(folder)]
    environment = os.environ | {"HUE_MUX_SEEDS": str(mux_seeds)}
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    folder.parent.mkdir(parents=True, exist_ok=True)
    (folder.parent / f"{folder.name}.out").write_text(done.stdout + done.stderr)
    (folder.parent / f"{folder.name}.code").write_text(f"{done.returncode}\n")
    return parse(bench, done.stdout, done.returncode)


def kept_revision(bench, folder, current):
    """The revision a run was made at: kept beside its output, or the current one for a new run."""
    kept = folder.parent / f"{folder.name}.rev"
    if current is not None:
        kept.parent.mkdir(parents=True, exist_ok=True)
        kept.write_text(current + "\n")
        return current
    return kept.read_text().strip() if kept.exists() else "not recorded"


def saved(bench, folder):
    """A run's result from the output that run() kept."""
    out, code = folder.parent / f"{folder.name}.out", folder.parent / f"{folder.name}.code"
    if not out.exists():
        return {}, [], f"no saved run {out.name}"
    return parse(bench, out.read_text(), int(code.read_text()) if code.exists() else None)


def parse(bench, stdout, returncode):
    figures, rows, failure = {}, [], None
    for line in stdout.splitlines():
        if line.startswith(f"{bench} ") and ": " in line and not line.startswith("row "):
            text = line.split(": ", 1)[1]
            pairs = re.findall(r"(\w+)=([-+0-9.eE]+|none)(?:,|$)", text)
            if pairs:
                figures = dict(pairs)
            else:
                failure = text
        found = re.match(r"row (\w+), ([^:]+): (.*)$", line)
        if found:
            rows.append(found.groups())
    # signoff sim exits 1 when a row is missed, which this record shows; other codes are failures
    if returncode not in (0, 1, None) and failure is None:
        failure = f"signoff sim exited with {returncode}"
    if not figures and failure is None:
        failure = "no figures printed"
    return figures, rows, failure


def kept_lines(doc, benches):
    """A bench's revision, row and figure lines from the record as it stands, for a rerun of other benches."""
    kept = {"revision": [], "rows": [], "figures": []}
    if not doc.exists():
        return kept
    section = "revision"
    for line in doc.read_text().splitlines():
        if line.startswith("## Rows"):
            section = "rows"
        elif line.startswith("## Printed figures"):
            section = "figures"
        cells = [cell.strip() for cell in line.split("|")]
        if len(cells) > 2 and cells[1] in benches:
            kept[section].append(line)
    return kept


def table(results, revisions, seeds, corners, kept=None):
    kept = kept or {"revision": [], "rows": [], "figures": []}
    lines = [
        "<!-- generated by benches/crossed.py (make crossed); edit the script, not this file -->",
        "# Crossed corners",
        "",
        "Each block bench below was run once, on the schematic, at corners that cross the locked ones: the slow",
        "corner cold, the fast corner hot at the low supply, each process corner with resistors and",
        "capacitors at the other end of their spread, and the typical corner at both ends of the junction",
        "range. A row is judged at the crossing by signoff against the specification's limit, including",
        "rows that the locked file sets at another corner alone. These runs are a record and gate nothing.",
        "",
        f"The mux bench runs its mismatch seeds at slow crossings only, {seeds} of them here, so its seed row is",
        "missed there by that choice and its UI spread is the mean + 3 sigma of those seeds. At the other",
        "crossings both mux rows are not measured, by design of the bench.",
        "",
        "| crossing | arguments of `signoff sim signoff/hue_strobe.toml BENCH ... -j 1` |",
        "|---|---|",
    ]
    lines += [f"| {label} | `{' '.join(arguments)}` |" for label, arguments in CROSSINGS]
    lines += ["", "| bench | revision |", "|---|---|"]
    lines += [f"| {bench} | {', '.join(revisions[bench])} |" for bench in revisions]
    lines += kept["revision"]
    left_out = [bench for bench in BENCHES if bench not in revisions and not any(f"| {bench} |" in line for line in kept["revision"])]
    if left_out:
        lines += ["", f"Not run for this record: {', '.join(left_out)}."]
    lines += ["", "## Rows", "", "| bench | crossing | row | row set at | status | figure |", "|---|---|---|---|---|---|"]
    for (bench, label), (figures, rows, failure) in results.items():
        if failure:
            lines.append(f"| {bench} | {label} | (all) | | bench failed | {failure} |")
        for name, status, detail in rows:
            if status == "not measured":
                detail = "the bench printed no figure for this row here"
            lines.append(f"| {bench} | {label} | {name} | {corners.get(name, 'not in this configuration')} | {status} | {detail} |")
    lines += kept["rows"]
    lines += ["", "## Printed figures", "", "| bench | crossing | figures |", "|---|---|---|"]
    for (bench, label), (figures, rows, failure) in results.items():
        text = ", ".join(f"{name} {value}" for name, value in figures.items() if name != "cpu_s") or "none"
        lines.append(f"| {bench} | {label} | {text} |")
    lines += kept["figures"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*", default=BENCHES)
    parser.add_argument("--mux-seeds", type=int, default=10)
    parser.add_argument("--doc", type=Path, default=ROOT / "docs" / "crossed_corners.md")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "crossed")
    parser.add_argument("--saved", action="store_true", help="write the table from the runs kept in --build, running nothing")
    args = parser.parse_args()
    if unknown := [bench for bench in args.benches if bench not in BENCHES]:
        sys.exit(f"crossed: no bench {', '.join(unknown)}")

    revisions, results, failed = {}, {}, 0
    for bench in args.benches:
        for label, arguments in CROSSINGS:
            folder = args.build / f"{bench}_{re.sub(r'[^a-z0-9]+', '_', label.lower()).strip('_')}"
            if args.saved:
                results[(bench, label)] = saved(bench, folder)
                made_at = kept_revision(bench, folder, None)
            else:
                made_at = kept_revision(bench, folder, revision(bench))
                results[(bench, label)] = run(bench, arguments, folder, args.mux_seeds)
            revisions.setdefault(bench, [])
            if made_at not in revisions[bench]:
                revisions[bench].append(made_at)
            failure = results[(bench, label)][2]
            failed += failure is not None
            print(f"{bench} at {label}: {failure or 'ran'}", flush=True)
    # a rerun of some benches keeps the other benches' lines of the record as they stand
    others = [bench for bench in BENCHES if bench not in args.benches]
    args.doc.write_text(table(results, revisions, args.mux_seeds, row_corners(), kept_lines(args.doc, others)))
    if failed:
        sys.exit(f"crossed: {failed} runs failed; they are listed in {args.doc}")


if __name__ == "__main__":
    main()
