#!/usr/bin/env python3
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

CONFIG = Path("signoff/hue_strobe.toml")
RUN = Path("build/signoff/hue_strobe")
STAGES = Path("build/ci_stages")
LIMIT_S = 7200
TARGET_S = 35 * 60            # wall time aimed at on 8 cores

# ALLOTMENTS
# CPU-seconds of each item in a clean-clone run on an otherwise idle machine, from the project's run
# budget (hue-strobe architecture, Run budget), 14,000 in all.
ALLOTMENTS = {
    "flow": 3000,
    "flow's planted fault": 300,
    "lane": 4000,
    "model": 1900,
    "Vref fault, tt alone": 650,
    "dline": 2650,
    "mux": 200,
    "ser": 150,
    "slicer": 200,
    "driver": 150,
    "trim": 300,
    "channel, logic": 150,
    "other planted faults": 250,
    "RTL and unit tests": 100,
}
GROUPS = {"channel": "channel, logic", "logic": "channel, logic"}


def load(path):
    data = tomllib.loads(path.read_text())
    for name in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        included = load(Path(name))
        for key, value in included.items():
            data[key] = data[key] + value if isinstance(value, list) and key in data else data.get(key, value)
    return data


def expected_points(config):
    """Bench and corner of every run that the rows ask for: a row without corners runs at all of them."""
    corners = [corner["name"] for corner in config.get("corner", [])]
    wanted = {}
    for row in config.get("spec", []):
        bench = row["figure"].split(".")[0]
        wanted.setdefault(bench, set()).update(row.get("corners") or corners)
    for bench in config.get("bench", []):
        if bench.get("no_corners"):
            wanted[bench["name"]] = {"tt"}
    return {bench: sorted(points) for bench, points in wanted.items()}


def cpu_line(log):
    """The last cpu_s line that benches/timed.py printed in a log, or None when there is none to read."""
    if not log.is_file():
        return None
    found = re.findall(r"^cpu_s = ([0-9.]+)\s*$", log.read_text(errors="replace"), re.M)
    return float(found[-1]) if found else None


def shares(config, spec):
    """(bench, run folder, CPU-seconds or the reason there is none) for every run the rows ask for."""
    rows = []
    for bench, points in sorted(expected_points(config).items()):
        for point in points:
            folders = sorted((spec / bench).glob(f"{point}*")) if (spec / bench).is_dir() else []
            if not folders:
                rows.append((bench, point, "no run folder"))
            for folder in folders:
                value = cpu_line(folder / "command.log")
                rows.append((bench, folder.name, value if value is not None else "no cpu_s line"))
    return rows


def fault_shares(faults):
    """(fault, bench, run folder, CPU-seconds) of every bench run inside the planted-fault copies."""
    rows = []
    for log in sorted(faults.glob("*/run/spec/*/*/command.log")):
        value = cpu_line(log)
        fault, bench, point = log.parts[-6], log.parts[-3], log.parts[-2]
        rows.append((fault, bench, point, value if value is not None else "no cpu_s line"))
    return rows


def fault_item(fault, bench):
    if bench == "flow":
        return "flow's planted fault"
    return "Vref fault, tt alone" if "vref" in fault.lower() else "other planted faults"


def item_of(bench):
    return GROUPS.get(bench, bench)


def main():
    start = time.monotonic()
    done = subprocess.run(sys.argv[1:])
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    spent, missing = {}, 0

    print("\nrun budget: CPU-seconds of each bench run (benches/timed.py)")
    for bench, point, value in shares(load(CONFIG), RUN / "spec"):
        print(f"  {bench:10s} {point:12s} " + (f"{value:9.1f}" if isinstance(value, float) else f"  missing ({value})"))
        if isinstance(value, float):
            spent[item_of(bench)] = spent.get(item_of(bench), 0.0) + value
        else:
            missing += 1
    for fault, bench, point, value in fault_shares(RUN / "faults"):
        print(f"  fault {fault} {bench} {point} " + (f"{value:9.1f}" if isinstance(value, float) else f"  missing ({value})"))
        item = fault_item(fault, bench)
        if isinstance(value, float):
            spent[item] = spent.get(item, 0.0) + value
        else:
            missing += 1
    for stage in ("rtl", "unit"):
        value = cpu_line(STAGES / f"{stage}.log")
        if value is None:
            missing += 1
            print(f"  tests      {stage:12s}   missing (no cpu_s line)")
        else:
            spent["RTL and unit tests"] = spent.get("RTL and unit tests", 0.0) + value

    print("\nagainst the allotments (CPU-seconds)")
    for item, allotment in ALLOTMENTS.items():
        if item in spent:
            verdict = "within" if spent[item] <= allotment else "OVER"
            print(f"  {item:22s} {spent[item]:9.1f} of {allotment:6d}  {verdict}")
        else:
            print(f"  {item:22s}   not run (allotment {allotment})")
    for item in sorted(set(spent) - set(ALLOTMENTS)):
        print(f"  {item:22s} {spent[item]:9.1f}  has no allotment")
    counted = sum(spent.values())
    print(f"  items counted: {counted:.1f} of {sum(ALLOTMENTS.values())}" + (f", {missing} run(s) missing" if missing else ""))
    print(f"  sign-off's own work and set-up: {cpu - counted:.1f}")
    verdict = "within" if wall <= LIMIT_S else "above"
    aim = "within" if wall <= TARGET_S else "above"
    print(f"total CPU of this run: {cpu:.1f} s (user {usage.ru_utime:.1f}, system {usage.ru_stime:.1f}); "
          f"wall time {wall:.0f} s, {verdict} CI's limit of {LIMIT_S} s, {aim} the {TARGET_S} s aimed at")
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
