import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("logic_bench", BENCHES / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def test_listed_misses_read_names_and_reasons(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# comment\n\ncase_a the window is never reached\ncase_b lost lock near the top\n")
    assert logic_bench.listed_misses(path) == {"case_a": "the window is never reached",
                                               "case_b": "lost lock near the top"}


@pytest.mark.parametrize("text", ["case_a\n", "case_a too short\n",
                                  "case_a one two three\ncase_a four five six\n"])
def test_listed_misses_without_a_reason_or_twice_fail(tmp_path, text):
    path = tmp_path / "misses.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        logic_bench.listed_misses(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(OSError):
        logic_bench.listed_misses(tmp_path / "none.txt")


def test_tally_counts_listed_failures_apart():
    cases = [("a", True), ("b", False), ("c", False), ("d", True)]
    assert logic_bench.tally(cases, {"c": "x y z"}) == (["b"], ["c"], [])
    assert logic_bench.tally(cases, {}) == (["b", "c"], [], [])


def test_tally_finds_listed_cases_that_passed_or_never_ran():
    cases = [("a", True), ("b", False)]
    assert logic_bench.tally(cases, {"a": "x y z", "e": "x y z"}) == (["b"], [], ["a", "e"])


def test_the_committed_list_reads():
    assert logic_bench.listed_misses(logic_bench.MISSES)
