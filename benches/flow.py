"""Stock ORFS flow of rx_logic on asap7 and the routed design's timing, no corners.

Usage: python3 benches/flow.py
Runs logic/flow/run.sh in $SIGNOFF_DIR/flow, or build/flow when run by hand, with NUM_CORES from the
environment (default 4), then reads the detailed router's report and the STA log of each corner.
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
        cells = cell_count(folder / LOGS / "6_report.log")
    except (FlowError, OSError) as problem:
        say(f"flow bench failed: {problem}", sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, (corner_setup, corner_hold) in slacks.items():
        say(f"{corner}: setup {corner_setup:.3f} ns, hold {corner_hold:.3f} ns", sys.stderr)
    say(f"route_violations = {violations}")
    say(f"setup_slack_ns = {setup:.3f}")
    say(f"hold_slack_ns = {hold:.3f}")
    say(f"cells = {cells}")
    say(f"wall_s = {time.time() - start:.0f}")
    say(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
