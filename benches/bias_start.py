#!/usr/bin/env python3
"""Bias start-up from a 0 V supply ramp, clean and over fixed seeds, at 0 C and 100 C.

Usage: bias_start.py [--corner NAME [--folder DIR]] [--seeds COUNT]. Under signoff the corner comes from $SIGNOFF_*.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.mismatch import MismatchError, with_mismatch  # noqa: E402
from model.spice import Corner, Runner, SpiceError, report, subckt_text  # noqa: E402

FIRST_SEED = 1001
SEEDS = 30
SEEDS_PER_DECK = 16
TEMPERATURES = (0, 100)

# supply ramp and read-out
RAMP = 1e-6
STOP = 2e-6
STEP = 2e-9
SETTLED_FROM = 1.8e-6

# judgement
# A core under a tenth of nominal has not started: offsets alone leave a started core above 2 uA.
NOMINAL = 10e-6
START_FRACTION = 0.1
STARTUP_BOUND = 0.01 * NOMINAL
START_LEVEL = 0.9

CORE_DEVICE = "nnref"
STARTUP_DEVICE = "nnstart"
LOAD = "nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07"
VMID_LOAD = "2p"


class MeasureError(ValueError):
    pass


# measurement

def settled(time, values, start=SETTLED_FROM):
    """Lowest and highest value from start to the end of the run."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError(f"a wave of {values.shape} points against a time axis of {time.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("values that are not finite")
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before the settled window at {start:.4g} s")
    return float(np.min(values[window])), float(np.max(values[window]))


def start_time(time, core, level=START_LEVEL, start=SETTLED_FROM):
    """When the core current last rises through level times its settled lowest value."""
    low, _ = settled(time, core, start)
    if not low > 0:
        raise MeasureError("no settled core current to time the start against")
    target = level * low
    below = np.nonzero(np.asarray(core) < target)[0]
    if below.size == 0:
        return float(time[0])
    index = int(below[-1])
    if index + 1 >= len(time):
        raise MeasureError("the core current is below its start level at the end of the run")
    t0, t1 = time[index], time[index + 1]
    c0, c1 = core[index], core[index + 1]
    return float(t0 + (target - c0) * (t1 - t0) / (c1 - c0))


def judge(ends, nominal=NOMINAL, fraction=START_FRACTION, bound=STARTUP_BOUND):
    """Seeds that did not start and seeds whose start-up device still conducts, with the worsts.

    ends maps (temperature, seed) to {"core_a": lowest settled core current, "startup_a": highest
    settled start-up current, "vmid_v": settled vmid, "start_s": start time}. A die fails to start
    when its core carries less than fraction of nominal, and its start-up is on when that device
    carries more than bound."""
    if not ends:
        raise MeasureError("no dies to judge")
    failed, conducting = set(), set()
    for (temperature, seed), end in ends.items():
        for key in ("core_a", "startup_a", "vmid_v", "start_s"):
            if key not in end or not np.isfinite(end[key]):
                raise MeasureError(f"die {seed} at {temperature} C has no {key}")
        if end["core_a"] < fraction * nominal:
            failed.add(seed)
        if abs(end["startup_a"]) > bound:
            conducting.add(seed)
    core = min(ends, key=lambda key: ends[key]["core_a"])
    startup = max(ends, key=lambda key: abs(ends[key]["startup_a"]))
    slowest = max(ends, key=lambda key: ends[key]["start_s"])
    return {
        "failed": sorted(failed),
        "conducting": sorted(conducting),
        "core_min": (ends[core]["core_a"], *core),
        "startup_max": (abs(ends[startup]["startup_a"]), *startup),
        "start_max": (ends[slowest]["start_s"], *slowest),
        "core_max": max(end["core_a"] for end in ends.values()),
        "vmid_min": min(end["vmid_v"] for end in ends.values()),
        "vmid_max": max(end["vmid_v"] for end in ends.values()),
    }


# decks

def subcircuit(text, name):
    """The .subckt NAME ... .ends block of a netlist, and its ports."""
    body = subckt_text(text, name)
    ports = [token for token in body.splitlines()[0].split()[2:] if "=" not in token]
    return body, ports


def multiplier(text, device):
    """The m of a device in a subcircuit's text, since ngspice reads an OSDI device's ids per unit."""
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == device:
            found = [token.split("=", 1)[1] for token in tokens[1:] if token.lower().startswith("m=")]
            if not found:
                return 1
            try:
                value = float(found[-1])
            except ValueError:
                raise SpiceError(f"garbled m of {device}: {line}") from None
            if not value >= 1 or value != int(value):
                raise SpiceError(f"m of {device} is not a whole count: {line}")
            return int(value)
    raise SpiceError(f"no device {device} in the bias")


def instance(tag, ports):
    """One die of the bias with a diode on each current output and the loop filter's load on vmid."""
    nets, lines = [], []
    for port in ports:
        if port == "vdd":
            nets.append("vdd")
        elif port == "vss":
            nets.append("0")
        elif port == "vmid":
            nets.append(f"vmid_{tag}")
            lines.append(f"cmid_{tag} vmid_{tag} 0 {VMID_LOAD}")
        elif port.startswith("ib_"):
            nets.append(f"{port}_{tag}")
            lines += [f"vm_{port}_{tag} {port}_{tag} d_{port}_{tag} 0",
                      f"nload_{port}_{tag} d_{port}_{tag} d_{port}_{tag} 0 0 {LOAD}"]
        else:
            raise SpiceError(f"bias port {port} is neither a current output, vmid nor a supply")
    if "vmid" not in ports:
        raise SpiceError("the bias has no vmid port")
    return [f"x{tag} {' '.join(nets)} bias_{tag}"] + lines


def waves_of(tag):
    return {f"core_{tag}": f"@n.x{tag}.{CORE_DEVICE}[ids]",
            f"startup_{tag}": f"@n.x{tag}.{STARTUP_DEVICE}[ids]",
            f"vmid_{tag}": f"v(vmid_{tag})"}


def deck(runner, name, copies, tags, ports):
    lines = [f"* {name}, corner {runner.corner.name}", f".include {runner.corner.header}",
             f".include {copies}", f"vsupply vdd 0 pwl(0 0 {RAMP:.4g} {{vdd}})"]
    for tag in tags:
        lines += instance(tag, ports)
    waves = {}
    for tag in tags:
        waves.update(waves_of(tag))
    lines += [".options method=gear rshunt=1e9", ".control", "save " + " ".join(waves.values()),
              f"tran {STEP:.3g} {STOP:.4g}", f"wrdata {name}.txt {' '.join(waves.values())}",
              ".endc", ".end", ""]
    return "\n".join(lines), waves


def run_group(runner, name, copies, tags, ports, counts):
    text, waves = deck(runner, name, copies, tags, ports)
    data = runner.run(name, text, waves, STOP)
    ends = {}
    for tag in tags:
        core = data[f"core_{tag}"] * counts[CORE_DEVICE]
        core_low, _ = settled(data["time"], core)
        startup_low, startup_high = settled(data["time"], data[f"startup_{tag}"] * counts[STARTUP_DEVICE])
        _, vmid = settled(data["time"], data[f"vmid_{tag}"])
        ends[tag] = {"core_a": core_low,
                     "startup_a": max(abs(startup_low), abs(startup_high)),
                     "vmid_v": vmid,
                     "start_s": start_time(data["time"], core) if core_low > 0 else float(STOP)}
    return ends


def run(corner, runner, count):
    text, ports = subcircuit(corner.netlist.read_text(), "bias")
    counts = {device: multiplier(text, device) for device in (CORE_DEVICE, STARTUP_DEVICE)}
    sigma = corner.params.get("vt_sigma_fin")
    if not sigma:
        raise SpiceError("no vt_sigma_fin for this corner")
    seeds = list(range(FIRST_SEED, FIRST_SEED + count))

    # the clean die and every seed's copy, each renamed
    parts = [text.replace(".subckt bias ", ".subckt bias_clean ", 1)
             .replace(".ends bias", ".ends bias_clean", 1)]
    parts += [with_mismatch(text, sigma, seed, suffix=f"_s{seed}") for seed in seeds]
    copies = corner.folder / "bias_start_copies.sp"
    copies.write_text("".join(parts))

    ends, clean = {}, {}
    for temperature in TEMPERATURES:
        varied = corner.varied(f"bias_{temperature}c", temp=temperature)
        hot_runner = Runner(varied)
        tags = ["clean"] + [f"s{seed}" for seed in seeds]
        for first in range(0, len(tags), SEEDS_PER_DECK):
            group = tags[first:first + SEEDS_PER_DECK]
            found = run_group(hot_runner, f"bias_start_{temperature}c_{first // SEEDS_PER_DECK}",
                              copies.name, group, ports, counts)
            for tag, end in found.items():
                if tag == "clean":
                    clean[temperature] = end
                else:
                    ends[(temperature, int(tag[1:]))] = end
        runner.cpu += hot_runner.cpu

    for temperature, end in clean.items():
        if end["core_a"] < START_FRACTION * NOMINAL or end["startup_a"] > STARTUP_BOUND:
            raise MeasureError(f"the clean die does not start cleanly at {temperature} C: "
                               f"core {end['core_a'] * 1e6:.3g} uA, start-up {end['startup_a'] * 1e9:.3g} nA")
    verdict = judge(ends)
    for label, seeds_found in (("do not start", verdict["failed"]),
                               ("keep the start-up on", verdict["conducting"])):
        if seeds_found:
            print(f"bias_start: seeds that {label}: {' '.join(str(s) for s in seeds_found)}", file=sys.stderr)

    cold, hot = TEMPERATURES
    return {
        "failed_seeds": len(verdict["failed"]),
        "startup_on_seeds": len(verdict["conducting"]),
        "core_min_ua": verdict["core_min"][0] * 1e6,
        "core_min_temp_c": verdict["core_min"][1],
        "core_min_seed": verdict["core_min"][2],
        "core_max_ua": verdict["core_max"] * 1e6,
        "startup_max_na": verdict["startup_max"][0] * 1e9,
        "startup_max_temp_c": verdict["startup_max"][1],
        "startup_max_seed": verdict["startup_max"][2],
        "start_max_us": verdict["start_max"][0] * 1e6,
        "vmid_cold_v": clean[cold]["vmid_v"],
        "vmid_hot_v": clean[hot]["vmid_v"],
        "vmid_seed_min_v": verdict["vmid_min"],
        "vmid_seed_max_v": verdict["vmid_max"],
        "core_cold_ua": clean[cold]["core_a"] * 1e6,
        "core_hot_ua": clean[hot]["core_a"] * 1e6,
        "startup_clean_na": max(clean[cold]["startup_a"], clean[hot]["startup_a"]) * 1e9,
        "seeds": count,
        "first_seed": FIRST_SEED,
        "cpu_s": runner.cpu,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    parser.add_argument("--folder", help="scratch folder of a run by hand (default build/bias_start/CORNER)")
    parser.add_argument("--seeds", type=int, default=SEEDS, help=f"seed count (default {SEEDS})")
    args = parser.parse_args()
    if args.seeds < 1:
        parser.error("--seeds must be at least 1")

    def work():
        if args.folder and args.corner:
            corner = Corner.by_hand(args.corner, args.folder)
        else:
            corner = Corner.for_bench("bias_start", args.corner)
        return run(corner, Runner(corner), args.seeds)

    return report("bias_start", work, (SpiceError, MeasureError, MismatchError))


if __name__ == "__main__":
    sys.exit(main())
