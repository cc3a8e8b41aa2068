#!/usr/bin/env python3
"""Bathtub of the loop model at each corner, from the model bench's jitter.json files, into doc/.

usage: plot_bathtub.py --run TEXT JITTER.json [JITTER.json ...]   (make docs passes the sign-off run)
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

OUT = Path(__file__).resolve().parent.parent / "doc" / "bathtub.png"
TARGET_RATE = 1e-12
FLOOR = 1e-30
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


class BathtubError(ValueError):
    pass


def read(path):
    """Corner, bathtub and the noise and jitter the estimate assumes, from one jitter.json."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise BathtubError(f"can't read {path}: {problem}") from None
    try:
        corner = data["corner"]
        offsets = np.array(data["bathtub"]["offset_ui"], dtype=float)
        rates = np.array(data["bathtub"]["rate"], dtype=float)
        noise = float(data["assumed"]["noise_rms_v"])
        jitter = float(data["assumed"]["random_jitter_s"])
    except (KeyError, TypeError, ValueError) as problem:
        raise BathtubError(f"{path}: no bathtub, corner or assumptions ({problem})") from None
    if (not isinstance(corner, str) or offsets.ndim != 1 or len(offsets) < 3 or rates.shape != offsets.shape
            or np.any(np.diff(offsets) <= 0) or not np.all(np.isfinite(rates)) or np.any(rates < 0)
            or np.any(rates > 1) or not np.isfinite(noise) or not np.isfinite(jitter)):
        raise BathtubError(f"{path}: the bathtub needs rising offsets and one rate in [0, 1] each")
    return {"corner": corner, "offset_ui": offsets, "rate": rates, "noise_v": noise, "jitter_s": jitter}


def width(offsets, rates, level=TARGET_RATE):
    """Width in UI of the span about offset 0 where the rate stays at or below level."""
    offsets = np.asarray(offsets, dtype=float)
    rates = np.asarray(rates, dtype=float)
    middle = int(np.argmin(np.abs(offsets)))
    if rates[middle] > level:
        return 0.0
    low = middle
    while low > 0 and rates[low - 1] <= level:
        low -= 1
    high = middle
    while high < len(rates) - 1 and rates[high + 1] <= level:
        high += 1
    return float(offsets[high] - offsets[low])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that wrote the files, named in the plot")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args()
    try:
        curves = [read(path) for path in args.files]
    except BathtubError as problem:
        sys.exit(f"plot_bathtub: {problem}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for curve in curves:
        span = width(curve["offset_ui"], curve["rate"])
        axes.semilogy(curve["offset_ui"], np.maximum(curve["rate"], FLOOR),
                      color=COLOURS.get(curve["corner"], "black"), linewidth=1.2,
                      label=f"{curve['corner']}: {span:.2f} UI at 1e-12, {curve['noise_v'] * 1e3:.1f} mV, "
                            f"{curve['jitter_s'] * 1e12:.2f} ps rms")
        print(f"{curve['corner']}: {span:.3f} UI at {TARGET_RATE:g}")
    axes.axhline(TARGET_RATE, color="gray", linestyle="--", linewidth=0.8)
    axes.set_ylim(1e-24, 1)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling offset from the loop's recorded positions (UI)", fontsize=8)
    axes.set_ylabel("error rate (estimate)", fontsize=8)
    axes.legend(fontsize=6.5, loc="upper center", title="noise and random jitter assumed",
                title_fontsize=6.5)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"Loop model bathtub from recorded sampling positions, {args.run}", fontsize=8)
    figure.tight_layout(pad=0.4)
    figure.savefig(OUT)
    print(OUT)


if __name__ == "__main__":
    main()
