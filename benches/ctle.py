#!/usr/bin/env python3
"""CTLE boost, DC gain and output common mode at one corner, loaded by the eight samplers."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import frontend  # noqa: E402
from model.spice import Corner, Runner, SpiceError  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    args = parser.parse_args()
    try:
        corner = Corner.for_bench("ctle", args.corner)
        runner = Runner(corner)
        ctle = frontend.small_signal(runner)
    except (SpiceError, OSError) as problem:
        print(f"ctle: failed: {problem}", file=sys.stderr)
        return 1
    for key in ("boost_db", "dc_gain_db", "output_cm_v"):
        print(f"{key} = {ctle[key]:.6g}")
    print(f"cpu_s = {runner.cpu:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
