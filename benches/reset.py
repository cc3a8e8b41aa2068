#!/usr/bin/env python3
"""Reset test of the lane logic in Icarus: output bits unknown after reset release."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
TESTBENCH = LOGIC / "bench" / "reset_tb.sv"
COUNT_LINE = re.compile(r"^reset_tb unknown_output_bits = (\d+)\s*$")
SAMPLES_LINE = re.compile(r"^reset_tb samples = (\d+)\s*$")
# the test simulates about 3 us and takes a few seconds; this only stops a hung run
RUN_LIMIT = 600


class ResetError(RuntimeError):
    pass


def log(text):
    print(f"reset: {text}", file=sys.stderr, flush=True)


def folder():
    """SIGNOFF_DIR under signoff, else a fresh build/reset."""
    if os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"])
        path.mkdir(parents=True, exist_ok=True)
        return path
    path = ROOT / "build" / "reset"
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def run(command, where, logfile, what):
    try:
        result = subprocess.run(command, cwd=where, capture_output=True, text=True, timeout=RUN_LIMIT)
    except FileNotFoundError:
        raise ResetError(f"{what}: {command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ResetError(f"{what}: no end after {RUN_LIMIT} s") from None
    logfile.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetError(f"{what}: exit code {result.returncode} (see {logfile})")
    return result.stdout


def unknown_outputs(where):
    sources = sorted(LOGIC.glob("*.sv"))
    if not sources or not TESTBENCH.exists():
        raise ResetError(f"no logic sources or no {TESTBENCH}")
    image = where / "reset_tb.vvp"
    run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)]
        + [str(s) for s in sources] + [str(TESTBENCH)], where, where / "compile.log", "compile")
    output = run(["vvp", "-n", str(image)], where, where / "run.log", "run")

    counts = [int(m.group(1)) for m in map(COUNT_LINE.match, output.splitlines()) if m]
    samples = [int(m.group(1)) for m in map(SAMPLES_LINE.match, output.splitlines()) if m]
    if len(counts) != 1 or len(samples) != 1:
        raise ResetError(f"the testbench printed no single count line (see {where / 'run.log'})")
    if samples[0] == 0:
        raise ResetError("the testbench took no samples")
    for line in output.splitlines():
        if line.startswith("unknown after reset"):
            log(line)
    log(f"{samples[0]} samples of every output bit")
    return counts[0]


def main():
    try:
        count = unknown_outputs(folder())
    except ResetError as problem:
        log(f"failed: {problem}")
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
