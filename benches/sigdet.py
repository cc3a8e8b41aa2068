#!/usr/bin/env python3
"""Signal detect at one corner: the far end sending through the channel and idle at VCM, clean and
over the mismatch seeds.

usage: sigdet.py [--corner NAME]   (signoff sets the corner; --corner runs by hand in build/sigdet/NAME)
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import rx  # noqa: E402
from model import blocks, detect, frontend, pattern  # noqa: E402
from model.mismatch import MismatchError, with_mismatch  # noqa: E402
from model.spice import Corner, Runner, SpiceError, report  # noqa: E402

BITS = 48
FIRST_EDGE = 0.1e-9
ARRIVAL = 2.5e-9            # past the channel's 2.05 ns and the CTLE
IDLE_LEAD = 0.5e-9          # idle input ahead of the replayed data
OUTPUT_RESISTANCE = 212.0   # the CTLE's stage-2 load, scaled by rscale
REPLAY_STEP = 8e-12
REPEATS = 3
# Near its threshold the detector takes a few nanoseconds to assert, so sig is judged over the
# last 2 ns of the 9 ns replayed.
HELD = 2e-9


def front_end(runner, point, sending):
    """Far end, channel, pads, term, CTLE loaded by the samplers in precharge and the sigdet."""
    lines = [f".include {rx.CHANNEL}", "vsupply vdd 0 {vdd}"]
    if sending:
        bits = pattern.lane_bits()[:BITS]
        lines.append(rx.transmitter(point["vcm_v"], rx.UI, bits, FIRST_EDGE))
    else:
        lines += ["* far end idle at the term's common mode",
                  f"vtxp txp 0 {point['vcm_v']:.6g}", f"vtxn txn 0 {point['vcm_v']:.6g}",
                  "rtxp txp rxp 50", "rtxn txn rxn 50",
                  f"crxp rxp 0 {rx.PAD:.3g}", f"crxn rxn 0 {rx.PAD:.3g}"]
    lines += [frontend._bias(), "xterm rxp rxn vcm vdd 0 term",
              "xctle rxp rxn vcm ib_ctle 0 vdd vdd op on vdd 0 ctle", frontend._samplers()]
    body = "\n".join(lines)
    if sending:
        stop = FIRST_EDGE + ARRIVAL + BITS * rx.UI
        return runner.tran("sigdet_data", body, {"op": "v(op)", "on": "v(on)", "sig": "v(sig)"}, stop)
    deck = "\n".join([f"* sigdet with the far end idle, corner {runner.corner.name}", runner.includes(),
                      body, ".options rshunt=1e9", ".control", "op",
                      "let op_v = v(op)", "let on_v = v(on)", "let sig_v = v(sig)",
                      'echo "op_v = $&op_v"', 'echo "on_v = $&on_v"', 'echo "sig_v = $&sig_v"',
                      ".endc", ".end", ""])
    figures = runner.figures("sigdet_idle", deck)
    for key in ("op_v", "on_v", "sig_v"):
        if key not in figures:
            raise SpiceError(f"sigdet_idle: no {key} in the log")
    return figures


def replay(runner, cell, extra, idle, data, window):
    """The clean run's CTLE output, after an idle lead, into one copy behind the CTLE's output
    resistance: whether sig holds high over the last HELD seconds, and whether it rose in the lead.

    The data are resampled on REPLAY_STEP and played REPEATS times over, so the copy has time to
    settle without a longer front-end run."""
    start, stop = window
    grid = np.arange(start, stop, REPLAY_STEP)
    span = grid[-1] + REPLAY_STEP - start
    time = np.concatenate([grid - start + IDLE_LEAD + k * span for k in range(REPEATS)])
    sources = []
    for side, level in (("op", idle[0]), ("on", idle[1])):
        values = np.tile(np.interp(grid, data["time"], data[side]), REPEATS)
        points = [(0.0, level), (IDLE_LEAD - REPLAY_STEP, level)] + list(zip(time, values))
        sources.append(f"v{side} {side}_source 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")")
        sources.append(f"r{side} {side}_source {side} {{{OUTPUT_RESISTANCE:g}*rscale}}")
    body = "\n".join([f".include {extra}", "vsupply vdd 0 {vdd}", *sources,
                      f"xsigdet op on sig vdd 0 {cell}", "csig sig 0 1f"])
    end = float(time[-1])
    wave = runner.tran("sigdet_replay", body, {"sig": "v(sig)"}, end, step=REPLAY_STEP)
    held = detect.held_high(wave["time"], wave["sig"], runner.corner.vdd, end - HELD, end)
    early = detect.ever_high(wave["time"], wave["sig"], runner.corner.vdd, 0.1e-9, IDLE_LEAD - 0.1e-9)
    return held, early


def run(corner, runner):
    point = blocks.operating_point(runner)
    vdd = corner.vdd

    # clean block in the front end
    idle = front_end(runner, point, sending=False)
    data = front_end(runner, point, sending=True)
    window = (FIRST_EDGE + ARRIVAL, data["time"][-1])
    clean_held = detect.held_high(data["time"], data["sig"], vdd, window[1] - 1e-9, window[1])
    cm = (idle["op_v"] + idle["on_v"]) / 2
    levels = (idle["op_v"], idle["on_v"])
    clean = detect.sigdet_dc(runner, "sigdet", cm, levels)
    keep = (data["time"] >= window[0])
    amplitude = np.median(np.abs(data["op"][keep] - data["on"][keep]))

    # seeds
    cell = detect.subckt_text(runner.corner.netlist.read_text(), "sigdet")
    sigma = corner.params["vt_sigma_fin"]
    trips, asserted, idle_high, early_high = [], 0, 0, 0
    for seed in detect.SEEDS:
        copy = corner.folder / "sigdet_copy.sp"
        copy.write_text(with_mismatch(cell, sigma, seed, suffix=f"_s{seed}"))
        found = detect.sigdet_dc(runner, f"sigdet_s{seed}", cm, levels, extra=copy, name="sigdet_seed")
        trips += [found["negative_v"], found["positive_v"]]
        idle_high += found["idle_high"]
        held, early = replay(runner, f"sigdet_s{seed}", copy, levels, data, window)
        asserted += held
        early_high += early
    lowest, highest, deviation = detect.spread(trips)
    return {
        "threshold_mv": min(clean["negative_v"], clean["positive_v"]) * 1e3,
        "threshold_min_mv": lowest * 1e3,
        "threshold_max_mv": highest * 1e3,
        "threshold_sigma_mv": deviation * 1e3,
        "data_amplitude_mv": amplitude * 1e3,
        "clean_asserted": int(clean_held),
        "clean_idle_high": int(idle["sig_v"] > vdd / 2),
        "asserted": asserted,
        "idle_high": idle_high,
        "replay_idle_high": early_high,
        "seeds": len(detect.SEEDS),
        "power_uw": clean["power_w"] * 1e6,
        "cpu_s": runner.cpu,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    args = parser.parse_args()

    def work():
        corner = Corner.for_bench("sigdet", args.corner)
        return run(corner, Runner(corner))

    return report("sigdet", work, (SpiceError, MismatchError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(main())
