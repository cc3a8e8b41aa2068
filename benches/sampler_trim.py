#!/usr/bin/env python3
"""Sampler threshold against trim code, and raw offset over mismatch seeds."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.mismatch import with_mismatch  # noqa: E402
from model.spice import Corner, Runner, SpiceError  # noqa: E402

SAMPLER = ROOT / "circuits" / "sampler.sp"
CODES = ["-31", "-16", "-1", "-0", "+0", "+1", "+16", "+31"]
PERIOD = 250e-12
CYCLES = 2
SPAN = 0.2
VCM = 0.5

DRIVER = """Nd1n{i} ckm{i} clk_src vss vss nmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07
Nd1p{i} ckm{i} clk_src vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nd2n{i} ck{i} ckm{i} vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nd2p{i} ck{i} ckm{i} vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Cck{i} ck{i} vss 1f
"""
LOAD = """Nl{i}n ql{i} q{i} vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nl{i}p ql{i} q{i} vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Cq{i} q{i} vss 1f
Cqb{i} qb{i} vss 1f
"""


def code_bits(code):
    """trim0..trim5 as 0/1 for a code written as int or '+0'/'-0'."""
    negative = str(code).startswith("-")
    magnitude = abs(int(code))
    if magnitude > 31:
        raise ValueError(f"trim code out of range: {code}")
    return [(magnitude >> k) & 1 for k in range(5)] + [int(negative)]


def deck(includes, cases, extra=""):
    """One deck with a sampler per case: (subckt, code, differential input)."""
    out = ["* sampler decisions at static inputs", includes, extra,
           "Vdd vdd 0 {vdd}", "Vss vss 0 0",
           f"Vclk clk_src vss pulse(0 {{vdd}} 0 15p 15p {PERIOD / 2 - 15e-12:.4g} {PERIOD:.4g})"]
    for i, (subckt, code, vin) in enumerate(cases):
        out.append(DRIVER.format(i=i))
        out.append(f"Vp{i} sp{i} vss {VCM + vin / 2:.7f}")
        out.append(f"Vn{i} sn{i} vss {VCM - vin / 2:.7f}")
        out.append(f"Rp{i} sp{i} inp{i} 500")
        out.append(f"Rn{i} sn{i} inn{i} 500")
        out.append(f"Iib{i} vdd ib{i} 10u")
        bits = " ".join("vdd" if b else "vss" for b in code_bits(code))
        out.append(f"X{i} inp{i} inn{i} ck{i} ib{i} {bits} q{i} qb{i} vdd vss {subckt}")
        out.append(LOAD.format(i=i))
    stop = CYCLES * PERIOD
    out += [".option rshunt=1e9", f".tran 1p {stop:.4g}", ".control", "run"]
    # read q just before the next rising edge, after the decision of the last cycle
    out += [f"meas tran d{i} find v(q{i}) at={stop - 20e-12:.4g}" for i in range(len(cases))]
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def decide(runner, cases, extra=""):
    found = runner.figures("sampler_trim_run", deck(runner.includes(), cases, extra))
    missing = [i for i in range(len(cases)) if f"d{i}" not in found]
    if missing:
        raise SpiceError(f"no decision of sampler {missing[0]} in sampler_trim_run.log")
    vdd = runner.corner.vdd
    levels = [found[f"d{i}"] for i in range(len(cases))]
    for level in levels:
        if 0.2 * vdd < level < 0.8 * vdd:
            raise SpiceError(f"undecided output at {level:.3f} V")
    return [level > vdd / 2 for level in levels]


def thresholds(runner, targets, steps, extra=""):
    """Threshold (differential input at the 0 to 1 flip) of each (subckt, code) target.

    Every target is bisected at once, one sampler instance each, so a round is one run.
    """
    windows = {t: [-SPAN, SPAN] for t in targets}
    ends = decide(runner, [(t[0], t[1], v) for t in targets for v in (-SPAN, SPAN)], extra)
    for k, target in enumerate(targets):
        if ends[2 * k] or not ends[2 * k + 1]:
            raise SpiceError(f"{target}: threshold outside +-{SPAN} V")
    for _ in range(steps):
        middles = [0.5 * sum(windows[t]) for t in targets]
        ones = decide(runner, [(t[0], t[1], v) for t, v in zip(targets, middles)], extra)
        for target, middle, one in zip(targets, middles, ones):
            windows[target][1 if one else 0] = middle
    return {t: 0.5 * sum(w) for t, w in windows.items()}


def main():
    try:
        measure(arguments())
    except SpiceError as problem:
        sys.exit(f"sampler_trim: {problem}")


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="corner of the locked table, such as tt")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--codes", nargs="*", help="only these codes, printed without the fit")
    parser.add_argument("--steps", type=int, default=15, help="bisection steps")
    parser.add_argument("--seeds", type=int, default=0, help="mismatch seeds 1..N at code +0")
    return parser.parse_args()


def measure(args):
    runner = Runner(Corner.by_hand(args.corner, args.folder))

    if args.seeds:
        sigma_fin = runner.corner.params["vt_sigma_fin"]
        netlist = SAMPLER.read_text()
        copies = "".join(with_mismatch(netlist, sigma_fin, seed, suffix=f"_s{seed}")
                         for seed in range(1, args.seeds + 1))
        (runner.corner.folder / "sampler_seeds.sp").write_text(copies)
        targets = [(f"sampler_s{seed}", "+0") for seed in range(1, args.seeds + 1)]
        found = thresholds(runner, targets, args.steps, ".include sampler_seeds.sp")
        offsets = np.array([found[t] for t in targets])
        for (name, _), value in zip(targets, offsets):
            print(f"offset_{name.split('_')[1]} = {value * 1e3:.3f}")
        print(f"offset_mean = {offsets.mean() * 1e3:.3f}")
        print(f"offset_sigma = {offsets.std(ddof=1) * 1e3:.3f}")
        print(f"offset_worst = {np.abs(offsets).max() * 1e3:.3f}")
        return

    if args.codes:
        found = thresholds(runner, [("sampler", code) for code in args.codes], args.steps)
        for (_, code), value in found.items():
            print(f"threshold_{code.replace('-', 'm').replace('+', 'p')} = {value * 1e3:.3f}")
        return

    found = {code: value for (_, code), value in
             thresholds(runner, [("sampler", code) for code in CODES], args.steps).items()}
    for code in CODES:
        print(f"threshold_{code.replace('-', 'm').replace('+', 'p')} = {found[code] * 1e3:.3f}")
    signed = ["-31", "-16", "-1", "+1", "+16", "+31"]
    magnitude = np.array([int(code) for code in signed])
    values = np.array([found[code] for code in signed])
    slope, intercept = np.polyfit(magnitude, values, 1)
    lsb = -slope
    print(f"lsb = {lsb * 1e3:.3f}")
    print(f"offset_zero = {intercept * 1e3:.3f}")
    print(f"inl_worst = {np.abs(values - (slope * magnitude + intercept)).max() / lsb:.3f}")
    print(f"step_first = {(found['+0'] - found['+1']) * 1e3:.3f}")
    print(f"step_top = {(found['+16'] - found['+31']) / 15 * 1e3:.3f}")
    print(f"range_low = {found['+31'] * 1e3:.3f}")
    print(f"range_high = {found['-31'] * 1e3:.3f}")


if __name__ == "__main__":
    main()
