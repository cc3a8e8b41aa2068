#!/usr/bin/env python3
"""Charge-pump up/down mismatch over vctrl 0.26 to 0.44 V at the PFD and BB codes, over fixed seeds.

Usage: cp.py [--corner NAME [--folder DIR]] [--seeds COUNT]. Under signoff the corner comes from $SIGNOFF_*.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.mismatch import MismatchError, with_mismatch  # noqa: E402
from model.spice import Corner, Runner, SpiceError, read_wrdata, report  # noqa: E402

FIRST_SEED = 1001
SEEDS = 30
SEEDS_PER_DECK = 3
VCTRL = (0.26, 0.44, 0.03)
MID_VCTRL = 0.35

# up dn bup bdn sel_bb hold_mid icp0 icp1 icp2, code 111 for the PFD and 000 for the BB loop
CASES = {
    "pfd_up": "vdd 0 0 0 0 0 vdd vdd vdd",
    "pfd_dn": "0 vdd 0 0 0 0 vdd vdd vdd",
    "bb_up": "0 0 vdd 0 vdd 0 0 0 0",
    "bb_dn": "0 0 0 vdd vdd 0 0 0 0",
}
LOAD = "nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07"


class MeasureError(ValueError):
    pass


# measurement

def mismatch_pct(up, down):
    """|up - down| / mean(up, down) in percent, point by point."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise MeasureError(f"up and down curves of {up.shape} and {down.shape} points")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasureError("currents that are not finite")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("an up or down current that does not flow the right way")
    return 200.0 * np.abs(up - down) / (up + down)


def worst_case(curves):
    """Worst mismatch over seeds, points and modes.

    curves maps (mode, seed) to (up, down) arrays over the swept vctrl. Returns the worst
    figure of each mode and overall, with the seed, mode and point index that gave it."""
    if not curves:
        raise MeasureError("no curves")
    result = {}
    for (mode, seed), (up, down) in sorted(curves.items()):
        values = mismatch_pct(up, down)
        index = int(np.argmax(values))
        if mode not in result or values[index] > result[mode]["pct"]:
            result[mode] = {"pct": float(values[index]), "seed": seed, "point": index}
    worst_mode = max(result, key=lambda mode: result[mode]["pct"])
    return {"modes": result, "worst": dict(result[worst_mode], mode=worst_mode)}


# decks

def subcircuit(text, name):
    """The .subckt NAME ... .ends block of a netlist."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SpiceError(f"no subcircuit {name} in the netlist")
    return match.group(0) + "\n"


def deck(runner, name, case, tag, start_point, split=1):
    """One pump of a die on its own copy of the bias, held at the swept vctrl."""
    lines = [f"* {name}, corner {runner.corner.name}", f".include {runner.corner.header}",
             f".include {tag}_copies.sp", "vsupply vdd 0 {vdd}", f"vctrl vc 0 {MID_VCTRL}",
             f"xbias ib cp t0 t1 t2 t3 mid vdd 0 bias_{tag}"]
    lines += [f"nl{net} {net} {net} 0 0 {LOAD}" for net in ("ib", "t0", "t1", "t2", "t3")]
    lines += ["vm vc out 0", f"xcp {CASES[case]} cp out vdd 0 cp_{tag}", ".options rshunt=1e9"]
    if start_point:
        # The clean die's operating point of the same case starts every seed's Newton iteration.
        names = sorted(start_point)
        lines += [".nodeset " + " ".join(f"v({n})={start_point[n]:.6g}" for n in names[:8])]
        lines += ["+ " + " ".join(f"v({n})={start_point[n]:.6g}" for n in names[k:k + 8])
                  for k in range(8, len(names), 8)]
    else:
        # Without a hint the beta multiplier of the bias sometimes settles nowhere.
        lines += [".options noopiter", ".nodeset v(xbias.nb)=0.27 v(xbias.pb)=0.38"]
    start, stop, step = VCTRL
    lines += [".control"]
    if not start_point:
        lines += ["op", "print all"]
    step /= split
    lines += [f"dc vctrl {start} {stop + step / 10:.4g} {step:.6g}", f"wrdata {name}.txt i(vm)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def node_voltages(log):
    """Node voltages of a 'print all' after an operating point."""
    voltages = {}
    for line in log.splitlines():
        match = re.match(r"^([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            voltages[match.group(1)] = float(match.group(2))
    return voltages


def run_die(runner, tag, copies_text, start_points=None):
    """Up and down currents of each mode over the swept vctrl, one deck a case, and the
    operating point of each case when no start point was given."""
    folder = runner.corner.folder
    (folder / f"{tag}_copies.sp").write_text(copies_text)
    sweep = np.arange(VCTRL[0], VCTRL[1] + VCTRL[2] / 10, VCTRL[2])
    measured, points = {}, {}
    for case in CASES:
        name = f"cp_{tag}_{case}"
        out = folder / f"{name}.txt"
        if out.exists():
            out.unlink()
        start_point = start_points[case] if start_points else None
        split = 1
        try:
            log = runner.execute(name, deck(runner, name, case, tag, start_point))
        except SpiceError:
            # A few dies lose the sweep between two points (the bias core at 0 C); the same
            # sweep in thirds of the step follows them, and its grid points are kept.
            split = 3
            log = runner.execute(name, deck(runner, name, case, tag, start_point, split))
        if not start_points:
            points[case] = node_voltages(log)
            if "out" not in points[case]:
                raise SpiceError(f"{name}: no operating point in the log")
        data = read_wrdata(out, ["i"])
        data = {key: values[::split] for key, values in data.items()}
        if data["time"].shape != sweep.shape or not np.allclose(data["time"], sweep, atol=1e-6):
            raise SpiceError(f"{name}: swept vctrl {data['time']}, expected {sweep}")
        measured[case] = data["i"]
    # the meter's current runs from vctrl into the pump, so it is negative while the pump sources
    currents = {mode: (-measured[f"{mode}_up"], measured[f"{mode}_dn"]) for mode in ("pfd", "bb")}
    return currents, points


def run(corner, runner, count):
    text = corner.netlist.read_text()
    cells = subcircuit(text, "bias") + subcircuit(text, "cp")
    sigma = corner.params.get("vt_sigma_fin")
    if not sigma:
        raise SpiceError("no vt_sigma_fin for this corner")

    # clean die for the nominal currents
    nominal, points = run_die(runner, "clean", cells.replace(".subckt bias ", ".subckt bias_clean ")
                              .replace(".subckt cp ", ".subckt cp_clean "))
    index = int(round((MID_VCTRL - VCTRL[0]) / VCTRL[2]))

    curves = {}
    for seed in range(FIRST_SEED, FIRST_SEED + count):
        tag = f"s{seed}"
        measured, _ = run_die(runner, tag, with_mismatch(cells, sigma, seed, suffix=f"_{tag}"), points)
        for mode, pair in measured.items():
            curves[(mode, seed)] = pair
    worst = worst_case(curves)

    figures = {
        "mismatch_pct": worst["worst"]["pct"],
        "mismatch_pfd_pct": worst["modes"]["pfd"]["pct"],
        "mismatch_bb_pct": worst["modes"]["bb"]["pct"],
        "mismatch_pfd_seed": worst["modes"]["pfd"]["seed"],
        "mismatch_bb_seed": worst["modes"]["bb"]["seed"],
        "mismatch_pfd_vctrl_v": VCTRL[0] + VCTRL[2] * worst["modes"]["pfd"]["point"],
        "mismatch_bb_vctrl_v": VCTRL[0] + VCTRL[2] * worst["modes"]["bb"]["point"],
        "mismatch_clean_pfd_pct": float(np.max(mismatch_pct(*nominal["pfd"]))),
        "mismatch_clean_bb_pct": float(np.max(mismatch_pct(*nominal["bb"]))),
        "pfd_ua": float(np.mean([c[index] for c in nominal["pfd"]]) * 1e6),
        "bb_ua": float(np.mean([c[index] for c in nominal["bb"]]) * 1e6),
        "seeds": count,
        "first_seed": FIRST_SEED,
        "cpu_s": runner.cpu,
    }
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    parser.add_argument("--folder", help="scratch folder of a run by hand (default build/cp/CORNER)")
    parser.add_argument("--seeds", type=int, default=SEEDS, help=f"seed count (default {SEEDS})")
    args = parser.parse_args()
    if args.seeds < 1:
        parser.error("--seeds must be at least 1")

    def work():
        if args.folder and args.corner:
            corner = Corner.by_hand(args.corner, args.folder)
        else:
            corner = Corner.for_bench("cp", args.corner)
        return run(corner, Runner(corner), args.seeds)

    return report("cp", work, (SpiceError, MeasureError, MismatchError))


if __name__ == "__main__":
    sys.exit(main())
