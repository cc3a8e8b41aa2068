#!/usr/bin/env python3
"""VCO bands on the loaded ring: where the logic's band puts 4.0 GHz in the control range."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.spice import Corner, Runner, SpiceError, report  # noqa: E402


def end_steps(band):
    """Band steps from the picked band to the nearer end of the table."""
    if band != int(band) or not 0 <= band < blocks.BANDS:
        raise ValueError(f"no band {band} in a table of {blocks.BANDS}")
    return min(int(band), blocks.BANDS - 1 - int(band))


def run(corner, runner):
    loads, _ = blocks.clock_loads(runner)
    ring = blocks.Ring(runner, loads)
    vco = blocks.vco_figures(ring, blocks.target_frequency(corner.tx_ppm))
    step_max, span_to_step = blocks.span_figures(vco)
    return {
        "band_pos_pct": vco["band_pos_pct"],
        "band": vco["band"],
        "end_steps": end_steps(vco["band"]),
        "vctrl_v": vco["vctrl_v"],
        "kvco_ghz_per_v": vco["kvco_hz_per_v"][str(vco["band"])] / 1e9,
        "band_step_max_pct": step_max * 100,
        "span_to_step": span_to_step,
        "kvco_min_ghz_per_v": min(vco["kvco_hz_per_v"].values()) / 1e9,
        "cpu_s": runner.cpu,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    args = parser.parse_args()

    def work():
        corner = Corner.for_bench("vco", args.corner)
        return run(corner, Runner(corner))

    return report("vco", work, (SpiceError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
