#!/usr/bin/env python3
"""vctrl window trips at one corner, clean with the bias block's vmid and over the mismatch seeds.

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

WORST_SHOWN = 3


def seed_trips(corner, runner, vmid, releases=True):
    """{seed: vwin_dc result} over detect.SEEDS, each copy with vmid from a source at the
    given value, so the spread is the block's own. A copy whose output never switches gives
    None for that trip."""
    cell = detect.subckt_text(runner.corner.netlist.read_text(), "vwin")
    sigma = corner.params["vt_sigma_fin"]
    found = {}
    for seed in detect.SEEDS:
        copy = with_mismatch(cell, sigma, seed, suffix=f"_s{seed}")
        found[seed] = detect.vwin_dc(runner, copy, vmid=vmid, name="vwin_seed", untripped=True,
                                     releases=releases)
    return found


def run(corner, runner):
    clean = detect.vwin_dc(runner, detect.subckt_text(runner.corner.netlist.read_text(), "vwin"))
    figures = {
        "low_v": clean["low_v"],
        "high_v": clean["high_v"],
        "low_error_mv": (clean["low_v"] - detect.VWIN_TARGETS["low"]) * 1e3,
        "high_error_mv": (clean["high_v"] - detect.VWIN_TARGETS["high"]) * 1e3,
        "low_hysteresis_mv": (clean["low_release_v"] - clean["low_v"]) * 1e3,
        "high_hysteresis_mv": (clean["high_v"] - clean["high_release_v"]) * 1e3,
        "vmid_v": clean["vmid_v"],
        "power_uw": clean["power_w"] * 1e6,
    }

    seeds = seed_trips(corner, runner, clean["vmid_v"])
    for window in ("low", "high"):
        trips = [seeds[seed][f"{window}_v"] for seed in detect.SEEDS]
        figures[f"{window}_outside"] = detect.window_outside(trips, window)
        figures[f"{window}_untripped"] = sum(t is None for t in trips)
        tripped = [t for t in trips if t is not None]
        if tripped:
            lowest, highest, deviation = detect.spread(tripped)
            figures[f"{window}_min_v"] = lowest
            figures[f"{window}_max_v"] = highest
            figures[f"{window}_sigma_mv"] = deviation * 1e3
        releases = [seeds[seed][f"{window}_release_v"] for seed in detect.SEEDS]
        gaps = [abs(r - t) * 1e3 for t, r in zip(trips, releases) if t is not None and r is not None]
        if gaps:
            figures[f"{window}_hysteresis_min_mv"] = min(gaps)

    # the seeds farthest from each target, untripped ones first
    for window in ("low", "high"):
        target = detect.VWIN_TARGETS[window]

        def distance(seed, window=window, target=target):
            trip = seeds[seed][f"{window}_v"]
            return float("inf") if trip is None else abs(trip - target)

        ranked = sorted(detect.SEEDS, key=distance, reverse=True)
        figures[f"{window}_worst_seed"] = ranked[0]
        for seed in ranked[:WORST_SHOWN]:
            trip = seeds[seed][f"{window}_v"]
            print(f"vwin: {window} trip of seed {seed}: "
                  + ("none in the sweep" if trip is None else f"{trip:.4f} V"), file=sys.stderr)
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
