#!/usr/bin/env python3
"""Jitter tolerance and transfer from the model bench's jitter.json files, into doc/.

usage: plot_jitter.py --run TEXT JITTER.json [JITTER.json ...]
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import jitter  # noqa: E402

TOLERANCE_PNG = ROOT / "doc" / "jitter_tolerance.png"
TRANSFER_PNG = ROOT / "doc" / "jitter_transfer.png"
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
STYLES = {0.02: "-", 0.1: "--"}


class PlotError(ValueError):
    pass


def _series(table, name, where, length=None):
    values = table.get(name) if isinstance(table, dict) else None
    if not isinstance(values, list) or not values:
        raise PlotError(f"{where}: no {name}")
    try:
        values = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise PlotError(f"{where}: {name} is not a list of numbers") from None
    if not np.all(np.isfinite(values)) or (length is not None and len(values) != length):
        raise PlotError(f"{where}: {name} needs {length or 'finite'} finite values")
    return values


def read(path):
    """Corner, tolerance and transfer of one jitter.json."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise PlotError(f"can't read {path}: {problem}") from None
    if not isinstance(data, dict) or not isinstance(data.get("corner"), str):
        raise PlotError(f"{path}: no corner")
    tolerance = data.get("tolerance")
    frequencies = _series(tolerance, "frequency_hz", f"{path} tolerance")
    found = {"corner": data["corner"], "full": bool(data.get("full", False)),
             "tolerance_hz": frequencies,
             "tolerance_uipp": _series(tolerance, "uipp", f"{path} tolerance", len(frequencies)),
             "capped": np.array(tolerance.get("capped", [False] * len(frequencies)), dtype=bool),
             "transfer": []}
    transfer = data.get("transfer")
    if transfer is not None:
        transfer_hz = _series(transfer, "frequency_hz", f"{path} transfer")
        runs = transfer.get("amplitudes")
        if not isinstance(runs, list) or not runs:
            raise PlotError(f"{path}: the transfer has no amplitudes")
        for run in runs:
            amplitude = float(run.get("uipk", math.nan)) if isinstance(run, dict) else math.nan
            if not math.isfinite(amplitude):
                raise PlotError(f"{path}: a transfer amplitude is not a number")
            found["transfer"].append((amplitude, transfer_hz,
                                      _series(run, "gain_db", f"{path} transfer", len(transfer_hz))))
    return found


def plot_tolerance(results, label, out=TOLERANCE_PNG):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    span = np.geomspace(min(min(r["tolerance_hz"]) for r in results), 2e8, 200)
    mask = np.array([jitter.mask_uipp(f) for f in span])
    axes.loglog(span / 1e6, mask, color="black", linewidth=1.0, label="mask")
    axes.loglog(span / 1e6, 2 * mask, color="gray", linestyle="--", linewidth=0.8, label="stretch (twice)")
    for result in results:
        colour = COLOURS.get(result["corner"], "tab:purple")
        axes.loglog(result["tolerance_hz"] / 1e6, result["tolerance_uipp"], color=colour, marker="o",
                    markersize=3, linewidth=1.2,
                    label=result["corner"] + (", 100 kHz to 100 MHz" if result["full"] else ""))
        capped = result["capped"]
        if capped.any():
            axes.scatter(result["tolerance_hz"][capped] / 1e6, result["tolerance_uipp"][capped], marker="^",
                         color=colour, s=30, zorder=3)
    axes.set_xlabel("sinusoidal jitter frequency (MHz)", fontsize=8)
    axes.set_ylabel("tolerated SJ (UIpp)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Jitter tolerance at an estimated error rate of 1e-12 (model)\n{label}; "
                   f"a triangle marks the search's cap", fontsize=8)
    figure.tight_layout(pad=0.4)
    figure.savefig(out)
    plt.close(figure)
    return out


def plot_transfer(results, label, out=TRANSFER_PNG):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for result in results:
        colour = COLOURS.get(result["corner"], "tab:purple")
        for amplitude, frequencies, gains in result["transfer"]:
            axes.semilogx(frequencies / 1e6, gains, color=colour, linestyle=STYLES.get(amplitude, ":"),
                          marker="o", markersize=2.5, linewidth=1.1,
                          label=f"{result['corner']}, {amplitude:g} UIpk, peak {gains.max():+.2f} dB")
    axes.axhline(1.0, color="gray", linestyle="--", linewidth=0.8, label="1 dB limit")
    axes.axhline(-3.0, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("sinusoidal jitter frequency (MHz)", fontsize=8)
    axes.set_ylabel("recovered clock / far end (dB)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left", ncol=2)
    axes.set_title(f"Jitter transfer of the clock recovery (model)\n{label}", fontsize=8)
    figure.tight_layout(pad=0.4)
    figure.savefig(out)
    plt.close(figure)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that wrote the files, named in the plots")
    parser.add_argument("files", nargs="+")
    arguments = parser.parse_args()
    try:
        results = [read(path) for path in arguments.files]
    except PlotError as problem:
        print(f"plot_jitter: {problem}", file=sys.stderr)
        return 1
    print(plot_tolerance(results, arguments.run))
    with_transfer = [result for result in results if result["transfer"]]
    if not with_transfer:
        print("plot_jitter: no file has a transfer", file=sys.stderr)
        return 1
    print(plot_transfer(with_transfer, arguments.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
