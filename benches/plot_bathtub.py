#!/usr/bin/env python3
"""Run as `python3 benches/plot_bathtub.py` (make bathtub): writes doc/bathtub.png.

The curves come from the committed block parameters, tests/cases/blocks_{tt,slow,fast}.json.
The estimated error rate takes the worst-case (peak-distortion) pattern on every bit, so it
is a pessimistic figure under the model's own noise, offset and jitter assumptions.
"""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.special import erfc, ndtr

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, frontend, loop, pattern, pda  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CASES = ROOT / "tests" / "cases"
OUT = ROOT / "doc" / "bathtub.png"
TARGET_RATE = 1e-12
PHASE_STEP = 0.05e-12
JITTER_SIGMAS = 10
JITTER_POINTS = 2001
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}


class BathtubError(ValueError):
    pass


def error_rate(phase_s, opening_v, at_s, assumed=None):
    """Estimated error probability of a sample taken at each time in at_s.

    The half opening at the sampling time, less the residual offset and the sensitivity, is
    the margin against Gaussian sampler noise, and the sampling time itself is Gaussian about
    its nominal value with the random jitter. opening_v is the peak-distortion opening against
    phase_s (rising), so the figure holds for the worst-case pattern on every bit."""
    assumed = loop.assumptions() if assumed is None else assumed
    phase_s = np.asarray(phase_s, dtype=float)
    opening_v = np.asarray(opening_v, dtype=float)
    at_s = np.asarray(at_s, dtype=float)
    if (phase_s.ndim != 1 or len(phase_s) < 2 or opening_v.shape != phase_s.shape
            or np.any(np.diff(phase_s) <= 0) or not np.all(np.isfinite(opening_v))
            or not np.all(np.isfinite(at_s))):
        raise BathtubError("needs rising phases, one finite opening each and finite sampling times")
    if at_s.min() < phase_s[0] or at_s.max() > phase_s[-1]:
        raise BathtubError("sampling times run outside the phases of the openings")
    noise = assumed["noise_rms_mv"] * 1e-3
    jitter = assumed["random_jitter_ps"] * 1e-12
    loss = (assumed["residual_offset_mv"] + assumed["sensitivity_mv"]) * 1e-3
    if noise <= 0 or jitter < 0:
        raise BathtubError("noise must be positive and jitter not negative")

    # average the voltage error over the jitter, in bins out to 10 sigma
    if jitter > 0:
        edges = np.linspace(-JITTER_SIGMAS, JITTER_SIGMAS, JITTER_POINTS + 1)
        offsets = (edges[:-1] + edges[1:]) / 2
        weights = np.diff(ndtr(edges))
        weights /= weights.sum()
    else:
        offsets, weights = np.zeros(1), np.ones(1)
    times = at_s[:, None] + offsets[None, :] * jitter
    margin = np.interp(times, phase_s, opening_v) / 2 - loss
    return (0.5 * erfc(margin / (noise * math.sqrt(2)))) @ weights


def opening_width(at_s, rate, centre_s, level=TARGET_RATE):
    """Width in seconds of the span around centre_s where the rate stays at or below level."""
    at_s = np.asarray(at_s, dtype=float)
    rate = np.asarray(rate, dtype=float)
    middle = int(np.argmin(np.abs(at_s - centre_s)))
    if rate[middle] > level:
        return 0.0
    low = middle
    while low > 0 and rate[low - 1] <= level:
        low -= 1
    high = middle
    while high < len(rate) - 1 and rate[high + 1] <= level:
        high += 1
    return float(at_s[high] - at_s[low])


def corner_curves(path):
    """Opening and estimated error rate over one UI about the loop's sampling point."""
    parameters = blocks.read(path)
    front_end = frontend.FrontEnd(parameters["ctle"])
    unit = pda.unit_interval(parameters["tx_ppm"])
    time, response, _ = pda.pulse_response(front_end, unit)
    peak = pda.eye(time, response, unit)
    centre = pattern.pattern_eye(front_end, unit, peak["best_s"])["centre_s"]
    at = np.arange(centre - unit / 2, centre + unit / 2 + PHASE_STEP / 2, PHASE_STEP)
    opening = np.interp(at, peak["phase_s"], peak["opening_v"])
    rate = error_rate(peak["phase_s"], peak["opening_v"], at)
    return {"corner": parameters["corner"], "unit": unit, "phase_ui": (at - centre) / unit,
            "opening_v": opening, "rate": rate,
            "width_ui": opening_width(at, rate, centre) / unit, "height_v": peak["height_v"]}


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def provenance(paths):
    """Commit of the block files, and the commit of the model code (marked when edited since)."""
    relative = [str(Path(path).resolve().relative_to(ROOT)) for path in paths]
    data = git("log", "-1", "--format=%h", "--", *relative)
    if not data or git("status", "--porcelain", "--", *relative):
        raise RuntimeError(f"{' '.join(relative)} must be committed, so the plot can name their commit")
    code = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--", "model", "benches/plot_bathtub.py"):
        code += " with local edits"
    return data, code


def main():
    if len(sys.argv) != 1:
        sys.exit(__doc__.splitlines()[0])
    paths = [CASES / f"blocks_{corner}.json" for corner in CORNERS]
    data, code = provenance(paths)
    curves = [corner_curves(path) for path in paths]
    assumed = loop.assumptions()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100,
                                          gridspec_kw={"height_ratios": [1, 1.3]})
    budget = 2 * pda.VOLTAGE_BUDGET * 1e3
    for curve in curves:
        colour = COLOURS[curve["corner"]]
        upper.plot(curve["phase_ui"], curve["opening_v"] * 1e3, color=colour, linewidth=1.2,
                   label=f"{curve['corner']}, {curve['height_v'] * 1e3:.0f} mV")
        lower.semilogy(curve["phase_ui"], np.maximum(curve["rate"], 1e-30), color=colour, linewidth=1.2,
                       label=f"{curve['corner']}, {curve['width_ui']:.2f} UI at 1e-12")
        print(f"{curve['corner']}: height {curve['height_v'] * 1e3:.1f} mV, "
              f"width {curve['width_ui']:.3f} UI at {TARGET_RATE:g}")
    upper.axhline(budget, color="gray", linestyle="--", linewidth=0.8, label=f"{budget:.0f} mV budget")
    upper.set_ylim(0, None)
    upper.set_ylabel("opening (mV)", fontsize=8)
    upper.legend(fontsize=7, loc="lower center", ncol=2, title="peak distortion", title_fontsize=7)
    lower.axhline(TARGET_RATE, color="gray", linestyle="--", linewidth=0.8)
    lower.set_ylim(1e-18, 1)
    lower.set_ylabel("error rate (estimate)", fontsize=8)
    lower.set_xlabel("sampling time from the loop's sampling point (UI)", fontsize=8)
    lower.set_xlim(-0.5, 0.5)
    lower.legend(fontsize=7, loc="upper center")
    lower.text(0.0, 1e-16, f"estimate from the model: worst-case pattern,\n"
               f"{assumed['noise_rms_mv']:g} mV rms noise, {assumed['residual_offset_mv']:g} mV offset, "
               f"{assumed['sensitivity_mv']:g} mV sensitivity,\n{assumed['random_jitter_ps']:g} ps rms jitter",
               fontsize=6.5, ha="center", va="bottom")
    for axes in (upper, lower):
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    upper.set_title(f"Model bathtub at tt, slow and fast: blocks_<corner>.json of {data},\n"
                    f"model at {code} (make bathtub)", fontsize=8)
    figure.tight_layout(pad=0.4)
    figure.savefig(OUT)
    print(OUT)


if __name__ == "__main__":
    main()
