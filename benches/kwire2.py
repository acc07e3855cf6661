#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import os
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


def runs(names=None):
    """Every (bench, corner) of the study; a bench with no corners runs once, at tt."""
    planned = []
    for name, fixed in benches():
        if names and name not in names:
            continue
        planned += [(name, corner) for corner in (["tt"] if fixed else CORNERS)]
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
    # one simulator at a time inside each run: the lane would otherwise start three
    environment = os.environ | {"LANE_THREADS": "1"}
    done = subprocess.run(command(bench, corner, folder), cwd=ROOT, capture_output=True, text=True, env=environment)
    (build / f"{folder.name}.out").write_text(done.stdout + done.stderr)
    (build / f"{folder.name}.code").write_text(f"{done.returncode}\n")
    (build / f"{folder.name}.rev").write_text(f"{made_at}\n{started}\n")
    return bench, corner, done.returncode


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("benches", nargs="*")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "kwire2")
    parser.add_argument("-j", type=int, default=3, dest="jobs")
    args = parser.parse_args()
    known = [name for name, _ in benches()]
    if unknown := [name for name in args.benches if name not in known]:
        sys.exit(f"kwire2: no bench {', '.join(unknown)}")

    args.build.mkdir(parents=True, exist_ok=True)
    made_at = revision()
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(run, bench, corner, args.build, made_at) for bench, corner in runs(args.benches)]
        for job in concurrent.futures.as_completed(jobs):
            bench, corner, code = job.result()
            # signoff sim exits 1 for a missed row, which the record shows
            failed += code not in (0, 1)
            print(f"{bench} at {corner}, kwire 2: signoff sim exited with {code}", flush=True)
    if failed:
        sys.exit(f"kwire2: {failed} runs failed; see {args.build}")


if __name__ == "__main__":
    main()
