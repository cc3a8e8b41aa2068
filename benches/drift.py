#!/usr/bin/env python3
"""Band drift: the band the logic picks at one temperature and supply extreme, held at the other.

The search runs with vctrl at the nominal 0.35 V, where the chip holds it at vmid, which rises
with the supply, so the band this bench keeps at 0 C and 0.735 V need not be the chip's.

usage: drift.py [--corner NAME]    (by hand at NAME, else under signoff from $SIGNOFF_*)
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.vwin import seed_trips  # noqa: E402
from model import blocks, detect  # noqa: E402
from model.mismatch import MismatchError  # noqa: E402
from model.spice import Corner, Runner, SpiceError, report  # noqa: E402

EXTREMES = {"cold": (0, 0.735), "hot": (100, 0.665)}
LOW, HIGH = blocks.CONTROL_RANGE
VMID = blocks.VMID_NOMINAL
SIDE = blocks.MIDDLE_RANGE


def logic_band(freq_of, target_hz=blocks.F_VCO):
    """blocks.pick_band's rule, asking only for the bands the logic counts."""
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if freq_of(trial) <= target_hz:
            code = trial
    if code < blocks.BANDS - 1 and abs(freq_of(code + 1) - target_hz) < abs(freq_of(code) - target_hz):
        code += 1
    return code


def margin_mv(volts, low_trip=LOW, high_trip=HIGH):
    """Smallest distance of the given vctrl values from vwin's trips (by default the ends of
    the control range), in mV; negative when one lies outside."""
    if not volts:
        raise ValueError("no vctrl to judge")
    if not low_trip < high_trip:
        raise ValueError(f"the window's trips are out of order: {low_trip} and {high_trip}")
    return min(min(v - low_trip, high_trip - v) for v in volts) * 1e3


def window_edges(corner, runner):
    """The highest vlow trip and the lowest vhigh trip over vwin's mismatch seeds."""
    seeds = seed_trips(corner, runner, VMID, releases=False)
    return detect.worst_trips([seeds[s]["low_v"] for s in detect.SEEDS],
                              [seeds[s]["high_v"] for s in detect.SEEDS])


def crossing(points, target_hz):
    """vctrl where a curve through {vctrl: frequency} meets the target.

    A parabola through the three points nearest the target in frequency, or a line through the
    two nearest where there are only two or the parabola has no root near them."""
    nearest = sorted(sorted(points, key=lambda v: abs(points[v] - target_hz))[:3])
    pair = sorted(sorted(nearest, key=lambda v: abs(points[v] - target_hz))[:2])
    line = blocks.control_for(pair, [points[v] for v in pair], target_hz)
    if len(nearest) < 3:
        return line
    freqs = [points[v] for v in nearest]
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("the frequency does not rise with vctrl")
    curve = np.polyfit(nearest, np.asarray(freqs) - target_hz, 2)
    roots = [r.real for r in np.roots(curve) if abs(r.imag) < 1e-9
             and nearest[0] - 0.02 <= r.real <= nearest[-1] + 0.02]
    return float(min(roots, key=lambda r: abs(r - line))) if roots else line


def held_control(freq_of, target_hz=blocks.F_VCO):
    """vctrl at which a held band meets the target, and whether it does so inside the range.

    The band is read at vmid and at the end of the middle 60 % on the target's side, then once
    more where a line through those two puts the target, or at the range end when the line leaves
    the range. Low control voltages settle slowly, so the range end is run only when needed."""
    middle = freq_of(VMID)
    side = SIDE[1] if middle < target_hz else SIDE[0]
    end = HIGH if middle < target_hz else LOW
    points = {VMID: middle, side: freq_of(side)}
    estimate = crossing(points, target_hz)
    volts = end if not LOW <= estimate <= HIGH else round(estimate, 4)
    if volts not in points:
        points[volts] = freq_of(volts)
    estimate = crossing(points, target_hz)
    if end in points and (points[end] - target_hz) * (end - VMID) < 0:
        # the end itself falls short: extend the line through the end and its neighbour
        neighbour = min((v for v in points if v != end), key=lambda v: abs(v - end))
        pair = sorted([end, neighbour])
        estimate = blocks.control_for(pair, [points[v] for v in pair], target_hz)
    return estimate, LOW <= estimate <= HIGH


def seeded_freq(ring, band, vctrl):
    """The ring's frequency, started from the node voltages of the nearest vctrl already run.

    A first run at a new vctrl otherwise waits 4 ns from the operating point. Where the seeded
    run does not settle in its three tries, it is run again from the operating point."""
    key = round(vctrl, 4)
    if key in ring.snapshots or not ring.snapshots or (band, key) in ring.runs:
        return ring.freq(band, vctrl)
    nearest = min(ring.snapshots, key=lambda v: abs(v - key))
    ring.snapshots[key] = ring.snapshots[nearest]
    try:
        return ring.freq(band, vctrl)
    except SpiceError as problem:
        blocks.log(f"seeded run at {vctrl:.4f} V: {problem}; starting again from the operating point")
        del ring.snapshots[key]
        return ring.freq(band, vctrl)


def extreme_corner(corner, name):
    temp, vdd = EXTREMES[name]
    return corner.varied(name, temp=temp, vdd=vdd)


def run(corner):
    # clock loads once, at the corner itself; the ring sees them only through the buffers
    base = Runner(corner)
    loads, _ = blocks.clock_loads(base)

    runners = {name: Runner(extreme_corner(corner, name)) for name in EXTREMES}
    rings = {name: blocks.Ring(runners[name], loads, tag=f"_{name}") for name in EXTREMES}
    bands = {name: logic_band(lambda code, ring=rings[name]: ring.freq(code, VMID)) for name in EXTREMES}
    for name in EXTREMES:
        blocks.log(f"{name}: band {bands[name]} picked")

    needed = {}
    for found, held in (("cold", "hot"), ("hot", "cold")):
        ring = rings[held]
        vctrl, inside = held_control(lambda v, ring=ring, band=bands[found]: seeded_freq(ring, band, v))
        if not inside:
            print(f"drift: band {bands[found]} from {found} does not reach 4.0 GHz within "
                  f"{LOW:.2f}-{HIGH:.2f} V at {held} (extended to {vctrl:.3f} V)", file=sys.stderr)
        needed[held] = vctrl
    # the cold band held hot needs the higher vctrl, the hot band held cold the lower
    low_trip, high_trip = window_edges(corner, base)
    return {
        "band_cold": bands["cold"],
        "band_hot": bands["hot"],
        "vctrl_high_v": needed["hot"],
        "vctrl_low_v": needed["cold"],
        "window_low_v": low_trip,
        "window_high_v": high_trip,
        "margin_mv": margin_mv(list(needed.values()), low_trip, high_trip),
        "cpu_s": base.cpu + sum(r.cpu for r in runners.values()),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    args = parser.parse_args()
    return report("drift", lambda: run(Corner.for_bench("drift", args.corner)),
                  (SpiceError, MismatchError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
