"""Charge per bang-bang vote through bbpd and cp, the PFD's reset width and the filter's switches."""
import math
import re

import numpy as np

from model.spice import SpiceError

CYCLE = 250e-12
PHASE = CYCLE / 8
CLOCK_START = 100e-12
EDGE = 15e-12
CLOCK_TO_Q = 40e-12
BB_CODE = "000"

# vote runs: after two quiet cycles, each set of voting pairs votes up in one cycle and down in
# the next but one, each vote cycle followed by a quiet one, so up and down balance as in lock
SETTLE_CYCLES = 2

# A 5 ps step reads every window within 3 aC of a 2 ps one at tt, in two thirds of the CPU time.
VOTE_STEP = 5e-12

# bbpd ORs the pairs' windows, so the pump sees only the shape of bup. One set stands for the sets
# of its size that give the same shape, by rotation or because their windows join: (0, 2) makes the
# single 250 ps pulse of (0, 1, 2), and (0, 1, 3) the 312.5 ps of all four (within 1.6 % in the
# block run at tt). Each size is a weighted mean over the shapes of its sets.
VOTE_SETS = {1: {(0,): 1.0},
             2: {(0, 1): 0.5, (0, 1, 2): 0.5},
             3: {(0, 1, 2): 0.5, (0, 1, 2, 3): 0.5},
             4: {(0, 1, 2, 3): 1.0}}

# A cycle's windows open about 190 ps after its ck0 source edge and the last closes about 510 ps
# after it, so each measured window starts half a cycle late.
WINDOW_DELAY = 0.5

# quiet-cycle charge below this share of one vote is reported as zero
IDLE_NEGLIGIBLE = 0.01

# PFD run: ref and fb from one source, the second edge measured
PFD_PERIOD = 1e-9
PFD_FIRST = 200e-12

# resistances
HOLD_STEP = 10e-3
SWITCH_STEP = 10e-3
SWITCH_VOLTS = (0.20, 0.50, 0.05)

# Capacitance on vctrl from its admittance at 100 MHz, where R1 hides C1 (R1 adds about 9 fF)
CAPACITANCE_FREQUENCY = 100e6

LOAD = "nmos_lvt l=21n nfin=8 asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07"

DRIVER = [
    ".subckt bench_driver a y vdd vss",
    "Nn1 m a vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07",
    "Np1 m a vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07",
    "Nn2 y m vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07",
    "Np2 y m vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07",
    "Cm m vss {cwire}",
    ".ends bench_driver",
]


class ChargeError(ValueError):
    pass


# vote streams

def vote_sets():
    """Every measured set of voting pairs, once each, in run order."""
    return sorted({pairs for sets in VOTE_SETS.values() for pairs in sets}, key=lambda pairs: (len(pairs), pairs))


def vote_levels(cycles):
    """Data and edge levels per cycle for a list of (direction, voting pairs), one per cycle.

    The serial bit after bit 4n+i flips where pair i votes in cycle n. An up vote (early) has the
    edge sample equal the next bit, a down vote (late) the bit before. Returns two arrays of
    shape (cycles, 4)."""
    bits = [0]
    data, edges = [], []
    for direction, pairs in cycles:
        if direction not in ("idle", "up", "down"):
            raise ChargeError(f"unknown vote direction {direction!r}")
        if any(pair not in range(4) for pair in pairs) or (direction == "idle") != (not pairs):
            raise ChargeError(f"bad voting pairs {pairs} for {direction}")
        row_data, row_edges = [], []
        for i in range(4):
            current = bits[-1]
            following = current ^ (i in pairs)
            bits.append(following)
            row_data.append(current)
            row_edges.append(following if direction == "up" else current)
        data.append(row_data)
        edges.append(row_edges)
    return np.array(data, dtype=int), np.array(edges, dtype=int)


def votes(data, edges):
    """Early and late votes per cycle and pair from the levels, as bbpd forms them: pair 3 compares
    with the next cycle's d0, so the last cycle's pair 3 has no vote."""
    data = np.asarray(data, dtype=int)
    edges = np.asarray(edges, dtype=int)
    following = np.concatenate([data[:, 1:], np.vstack([data[1:, :1], data[-1:, :1]])], axis=1)
    early = data != edges
    late = edges != following
    early[-1, 3] = late[-1, 3] = False
    return early, late


def run_cycles():
    """(direction, voting pairs) of every cycle of the vote run, and the first cycle of each
    measured window: (direction, pairs) -> cycle, and "idle" for the quiet cycles at the end."""
    quiet = ("idle", ())
    cycles = [quiet] * SETTLE_CYCLES
    starts = {}
    for pairs in vote_sets():
        for direction in ("up", "down"):
            starts[(direction, pairs)] = len(cycles)
            cycles += [(direction, pairs), quiet]
    starts["idle"] = len(cycles)
    cycles += [quiet] * (2 + math.ceil(WINDOW_DELAY))
    return cycles, starts


def pwl(changes, first, vdd):
    """A PWL text that starts at level first (0 or 1) and steps at each (time, level)."""
    points = [f"0 {first * vdd:.4g}"]
    level = first
    for time, new in changes:
        if new != level:
            points.append(f"{time:.6g} {level * vdd:.4g} {time + EDGE:.6g} {new * vdd:.4g}")
            level = new
    return "pwl(" + " ".join(points) + ")"


def vote_deck(vmid, vdd):
    """bbpd and cp at the BB code, vctrl held at vmid by vhold. The eight clock phases, 31.25 ps
    apart, each pass two kit inverters; data and edge levels step CLOCK_TO_Q after their phase."""
    cycles, _ = run_cycles()
    data, edges = vote_levels(cycles)
    lines = ["vsupply vdd 0 {vdd}", *DRIVER]
    for k in range(8):
        delay = CLOCK_START + k * PHASE
        lines += [f"vsck{k} sck{k} 0 pulse(0 {{vdd}} {delay:.6g} {EDGE:.3g} {EDGE:.3g} "
                  f"{CYCLE / 2 - EDGE:.6g} {CYCLE:.6g})",
                  f"xdck{k} sck{k} ck{k} vdd 0 bench_driver", f"cw_ck{k} ck{k} 0 {{cwire}}"]
    for name, levels, offset in (("d", data, 0), ("e", edges, 1)):
        for i in range(4):
            sampled = CLOCK_START + (2 * i + offset) * PHASE + CLOCK_TO_Q
            changes = [(sampled + n * CYCLE, int(levels[n, i])) for n in range(len(levels))]
            lines += [f"vs{name}{i} {name}{i} 0 {pwl(changes, int(levels[0, i]), vdd)}"]
    clocks = " ".join(f"ck{k}" for k in range(8))
    icp = " ".join("vdd" if bit == "1" else "0" for bit in reversed(BB_CODE))
    lines += ["xbbpd d0 d1 d2 d3 e0 e1 e2 e3 " + clocks + " bup bdn vdd 0 bbpd",
              "cw_bup bup 0 {cwire}", "cw_bdn bdn 0 {cwire}",
              "xbias ib_ctle ib_cp vmid vdd 0 bias", f"nlib_ctle ib_ctle ib_ctle 0 0 {LOAD}",
              f"vhold vc 0 {vmid:.6g}",
              f"xcp 0 0 bup bdn vdd 0 {icp} ib_cp vc vdd 0 cp"]
    stop = CLOCK_START + len(cycles) * CYCLE
    return "\n".join(lines), stop


def window_charges(time, current, starts, cycles=2):
    """Charge into vctrl over the given number of cycles from each start cycle."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    charges = {}
    for key, start in starts.items():
        begin = CLOCK_START + (start + WINDOW_DELAY) * CYCLE
        end = begin + cycles * CYCLE
        if time[0] > begin or time[-1] < end:
            raise ChargeError(f"current wave covers {time[0]:.4g} to {time[-1]:.4g} s, "
                              f"not {begin:.4g} to {end:.4g} s")
        grid = np.union1d(time[(time > begin) & (time < end)], [begin, end])
        charges[key] = float(np.trapezoid(np.interp(grid, time, current), grid))
    return charges


def vote_charges(charges):
    """Charge into the filter of one to four voting pairs, up and down, from window_charges, less the
    quiet cycles' charge. Both directions keep their sign, so a down vote is normally negative.
    Returns (table, charge of a quiet cycle)."""
    expected = {(direction, pairs) for pairs in vote_sets() for direction in ("up", "down")}
    if set(charges) != expected | {"idle"}:
        raise ChargeError(f"window charges for {sorted(map(str, charges))}")
    if not all(np.isfinite(list(charges.values()))):
        raise ChargeError("window charges that are not finite")
    idle = charges["idle"] / 2
    table = {"up": [0.0] * 4, "down": [0.0] * 4}
    for count, sets in VOTE_SETS.items():
        for pairs, weight in sets.items():
            table["up"][count - 1] += weight * (charges[("up", pairs)] - 2 * idle)
            table["down"][count - 1] += weight * (charges[("down", pairs)] - 2 * idle)
    single = min(abs(table["up"][0]), abs(table["down"][0]))
    return table, (0.0 if abs(idle) < IDLE_NEGLIGIBLE * single else float(idle))


# PFD reset

def pfd_deck():
    """PFD with ref and fb from one source through equal drivers, up and dn loaded as the pump's
    input gates load them."""
    return "\n".join([
        "vsupply vdd 0 {vdd}", *DRIVER,
        ".subckt bench_gate a vdd vss",
        "Nn y a vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07",
        "Np y a vdd vdd pmos_lvt l=21n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07",
        "Cy y vss {cwire}",
        ".ends bench_gate",
        f"vsedge sedge 0 pulse(0 {{vdd}} {PFD_FIRST:.6g} {EDGE:.3g} {EDGE:.3g} "
        f"{PFD_PERIOD / 2:.6g} {PFD_PERIOD:.6g})",
        "xdref sedge ref vdd 0 bench_driver", "xdfb sedge fb vdd 0 bench_driver",
        "xpfd ref fb 0 up dn vdd 0 pfd",
        "xlup up vdd 0 bench_gate", "xldn dn vdd 0 bench_gate",
        "cw_up up 0 {cwire}", "cw_dn dn 0 {cwire}"])


def crossings(time, wave, level, start, stop):
    """Rising and falling times of wave through level between start and stop."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], wave[inside]
    above = v >= level
    found = {"rise": [], "fall": []}
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
        found["rise" if v1 > v0 else "fall"].append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def reset_width(time, up, dn, vdd, start, stop):
    """How long up and dn are both above vdd/2 in one pulse of each between start and stop."""
    edges = [crossings(time, wave, vdd / 2, start, stop) for wave in (up, dn)]
    for name, found in zip(("up", "dn"), edges):
        if len(found["rise"]) != 1 or len(found["fall"]) != 1 or found["fall"][0] < found["rise"][0]:
            raise ChargeError(f"{name} does not pulse once between {start:.4g} and {stop:.4g} s")
    width = min(e["fall"][0] for e in edges) - max(e["rise"][0] for e in edges)
    if width <= 0:
        raise ChargeError("up and dn are never high together")
    return float(width)


# filter resistances

def probe_copy(netlist):
    """The lf subcircuit renamed lf_probe, with c2b brought out as a last port."""
    match = re.search(r"^\.subckt\s+lf\s.*?^\.ends\b[^\n]*", netlist, flags=re.I | re.M | re.S)
    if not match:
        raise SpiceError("no subckt lf in the netlist")
    text = match.group(0)
    head, _, body = text.partition("\n")
    if re.search(r"\bc2b\b", head, flags=re.I) or not re.search(r"^C2b\s+c2b\s", body, flags=re.I | re.M):
        raise ChargeError("lf has no internal c2b node to probe")
    head = re.sub(r"^\.subckt\s+lf\s+(.*)$", r".subckt lf_probe \1 c2b", head, flags=re.I)
    return head + "\n" + re.sub(r"^\.ends\b.*$", ".ends lf_probe", body, flags=re.I | re.M) + "\n"


def resistance_deck(netlist, vmid):
    """Hold resistance from vctrl into the bias block's vmid, the C2 switch swept over vctrl, and
    the capacitance on vctrl in tracking and in PFD mode."""
    low, high, step = SWITCH_VOLTS
    lines = [probe_copy(netlist), "vsupply vdd 0 {vdd}",
             "xbias ib_ctle ib_cp vmid vdd 0 bias",
             f"nlib_ctle ib_ctle ib_ctle 0 0 {LOAD}", f"nlib_cp ib_cp ib_cp 0 0 {LOAD}",
             f"vhold vh 0 {vmid:.6g}",
             "xhold vh vdd vdd vmid vdd 0 lf",
             f"vfixed fixed 0 {vmid:.6g}",
             f"vswitch va 0 {vmid:.6g}",
             f"vstep vstep 0 {SWITCH_STEP:g}",
             "eoffset vb va vstep 0 1",
             "vmeter vb vc2b 0",
             "xswitch va 0 0 fixed vdd 0 vc2b lf_probe",
             f"vtrack vt 0 dc {vmid:.6g} ac 1",
             "xtrack vt 0 vdd fixed vdd 0 lf",
             f"vpfdmode vp 0 dc {vmid:.6g} ac 1",
             "xpfdmode vp 0 0 fixed vdd 0 lf",
             ".control",
             f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}",
             f"let track_c = imag(-i(vtrack)) / (2 * pi * {CAPACITANCE_FREQUENCY:g})",
             f"let pfd_c = imag(-i(vpfdmode)) / (2 * pi * {CAPACITANCE_FREQUENCY:g})",
             "print track_c pfd_c",
             f"dc vhold {vmid - HOLD_STEP:.6g} {vmid + HOLD_STEP * 1.01:.6g} {HOLD_STEP:g}",
             "let hold_ohm = 2 * " + f"{HOLD_STEP:g}" + " / (i(vhold)[0] - i(vhold)[2])",
             "print hold_ohm",
             f"dc vswitch {low:g} {high + step / 10:.4g} {step:g}"]
    for index in range(int(round((high - low) / step)) + 1):
        lines += [f"let switch_{index} = {SWITCH_STEP:g} / i(vmeter)[{index}]", f"print switch_{index}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def switch_points():
    low, high, step = SWITCH_VOLTS
    return int(round((high - low) / step)) + 1


def largest_resistance(values, where):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ChargeError(f"{where}: resistances {values.tolist()}")
    return float(values.max())


# block run

def measure(runner, point, vdd=None):
    """bb, pfd and lf entries of the block parameters at the runner's corner."""
    vdd = runner.corner.vdd if vdd is None else vdd
    vmid = point["vmid_v"]

    body, stop = vote_deck(vmid, vdd)
    data = runner.tran("bb_votes", body, {"ivhold": "i(vhold)"}, stop, step=VOTE_STEP,
                       options="method=gear klu")
    _, starts = run_cycles()
    # i(vhold) flows from vc through the source, so it is the current into the filter
    charges, idle = vote_charges(window_charges(data["time"], data["ivhold"], starts))

    pfd = runner.tran("pfd_reset", pfd_deck(), {"up": "v(up)", "dn": "v(dn)"},
                      PFD_FIRST + 1.4 * PFD_PERIOD, step=1e-12, options="method=gear klu")
    edge = PFD_FIRST + PFD_PERIOD
    reset = reset_width(pfd["time"], pfd["up"], pfd["dn"], vdd, edge - 50e-12, edge + 0.4 * PFD_PERIOD)

    found = runner.figures("lf_resistance", "\n".join([
        f"* lf resistances, corner {runner.corner.name}", runner.includes(),
        resistance_deck(runner.corner.netlist.read_text(), vmid)]))
    hold = largest_resistance([found.get("hold_ohm", float("nan"))], "hold")
    switch = largest_resistance([found.get(f"switch_{i}", float("nan")) for i in range(switch_points())],
                                "C2 switch")
    capacitance = {}
    for mode in ("track", "pfd"):
        value = found.get(f"{mode}_c", float("nan"))
        if not np.isfinite(value) or value <= 0:
            raise ChargeError(f"lf: capacitance on vctrl in {mode} mode reads {value}")
        capacitance[mode] = float(value)
    return {"bb": {"charge_c": charges, "code": BB_CODE, "idle_charge_c": idle},
            "pfd": {"reset_s": reset},
            "lf": {"hold_ohm": hold, "switch_ohm": switch, "track_c_f": capacitance["track"],
                   "pfd_c_f": capacitance["pfd"]}}


def check(data, number):
    """Refuse a parameter file whose bb, pfd or lf entries are missing or not finite numbers."""
    def get(table, key, where):
        if not isinstance(table, dict) or key not in table:
            raise ValueError(f"{where}: no key {key}")
        return table[key]

    bb = get(data, "bb", "parameters")
    if get(bb, "code", "bb") != BB_CODE:
        raise ValueError(f"bb.code: expected {BB_CODE}")
    charge = get(bb, "charge_c", "bb")
    for direction in ("up", "down"):
        values = get(charge, direction, "bb.charge_c")
        if isinstance(values, bool) or not isinstance(values, list) or len(values) != 4:
            raise ValueError(f"bb.charge_c.{direction}: not four numbers")
        for value in values:
            number(value, f"bb.charge_c.{direction}")
    number(get(bb, "idle_charge_c", "bb"), "bb.idle_charge_c")
    if number(get(get(data, "pfd", "parameters"), "reset_s", "pfd"), "pfd.reset_s") <= 0:
        raise ValueError("pfd.reset_s: not a positive width")
    lf = get(data, "lf", "parameters")
    for key in ("hold_ohm", "switch_ohm", "track_c_f", "pfd_c_f"):
        if number(get(lf, key, "lf"), f"lf.{key}") <= 0:
            raise ValueError(f"lf.{key}: not a positive value")
    return data


def figures(parameters):
    """Printed figures. For one to four voting pairs, bb_charge is half the difference between an
    up and a down vote's charge (the loop's gain) and bb_offset their mean (the charge a vote adds
    whichever way it goes)."""
    charge = parameters["bb"]["charge_c"]
    out = {}
    for count in range(1, 5):
        up, down = charge["up"][count - 1], charge["down"][count - 1]
        out[f"bb_charge_{count}_fc"] = 0.5 * (up - down) * 1e15
    for count in range(1, 5):
        up, down = charge["up"][count - 1], charge["down"][count - 1]
        out[f"bb_offset_{count}_fc"] = 0.5 * (up + down) * 1e15
    out["bb_idle_charge_fc"] = parameters["bb"]["idle_charge_c"] * 1e15
    out["pfd_reset_ps"] = parameters["pfd"]["reset_s"] * 1e12
    out["hold_ohm"] = parameters["lf"]["hold_ohm"]
    out["switch_ohm"] = parameters["lf"]["switch_ohm"]
    out["track_c_pf"] = parameters["lf"]["track_c_f"] * 1e12
    out["pfd_c_pf"] = parameters["lf"]["pfd_c_f"] * 1e12
    return out
