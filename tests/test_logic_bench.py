import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

RUN = """case 1: training from reset
FAIL training from reset: window of 3 codes, 8 or more
checks = 52
assertion_failures = 2
failures = 3
cases = 11
"""


def test_counts_read_from_their_lines():
    counts = logic.read_counts(RUN, logic.COUNTS)
    assert counts == {"checks": 52, "assertion_failures": 2, "failures": 3, "cases": 11}


def test_a_missing_count_fails():
    with pytest.raises(logic.BenchError, match="0 lines of cases"):
        logic.read_counts(RUN.replace("cases = 11\n", ""), logic.COUNTS)


def test_a_count_given_twice_fails():
    with pytest.raises(logic.BenchError, match="2 lines of failures"):
        logic.read_counts(RUN + "failures = 0\n", logic.COUNTS)


def test_a_garbled_count_fails():
    with pytest.raises(logic.BenchError, match="not a count"):
        logic.read_counts(RUN.replace("failures = 3", "failures = 3x"), logic.COUNTS)
    with pytest.raises(logic.BenchError, match="not a count"):
        logic.read_counts(RUN.replace("failures = 3", "failures = -3"), logic.COUNTS)


def test_reset_count_read_alone():
    assert logic.read_counts("unknown output tx_d\nreset_unknowns = 1\n", ["reset_unknowns"]) == {"reset_unknowns": 1}


def test_ideal_slice_counts_read_without_assertion_line():
    counts = logic.read_counts(RUN.replace("assertion_failures = 2\n", ""), logic.STUB_COUNTS)
    assert counts == {"checks": 52, "failures": 3, "cases": 11}
