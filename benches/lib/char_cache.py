import fcntl
import functools
import hashlib
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from lib.spice import BenchError, run

ROOT = Path(__file__).resolve().parents[2]
CACHE = ROOT / "build" / "char_cache"
FORMAT = "1"
MANIFEST = "complete"
LOG = "run.log"


# NETLIST TEXT

def logical_lines(text):
    """SPICE lines with their + continuations joined, comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        stripped = re.sub(r"\s[$;].*$", "", line).strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def split_subcircuits(lines):
    """{name: definition lines} of every .subckt, and the lines outside them."""
    definitions, outside, current = {}, [], None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            definitions[current] = [line]
        elif current is not None:
            definitions[current].append(line)
            if word == ".ends":
                current = None
        else:
            outside.append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return definitions, outside


def instantiated(lines):
    """Names of the subcircuits that the X lines among lines instantiate."""
    names = set()
    for line in lines:
        if line[0] not in "xX":
            continue
        fields = line.split()
        if "params:" in (field.lower() for field in fields):
            fields = fields[:[field.lower() for field in fields].index("params:")]
        fields = [field for field in fields[1:] if "=" not in field]
        if not fields:
            raise BenchError(f"instance without a subcircuit: {line}")
        names.add(fields[-1].lower())
    return names


def include_path(line, folder):
    found = re.match(r"^\.inc(?:lude)?\s+(\"[^\"]+\"|'[^']+'|\S+)", line, re.I)
    if not found:
        return None
    path = Path(found.group(1).strip("\"'"))
    return path if path.is_absolute() else folder / path


# KEY

def resolve(text, folder, header, netlist, seen=()):
    """The deck's lines with every include replaced by its lines, except the signoff header, whose own
    includes (the kit's model files) stay as text, and the cell netlist, which is left out."""
    lines = []
    for line in logical_lines(text):
        path = include_path(line, folder)
        if path is None:
            lines.append(line)
            continue
        path = path.resolve()
        if netlist is not None and path == netlist:
            continue
        if path in seen:
            raise BenchError(f"{path} includes itself")
        if not path.is_file():
            raise BenchError(f"included file {path} is missing")
        if header is not None and path == header:
            lines += ["* header"] + logical_lines(path.read_text())
        else:
            lines += [f"* include {path.name}"] + resolve(path.read_text(), path.parent, header, netlist, (*seen, path))
    return lines


def used_cells(lines, netlist_text):
    """The cell netlist's definitions that the deck reaches through its instances, in name order, and
    the netlist's lines outside any definition."""
    cells, cell_outside = split_subcircuits(logical_lines(netlist_text))
    local, outside = split_subcircuits(lines)
    wanted, done = set(instantiated(outside)), set()
    while wanted:
        name = wanted.pop()
        done.add(name)
        body = local.get(name) or cells.get(name) or []
        wanted |= instantiated(body[1:]) - done
    return cell_outside + [line for name in sorted(done & cells.keys() - local.keys()) for line in cells[name]]


@functools.lru_cache(maxsize=None)
def simulator_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    if done.returncode or "ngspice" not in done.stdout:
        raise BenchError("ngspice -v printed no version")
    return done.stdout.strip()


def start_up():
    """The simulator's start-up file that signoff writes (model plug-ins, threads, printed digits), with the
    project's own folder named neutrally so that a copy of the project finds the same entries."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return []
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise BenchError(f"SPICE_USERINIT_DIR names {folder}, which holds no .spiceinit")
    return path.read_text().replace(str(ROOT), "<project>").splitlines()


def deck_key(deck_path, header=None, netlist=None):
    """sha256 of the simulator's version and start-up file, the deck with its includes resolved and the
    cells it uses."""
    deck_path = Path(deck_path).resolve()
    header = Path(header).resolve() if header else None
    netlist = Path(netlist).resolve() if netlist else None
    lines = resolve(deck_path.read_text(), deck_path.parent, header, netlist)
    cells = used_cells(lines, netlist.read_text()) if netlist else []
    text = "\n".join([f"format {FORMAT}", simulator_version(), "* start-up", *start_up(), "* deck", *lines, "* cells", *cells])
    return hashlib.sha256(text.encode()).hexdigest()


@functools.lru_cache(maxsize=None)
def tool_version(*command):
    done = subprocess.run(list(command), capture_output=True, text=True)
    if done.returncode or not done.stdout.strip():
        raise BenchError(f"{' '.join(command)} printed no version")
    return done.stdout.strip()


def build_key(arguments, sources):
    """sha256 of the compilers' versions, the build's arguments and every source with the files it includes."""
    parts = [f"format {FORMAT}", tool_version("verilator", "--version"), tool_version("c++", "--version"), *arguments]
    for path in map(Path, sources):
        text = path.read_text()
        parts += [f"* {path.name}", text]
        for name in re.findall(r'^\s*`include\s+"([^"]+)"', text, re.M):
            included = path.parent / name
            if not included.is_file():
                raise BenchError(f"{path} includes {name}, which is not beside it")
            parts += [f"* {name}", included.read_text()]
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def written_files(text):
    """Files that the deck's control section writes."""
    names, inside = [], False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and word in ("write", "wrdata") and len(line.split()) > 1:
            names.append(line.split()[1])
    return names


# ENTRIES

def complete(entry):
    """The entry's files, when its manifest is there and every file listed has its listed size."""
    manifest = entry / MANIFEST
    if not manifest.is_file():
        return None
    files = {}
    for line in manifest.read_text().splitlines():
        name, size = line.rsplit(" ", 1)
        if not (entry / name).is_file() or (entry / name).stat().st_size != int(size):
            return None
        files[name] = entry / name
    return files


def store(cache, key, files):
    temporary = cache / f"{key}.{os.getpid()}.{threading.get_ident()}.tmp"
    shutil.rmtree(temporary, ignore_errors=True)
    temporary.mkdir(parents=True)
    for name, path in files.items():
        if not path.is_file():
            raise BenchError(f"{path} was not written, so nothing is cached for it")
        shutil.copy(path, temporary / name)
    sizes = [f"{path.name} {path.stat().st_size}" for path in sorted(temporary.iterdir())]
    (temporary / MANIFEST).write_text("\n".join(sizes) + "\n")
    entry = cache / key
    shutil.rmtree(entry, ignore_errors=True)
    os.rename(temporary, entry)


def cached_files(cache, key, files, make):
    """Copies the entry's files to their paths, or calls make() and stores what it wrote. One lock a key,
    so that a second caller waits for the first one's result. Returns "hit" or "miss"."""
    cache.mkdir(parents=True, exist_ok=True)
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        found = complete(cache / key)
        if found is not None and files.keys() <= found.keys():
            for name, path in files.items():
                shutil.copy(found[name], path)
            return "hit"
        make()
        store(cache, key, files)
        return "miss"


def cached_run(deck_path, log_path, simulate=run, cache=None, header=None, netlist=None):
    """run() through the characterisation cache: a deck that was simulated before, with the same text,
    includes, cells and simulator, gets its log and written files back instead of a new simulation."""
    deck_path, log_path = Path(deck_path), Path(log_path)
    key = deck_key(deck_path, header or os.environ.get("SIGNOFF_HEADER"), netlist or os.environ.get("SIGNOFF_NETLIST"))
    files = {LOG: log_path, **{name: deck_path.parent / name for name in written_files(deck_path.read_text())}}
    state = cached_files(Path(cache) if cache else CACHE, key, files, lambda: simulate(deck_path, log_path))
    with open(deck_path.parent / "char_cache.log", "a") as record:
        record.write(f"{deck_path.name} {state} {key}\n")
    return log_path.read_text(errors="replace")
