import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from lib import lane_deck  # noqa: E402
from lib.spice import read_raw  # noqa: E402

VDD = 0.7
ENV = {"header": "header.spice", "netlist": "cells.spice", "vdd": VDD, "corner": "tt"}
CODES = {"dly": 28, "vref": 32, "slip": 3, "vref_level": 0.35}


def pwl_points(line):
    """(time, level) pairs of a plain pwl source or of a B source on pwl(time, ...)."""
    inside = re.search(r"pwl\((.*)\)", line).group(1).replace(",", " ").split()
    if inside[0] == "time":
        inside = inside[1:]
    values = [float(word[:-1]) * 1e-12 if word.endswith("p") else float(word) for word in inside]
    return list(zip(values[0::2], values[1::2]))


def wave(name="ag"):
    source = lane_deck.Source(name)
    source.bits(1e-9, [1, 0, 0, 1, 1], 1, 5e-12)
    return source


def test_b_source_carries_the_plain_wave_and_holds_its_end():
    plain = wave().spice("ag_b", 1, VDD).splitlines()
    smooth = wave().spice("ag_b", 1, VDD, breaks=False).splitlines()
    assert smooth[0].startswith("bag ag_b_bsrc 0 v=pwl(time, ")
    assert smooth[1:] == ["vag ag_b_src ag_b_bsrc 0", "rag ag_b_src ag_b 1"]
    before, after = pwl_points(plain[0]), pwl_points(smooth[0])
    assert after[:-1] == before
    assert after[-1] == (pytest.approx(before[-1][0] + 1e-6), before[-1][1])
    assert before[-1][1] == pytest.approx(VDD)
    static = lane_deck.Source("ren").spice("ren", 100, VDD, breaks=False)
    assert static.startswith("vren ren_src 0 pwl(0.000p 0)")


def test_b_clocks_are_the_pulse_sources_edges():
    end = 3e-9
    lines = lane_deck.clock_sources(end, VDD).splitlines()
    for index in range(4):
        points = pwl_points(lines[3 * index])
        assert lines[3 * index].startswith(f"bck{index * 90} ")
        rise = lane_deck.PHASE0 + index * lane_deck.UI
        assert points[1] == (pytest.approx(rise - 12.5e-12), 0)
        assert points[2] == (pytest.approx(rise + 12.5e-12), VDD)
        assert points[3] == (pytest.approx(rise + 237.5e-12), VDD)
        assert points[4] == (pytest.approx(rise + 262.5e-12), 0)
        assert points[5][0] == pytest.approx(rise + 487.5e-12)
        starts = [time for time, level in points[1:-1:2]]
        assert np.allclose(np.diff(starts), 250e-12)
        assert points[-2][0] > end - 250e-12 and points[-1][1] == points[-2][1]


def test_only_the_write_deck_takes_b_sources():
    write = lane_deck.lane_deck(ENV, lane_deck.write_plan(125e-12, -36e-12), CODES, False, "write", "write")
    read = lane_deck.lane_deck(ENV, lane_deck.read_plan(aggressor_lead=-39e-12), CODES, False, "read", "read")
    plan = lane_deck.Plan(0.0)
    plan.dq_words[1] = lane_deck.STROBE_WORD
    plan.end = plan.pad_time(2)
    tx = lane_deck.lane_deck(ENV, plan, {}, False, "tx", with_rx=False)
    plain = [line.split()[0] for line in write.splitlines() if re.match(r"v\S+ \S+ 0 (pwl|pulse)\(", line)
             and line.count(" ") > 4]
    assert sorted(plain) == ["vagen_d", "vagen_h", "vden", "voe"]
    smooth = [line.split()[0] for line in write.splitlines() if line.startswith("b")]
    assert {"bck0", "bck270", "bd0", "bd15", "be3", "bsync", "bag_h", "bdq_d", "brt_d", "brc_d"} <= set(smooth)
    assert "i(vck0)" in write and "v(ck0_src)" in write
    for deck in (read, tx):
        assert not any(line.startswith("b") for line in deck.splitlines())
    assert "vck0 ck0_src 0 pulse(" in tx


def test_b_source_in_ngspice_follows_the_wave_and_holds(tmp_path):
    deck = ("b source against pwl\n" + wave("plain").spice("x", 1, VDD) + wave("smooth").spice("y", 1, VDD, breaks=False)
            + "rxl x 0 1k\nryl y 0 1k\n.tran 1p 3n 0 2p\n.control\nset filetype=binary\nrun\nwrite out.raw v(x) v(y)\n"
            ".endc\n.end\n")
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    raw = read_raw(tmp_path / "out.raw")
    time = raw["time"]
    for when in (0.5e-9, 1.0e-9, 1.1e-9, 1.375e-9, 1.5e-9, 1.6e-9, 2.9e-9):
        assert np.interp(when, time, raw["v(y)"]) == pytest.approx(np.interp(when, time, raw["v(x)"]), abs=1e-4)
    assert np.interp(2.9e-9, time, raw["v(y)"]) == pytest.approx(VDD * 1000 / 1001, rel=1e-3)
