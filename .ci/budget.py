#!/usr/bin/env python3
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/hue_strobe.toml")
SPEC = Path("build/signoff/hue_strobe/spec")
LIMIT = 12000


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


def bench_cpu(folder):
    """The cpu_s line that benches/timed.py prints, or None when there is none to read."""
    log = folder / "command.log"
    if not log.is_file():
        return None
    found = re.findall(r"^cpu_s = ([0-9.]+)\s*$", log.read_text(errors="replace"), re.M)
    return float(found[-1]) if found else None


def shares(config):
    rows, total = [], 0.0
    for bench, points in sorted(expected_points(config).items()):
        for point in points:
            folders = sorted((SPEC / bench).glob(f"{point}*")) if (SPEC / bench).is_dir() else []
            if not folders:
                rows.append((bench, point, "no run folder"))
                continue
            for folder in folders:
                value = bench_cpu(folder)
                rows.append((bench, folder.name, value if value is not None else "no cpu_s line"))
                total += value if value is not None else 0.0
    return rows, total


def main():
    done = subprocess.run(sys.argv[1:])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    rows, read = shares(load(CONFIG))
    print("\nrun budget: CPU-seconds of each bench run (benches/timed.py)")
    for bench, point, value in rows:
        print(f"  {bench:10s} {point:12s} " + (f"{value:9.1f}" if isinstance(value, float) else f"  missing ({value})"))
    missing = sum(not isinstance(value, float) for _, _, value in rows)
    print(f"  benches read: {read:.1f} CPU-s" + (f", {missing} run(s) missing" if missing else ""))
    verdict = "within" if cpu <= LIMIT else "above"
    print(f"total CPU of this run: {cpu:.1f} s (user {usage.ru_utime:.1f}, system {usage.ru_stime:.1f}), {verdict} the budget of {LIMIT}")
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
