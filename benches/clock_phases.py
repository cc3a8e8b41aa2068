#!/usr/bin/env python3
"""Phase spacing and duty of the loaded ring with the lane's own cells on every clock phase.

usage: clock_phases.py --corner NAME [--band N]    (by hand; the band defaults to the one picked in
tests/cases/blocks_NAME.json)
"""
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.spice import Corner, Runner, SpiceError, report  # noqa: E402

SETTLE = 4e-9
CYCLES = 6.5


def load_lines():
    """The cells rx_lane.sp hangs on the phases, data inputs quiet: data samplers and demuxes on
    the even phases, edge samplers on the odd ones, the bbpd on all and div32 on ck0."""
    lines = ["vop op 0 {vdd*0.7}", "von on 0 {vdd*0.7+0.05}"]
    for k in range(4):
        lines += [f"xdata{k} op on ck{2 * k} 0 0 0 0 0 0 q{k} qb{k} vdd 0 sampler",
                  f"xedge{k} op on ck{2 * k + 1} 0 0 0 0 0 0 e{k} eb{k} vdd 0 sampler",
                  f"xdemux{k} q{k} ck{2 * k} div2 d{2 * k} d{2 * k + 1} vdd 0 demux",
                  *[f"c{net} {net} 0 {{cwire}}" for net in (f"q{k}", f"qb{k}", f"e{k}", f"eb{k}")],
                  f"cd{2 * k} d{2 * k} 0 2f", f"cd{2 * k + 1} d{2 * k + 1} 0 2f"]
    lines += ["xbbpd q0 q1 q2 q3 e0 e1 e2 e3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 bup bdn vdd 0 bbpd",
              "cbup bup 0 {cwire}", "cbdn bdn 0 {cwire}",
              "xdiv32 ck0 0 div2 clk2g fb vdd 0 div32",
              "cdiv2 div2 0 {cwire}", "cclk2g clk2g 0 2f", "cfb fb 0 1f"]
    return lines


def figures(spacing, duty):
    """Worst spacing error (ps) and worst distance of the duty from 50 % (points) over eight phases."""
    if len(spacing) != 8 or len(duty) != 8:
        raise ValueError(f"{len(spacing)} spacings and {len(duty)} duties for 8 phases")
    if not all(math.isfinite(value) for value in [*spacing, *duty]):
        raise ValueError("a phase figure is not finite")
    return {"spacing_error_ps": max(abs(value) for value in spacing) * 1e12,
            "duty_error_pct": max(abs(value - 0.5) for value in duty) * 100}


def picked_band(name):
    return blocks.read(ROOT / "tests" / "cases" / f"blocks_{name}.json")["pick"]["band"]


def run(corner, runner, band):
    cwire = corner.params.get("cwire", 0.0)
    body = blocks.ring_body(band, [cwire] * 8, blocks.VMID_NOMINAL) + "\n" + "\n".join(load_lines())
    waves = {f"ck{k}": f"v(ck{k})" for k in range(8)}
    data = runner.tran(f"clock_phases_b{band:02d}", body, waves, SETTLE + CYCLES / 3.9e9, step=blocks.STEP)
    spacing, duty = blocks.clock_figures(data, corner.vdd, SETTLE)
    for k in range(8):
        blocks.log(f"ck{k}: spacing {spacing[k] * 1e12:+.3f} ps, duty {duty[k] * 100:.2f} %")
    result = figures(spacing, duty)
    result["band"] = band
    result["cpu_s"] = runner.cpu
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True, help="corner to run at, by hand")
    parser.add_argument("--band", type=int, help="band to run on (the picked one otherwise)")
    args = parser.parse_args()

    def work():
        corner = Corner.by_hand(args.corner, ROOT / "build" / "clock_phases" / args.corner)
        band = picked_band(args.corner) if args.band is None else args.band
        if not 0 <= band < blocks.BANDS:
            raise ValueError(f"no band {band}")
        return run(corner, Runner(corner), band)

    return report("clock_phases", work, (SpiceError, ValueError, OSError))


if __name__ == "__main__":
    sys.exit(main())
