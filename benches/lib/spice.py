import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np


class BenchError(RuntimeError):
    pass


def corner():
    names = ("CORNER", "VDD", "TEMP", "KRES", "KCAP", "DIR", "HEADER", "NETLIST")
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise BenchError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    values = {name.lower(): os.environ["SIGNOFF_" + name] for name in names}
    values["vdd"] = float(values["vdd"])
    values["dir"] = Path(values["dir"])
    return values


def preamble(title, env):
    # kwire's default stands ahead of the header so that signoff's --at kwire=2 wins
    return "\n".join([title, ".param kwire=1", f".include {env['header']}", f".include {env['netlist']}"]) + "\n"


def run(deck_path, log_path, past=None):
    """ngspice in batch mode. With `past`, a time step that collapses at a time after `past` ends the
    run without failing it: every time the caller reads lies before it."""
    deck_path, log_path = Path(deck_path), Path(log_path)
    with open(log_path, "w") as log:
        child = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    record_cpu(deck_path, usage.ru_utime + usage.ru_stime)
    text = log_path.read_text(errors="replace")
    if child.returncode != 0 or re.search(r"simulation\(s\) aborted|Timestep too small|^Error", text, re.M):
        if past is None or not collapsed_after(text, past):
            raise BenchError(f"ngspice failed on {deck_path}: see {log_path}")
    return text


def record_cpu(deck_path, seconds):
    """Appends the deck's CPU-seconds to deck_cpu.txt in the run folder (SIGNOFF_DIR), or beside the deck."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or deck_path.parent)
    with open(folder / "deck_cpu.txt", "a") as record:
        record.write(f"{seconds:.1f} {deck_path.resolve()}\n")


# ngspice's own lines after a transient that stopped on a collapsed time step in a .control run
COLLAPSE = re.compile(r"^doAnalyses: TRAN:  Timestep too small; time = ([-+0-9.eE]+), timestep = [-+0-9.eE]+: .*$")
AFTER_COLLAPSE = ("run simulation(s) aborted", "Error: incomplete or empty netlist",
                  'or no ".plot", ".print", or ".fourier" lines in batch mode;', "no simulations run!")


def collapsed_after(text, past):
    """True when the log's only failure is one collapsed time step at a time later than `past`."""
    found, others = [], []
    for line in text.splitlines():
        line = line.strip()
        match = COLLAPSE.match(line)
        if match:
            found.append(float(match.group(1)))
        elif re.search(r"aborted|Timestep too small|^Error|doAnalyses|convergence|no simulations run|lines in batch mode", line) and line not in AFTER_COLLAPSE:
            others.append(line)
    return len(found) == 1 and found[0] > past and not others


def read_raw(path):
    """ngspice binary raw file: returns {name: array}, names lowercased."""
    data = Path(path).read_bytes()
    head_end = data.index(b"Binary:\n") + len(b"Binary:\n")
    header = data[:head_end].decode("ascii", errors="replace").splitlines()
    count_vars = count_points = None
    names, complex_data = [], False
    for number, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count_vars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            count_points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            complex_data = True
        elif line.startswith("Variables:"):
            for entry in header[number + 1:number + 1 + count_vars]:
                names.append(entry.split()[1].lower())
    if not names or count_points is None:
        raise BenchError(f"unreadable raw file {path}")
    dtype = np.complex128 if complex_data else np.float64
    values = np.frombuffer(data[head_end:], dtype=dtype, count=count_points * count_vars)
    values = values.reshape(count_points, count_vars)
    return {name: values[:, index] for index, name in enumerate(names)}


def crossings(time, wave, level, direction=0, start=None, stop=None):
    """Times where wave crosses level, by linear interpolation; direction +1 rising, -1 falling."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return times


def figure(name, value, digits=4):
    if value is None or not np.isfinite(value):
        raise BenchError(f"{name} could not be measured")
    print(f"{name} = {value:.{digits}g}" if abs(value) < 1e4 else f"{name} = {value:.6g}", flush=True)


def fail(error):
    sys.stderr.write(f"bench failed: {error}\n")
    sys.exit(1)
