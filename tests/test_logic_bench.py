import sys
from pathlib import Path
from xml.etree.ElementTree import ParseError

import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(Path(__file__).parent / "logic"))

import bench


def test_outcomes_read_failures_and_errors():
    found = bench.outcomes(CASES / "logic_results.xml")
    assert found == {"cold_start_tt_150": True, "doubled_tt_300": False, "unreachable_slow_tt": True, "unreachable_fast_tt": False}


def test_tally_counts_a_case_not_run_as_failed():
    found = bench.outcomes(CASES / "logic_results.xml")
    names = ["cold_start_tt_150", "cold_start_tt_125", "doubled_tt_300", "unreachable_slow_tt", "unreachable_fast_tt"]
    assert bench.tally(names, found) == (2, 3, 0)


def test_unreachable_flagged_only_when_every_such_case_passes():
    names = ["unreachable_slow_tt", "unreachable_fast_tt"]
    assert bench.tally(names, {"unreachable_slow_tt": True, "unreachable_fast_tt": True}) == (2, 0, 1)
    assert bench.tally(names, {"unreachable_slow_tt": True, "unreachable_fast_tt": False}) == (1, 1, 0)
    assert bench.tally(names, {"unreachable_slow_tt": False, "unreachable_fast_tt": True}) == (1, 1, 0)
    assert bench.tally(["cold_start_tt_150"], {"cold_start_tt_150": True}) == (1, 0, 0)


def test_every_case_is_listed():
    names = bench.case_names()
    assert len(names) == len(set(names)) >= 32
    assert sum(name.startswith("unreachable_") for name in names) == 9
    assert sum(name.startswith("doubled_") for name in names) == 7


def test_truncated_results_fail():
    with pytest.raises(ParseError):
        bench.outcomes(CASES / "logic_results_truncated.xml")


def test_missing_results_fail():
    with pytest.raises(FileNotFoundError):
        bench.outcomes(CASES / "absent.xml")
