import multiprocessing
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from lib import char_cache  # noqa: E402
from lib.spice import BenchError  # noqa: E402

CELLS = """* cells
.subckt inv a y vdd vss
r1 a y 1k
.ends inv
.subckt buf a y vdd vss
xi1 a m vdd vss inv
xi2 m y vdd vss inv $ second stage
.ends buf
.subckt spare a y vdd vss
r1 a y 2k
.ends spare
"""
HEADER = "* tt\n.include /models/nokit.pm\n.temp 25\n.param vdd=0.7\n"
PARENT = ".subckt chain a y vdd vss\nxb a y vdd vss\n+ buf\n.ends chain\n"
DECK = """chain at tt
.include {header}
.include {cells}
.include {parent}
vdd vdd 0 0.7
xc in out vdd 0 chain
.tran 1p 1n
.control
run
write chain.raw
.endc
.end
"""


def project(root):
    """A header, a cell netlist, a parent file and a deck that reaches inv through chain and buf."""
    root.mkdir(parents=True, exist_ok=True)
    (root / "header.spice").write_text(HEADER)
    (root / "cells.spice").write_text(CELLS)
    (root / "parent.spice").write_text(PARENT)
    run_folder = root / "run"
    run_folder.mkdir(exist_ok=True)
    (run_folder / "deck.sp").write_text(DECK.format(header=root / "header.spice", cells=root / "cells.spice",
                                                    parent=root / "parent.spice"))
    return run_folder / "deck.sp"


def simulator(counter, pause=0.0):
    """Stands in for ngspice: writes the raw file and log, and counts its runs in counter."""
    def simulate(deck, log):
        time.sleep(pause)
        with open(counter, "a") as record:
            record.write("run\n")
        runs = len(Path(counter).read_text().split())
        (Path(deck).parent / "chain.raw").write_text(f"raw of run {runs}\n")
        Path(log).write_text(f"log of run {runs}\n")
        return Path(log).read_text()
    return simulate


def runs(counter):
    return len(Path(counter).read_text().split()) if Path(counter).exists() else 0


def call(root, cache, counter, pause=0.0):
    deck = root / "run" / "deck.sp"
    return char_cache.cached_run(deck, deck.parent / "deck.log", simulator(counter, pause), cache,
                                 root / "header.spice", root / "cells.spice")


@pytest.fixture(autouse=True)
def no_start_up(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


def test_repeat_hits_and_restores_the_files(tmp_path):
    root, cache, counter = tmp_path / "p", tmp_path / "cache", tmp_path / "count"
    project(root)
    first = call(root, cache, counter)
    (root / "run" / "chain.raw").unlink()
    second = call(root, cache, counter)
    assert runs(counter) == 1
    assert first == second == "log of run 1\n"
    assert (root / "run" / "chain.raw").read_text() == "raw of run 1\n"
    assert (root / "run" / "char_cache.log").read_text().split()[1::3] == ["miss", "hit"]


def test_changed_used_cell_misses(tmp_path):
    root, cache, counter = tmp_path / "p", tmp_path / "cache", tmp_path / "count"
    project(root)
    call(root, cache, counter)
    (root / "cells.spice").write_text(CELLS.replace("r1 a y 1k", "r1 a y 1.2k"))
    assert call(root, cache, counter) == "log of run 2\n"
    assert runs(counter) == 2


def test_changed_unused_cell_hits(tmp_path):
    root, cache, counter = tmp_path / "p", tmp_path / "cache", tmp_path / "count"
    project(root)
    call(root, cache, counter)
    (root / "cells.spice").write_text(CELLS.replace("r1 a y 2k", "r1 a y 3k"))
    assert call(root, cache, counter) == "log of run 1\n"
    assert runs(counter) == 1


def test_changed_parent_file_misses(tmp_path):
    root, cache, counter = tmp_path / "p", tmp_path / "cache", tmp_path / "count"
    project(root)
    call(root, cache, counter)
    (root / "parent.spice").write_text(PARENT.replace("xb a y", "xb y a"))
    call(root, cache, counter)
    assert runs(counter) == 2


def test_different_header_misses(tmp_path):
    root, cache, counter = tmp_path / "p", tmp_path / "cache", tmp_path / "count"
    project(root)
    call(root, cache, counter)
    (root / "header.spice").write_text(HEADER.replace(".temp 25", ".temp 105"))
    call(root, cache, counter)
    assert runs(counter) == 2


def test_copied_project_hits(tmp_path):
    """The same files at another path, as in a copy of the project and its build folder."""
    root, cache, counter = tmp_path / "p", tmp_path / "cache", tmp_path / "count"
    project(root)
    call(root, cache, counter)
    copy = project(tmp_path / "copy").parents[1]
    assert call(copy, cache, counter) == "log of run 1\n"
    assert runs(counter) == 1


def test_incomplete_entry_is_not_used(tmp_path):
    root, cache, counter = tmp_path / "p", tmp_path / "cache", tmp_path / "count"
    project(root)
    call(root, cache, counter)
    entry = next(path for path in cache.iterdir() if path.is_dir())
    (entry / "chain.raw").write_text("cut")
    assert call(root, cache, counter) == "log of run 2\n"
    (entry / char_cache.MANIFEST).unlink()
    assert call(root, cache, counter) == "log of run 3\n"
    assert runs(counter) == 3


def test_half_written_entry_is_not_used(tmp_path):
    """A temporary folder left by a caller that died before its rename."""
    root, cache, counter = tmp_path / "p", tmp_path / "cache", tmp_path / "count"
    project(root)
    key = char_cache.deck_key(root / "run" / "deck.sp", root / "header.spice", root / "cells.spice")
    half = cache / f"{key}.999.1.tmp"
    half.mkdir(parents=True)
    (half / "chain.raw").write_text("half")
    assert call(root, cache, counter) == "log of run 1\n"
    assert runs(counter) == 1


def test_failed_simulation_stores_nothing(tmp_path):
    root, cache, counter = tmp_path / "p", tmp_path / "cache", tmp_path / "count"
    project(root)

    def failing(deck, log):
        raise BenchError("ngspice failed")

    deck = root / "run" / "deck.sp"
    with pytest.raises(BenchError):
        char_cache.cached_run(deck, deck.parent / "deck.log", failing, cache, root / "header.spice", root / "cells.spice")
    call(root, cache, counter)
    assert runs(counter) == 1


def caller(root, cache, counter):
    call(root, cache, counter, pause=1.0)


def test_two_concurrent_callers_simulate_once(tmp_path):
    """Two benches at the same corner, each with its own run folder."""
    cache, counter = tmp_path / "cache", tmp_path / "count"
    roots = [tmp_path / "a", tmp_path / "b"]
    for root in roots:
        project(root)
    context = multiprocessing.get_context("fork")
    workers = [context.Process(target=caller, args=(root, cache, counter)) for root in roots]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join(30)
    assert [worker.exitcode for worker in workers] == [0, 0]
    assert runs(counter) == 1
    assert [(root / "run" / "chain.raw").read_text() for root in roots] == ["raw of run 1\n"] * 2
    states = sorted((root / "run" / "char_cache.log").read_text().split()[1] for root in roots)
    assert states == ["hit", "miss"]


def test_instances_and_garbled_netlists(tmp_path):
    found = char_cache.instantiated(["xa in out vdd 0 lane_rx dly=12p", "Xb a b Inv params: w=2", "r1 a b 1k"])
    assert found == {"lane_rx", "inv"}
    with pytest.raises(BenchError):
        char_cache.split_subcircuits([".subckt inv a y", "r1 a y 1k"])
    root = tmp_path / "p"
    deck = project(root)
    (root / "parent.spice").unlink()
    with pytest.raises(BenchError):
        char_cache.deck_key(deck, root / "header.spice", root / "cells.spice")


def test_written_files():
    assert char_cache.written_files(DECK) == ["chain.raw"]
    assert char_cache.written_files(".control\nrun\nprint x\n.endc\n") == []


def test_build_key_follows_sources_and_includes(tmp_path):
    top, header = tmp_path / "top.sv", tmp_path / "ref.svh"
    top.write_text('module top;\n  `include "ref.svh"\nendmodule\n')
    header.write_text("localparam int N = 7;\n")
    first = char_cache.build_key(["--binary"], [top])
    assert char_cache.build_key(["--binary"], [top]) == first
    header.write_text("localparam int N = 8;\n")
    second = char_cache.build_key(["--binary"], [top])
    assert second != first
    assert char_cache.build_key(["--binary", "-O2"], [top]) != second
    header.unlink()
    with pytest.raises(BenchError):
        char_cache.build_key(["--binary"], [top])
