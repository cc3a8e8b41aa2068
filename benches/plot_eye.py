#!/usr/bin/env python3
"""Eye at the sampler input from lane runs: writes doc/eye_CORNER.png.

Usage: plot_eye.py FOLDER [FOLDER ...], each a lane run by hand (build/lane/CORNER) or a whole
sign-off run (build/signoff/rx), whose lane folders are all plotted.
"""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.results_table import CORNERS, Run, TableError  # noqa: E402
from model.spice import SpiceError, read_wrdata  # noqa: E402


def lane_folders(folder):
    """The lane folders that folder names: itself, or spec/lane/CORNER of a sign-off run."""
    folder = Path(folder)
    if (folder / "lane.json").is_file():
        return [folder]
    if not (folder / "report.json").is_file():
        raise TableError(f"{folder}: no lane.json, and no report.json of a sign-off run")
    found = [folder / "spec" / "lane" / corner for corner in CORNERS]
    missing = [lane.name for lane in found if not (lane / "lane.json").is_file()]
    if missing:
        raise TableError(f"{folder}: the lane bench left no lane.json at {', '.join(missing)}")
    return found


def title(run, figures, corner):
    return (f"CTLE output, transistor lane at {corner} (schematic)\n"
            f"height {figures['eye_height_mv']:.0f} mV, width {figures['eye_width_ui']:.2f} UI, "
            f"{figures['errors']:.0f} errors in {figures['bits']:.0f} bits\n{run.name()}")


def plot(folder, run, out_folder=ROOT / "doc"):
    lane = json.loads((folder / "lane.json").read_text())
    data = read_wrdata(folder / "lane.txt", lane["waves"])
    unit, centre = lane["unit"], lane["centre"]
    start, stop = lane["window"]
    keep = (data["time"] >= start) & (data["time"] <= stop)
    time = data["time"][keep]
    wave = (data["op"] - data["on"])[keep] * 1e3
    phase = ((time - centre) / unit + 1.0) % 2.0 - 1.0

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4.3), dpi=100)
    order = np.argsort(time)
    breaks = np.nonzero(np.diff(phase[order]) < 0)[0] + 1
    for piece_time, piece in zip(np.split(phase[order], breaks), np.split(wave[order], breaks)):
        axes.plot(piece_time, piece, color="tab:blue", linewidth=0.5, alpha=0.6)
    axes.axvline(0, color="gray", linewidth=0.8)
    axes.set_xlabel("time from the data sampling instant (UI)")
    axes.set_ylabel("op - on (mV)")
    axes.set_title(title(run, lane["figures"], lane["corner"]), fontsize=9)
    figure.tight_layout()
    out = Path(out_folder) / f"eye_{lane['corner']}.png"
    figure.savefig(out)
    plt.close(figure)
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or any(name.startswith("-") for name in argv):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        for folder in argv:
            run = Run(folder)
            for lane in lane_folders(folder):
                print(f"{plot(lane, run).relative_to(ROOT)} from the {run.name()}")
    except (TableError, SpiceError, OSError, KeyError, ValueError) as problem:
        print(f"plot_eye: failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
