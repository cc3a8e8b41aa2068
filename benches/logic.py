"""Closed-loop bench of rx_logic on the loop model (cocotb on Icarus), no corners.

Usage: python3 benches/logic.py [--parameters DIR] [--case NAME ...]
Runs in $SIGNOFF_DIR, or build/logic when run by hand, on DIR/blocks_{tt,slow,fast}.json.
"""
import argparse
import os
import re
import resource
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import train  # noqa: E402

CORNERS = ("tt", "slow", "fast")
MODULE = "test_logic_cases"
SEQUENCER_MODULE = "test_sequencer_cases"
LOGIC = ROOT / "logic"
BENCH = LOGIC / "bench"
CASES = BENCH / f"{MODULE}.py"
MISSES = BENCH / "misses.txt"
PARTS = 2

# Run time of the long cases in units of a lock case, to share them out between the parts.
WEIGHTS = {"data_lock_timeouts_back_off": 9.0, "band_end_low": 5.0, "trim_timeouts_give_up": 3.0,
           "band_end_high": 3.0, "pfd_timeouts_give_up": 2.5, "no_lock_tt_minus_1500": 2.0,
           "traffic_after_lock": 1.7, "vco_walk_outside_fast_window": 1.6, "stuck_vhigh_gives_up": 1.5}


def say(text, stream=sys.stdout):
    print(text, file=stream, flush=True)


def case_names(path):
    """Names of the cocotb cases in a test module, in the order of the file."""
    names = re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", Path(path).read_text(), re.M)
    if not names:
        raise ValueError(f"no cocotb cases in {path}")
    for name in names:
        # cocotb picks cases by the end of their names
        if any(other != name and other.endswith(name) for other in names):
            raise ValueError(f"the case name {name} ends another case's name")
    return names


def share(names, parts, weights=WEIGHTS):
    """Cases dealt into parts of about equal weight, the heaviest first; each part keeps file order."""
    order = {name: index for index, name in enumerate(names)}
    loads = [0.0] * parts
    groups = [[] for _ in range(parts)]
    for name in sorted(names, key=lambda case: (-weights.get(case, 1.0), order[case])):
        lightest = loads.index(min(loads))
        groups[lightest].append(name)
        loads[lightest] += weights.get(name, 1.0)
    return [sorted(group, key=order.get) for group in groups if group]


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


def run_part(folder, parameters, names):
    """One Icarus run of some cases; their (name, passed)."""
    tests, _, results = train.simulate(folder, MODULE, {"LOOP_CASES": {"parameters": parameters,
                                                                       "eye": None}},
                                       testcase=names)
    cases = case_results(results)
    if len(cases) != tests:
        raise train.TrainError(f"{len(cases)} cases in {results} against {tests} counted")
    return cases


def run_sequencer(folder, names=None):
    """The sequencer's own cases, rx_sequencer alone in Icarus; their (name, passed)."""
    from cocotb_tools.runner import get_results, get_runner

    folder = Path(folder).resolve()
    build = folder / "sim_build"
    if build.exists():
        shutil.rmtree(build)
    folder.mkdir(parents=True, exist_ok=True)
    if str(BENCH) not in sys.path:
        sys.path.insert(0, str(BENCH))
    runner = get_runner("icarus")
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    try:
        runner.build(sources=sorted(LOGIC.glob("*.sv")), hdl_toplevel="rx_sequencer", build_dir=build,
                     timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
        runner.test(test_module=SEQUENCER_MODULE, hdl_toplevel="rx_sequencer", build_dir=build,
                    test_dir=folder, results_xml=str(results), testcase=names, seed=1,
                    log_file=folder / "sim.log")
        tests, _ = get_results(results)
    except Exception as problem:
        raise train.TrainError(f"sequencer cases: {problem}, see {folder}") from None
    cases = case_results(results)
    if not tests or len(cases) != tests:
        raise train.TrainError(f"sequencer cases: {len(cases)} in {results} against {tests} counted")
    return cases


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

    try:
        misses = listed_misses(MISSES)
        loop_names = case_names(CASES)
        sequencer_names = case_names(BENCH / f"{SEQUENCER_MODULE}.py")
    except (OSError, ValueError) as problem:
        say(f"logic bench: {problem}", sys.stderr)
        return 1
    names = loop_names + sequencer_names
    if len(set(names)) != len(names):
        say("logic bench: a case name is used twice", sys.stderr)
        return 1
    unknown = sorted(set(arguments.case or []) - set(names))
    if unknown:
        say(f"logic bench: no case {', '.join(unknown)}", sys.stderr)
        return 1
    if arguments.case:
        groups = [[name for name in arguments.case if name in loop_names]]
        sequencer_group = [name for name in arguments.case if name in sequencer_names]
    else:
        groups = share(loop_names, PARTS)
        sequencer_group = sequencer_names

    # Each part builds and runs in a folder of its own, so the parts share nothing.
    start = time.process_time()
    try:
        with ProcessPoolExecutor(max_workers=PARTS) as pool:
            runs = [pool.submit(run_part, folder / f"part{index + 1}", parameters, group)
                    for index, group in enumerate(groups) if group]
            if sequencer_group:
                runs.append(pool.submit(run_sequencer, folder / "sequencer", sequencer_group))
            cases = [case for run in runs for case in run.result()]
    except (train.TrainError, ElementTree.ParseError, OSError) as problem:
        say(f"logic bench failed: {problem}", sys.stderr)
        return 1
    ran = [name for name, _ in cases]
    wanted = [name for group in groups for name in group] + sequencer_group
    if sorted(ran) != sorted(wanted):
        say(f"logic bench: ran {len(ran)} cases against {len(wanted)} asked for", sys.stderr)
        return 1

    failures, missed, stale = tally(cases, misses) if not arguments.case else (
        [name for name, passed in cases if not passed], [], [])
    order = {name: index for index, name in enumerate(names)}
    for name, passed in sorted(cases, key=lambda case: order[case[0]]):
        say(f"{name:28s} {'pass' if passed else 'FAIL'}{' (listed miss)' if name in missed else ''}",
            sys.stderr)
    if stale:
        say(f"logic bench: listed misses that did not fail: {', '.join(stale)}; take them off "
            f"{MISSES.name}", sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"cases = {len(cases)}")
    say(f"failures = {len(failures)}")
    say(f"listed_misses = {len(missed)}")
    say(f"listed misses by name: {' '.join(missed) if missed else 'none'}")
    say(f"cpu_s = {time.process_time() - start + usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
