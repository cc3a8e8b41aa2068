#!/usr/bin/env python3
"""The transistor lane fed through bumps and an on-die decap, beside the same lane on an ideal
supply, by hand.

usage: supply.py [--corner NAME] [--start FILE] [--out FOLDER]   (tt in build/supply by default)
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import rx  # noqa: E402
from benches.pullin import start_point, tree_state  # noqa: E402
from model import measure, run as model_run  # noqa: E402
from model.spice import Corner, Runner, SpiceError, read_wrdata, report  # noqa: E402

# One vdd and one vss bump for the lane, each 25 mohm and 50 pH with its share of the die grid,
# taken together in the vdd path because the bench holds every signal to the die's ground. The
# package's own decoupling sits behind the bumps, so the source stands at the package side.
BUMP_OHM = 50e-3
BUMP_HENRY = 100e-12
# Thin-oxide MOS decap at 10 fF/um2 of cell area, 200 pF in 0.02 mm2. Its channel resistance
# puts 0.1 ohm in series, which damps the 1.1 GHz resonance with the bumps.
DECAP_FARAD = 200e-12
DECAP_OHM = 0.1
DECAP_DENSITY = 10e-15 / 1e-12


class SupplyError(RuntimeError):
    pass


def network():
    """The supply network as deck lines: the source named vsupply, die vdd at node vdd."""
    return "\n".join([
        "* supply through the bumps, with the on-die decap",
        "vsupply package 0 {vdd}",
        f"rbump package bump {BUMP_OHM:g}",
        f"lbump bump vdd {BUMP_HENRY:g}",
        f"cdecap vdd decap {DECAP_FARAD:g}",
        f"rdecap decap 0 {DECAP_OHM:g}",
    ])


def ripple(data, span):
    keep = (data["time"] >= span[0]) & (data["time"] <= span[1])
    if keep.sum() < 4:
        raise SupplyError("too few samples of the die supply in the counted bits")
    die = data["vdd_die"][keep]
    return {"die_vdd_mean_v": float(np.mean(die)), "die_ripple_mvpp": float(np.ptp(die)) * 1e3,
            "die_ripple_mv_rms": float(np.std(die)) * 1e3}


def plot_eyes(path, folders):
    """The two lanes' eyes over their counted bits, side by side."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(folders), figsize=(10, 3.8), sharey=True)
    for axis, (label, folder) in zip(axes, folders.items()):
        lane = json.loads((folder / "lane.json").read_text())
        data = read_wrdata(folder / "lane.txt", lane["waves"])
        start, stop = lane["window"]
        keep = (data["time"] >= start) & (data["time"] <= stop)
        phase = ((data["time"][keep] - lane["centre"]) / lane["unit"] + 1.0) % 2.0 - 1.0
        wave = (data["op"] - data["on"])[keep] * 1e3
        breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
        for piece_phase, piece in zip(np.split(phase, breaks), np.split(wave, breaks)):
            axis.plot(piece_phase, piece, color="tab:blue", linewidth=0.5, alpha=0.6)
        figures = lane["figures"]
        axis.set_title(f"{label}: {figures['eye_height_mv']:.0f} mV, "
                       f"{figures['lane_eye_width_ui']:.2f} UI, {figures['errors']:.0f} errors in "
                       f"{figures['bits']:.0f} bits", fontsize=9)
        axis.set_xlabel("time from the data sampling instant (UI)")
    axes[0].set_ylabel("op - on (mV)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


KEPT = ("errors", "bits", "eye_height_mv", "eye_width_ui", "lane_eye_width_ui", "ck0_jitter_rms_ps",
        "ck0_jitter_pp_ps", "sampling_drift_ps_per_ns", "sampling_edge_ps", "energy_pj",
        "lane_cpu_s")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--start", help="start.json of a model run at the corner, in place of a "
                        "model run")
    parser.add_argument("--out", default=str(ROOT / "build" / "supply"))
    args = parser.parse_args()

    def work():
        folder = Path(args.out)
        runner = Runner(Corner.by_hand(args.corner, folder))
        found = start_point(runner, args.start)

        # the same start point on both supplies, each in a folder of its own
        ideal_runner = Runner(Corner.by_hand(args.corner, folder / "ideal"))
        ideal = rx.run_lane(ideal_runner, found, {"vdd_die": "v(vdd)"}, ripple, against_model=False)
        network_runner = Runner(Corner.by_hand(args.corner, folder / "network"))
        fed = rx.run_lane(network_runner, found, {"vdd_die": "v(vdd)"}, ripple, supply=network(),
                          against_model=False)

        plot_eyes(folder / "eyes.png", {"ideal supply": folder / "ideal",
                                         "supply network": folder / "network"})

        figures = {}
        for label, lane in (("ideal", ideal), ("network", fed)):
            figures.update({f"{label}_{key}": lane[key] for key in KEPT})
        figures.update({f"network_{key}": fed[key] for key in
                        ("die_vdd_mean_v", "die_ripple_mvpp", "die_ripple_mv_rms")})
        figures.update({
            "bump_mohm": BUMP_OHM * 1e3,
            "bump_ph": BUMP_HENRY * 1e12,
            "decap_pf": DECAP_FARAD * 1e12,
            "decap_mm2": DECAP_FARAD / DECAP_DENSITY / 1e-6,
            "cpu_s": (runner.cpu + ideal_runner.cpu + network_runner.cpu
                      + (0 if "start_file" in found else found["other_cpu_s"])),
        })
        (folder / "summary.json").write_text(json.dumps({
            "corner": args.corner, "tree": tree_state(),
            "start": found.get("start_file", "model run"), "network": network(),
            "figures": figures}, indent=1))
        return figures

    errors = (SupplyError, rx.LaneError, SpiceError, measure.MeasureError, model_run.ModelError,
              ValueError)
    return report("supply", work, errors)


if __name__ == "__main__":
    sys.exit(main())
