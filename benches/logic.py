"""Closed-loop bench of rx_logic on the loop model (cocotb on Icarus), no corners.

Usage: python3 benches/logic.py [--parameters DIR] [--case NAME ...]
Runs in $SIGNOFF_DIR, or build/logic when run by hand, on DIR/blocks_{tt,slow,fast}.json.
"""
import argparse
import os
import resource
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import train  # noqa: E402

CORNERS = ("tt", "slow", "fast")
MODULE = "test_logic_cases"
MISSES = ROOT / "logic" / "bench" / "misses.txt"


def say(text, stream=sys.stdout):
    print(text, file=stream, flush=True)


def case_results(path):
    """(name, passed) of every test case in a results file."""
    cases = []
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), not failed))
    return cases


def listed_misses(path):
    """{case: reason} of the cases that fail and stay in, one a line: name, then the reason."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, _, reason = text.partition(" ")
        if len(reason.split()) < 3 or name in misses:
            raise ValueError(f"{path}:{number}: a case name and a reason of three words or more, once")
        misses[name] = reason.strip()
    return misses


def tally(cases, misses):
    """(failures not listed, listed cases that failed, listed cases that passed or never ran)."""
    outcome = dict(cases)
    failures = [name for name, passed in cases if not passed and name not in misses]
    missed = [name for name in misses if outcome.get(name) is False]
    stale = [name for name in misses if outcome.get(name) is not False]
    return failures, missed, stale


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", default=str(ROOT / "tests" / "cases"))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    parameters = {}
    for corner in CORNERS:
        path = Path(arguments.parameters) / f"blocks_{corner}.json"
        if not path.is_file():
            say(f"logic bench: no block parameters {path}", sys.stderr)
            return 1
        parameters[corner] = str(path.resolve())

    start = time.process_time()
    try:
        tests, failed, results = train.simulate(folder, MODULE, {"LOOP_CASES": {"parameters": parameters,
                                                                                "eye": None}},
                                                testcase=arguments.case)
        cases = case_results(results)
    except (train.TrainError, ElementTree.ParseError, OSError) as problem:
        say(f"logic bench failed: {problem}", sys.stderr)
        return 1
    if len(cases) != tests:
        say(f"logic bench: {len(cases)} cases in {results} against {tests} counted", sys.stderr)
        return 1

    try:
        misses = listed_misses(MISSES)
    except (OSError, ValueError) as problem:
        say(f"logic bench: {problem}", sys.stderr)
        return 1
    failures, missed, stale = tally(cases, misses) if not arguments.case else (
        [name for name, passed in cases if not passed], [], [])
    for name, passed in cases:
        say(f"{name:28s} {'pass' if passed else 'FAIL'}{' (listed miss)' if name in missed else ''}",
            sys.stderr)
    if stale:
        say(f"logic bench: listed misses that did not fail: {', '.join(stale)}; take them off "
            f"{MISSES.name}", sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"cases = {tests}")
    say(f"failures = {len(failures)}")
    say(f"listed_misses = {len(missed)}")
    say(f"cpu_s = {time.process_time() - start + usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
