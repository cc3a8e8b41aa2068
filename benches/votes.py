#!/usr/bin/env python3
"""Charge that one to four voting pairs put on the filter through bbpd and cp, the PFD's reset
width, and the filter's hold and switch resistance and capacitance in each mode, at one corner.

usage: votes.py [--corner NAME]   (signoff sets the corner; --corner runs by hand in build/votes/NAME)
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, pumpcharge  # noqa: E402
from model.spice import Corner, Runner, SpiceError, report  # noqa: E402


def run(runner):
    point = blocks.operating_point(runner)
    figures = pumpcharge.figures(pumpcharge.measure(runner, point))
    figures["cpu_s"] = runner.cpu
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    args = parser.parse_args()

    def work():
        corner = Corner.for_bench("votes", args.corner)
        return run(Runner(corner))

    return report("votes", work, (SpiceError, pumpcharge.ChargeError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
