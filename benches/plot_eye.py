#!/usr/bin/env python3
"""Eye at the sampler input from a lane run: writes doc/eye_CORNER.png.

Usage: plot_eye.py RUN_FOLDER [RUN_NAME], RUN_NAME naming the run in the title
(default: make lane, then make eye).
"""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.spice import read_wrdata  # noqa: E402


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: plot_eye.py RUN_FOLDER [RUN_NAME] (the folder holding lane.json and lane.txt)")
    folder = Path(sys.argv[1])
    run_name = sys.argv[2] if len(sys.argv) == 3 else "make lane, then make eye"
    run = json.loads((folder / "lane.json").read_text())
    data = read_wrdata(folder / "lane.txt", run["waves"])
    unit, centre = run["unit"], run["centre"]
    start, stop = run["window"]
    keep = (data["time"] >= start) & (data["time"] <= stop)
    time = data["time"][keep]
    wave = (data["op"] - data["on"])[keep] * 1e3
    phase = ((time - centre) / unit + 1.0) % 2.0 - 1.0

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figures = run["figures"]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    order = np.argsort(time)
    breaks = np.nonzero(np.diff(phase[order]) < 0)[0] + 1
    for piece_time, piece in zip(np.split(phase[order], breaks), np.split(wave[order], breaks)):
        axes.plot(piece_time, piece, color="tab:blue", linewidth=0.5, alpha=0.6)
    axes.axvline(0, color="gray", linewidth=0.8)
    axes.set_xlabel("time from the data sampling instant (UI)")
    axes.set_ylabel("op - on (mV)")
    axes.set_title(f"CTLE output, transistor lane at {run['corner']} (schematic), "
                   f"{figures['bits']:.0f} bits\n"
                   f"height {figures['eye_height_mv']:.0f} mV, width {figures['eye_width_ui']:.2f} UI, "
                   f"{figures['errors']:.0f} errors ({run_name})", fontsize=9)
    figure.tight_layout()
    out = ROOT / "doc" / f"eye_{run['corner']}.png"
    figure.savefig(out)
    print(out)


if __name__ == "__main__":
    main()
