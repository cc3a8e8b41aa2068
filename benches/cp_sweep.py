#!/usr/bin/env python3
"""Charge-pump up/down mismatch over vctrl 0.26 to 0.44 V with random threshold offsets.

Usage: cp_sweep.py FOLDER [SEEDS]. FOLDER holds header.spice and .spiceinit from corner.py.
Each seed gives every device of a copy of circuits/cp.sp a delvtrand drawn from
N(0, vt_sigma_fin / sqrt(fins)), and the pump is measured at the PFD and BB codes.
"""
import math
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIRST_SEED = 1001


def header_param(header, name):
    match = re.search(rf"^\.param {name}=(\S+)", header.read_text(), re.M)
    return float(match.group(1))


def with_mismatch(netlist, sigma, seed):
    draw = random.Random(seed)
    lines = []
    for line in netlist.splitlines():
        if line.startswith("N"):
            params = dict(t.split("=", 1) for t in line.split() if "=" in t)
            fins = float(params["nfin"]) * float(params.get("nf", 1)) * float(params.get("m", 1))
            line += f" delvtrand={draw.gauss(0.0, sigma / math.sqrt(fins)):.5f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


DECK = """cp mismatch seed {seed}
.include header.spice
.include {bias}
.include cp_seed.sp
Vsupply vdd 0 pwl(0 0 0.5u {{vdd}})
Vground vss 0 0
Vlow lo 0 0
Xbias ib0 ib1 ib2 ib3 ib4 ib5 vmid vdd vss bias
Nl4 ib4 ib4 vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Nl5 ib5 ib5 vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
Vctrl vc 0 pwl(0 0.26 2u 0.26 4u 0.44)
Vm0 vc o0 0
Vm1 vc o1 0
Vm2 vc o2 0
Vm3 vc o3 0
Xpfd_up vdd lo lo lo lo lo vdd vdd vdd ib0 o0 vdd vss cp
Xpfd_dn lo vdd lo lo lo lo vdd vdd vdd ib1 o1 vdd vss cp
Xbb_up lo lo vdd lo vdd lo lo lo lo ib2 o2 vdd vss cp
Xbb_dn lo lo lo vdd vdd lo lo lo lo ib3 o3 vdd vss cp
.tran 2n 4u uic
.control
run
let iup_pfd = -i(Vm0)
let idn_pfd = i(Vm1)
let iup_bb = -i(Vm2)
let idn_bb = i(Vm3)
let mis_pfd = 200 * abs(iup_pfd - idn_pfd) / (iup_pfd + idn_pfd)
let mis_bb = 200 * abs(iup_bb - idn_bb) / (iup_bb + idn_bb)
meas tran mismatch_pfd max mis_pfd from=2u to=4u
meas tran mismatch_bb max mis_bb from=2u to=4u
meas tran iup_pfd_mid find iup_pfd at=3u
meas tran iup_bb_mid find iup_bb at=3u
.endc
.end
"""


def run_seed(folder, seed, sigma):
    (folder / "cp_seed.sp").write_text(with_mismatch((ROOT / "circuits/cp.sp").read_text(), sigma, seed))
    (folder / "cp_seed_bench.sp").write_text(DECK.format(seed=seed, bias=ROOT / "circuits/bias.sp"))
    out = subprocess.run(["ngspice", "-b", "cp_seed_bench.sp"], cwd=folder, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", out.stdout, re.M))
    if "failed" in out.stdout or "mismatch_bb" not in figures:
        sys.exit(f"cp_sweep: seed {seed} did not simulate")
    return {key: float(value) for key, value in figures.items()}


def main():
    folder = Path(sys.argv[1]).resolve()
    count = int(sys.argv[2]) if len(sys.argv) > 2 else 30
    sigma = header_param(folder / "header.spice", "vt_sigma_fin")
    results = []
    for seed in range(FIRST_SEED, FIRST_SEED + count):
        figures = run_seed(folder, seed, sigma)
        results.append(figures)
        print(f"seed_{seed}_mismatch_pfd_pct = {figures['mismatch_pfd']:.3f}")
        print(f"seed_{seed}_mismatch_bb_pct = {figures['mismatch_bb']:.3f}", flush=True)
    print(f"seeds = {count}")
    print(f"first_seed = {FIRST_SEED}")
    print(f"mismatch_pfd_pct = {max(r['mismatch_pfd'] for r in results):.3f}")
    print(f"mismatch_bb_pct = {max(r['mismatch_bb'] for r in results):.3f}")


if __name__ == "__main__":
    main()
