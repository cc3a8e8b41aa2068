#!/usr/bin/env python3
"""The transistor lane started a quarter UI away from the model's sampling phase, by hand.

usage: pullin.py [--corner NAME] [--start FILE] [--out FOLDER]   (tt in build/pullin by default)
"""
import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import rx  # noqa: E402
from model import measure, pattern, run as model_run  # noqa: E402
from model.spice import Corner, Runner, SpiceError, report  # noqa: E402

# A vote moves the sampling phase by about 0.5 to 1 ps, so a quarter UI (15.6 ps) takes 16 to 31
# votes that agree. PRBS7 gives a transition every other bit, so 64 bits would do if every vote
# pushed one way; 232 bits leave room for the votes that the frequency offset and the loop's
# ringing take back, ahead of the 128 counted bits.
PULL_IN_BITS = 232
SHIFT_UI = 0.25
SETTLED_PS = 2.0


class PullInError(RuntimeError):
    pass


def combined_track(sampling):
    """Every data sampler's decisions in time order, and the mean offset of each four in a row.

    A mean over four neighbouring decisions takes one from each sampler, so the phase spacing of
    the clocks drops out of it."""
    times = np.concatenate([np.asarray(track[0]) for track in sampling.values()])
    offsets = np.concatenate([np.asarray(track[1]) for track in sampling.values()])
    order = np.argsort(times)
    times, offsets = times[order], offsets[order]
    count = len(sampling)
    if len(times) < 2 * count:
        raise PullInError(f"{len(times)} decisions recorded")
    mean = np.convolve(offsets, np.ones(count) / count, mode="valid")
    return times, offsets, times[count - 1:], mean


def pull_in_time(times, mean, final, band):
    """First time the mean comes within band of final, and the time after which it stays there."""
    inside = np.abs(mean - final) <= band
    if not inside.any():
        raise PullInError("the sampling phase never came within "
                          f"{band * 1e12:.1f} ps of where it ended")
    reached = float(times[np.argmax(inside)])
    outside = np.nonzero(~inside)[0]
    if len(outside) == 0:
        return reached, float(times[0])
    if outside[-1] + 1 == len(times):
        raise PullInError("the sampling phase left its final band in the last decisions")
    return reached, float(times[outside[-1] + 1])


def start_point(runner, path=None):
    """The lane's start point from a model run at the runner's corner, or from a recorded one."""
    if path is not None:
        try:
            return dict(json.loads(Path(path).read_text()), start_file=str(path))
        except (OSError, ValueError) as problem:
            raise rx.LaneError(f"start point {path}: {problem}") from None
    _, found = model_run.at_corner(runner, start_only=True)
    if found is None:
        raise rx.LaneError("the logic did not lock on the model, so the lane has no start point")
    return found


def tree_state():
    result = subprocess.run(["git", "describe", "--always", "--abbrev=7", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def plot(path, times, offsets, mean_times, mean, arrival, unit, counted_from):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.2))
    axes.plot((times - arrival) * 1e9, offsets * 1e12, ".", markersize=2, color="0.6",
              label="each data sampler")
    axes.plot((mean_times - arrival) * 1e9, mean * 1e12, color="C0", label="mean of four")
    axes.axvline((counted_from - arrival) * 1e9, color="C3", linestyle="--", label="counted bits")
    axes.axhline(0, color="k", linewidth=0.5)
    axes.set_xlabel("time after the first bit (ns)")
    axes.set_ylabel("sampling offset (ps)")
    axes.set_title(f"pull-in from {-SHIFT_UI * unit * 1e12:.1f} ps")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--start", help="start.json of a model run at the corner, in place of a "
                        "model run")
    parser.add_argument("--out", default=str(ROOT / "build" / "pullin"))
    args = parser.parse_args()

    def work():
        corner = Corner.by_hand(args.corner, Path(args.out))
        runner = Runner(corner)
        found = start_point(runner, args.start)
        window = found["window"]
        total = window["warmup"] + PULL_IN_BITS + window["counted"] + window["margin"]
        # PRBS7 repeats every 127 bits, so the pull-in bits go into the warm-up, or the counted
        # window's alignment could land a whole period early
        window = dict(window, warmup=window["warmup"] + PULL_IN_BITS)
        found = dict(found, bits=measure.prbs7(total, pattern.PRBS_SEED), window=window)
        unit = rx.UI / (1 + corner.tx_ppm * 1e-6)

        lane = rx.run_lane(runner, found, shift=SHIFT_UI * unit, against_model=False)

        # phase against time
        record = json.loads((corner.folder / "lane.json").read_text())
        times, offsets, mean_times, mean = combined_track(record["sampling"])
        arrival = record["centre"]
        counted_from, counted_to = record["window"]
        final = float(np.mean(mean[(mean_times >= counted_from) & (mean_times <= counted_to)]))
        with open(corner.folder / "phase.csv", "w") as handle:
            handle.write("time_ns,offset_ps,mean_of_four_ps\n")
            mean_at = np.interp(times, mean_times, mean)
            for t, offset, average in zip(times, offsets, mean_at):
                handle.write(f"{t * 1e9:.5f},{offset * 1e12:.4f},{average * 1e12:.4f}\n")
        plot(corner.folder / "pullin.png", times, offsets, mean_times, mean, arrival, unit,
             counted_from)
        reached, settled = pull_in_time(mean_times[mean_times >= arrival],
                                        mean[mean_times >= arrival], final, SETTLED_PS * 1e-12)

        start_offset = float(np.mean(mean[(mean_times >= arrival)][:4]))
        figures = {
            "errors": lane["errors"],
            "bits": lane["bits"],
            "bits_simulated": lane["bits_simulated"],
            "start_offset_ps": start_offset * 1e12,
            "final_offset_ps": final * 1e12,
            "reached_ns": (reached - arrival) * 1e9,
            "reached_bits": (reached - arrival) / unit,
            "settled_ns": (settled - arrival) * 1e9,
            "settled_bits": (settled - arrival) / unit,
            "counted_from_bits": (counted_from - arrival) / unit + 0.5,
            "sampling_drift_ps_per_ns": lane["sampling_drift_ps_per_ns"],
            "sampling_edge_ps": lane["sampling_edge_ps"],
            "eye_height_mv": lane["eye_height_mv"],
            "lane_eye_width_ui": lane["lane_eye_width_ui"],
            "start_error_ppm": lane["start_error_ppm"],
            "lane_cpu_s": lane["lane_cpu_s"],
            "cpu_s": runner.cpu + (0 if "start_file" in found else found["other_cpu_s"]),
        }
        if figures["settled_bits"] > figures["counted_from_bits"]:
            print(f"pullin: the phase settled {figures['settled_bits']:.0f} bits in, after the "
                  f"counted bits began at {figures['counted_from_bits']:.0f}", file=sys.stderr)
        (corner.folder / "summary.json").write_text(json.dumps({
            "corner": corner.name, "tree": tree_state(),
            "start": found.get("start_file", "model run"), "shift_ui": SHIFT_UI,
            "settled_band_ps": SETTLED_PS, "pull_in_bits": PULL_IN_BITS, "figures": figures},
            indent=1))
        return figures

    errors = (PullInError, rx.LaneError, SpiceError, measure.MeasureError, model_run.ModelError,
              ValueError)
    return report("pullin", work, errors)


if __name__ == "__main__":
    sys.exit(main())
