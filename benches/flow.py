"""Stock ORFS flow of rx_logic on asap7 and the routed design's timing, no corners.

Usage: python3 benches/flow.py
Runs logic/flow/run.sh in $SIGNOFF_DIR/flow, or build/flow when run by hand, with NUM_CORES from the
environment (default 8), then reads the detailed router's report and the STA log of each corner.
"""
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "logic" / "flow" / "run.sh"
CORNERS = ("slow", "fast")
RESULTS = Path("results") / "asap7" / "rx_logic" / "base"
REPORTS = Path("reports") / "asap7" / "rx_logic" / "base"
LOGS = Path("logs") / "asap7" / "rx_logic" / "base"
COUNTS = ("unannotated_nets", "unconstrained_endpoints", "synchronous_crossings")
LISTED_APART = ("unloaded_drivers", "unconstrained_clock_outputs")


class FlowError(Exception):
    pass


def say(text, stream=sys.stdout):
    print(text, file=stream, flush=True)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def route_violations(report, log):
    """Markers in the detailed router's DRC report, which must match the count in its log."""
    markers = len(re.findall(r"^\s*violation type:", read(report), flags=re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", read(log))
    if not counts:
        raise FlowError(f"no violation count in {log}")
    if int(counts[-1]) != markers:
        raise FlowError(f"{report} holds {markers} markers, {log} counts {counts[-1]}")
    return markers


def figures(log):
    """The `name = value` lines of one corner's STA log, as numbers."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", read(log), flags=re.MULTILINE):
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = value
    return found


def corner_slacks(log, corner):
    """(setup, hold) slack in ns from one corner's STA log, which must cover every register."""
    found = figures(log)
    if found.get("corner") != corner:
        raise FlowError(f"{log} is not the {corner} corner's")
    for name in ("setup_slack_ps", "hold_slack_ps", "unclocked_registers"):
        if not isinstance(found.get(name), float) or not math.isfinite(found[name]):
            raise FlowError(f"no {name} in {log}")
    if found["unclocked_registers"]:
        raise FlowError(f"{log}: {found['unclocked_registers']:.0f} registers without a clock")
    return found["setup_slack_ps"] / 1000, found["hold_slack_ps"] / 1000


def section(text, name):
    """The lines that sta.tcl prints between `begin NAME` and `end NAME`, which must appear once."""
    begins = list(re.finditer(rf"^begin {re.escape(name)}[ \t]*$", text, flags=re.MULTILINE))
    ends = list(re.finditer(rf"^end {re.escape(name)}[ \t]*$", text, flags=re.MULTILINE))
    if len(begins) != 1 or len(ends) != 1 or ends[0].start() < begins[0].end():
        raise FlowError(f"no single {name} report")
    body = text[begins[0].end():ends[0].start()]
    return [line.rstrip() for line in body.splitlines() if line.strip()]


def unannotated_nets(text):
    """(loaded, unloaded) drivers left without parasitics, whole or in part, from
    report_parasitic_annotation -report_unannotated and the loads that sta.tcl lists for each.
    A driver with no load has no wire to annotate, so only a loaded one counts as an unannotated net."""
    counts, names, listed = {}, [], None
    for line in section(text, "report_parasitic_annotation"):
        match = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line)
        if match and match.group(2) not in counts:
            listed = match.group(2)
            counts[listed] = int(match.group(1))
        elif listed and re.fullmatch(r" \S+", line):
            names.append(line.strip())
        else:
            raise FlowError(f"unexpected annotation line: {line.strip()}")
    if len(counts) != 2:
        raise FlowError("the annotation report lacks a count")
    if len(names) != sum(counts.values()):
        raise FlowError(f"the annotation report counts {sum(counts.values())} drivers and lists {len(names)}")

    loads = {}
    for line in section(text, "driver_loads"):
        match = re.fullmatch(r"(\S+) (\d+)", line)
        if not match:
            raise FlowError(f"unexpected driver load line: {line}")
        loads[match.group(1)] = int(match.group(2))
    if set(loads) != set(names):
        raise FlowError("the driver loads do not match the unannotated drivers")
    loaded = sum(1 for name in names if loads[name])
    return loaded, len(names) - loaded


def unconstrained_endpoints(text):
    """(data, clock) endpoints without a timing check, from check_setup -verbose
    -unconstrained_endpoints. A clock source among them, such as a forwarded clock port, is timed as
    a clock and is counted apart."""
    lines = section(text, "check_setup")
    sources = set(line.strip() for line in section(text, "clock_sources"))
    if not sources:
        raise FlowError("no clock sources listed")
    if not lines:
        return 0, 0
    match = re.fullmatch(r"Warning: There (?:is|are) (\d+) unconstrained endpoints?\.", lines[0].strip())
    if not match:
        raise FlowError(f"unexpected check_setup line: {lines[0].strip()}")
    names = lines[1:]
    if any(not re.fullmatch(r"\s+\S+", name) for name in names) or len(names) != int(match.group(1)):
        raise FlowError(f"check_setup counts {match.group(1)} unconstrained endpoints and lists {len(names)}")
    clocks = sum(1 for name in names if name.strip() in sources)
    return len(names) - clocks, clocks


def corner_checks(log):
    """Counts that must be zero at one corner, with the bounded crossings and their worst slack in ns."""
    text = read(log)
    found = figures(log)
    for name in ("crossing_endpoints", "crossing_slack_ps", "synchronous_crossings"):
        if not isinstance(found.get(name), float) or not math.isfinite(found[name]):
            raise FlowError(f"no {name} in {log}")
    if found["crossing_endpoints"] < 1:
        raise FlowError(f"{log}: no clock crossing found under a bound")
    unannotated, unloaded = unannotated_nets(text)
    unconstrained, clock_outputs = unconstrained_endpoints(text)
    return {
        "unannotated_nets": unannotated,
        "unloaded_drivers": unloaded,
        "unconstrained_endpoints": unconstrained,
        "unconstrained_clock_outputs": clock_outputs,
        "synchronous_crossings": int(found["synchronous_crossings"]),
        "crossing_endpoints": int(found["crossing_endpoints"]),
        "crossing_slack_ns": found["crossing_slack_ps"] / 1000,
    }


def worst_checks(checks):
    """The worst of each count over {corner: corner_checks()}: the most of those that must be zero
    or are listed apart, the fewest bounded crossing endpoints and the least crossing slack."""
    if set(checks) != set(CORNERS):
        raise FlowError(f"corners {sorted(checks)}, not {sorted(CORNERS)}")
    found = {name: max(corner[name] for corner in checks.values()) for name in COUNTS + LISTED_APART}
    found["crossing_endpoints"] = min(corner["crossing_endpoints"] for corner in checks.values())
    found["crossing_slack_ns"] = min(corner["crossing_slack_ns"] for corner in checks.values())
    return found


def worst(slacks):
    """Worst setup and worst hold over {corner: (setup, hold)}."""
    if set(slacks) != set(CORNERS):
        raise FlowError(f"corners {sorted(slacks)}, not {sorted(CORNERS)}")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def cell_count(log):
    """Instances of the final design from report_cell_usage, without fill and tap cells."""
    text = read(log)
    if "Cell type report:" not in text:
        raise FlowError(f"no cell usage in {log}")
    table = text.rsplit("Cell type report:", 1)[1]
    counts = {name.strip(): int(count) for name, count in
              re.findall(r"^\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+[\d.]+\s*$", table, flags=re.MULTILINE)}
    if "Total" not in counts:
        raise FlowError(f"no total in the cell usage of {log}")
    return counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "flow"
    start = time.time()
    try:
        run = subprocess.run(["sh", str(RUN), str(folder)], cwd=ROOT, capture_output=True, text=True)
        (folder / "run.log").write_text(run.stdout + run.stderr)
        if run.returncode:
            tail = "\n".join((run.stdout + run.stderr).splitlines()[-20:])
            raise FlowError(f"run.sh exited {run.returncode}; its last lines:\n{tail}")
        violations = route_violations(folder / REPORTS / "5_route_drc.rpt", folder / LOGS / "5_2_route.log")
        slacks = {corner: corner_slacks(folder / f"sta_{corner}.log", corner) for corner in CORNERS}
        setup, hold = worst(slacks)
        checks = {corner: corner_checks(folder / f"sta_{corner}.log") for corner in CORNERS}
        found = worst_checks(checks)
        cells = cell_count(folder / LOGS / "6_report.log")
    except (FlowError, OSError) as problem:
        say(f"flow bench failed: {problem}", sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, (corner_setup, corner_hold) in slacks.items():
        crossings = checks[corner]
        say(f"{corner}: setup {corner_setup:.3f} ns, hold {corner_hold:.3f} ns, "
            f"{crossings['crossing_endpoints']} crossing endpoints bounded, "
            f"worst {crossings['crossing_slack_ns']:.3f} ns", sys.stderr)
    say(f"route_violations = {violations}")
    say(f"setup_slack_ns = {setup:.3f}")
    say(f"hold_slack_ns = {hold:.3f}")
    for name in COUNTS + LISTED_APART + ("crossing_endpoints",):
        say(f"{name} = {found[name]}")
    say(f"crossing_slack_ns = {found['crossing_slack_ns']:.3f}")
    say("note: both corners use the kit's one typical RC set (a single SPEF from the flow's RCX rules) "
        "under the 5 % early and late derate")
    say(f"cells = {cells}")
    say(f"wall_s = {time.time() - start:.0f}")
    say(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")

    open_counts = [f"{found[name]} {name.replace('_', ' ')}" for name in COUNTS if found[name]]
    if open_counts:
        say(f"flow bench failed: {', '.join(open_counts)}", sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
