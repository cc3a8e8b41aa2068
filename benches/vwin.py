#!/usr/bin/env python3
"""vctrl window thresholds at one corner, clean with the bias block's vmid and over the mismatch seeds.

usage: vwin.py [--corner NAME]   (signoff sets the corner; --corner runs by hand in build/vwin/NAME)
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import detect  # noqa: E402
from model.mismatch import MismatchError, with_mismatch  # noqa: E402
from model.spice import Corner, Runner, SpiceError, report  # noqa: E402


def run(corner, runner):
    clean = detect.vwin_dc(runner, "vwin")
    figures = {
        "low_v": clean["low_v"],
        "high_v": clean["high_v"],
        "low_error_mv": (clean["low_v"] - detect.VWIN_TARGETS["low"]) * 1e3,
        "high_error_mv": (clean["high_v"] - detect.VWIN_TARGETS["high"]) * 1e3,
        "vmid_v": clean["vmid_v"],
        "power_uw": clean["power_w"] * 1e6,
    }

    # Each seed's copy sees the clean run's vmid, so the spread is the block's own. A copy
    # whose output never switches between ground and the supply is counted apart.
    cell = detect.subckt_text(runner.corner.netlist.read_text(), "vwin")
    sigma = corner.params["vt_sigma_fin"]
    thresholds = {"low": [], "high": []}
    untripped = {"low": 0, "high": 0}
    for seed in detect.SEEDS:
        copy = corner.folder / "vwin_copy.sp"
        copy.write_text(with_mismatch(cell, sigma, seed, suffix=f"_s{seed}"))
        found = detect.vwin_dc(runner, f"vwin_s{seed}", vmid=clean["vmid_v"], extra=copy,
                               name="vwin_seed", untripped=True)
        for window in thresholds:
            if found[f"{window}_v"] is None:
                untripped[window] += 1
            else:
                thresholds[window].append(found[f"{window}_v"])
    for window, values in thresholds.items():
        lowest, highest, deviation = detect.spread(values)
        target = detect.VWIN_TARGETS[window]
        figures[f"{window}_worst_error_mv"] = max(abs(lowest - target), abs(highest - target)) * 1e3
        figures[f"{window}_min_v"] = lowest
        figures[f"{window}_max_v"] = highest
        figures[f"{window}_sigma_mv"] = deviation * 1e3
        figures[f"{window}_untripped"] = untripped[window]
    figures["seeds"] = len(detect.SEEDS)
    figures["cpu_s"] = runner.cpu
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    args = parser.parse_args()

    def work():
        corner = Corner.for_bench("vwin", args.corner)
        return run(corner, Runner(corner))

    return report("vwin", work, (SpiceError, MismatchError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(main())
