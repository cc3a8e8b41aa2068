#!/usr/bin/env python3
"""Charge-pump up/down mismatch over vctrl 0.26 to 0.44 V with random threshold offsets.

Usage: cp_sweep.py CORNER FOLDER [SEEDS]. Each seed runs a copy of circuits/cp.sp with a
delvtrand on every device (model/mismatch.py), measured at the PFD and BB codes.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.mismatch import with_mismatch  # noqa: E402
from model.spice import Corner, Runner, SpiceError  # noqa: E402

FIRST_SEED = 1001
FIGURES = ("mismatch_pfd", "mismatch_bb", "iup_pfd_mid", "iup_bb_mid")

DECK = """cp mismatch seed {seed}
{includes}
.include cp_copy.sp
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
Xpfd_up vdd lo lo lo lo lo vdd vdd vdd ib0 o0 vdd vss cp_s{seed}
Xpfd_dn lo vdd lo lo lo lo vdd vdd vdd ib1 o1 vdd vss cp_s{seed}
Xbb_up lo lo vdd lo vdd lo lo lo lo ib2 o2 vdd vss cp_s{seed}
Xbb_dn lo lo lo vdd vdd lo lo lo lo ib3 o3 vdd vss cp_s{seed}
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
print mismatch_pfd mismatch_bb iup_pfd_mid iup_bb_mid
.endc
.end
"""


def run_seed(runner, seed):
    sigma = runner.corner.params["vt_sigma_fin"]
    netlist = (ROOT / "circuits" / "cp.sp").read_text()
    (runner.corner.folder / "cp_copy.sp").write_text(with_mismatch(netlist, sigma, seed,
                                                                   suffix=f"_s{seed}"))
    figures = runner.figures("cp_seed_bench", DECK.format(seed=seed, includes=runner.includes()))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SpiceError(f"seed {seed}: no {', '.join(missing)} in the log")
    return figures


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    count = int(sys.argv[3]) if len(sys.argv) > 3 else 30
    results = []
    try:
        runner = Runner(Corner.by_hand(sys.argv[1], sys.argv[2]))
        for seed in range(FIRST_SEED, FIRST_SEED + count):
            figures = run_seed(runner, seed)
            results.append(figures)
            print(f"seed_{seed}_mismatch_pfd_pct = {figures['mismatch_pfd']:.3f}")
            print(f"seed_{seed}_mismatch_bb_pct = {figures['mismatch_bb']:.3f}", flush=True)
    except SpiceError as problem:
        sys.exit(f"cp_sweep: {problem}")
    print(f"seeds = {count}")
    print(f"first_seed = {FIRST_SEED}")
    print(f"mismatch_pfd_pct = {max(r['mismatch_pfd'] for r in results):.3f}")
    print(f"mismatch_bb_pct = {max(r['mismatch_bb'] for r in results):.3f}")


if __name__ == "__main__":
    main()
