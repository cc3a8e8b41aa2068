#!/usr/bin/env python3
"""CTLE boost, DC gain and output common mode at one corner, loaded by the eight samplers and the
signal detect; at slow and fast also the boost at the crossed corners built from them.

usage: ctle.py [--corner NAME]    (by hand at NAME, else under signoff from $SIGNOFF_*)
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import frontend  # noqa: E402
from model.spice import CROSSED, Corner, Runner, SpiceError, report  # noqa: E402

# The passives against the transistors, and the fast process hot at the low supply, took the boost
# below 11 dB before the stage-2 pair was widened; both stay measured at their locked neighbour.
CROSSINGS = {"slow": {"low_rc": "slow_low_rc"}, "fast": {"fast_hot": "fast_hot"}}


def crossed_boosts(corner, runner):
    figures = {}
    for label, name in CROSSINGS.get(corner.name, {}).items():
        cross = CROSSED[name]
        varied = corner.varied(label, temp=cross.get("temp"), vdd=cross.get("vdd"),
                               params=cross.get("params"))
        side = Runner(varied)
        figures[f"boost_{label}_db"] = frontend.small_signal(side)["boost_db"]
        runner.cpu += side.cpu
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    args = parser.parse_args()

    def work():
        corner = Corner.for_bench("ctle", args.corner)
        runner = Runner(corner)
        ctle = frontend.small_signal(runner)
        figures = {key: ctle[key] for key in ("boost_db", "dc_gain_db", "output_cm_v")}
        figures.update(crossed_boosts(corner, runner))
        figures["cpu_s"] = runner.cpu
        return figures

    return report("ctle", work, (SpiceError, OSError))


if __name__ == "__main__":
    sys.exit(main())
