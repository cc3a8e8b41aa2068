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
    assert isinstance(logic_bench.listed_misses(logic_bench.MISSES), dict)


def test_case_names_in_file_order(tmp_path):
    path = tmp_path / "cases.py"
    path.write_text("import cocotb\n\n@cocotb.test()\nasync def second(dut):\n    pass\n\n"
                    "async def helper(dut):\n    pass\n\n@cocotb.test()\nasync def first(dut):\n    pass\n")
    assert logic_bench.case_names(path) == ["second", "first"]


@pytest.mark.parametrize("text", ["import cocotb\n", "@cocotb.test()\nasync def lock(dut):\n    pass\n"
                                  "@cocotb.test()\nasync def no_lock(dut):\n    pass\n"])
def test_case_names_none_or_a_name_ending_another_fail(tmp_path, text):
    path = tmp_path / "cases.py"
    path.write_text(text)
    with pytest.raises(ValueError):
        logic_bench.case_names(path)


def test_committed_cases_read():
    names = logic_bench.case_names(logic_bench.CASES)
    assert len(names) == len(set(names)) >= 20


def test_share_balances_the_weights_and_keeps_every_case():
    names = ["a", "b", "c", "d", "e"]
    groups = logic_bench.share(names, 2, {"c": 3.0, "e": 2.0})
    assert sorted(sum(groups, [])) == names
    assert groups == [["b", "c"], ["a", "d", "e"]]
    groups = logic_bench.share(names, 2, {"a": 3.0, "b": 2.0})
    assert groups == [["a", "d"], ["b", "c", "e"]]


def test_share_leaves_no_empty_part():
    assert logic_bench.share(["a"], 2) == [["a"]]
