#!/usr/bin/env python3
"""Charge-pump up/down mismatch over vctrl 0.26 to 0.44 V at the PFD and BB codes, over fixed seeds,
at the corner and at 0 C, and at slow the BB code over a longer run of seeds.

Usage: cp.py [--corner NAME [--folder DIR]] [--seeds COUNT]. Under signoff the corner comes from $SIGNOFF_*.
"""
import argparse
import re
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.mismatch import MismatchError, with_mismatch  # noqa: E402
from model.spice import Corner, Runner, SpiceError, report, side_by_side, subckt_text  # noqa: E402

FIRST_SEED = 1001
SEEDS = 30
# The bang-bang code's tail: 30 seeds put the limit about two sigma out and never reached the
# dies that missed it, so at slow the BB cases run on to the last of 300 seeds, four decks at a
# time, since they would otherwise be the longest chain of the benches stage.
TAIL_SEEDS = 300
TAIL_CORNERS = ("slow",)
TAIL_SLOTS = 4
VCTRL = (0.26, 0.44, 0.03)
MID_VCTRL = 0.35
COLD = 0

# up dn bup bdn sel_bb hold_mid icp0 icp1 icp2, code 111 for the PFD and 000 for the BB loop
CASES = {
    "pfd_up": "vdd 0 0 0 0 0 vdd vdd vdd",
    "pfd_dn": "0 vdd 0 0 0 0 vdd vdd vdd",
    "bb_up": "0 0 vdd 0 vdd 0 0 0 0",
    "bb_dn": "0 0 0 vdd vdd 0 0 0 0",
}
BIAS_NETS = {"ib_cp": "cp", "vmid": "mid"}
SHARED_NETS = {"vdd": "vdd", "vss": "0"}
STARTED = 0.25
LOST = ("operating point could not be simulated", "dc simulation(s) aborted")
BIAS_PORTS = ("ib_ctle", "ib_cp", "vmid", "vdd", "vss")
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

def ports(text, name):
    """Port names on the .subckt line of a netlist."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SpiceError(f"no subcircuit {name} in the netlist")
    return [port for port in match.group(1).split() if "=" not in port]


def bias_instance(names, tag, case):
    """A case's bias instance line and a diode load on each of its outputs but ib_cp."""
    nets, loads = [], []
    for port in names:
        if port in SHARED_NETS:
            nets.append(SHARED_NETS[port])
        elif port in BIAS_NETS:
            nets.append(f"{BIAS_NETS[port]}_{case}")
        elif port.startswith("ib_"):
            net = f"{port}_{case}"
            nets.append(net)
            loads.append(f"nl{net} {net} {net} 0 0 {LOAD}")
        else:
            raise SpiceError(f"bias port {port} has no net in the pump bench")
    missing = (set(BIAS_NETS) | set(SHARED_NETS)) - set(names)
    if missing:
        raise SpiceError(f"bias has no port {', '.join(sorted(missing))}")
    return [f"xbias_{case} {' '.join(nets)} bias_{tag}"] + loads


def deck(name, header, tag, case, bias_ports=BIAS_PORTS, downward=False):
    """One case of a die, the pump on its own copy of the bias, held at the swept vctrl.

    Downward, vctrl follows the negated sweep of a source, so the columns still run upwards."""
    lines = [f"* {name}", f".include {header}", f".include {tag}_copies.sp", "vsupply vdd 0 {vdd}"]
    start, stop, step = VCTRL
    if downward:
        lines += [f"vsweep sweep 0 {-MID_VCTRL}", "evctrl vc 0 sweep 0 -1"]
        sweep = f"dc vsweep {-stop} {-start + step / 10:.4g} {step:.6g}"
    else:
        lines += [f"vctrl vc 0 {MID_VCTRL}"]
        sweep = f"dc vctrl {start} {stop + step / 10:.4g} {step:.6g}"
    lines += bias_instance(bias_ports, tag, case)
    lines += [f"vm_{case} vc out_{case} 0", f"xcp_{case} {CASES[case]} cp_{case} out_{case} vdd 0 cp_{tag}"]
    # No rshunt: 1 Gohm on each node, as the other runners set it, moved the bang-bang mismatch
    # by 2 % and 10 Gohm by 0.4 %. Newton gets 200 iterations a point of the sweep, since at 50
    # a die at 0 C fell back to gmin stepping between two points.
    lines += [".options itl2=200", ".control", sweep, f"wrdata {name}.txt i(vm_{case}) v(mid_{case})",
              ".endc", ".end", ""]
    return "\n".join(lines)


def upward(data):
    """Columns of a downward sweep in the order of vctrl."""
    return {key: (-values[::-1] if key == "time" else values[::-1]) for key, values in data.items()}


def sweep_points():
    return np.arange(VCTRL[0], VCTRL[1] + VCTRL[2] / 10, VCTRL[2])


def case_current(data, vdd, name="case"):
    """The meter's current over the swept vctrl, failing where the bias did not start."""
    sweep = sweep_points()
    if data["time"].shape != sweep.shape or not np.allclose(data["time"], sweep, atol=1e-6):
        raise SpiceError(f"{name}: swept vctrl {data['time']}, expected {sweep}")
    low = float(np.min(data["mid"]))
    if not low > STARTED * vdd:
        raise SpiceError(f"{name}: the bias did not start (vmid {low:.3f} V)")
    return data["i"]


def run_die(runner, tag, copies_text, bias_ports=BIAS_PORTS, reversed_sweeps=None, modes=("pfd", "bb")):
    """Up and down currents of each mode over the swept vctrl, one deck a case; None when a case
    finds no operating point."""
    folder = runner.corner.folder
    (folder / f"{tag}_copies.sp").write_text(copies_text)
    measured = {}
    for case in (f"{mode}_{side}" for mode in modes for side in ("up", "dn")):
        name = f"cp_{tag}_{case}"
        data = None
        for downward in (False, True):
            try:
                data = runner.run(name, deck(name, runner.corner.header, tag, case, bias_ports, downward),
                                  ["i", "mid"])
            except SpiceError:
                if not lost_operating_point(folder / f"{name}.log"):
                    raise
                # A die that loses the sweep from 0.26 V is swept again from 0.44 V, where
                # ngspice's continuation found the dies met so far.
                continue
            if downward:
                data = upward(data)
                if reversed_sweeps is not None:
                    reversed_sweeps.append(name)
            break
        if data is None:
            return None
        measured[case] = case_current(data, runner.corner.vdd, name)
    # the meter's current runs from vctrl into the pump, so it is negative while the pump sources
    return {mode: (-measured[f"{mode}_up"], measured[f"{mode}_dn"]) for mode in modes}


def lost_operating_point(log):
    """Whether an ngspice log says the operating point was not found."""
    try:
        text = Path(log).read_text(errors="replace").lower()
    except FileNotFoundError:
        raise SpiceError(f"no log {log}") from None
    return any(sign in text for sign in LOST)


def run_seeds(runner, cells, sigma, seeds, bias_ports, prefix, reversed_sweeps, modes=("pfd", "bb")):
    """Curves of each mode and seed, and the seeds whose die found no operating point. The dies go
    side by side, and the runner's slots say how many of their decks run at once."""
    swept = {seed: [] for seed in seeds}
    dies = side_by_side([lambda seed=seed: run_die(runner, f"{prefix}{seed}",
                                                   with_mismatch(cells, sigma, seed, suffix=f"_{prefix}{seed}"),
                                                   bias_ports, swept[seed], modes)
                         for seed in seeds])
    reversed_sweeps.extend(name for seed in seeds for name in swept[seed])
    curves = {(mode, seed): pair for seed, measured in zip(seeds, dies) if measured is not None
              for mode, pair in measured.items()}
    return curves, [seed for seed, measured in zip(seeds, dies) if measured is None]


def tail_seeds(count):
    """Seeds of the bang-bang tail that the corner's own run did not cover."""
    return list(range(FIRST_SEED + count, FIRST_SEED + TAIL_SEEDS))


def run(corner, runner, count):
    text = corner.netlist.read_text()
    cells = subckt_text(text, "bias") + subckt_text(text, "cp")
    bias_ports = ports(text, "bias")
    sigma = corner.params.get("vt_sigma_fin")
    if not sigma:
        raise SpiceError("no vt_sigma_fin for this corner")

    # clean die for the nominal currents
    reversed_sweeps = []
    nominal = run_die(runner, "clean", cells.replace(".subckt bias ", ".subckt bias_clean ")
                      .replace(".subckt cp ", ".subckt cp_clean "), bias_ports, reversed_sweeps)
    if nominal is None:
        raise SpiceError("no operating point for the clean die")
    index = int(round((MID_VCTRL - VCTRL[0]) / VCTRL[2]))

    # seeds at the corner
    seeds = list(range(FIRST_SEED, FIRST_SEED + count))
    curves, lost = run_seeds(runner, cells, sigma, seeds, bias_ports, "s", reversed_sweeps)
    if lost:
        raise SpiceError(f"no operating point for seeds {', '.join(map(str, lost))}")
    worst = worst_case(curves)

    # seeds at 0 C, unless the corner is cold already
    if runner.corner.temp == COLD:
        cold_curves, cold_lost = curves, lost
    else:
        cold = Runner(runner.corner.varied("cold", temp=COLD))
        cold_curves, cold_lost = run_seeds(cold, cells, sigma, seeds, bias_ports, "cold", reversed_sweeps)
        runner.cpu += cold.cpu
    # the bang-bang code over the tail's seeds
    tail = None
    if corner.name in TAIL_CORNERS:
        tail_runner = Runner(runner.corner, threading.BoundedSemaphore(TAIL_SLOTS))
        tail_curves, tail_lost = run_seeds(tail_runner, cells, sigma, tail_seeds(count), bias_ports, "t",
                                           reversed_sweeps, modes=("bb",))
        runner.add(tail_runner)
        if tail_lost:
            raise SpiceError(f"no operating point for tail seeds {', '.join(map(str, tail_lost))}")
        tail_curves.update({key: pair for key, pair in curves.items()
                            if key[0] == "bb" and key[1] < FIRST_SEED + TAIL_SEEDS})
        tail = worst_case(tail_curves)["modes"]["bb"]

    if reversed_sweeps:
        print(f"cp: swept from the top for {', '.join(reversed_sweeps)}", file=sys.stderr)
    if cold_lost:
        print(f"cp: no operating point at {COLD} C for seeds {', '.join(map(str, cold_lost))}", file=sys.stderr)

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
        "cold_lost_seeds": len(cold_lost),
        "reversed_sweeps": len(reversed_sweeps),
        "seeds": count,
        "first_seed": FIRST_SEED,
        "cpu_s": runner.cpu,
    }
    if cold_curves:
        figures["cold_mismatch_pct"] = worst_case(cold_curves)["worst"]["pct"]
    if tail is not None:
        figures.update({"bb_tail_pct": tail["pct"], "bb_tail_seed": tail["seed"],
                        "bb_tail_vctrl_v": VCTRL[0] + VCTRL[2] * tail["point"], "bb_tail_seeds": TAIL_SEEDS})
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
