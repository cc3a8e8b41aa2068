"""Block runs at one corner: the parameters that the model and the lane bench take from the transistors."""
import argparse
import json
import math
import sys
import threading
from pathlib import Path

import numpy as np

from model import ringnoise
from model.loop import Curve
from model.spice import Corner, Runner, SpiceError, parse_figures, rising_edges, side_by_side

ROOT = Path(__file__).resolve().parent.parent

F_REFERENCE = 125e6
DIVIDE = 32
F_VCO = DIVIDE * F_REFERENCE
BANDS = 16
VMID_NOMINAL = 0.35
CONTROL_RANGE = (0.20, 0.50)
MIDDLE_RANGE = (0.26, 0.44)
PUMP_VOLTS = (0.26, 0.305, 0.35, 0.395, 0.44)

# vwin trips near 0.23 and 0.47 V, so the curves reach the ends of the control range
CURVE_VOLTS = (0.20, 0.23, 0.26, 0.305, 0.35, 0.395, 0.44, 0.47, 0.50)

# Every ring deck runs at the lane decks' 2 ps maximum step. The ring's period moves with the
# step (0.11 % from 2 ps to 1 ps at tt), so the table only predicts the lane at the lane's step.
STEP = 2e-12

# ring runs
FIRST_SETTLE = 4.0e-9       # from the operating point
NEXT_SETTLE = 0.1e-9        # from the final node voltages of a neighbouring band's run
MOVED_SETTLE = 1.0e-9       # from those of the same band one curve point away

# Two periods read the band table within 2e-4 and the curves within 4e-4 of four (tt), at less
# than half the CPU time; the window leaves room for a third at the slowest guess.
WINDOW_PERIODS = 2
SETTLE_TOLERANCE = 3e-4     # period drift over the window, relative

# The model bench runs its block runs side by side, on this many ngspice processes and as many
# more for the ring's chains, each on one thread, since the planted faults aimed at it run its
# corners one after another while most cores are free. Other benches run one deck at a time.
WORKERS = 4

# lane start-up, as benches/lane.py's lane deck sets it
KICK_NODE = "ph0"

# clock load charge run
LOAD_PERIOD = 250e-12
LOAD_EDGE = 15e-12

# sampler
SAMPLER_CODES = ["-31", "-16", "-8", "-4", "-2", "-1", "-0", "+0", "+1", "+2", "+4", "+8", "+16", "+31"]
ANCHOR_CODES = ["+0", "+31", "-31"]
SAMPLER_PERIOD = 250e-12
SAMPLER_SOURCE = 500.0
MEASURED_CODES = ["+0", "-0", "+4", "-4", "+16", "-16", "+31", "-31"]
COARSE_LEVELS = np.linspace(-0.18, 0.18, 13)   # codes +-31 reach about +-0.12 V
PRESET = 30e-3
FINE_TRIES = 6
WINDOW = 5e-3            # half window around a guess
WINDOW_PER_CODE = 0.5e-3   # more of it per code step, for the guess's error at large codes
PROBE_TIMES = np.arange(0, 80e-12, 0.5e-12)   # latch imbalance after the clock's mid-supply crossing
PROBE_LEVEL = 50e-3
APERTURE_STEP = 10e-3
APERTURE_CLOCK = 200e-12
APERTURE_STEPS = 8

# charge pump
PUMP_MODES = {"pfd": {"code": "111", "sel_bb": 0}, "bb": {"code": "000", "sel_bb": 1}}

STAND_INS = {"sigdet": {"threshold_mv": 100, "source": "stand-in"},
             "vwin": {"low_v": 0.23, "high_v": 0.47, "source": "stand-in"}}

GENERATED = "written by model/blocks.py (make blocks); do not edit"

# two inverters between a bench source and a sampler input, for real edges
DRIVER = [
    ".subckt bench_driver a y vdd vss",
    "Nn1 m a vss vss nmos_lvt l=21n nfin=3 asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07",
    "Np1 m a vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07",
    "Nn2 y m vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07",
    "Np2 y m vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07",
    "Cm m vss {cwire}",
    ".ends bench_driver"]


def log(text):
    print(f"blocks: {text}", file=sys.stderr, flush=True)


def target_frequency(tx_ppm):
    return F_VCO * (1 + tx_ppm * 1e-6)


# operating point

def operating_point(runner, name="operating_point"):
    """vmid, the term's common mode and the CTLE's output common mode."""
    deck = "\n".join([
        f"* bias, term and CTLE operating point, corner {runner.corner.name}",
        runner.includes(),
        "vsupply vdd 0 {vdd}",
        "xbias ib_ctle ib_cp vmid vdd 0 bias",
        "xterm inp inn vcm vdd 0 term",
        "xctle inp inn vcm ib_ctle 0 vdd vdd op on vdd 0 ctle",
        ".options rshunt=1e9",
        ".control", "op",
        "let vmid_v = v(vmid)", "let vcm_v = v(vcm)", "let sampler_cm_v = (v(op) + v(on)) / 2",
        "print vmid_v", "print vcm_v", "print sampler_cm_v", ".endc", ".end", ""])
    figures = runner.figures(name, deck)
    return {key: required(figures, key, name)
            for key in ("vmid_v", "vcm_v", "sampler_cm_v")}


def required(figures, key, deck):
    if key not in figures or not math.isfinite(figures[key]):
        raise SpiceError(f"{deck}: no figure {key}")
    return figures[key]


# clock loads

def clock_loads(runner):
    """Capacitance that each phase's cells present to a rising clock, from the charge it draws.

    Each lane load gets one instance on its own driven clock pin with its other inputs quiet, and
    the charge over two rising edges gives an effective capacitance. The lane's loads are then
    summed per phase, with the phase net's wire load."""
    vdd = runner.corner.vdd
    # The cells' latches make the operating point fail at slow, so the supply ramps from 0 V
    # instead, and the charge is read on the third and fourth rising edges.
    rise_at = [5 * LOAD_PERIOD / 2, 7 * LOAD_PERIOD / 2]
    clock = (f"pulse(0 {{vdd}} {LOAD_PERIOD / 2 - LOAD_EDGE / 2:.6g} {LOAD_EDGE:.3g} {LOAD_EDGE:.3g} "
             f"{LOAD_PERIOD / 2 - LOAD_EDGE:.6g} {LOAD_PERIOD:.6g})")
    cells = {
        "data": "xdata op on pin_data 0 0 0 0 0 0 q qb vdd 0 sampler",
        "edge": "xedge op on pin_edge 0 0 0 0 0 0 e eb vdd 0 sampler",
        "demux": "xdemux 0 pin_demux 0 d_even d_odd vdd 0 demux",
        "bbpd": "xbbpd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pin_bbpd 0 bup bdn vdd 0 bbpd",
        "div32": "xdiv32 pin_div32 0 div2 clk2g fb vdd 0 div32",
    }
    lines = [f"* clock pin charge, corner {runner.corner.name}", runner.includes(),
             "vsupply vdd 0 pwl(0 0 100p {vdd})", f"vclock clock 0 {clock}",
             f"vop op 0 {{vdd*0.7}}", f"von on 0 {{vdd*0.7+0.05}}"]
    for name, line in cells.items():
        lines += [f"vm_{name} clock pin_{name} 0", line]
    lines += ["cq q 0 2f", "cqb qb 0 2f", "ce e 0 2f", "ceb eb 0 2f", "cdiv2 div2 0 4f", "cclk2g clk2g 0 2f",
              "cfb fb 0 1f", "cbup bup 0 {cwire}", "cbdn bdn 0 {cwire}",
              "cde d_even 0 2f", "cdo d_odd 0 2f", ".options method=gear rshunt=1e9 klu", ".control",
              f"tran {STEP:.3g} {4 * LOAD_PERIOD:.6g} 0 {STEP:.3g} uic"]
    for name in cells:
        for index, edge in enumerate(rise_at):
            lines += [f"meas tran q_{name}_{index} integ i(vm_{name}) from={edge - 20e-12:.6g} "
                      f"to={edge + 60e-12:.6g}", f"print q_{name}_{index}"]
    lines += [".endc", ".end", ""]
    figures = runner.figures("clock_loads", "\n".join(lines))
    each = {}
    for name in cells:
        charge = np.mean([required(figures, f"q_{name}_{index}", "clock_loads") for index in range(2)])
        each[name] = charge / vdd
        if not 0 < each[name] < 100e-15:
            raise SpiceError(f"clock_loads: {name} draws {each[name] * 1e15:.2f} fF")
    cwire = runner.corner.params.get("cwire", 0.0)
    loads = []
    for k in range(8):
        load = cwire + (each["data"] + each["demux"] + each["bbpd"] if k % 2 == 0 else each["edge"])
        if k == 0:
            load += each["div32"]
        loads.append(load)
    return loads, each


# ring

def band_pins(band):
    return " ".join("vdd" if (band >> k) & 1 else "0" for k in range(4))


def ring_body(band, loads, vctrl, vmid=None, snapshot=None):
    """VCO and phase buffers with the lane's wire and clock loads.

    Without vmid, vctrl is an ideal source. With vmid, vctrl sits on the loop filter with the hold
    open and starts from an initial condition, as in the lane deck. A snapshot of node voltages
    replaces the lane's kick."""
    phases = " ".join(f"ph{k}" for k in range(8))
    clocks = " ".join(f"ck{k}" for k in range(8))
    lines = ["vsupply vdd 0 {vdd}",
             f"xvco vctrl {band_pins(band)} {phases} vdd 0 vco",
             f"xclkbuf {phases} {clocks} vdd 0 clkbuf",
             *[f"cw_ph{k} ph{k} 0 {{cwire}}" for k in range(8)],
             *[f"cload{k} ck{k} 0 {loads[k]:.6g}" for k in range(8)],
             "cw_vctrl vctrl 0 {cwire}"]
    if snapshot:
        initial = [f"v({node})={value:.6g}" for node, value in snapshot.items()]
    else:
        initial = [f"v({KICK_NODE})=0"]
    if vmid is None:
        lines.append(f"vctrl vctrl 0 {vctrl:.6g}")
    else:
        lines += [f"vmid vmid 0 {vmid:.6g}", "xlf vctrl 0 vdd vmid vdd 0 lf"]
        initial += [f"v(vctrl)={vctrl:.6g}", f"v(xlf.zero)={vctrl:.6g}"]
    lines.append(".ic " + " ".join(initial))
    return "\n".join(lines)


SNAPSHOT = ([f"ph{k}" for k in range(8)] + [f"ck{k}" for k in range(8)]
            + [f"xclkbuf.mid{k}" for k in range(8)] + [f"xvco.{node}" for node in ("foot", "head", "pbias")])


class Ring:
    """Steady frequency of the loaded ring at a fixed vctrl.

    The ring takes about 3 ns to settle from its operating point, mostly in the shape of its
    waveform, not only on its rails. The first run at a vctrl waits that out. A run started from
    another run's final node voltages needs much less: those of a neighbouring band at the same
    vctrl are within 0.01 % of its steady state, and those of the same band one curve point away
    settle within about a nanosecond. Runs that name the run they start from (after), or start
    at rest, do not hang on the order of other runs, so chains of them may run side by side."""

    def __init__(self, runner, loads, tag=""):
        self.runner = runner
        self.loads = loads
        self.tag = tag
        self.vdd = runner.corner.vdd
        self.snapshots = {}
        self.runs = {}

    def run(self, band, vctrl, after=None, rest=False):
        key = (band, round(vctrl, 4))
        if key in self.runs:
            return self.runs[key]
        if rest:
            snapshot, slowest, moved = None, 2.0e9, False
        elif after is not None:
            start = self.runs[(after[0], round(after[1], 4))]
            snapshot = start["snapshot"]
            slowest = (0.75 if after[0] == band else 0.9) * start["freq"]
            moved = round(after[1], 4) != key[1]
        else:
            snapshot = self.snapshots.get(key[1])
            same_band = [r["freq"] for (other, _), r in self.runs.items() if other == band]
            same_volts = [r["freq"] for (_, volts), r in self.runs.items() if volts == key[1]]
            if same_band:
                slowest = 0.75 * min(same_band)
            elif same_volts:
                slowest = 0.9 * min(same_volts)
            else:
                slowest = 2.0e9
            moved = False
        name = f"ring{self.tag}_b{band:02d}_{int(round(vctrl * 1000))}mv"
        try:
            result = self.settle(name, band, vctrl, snapshot, slowest, moved)
        except SpiceError as problem:
            if snapshot is None:
                raise
            # Now and then ngspice finds no initial solution under a snapshot's .ic (a band
            # switch's internal node runs away), so such a run starts again from rest.
            log(f"{name}: {problem}; starting again from the operating point")
            result = self.settle(name, band, vctrl, None, slowest, False)
        self.snapshots[key[1]] = result["snapshot"]
        self.runs[key] = result
        return result

    def settle(self, name, band, vctrl, snapshot, slowest, moved):
        waves = {waves_key(node): f"v({node})" for node in SNAPSHOT}
        drift = math.nan
        for attempt in range(3):
            if snapshot is None:
                settle = FIRST_SETTLE
            else:
                settle = MOVED_SETTLE if moved and attempt == 0 else NEXT_SETTLE
            stop = settle + (WINDOW_PERIODS + 1) / slowest
            body = ring_body(band, self.loads, vctrl, snapshot=snapshot)
            data = self.runner.tran(name, body, waves, stop, step=STEP)
            edges = rising_edges(data["time"], data["ck0"], self.vdd / 2)
            steady = edges[edges > settle]
            if len(steady) < WINDOW_PERIODS + 1:
                if len(steady) < 2:
                    raise SpiceError(f"{name}: {len(steady)} edges of ck0 after {settle * 1e9:.2f} ns")
                log(f"{name}: {len(steady)} edges of ck0, running longer")
                slowest /= 2
                continue
            periods = np.diff(steady)
            half = len(periods) // 2
            drift = abs(np.mean(periods[half:]) - np.mean(periods[:half])) / np.mean(periods)
            snapshot = {node: float(data[waves_key(node)][-1]) for node in SNAPSHOT}
            if drift < SETTLE_TOLERANCE:
                break
            log(f"{name}: period still moving by {drift * 100:.3f} %, running on from its end")
        else:
            raise SpiceError(f"{name}: the ring did not settle ({drift * 100:.3f} % over the window)")
        return {"freq": 1 / float(np.mean(periods)), "data": data, "settle": settle, "snapshot": snapshot}

    def freq(self, band, vctrl, after=None, rest=False):
        return self.run(band, vctrl, after, rest)["freq"]


def waves_key(node):
    return node.split(".")[-1] if node.startswith("ck") else node


def clock_figures(data, vdd, settle):
    """Spacing error of each phase's rising edge against k/8 of a period after ck0's, and duty."""
    level = vdd / 2
    first = rising_edges(data["time"], data["ck0"], level)
    first = first[first > settle]
    period = float(np.mean(np.diff(first)))
    spacing, duty = [], []
    for k in range(8):
        wave = data[f"ck{k}"]
        rises = rising_edges(data["time"], wave, level)
        falls = rising_edges(data["time"], -wave, -level)
        lags = []
        for edge in first[:-1]:
            later = rises[rises >= edge - period / 16]
            lags.append(later[0] - edge)
        spacing.append(float(np.mean(lags) - k * period / 8))
        rises = rises[rises > settle]
        highs = []
        for edge in rises:
            after = falls[falls > edge]
            if len(after):
                highs.append(after[0] - edge)
        duty.append(float(np.mean(highs) / period))
    return spacing, duty


def ring_edges(runner, band, vctrl, loads, vmid, count=12):
    """ck0's first rising edges from start-up, with vctrl on the loop filter and the lane's kick.

    The lane deck starts the ring from its operating point with ph0 held at 0 and vctrl and the
    filter's zero at vctrl, so this deck does the same, and its edges are the lane's."""
    stop = (count + 1.5) / 3.0e9
    name = f"ring_edges_b{band:02d}"
    data = runner.tran(name, ring_body(band, loads, vctrl, vmid=vmid), {"ck0": "v(ck0)"}, stop, step=STEP)
    edges = rising_edges(data["time"], data["ck0"], runner.corner.vdd / 2)
    if len(edges) < count:
        raise SpiceError(f"{name}: {len(edges)} edges of ck0 in {stop * 1e9:.2f} ns")
    return edges[:count]


# band pick as the logic makes it

def pick_band(bands_hz, target_hz=F_VCO):
    """The logic's band: a 4-bit binary search keeping each bit whose band runs no faster than the
    target, then bands c and c + 1 compared and the one nearer the target kept."""
    bands = np.asarray(bands_hz, dtype=float)
    if bands.shape != (BANDS,) or not np.all(np.isfinite(bands)):
        raise ValueError("a band table needs 16 finite frequencies")
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if bands[trial] <= target_hz:
            code = trial
    if code < BANDS - 1 and abs(bands[code + 1] - target_hz) < abs(bands[code] - target_hz):
        code += 1
    return code


def control_for(volts, freqs, target_hz):
    """vctrl at which a band's curve meets the target, extended linearly beyond its end points."""
    return Curve(volts, freqs).control_for(target_hz)


def position_pct(vctrl):
    low, high = CONTROL_RANGE
    return (vctrl - low) / (high - low) * 100


# vco

def band_chain(ring, bands, vctrl):
    """Frequencies of bands in order at one vctrl, each run started from the one before."""
    freqs, after = [], None
    for band in bands:
        freqs.append(ring.freq(band, vctrl, after=after, rest=after is None))
        after = (band, vctrl)
    return freqs


def curve_chain(ring, band):
    """A band's frequency at each curve point, run outward from vmid, upward and downward side by
    side, each point started from its neighbour nearer vmid."""
    vmid = ring.freq(band, VMID_NOMINAL)
    sides = ([v for v in CURVE_VOLTS if v > VMID_NOMINAL],
             sorted((v for v in CURVE_VOLTS if v < VMID_NOMINAL), reverse=True))

    def outward_from_vmid(side):
        found, inner = {}, VMID_NOMINAL
        for volts in side:
            found[volts] = ring.freq(band, volts, after=(band, inner))
            inner = volts
        return found

    measured = {VMID_NOMINAL: vmid}
    for found in side_by_side([lambda side=side: outward_from_vmid(side) for side in sides]):
        measured.update(found)
    return measured


def band_curves(ring, bands):
    """Curves of the bands: the first as a chain along vctrl, then each point of the others side
    by side, each started from the first band's run at its vctrl."""
    first, *others = bands
    curves = {first: curve_chain(ring, first)}
    points = [(band, volts) for band in others for volts in CURVE_VOLTS]
    found = side_by_side([lambda band=band, volts=volts: ring.freq(band, volts, after=(first, volts))
                          for band, volts in points])
    for (band, volts), freq in zip(points, found):
        curves.setdefault(band, {})[volts] = freq
    return curves


def band_table(ring):
    """Every band's frequency at vmid, in two chains of eight bands side by side."""
    halves = (range(BANDS // 2), range(BANDS // 2, BANDS))
    bands = [freq for half in side_by_side([lambda half=half: band_chain(ring, half, VMID_NOMINAL)
                                            for half in halves]) for freq in half]
    for band, freq in enumerate(bands):
        log(f"band {band:2d}: {freq / 1e9:.4f} GHz at {VMID_NOMINAL} V")
    return bands


def vco_figures(ring, target_hz, bands=None):
    """Band table at vmid (unless given), curves of the two bands around the target and of the
    picked band."""
    if bands is None:
        bands = band_table(ring)
    below = [b for b in range(BANDS) if bands[b] <= target_hz]
    lower = max(below, key=lambda b: bands[b]) if below else 0
    around = sorted({min(lower, BANDS - 2), min(lower, BANDS - 2) + 1})
    picked = pick_band(bands, F_VCO)
    curves, kvco = {}, {}
    found = band_curves(ring, sorted(set(around) | {picked}))
    for band, measured in sorted(found.items()):
        curve = {"vctrl_v": list(CURVE_VOLTS), "freq_hz": [measured[v] for v in CURVE_VOLTS]}
        curves[str(band)] = curve
        kvco[str(band)] = float(np.polyfit(*middle_points(curve), 1)[0])
    vctrl = control_for(CURVE_VOLTS, curves[str(picked)]["freq_hz"], target_hz)
    log(f"picked band {picked}: target at {vctrl:.4f} V ({position_pct(vctrl):.1f} %)")
    return {"vmid_v": VMID_NOMINAL, "bands_hz": bands, "curves": curves, "kvco_hz_per_v": kvco,
            "band": picked, "vctrl_v": vctrl, "band_pos_pct": position_pct(vctrl)}


def span_figures(vco):
    """Largest band step and the middle 60 % of the control range on the picked band over it."""
    bands = np.asarray(vco["bands_hz"])
    steps = np.abs(bands[1:] / bands[:-1] - 1)
    volts, freqs = middle_points(vco["curves"][str(vco["band"])])
    span = (freqs[-1] - freqs[0]) / float(np.interp(VMID_NOMINAL, volts, freqs))
    return float(np.max(steps)), float(span / np.max(steps))


def middle_points(curve):
    """A curve's measured points from 0.26 to 0.44 V, where Kvco and the band span are read."""
    volts = np.asarray(curve["vctrl_v"], dtype=float)
    freqs = np.asarray(curve["freq_hz"], dtype=float)
    if volts.shape != freqs.shape:
        raise ValueError("a curve needs one frequency for each vctrl")
    low, high = MIDDLE_RANGE
    inside = (volts > low - 1e-6) & (volts < high + 1e-6)
    if not (np.any(np.abs(volts - low) < 1e-6) and np.any(np.abs(volts - high) < 1e-6)):
        raise ValueError(f"a curve needs measured points at {low} and {high} V")
    return volts[inside], freqs[inside]


# charge pump

def pump_currents(runner, vmid):
    """Up and dn currents of the cp cell with bias, over vctrl, at the PFD and BB codes.

    Each case runs in its own deck, one pump on its own bias block, held at vctrl by a source
    through a 0 V meter. up_a is the current into vctrl with up (or bup) asserted and dn_a the
    current out of vctrl with dn (or bdn) asserted."""
    step = PUMP_VOLTS[1] - PUMP_VOLTS[0]
    figures = {}
    for mode, setting in PUMP_MODES.items():
        code = setting["code"]
        icp = " ".join("vdd" if bit == "1" else "0" for bit in reversed(code))
        sel = "vdd" if setting["sel_bb"] else "0"
        for direction in ("up", "dn"):
            if mode == "pfd":
                pins = "vdd 0 0 0" if direction == "up" else "0 vdd 0 0"
            else:
                pins = "0 0 vdd 0" if direction == "up" else "0 0 0 vdd"
            name = f"{mode}_{direction}"
            lines = [f"* charge pump {name}, corner {runner.corner.name}", runner.includes(),
                     "vsupply vdd 0 {vdd}", f"vctrl vc 0 {vmid:.6g}",
                     "xbias ib_ctle ib_cp vmid vdd 0 bias",
                     "vm vc out 0", f"xcp {pins} {sel} 0 {icp} ib_cp out vdd 0 cp",
                     ".control", f"dc vctrl {PUMP_VOLTS[0]} {PUMP_VOLTS[-1] + step / 10:.4g} {step:.4g}"]
            sign = "-" if direction == "up" else ""
            for index in range(len(PUMP_VOLTS)):
                lines += [f"let {name}_{index} = {sign}i(vm)[{index}]", f"let vmid_{index} = v(vmid)[{index}]",
                          f"let sweep_{index} = v(vc)[{index}]",
                          *[f"print {vector}_{index}" for vector in (name, "vmid", "sweep")]]
            lines += [".endc", ".end", ""]
            found = runner.figures(f"pump_{name}", "\n".join(lines))
            for index in range(len(PUMP_VOLTS)):
                figures[f"{name}_{index}"] = required(found, f"{name}_{index}", "pump")
                swept = required(found, f"sweep_{index}", "pump")
                if abs(swept - PUMP_VOLTS[index]) > 1e-6:
                    raise SpiceError(f"pump: swept vctrl {swept}, expected {PUMP_VOLTS[index]}")
                started = required(found, f"vmid_{index}", "pump")
                if started < 0.25 * runner.corner.vdd:
                    raise SpiceError(f"pump: the bias did not start (vmid {started:.3f} V)")
    result = {}
    for mode, setting in PUMP_MODES.items():
        up = [figures[f"{mode}_up_{i}"] for i in range(len(PUMP_VOLTS))]
        dn = [figures[f"{mode}_dn_{i}"] for i in range(len(PUMP_VOLTS))]
        result[mode] = {"code": setting["code"], "vctrl_v": list(PUMP_VOLTS), "up_a": up, "dn_a": dn}
    return result


# sampler

def code_bits(code):
    """trim0..trim5 of a code written '+5', '-0' or 5: sign and magnitude, trim5 the sign."""
    text = str(code).strip()
    if not text or text.lstrip("+-") == "" or not text.lstrip("+-").isdigit():
        raise ValueError(f"garbled trim code {code!r}")
    magnitude = int(text.lstrip("+-"))
    if magnitude > 31:
        raise ValueError(f"trim code out of range: {code}")
    return [(magnitude >> k) & 1 for k in range(5)] + [int(text.startswith("-"))]


def staircase(levels, cm, first_edge):
    """PWL of one input side per level: each level is set while the clock is low before its edge."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        change = first_edge + (index - 0.5) * SAMPLER_PERIOD + 10e-12
        points += [(change, levels[index - 1]), (change + 20e-12, level)]
    return points


def threshold_deck(cases, cm):
    """One sampler per case, each clocked at 4 GHz and fed its own staircase of differential levels.

    A case is (code, levels) or (code, levels, subckt), the last for a mismatch copy."""
    first_edge = SAMPLER_PERIOD / 2
    delay = first_edge - 20e-12
    lines = ["vsupply vdd 0 {vdd}",
             f"vclock clock 0 pulse(0 {{vdd}} {delay:.6g} 15p 15p {SAMPLER_PERIOD / 2 - 15e-12:.6g} "
             f"{SAMPLER_PERIOD:.6g})",
             *DRIVER]
    waves = {"ck0": "v(ck0)"}
    for i, (code, levels, *name) in enumerate(cases):
        subckt = name[0] if name else "sampler"
        bits = " ".join("vdd" if bit else "0" for bit in code_bits(code))
        points = staircase(list(levels), cm, first_edge)
        positive = " ".join(f"{t:.6g} {cm + v / 2:.7f}" for t, v in points)
        negative = " ".join(f"{t:.6g} {cm - v / 2:.7f}" for t, v in points)
        lines += [f"xdriver{i} clock ck{i} vdd 0 bench_driver", f"cck{i} ck{i} 0 1f",
                  f"vp{i} sp{i} 0 pwl({positive})", f"vn{i} sn{i} 0 pwl({negative})",
                  f"rp{i} sp{i} inp{i} {SAMPLER_SOURCE:g}", f"rn{i} sn{i} inn{i} {SAMPLER_SOURCE:g}",
                  f"xs{i} inp{i} inn{i} ck{i} {bits} q{i} qb{i} vdd 0 {subckt}",
                  f"cq{i} q{i} 0 2f", f"cqb{i} qb{i} 0 2f",
                  # The output latch holds no state in precharge, so the operating point needs a
                  # start; without one, decks of many samplers fall back to slow source stepping.
                  f".nodeset v(q{i})=0 v(qb{i})={{vdd}}"]
        waves[f"d{i}"] = f"v(xs{i}.out_p,xs{i}.out_n)"
        waves[f"q{i}"] = f"v(q{i})"
    stop = max(len(case[1]) for case in cases) * SAMPLER_PERIOD + first_edge
    return "\n".join(lines), waves, stop


def decisions(runner, name, cases, cm, include=""):
    """Per case and level after the first: the decision (1 for q high) and the latch imbalance
    after the clock edge. include is a deck line that brings in the cases' subcircuits."""
    deck, waves, stop = threshold_deck(cases, cm)
    data = runner.tran(name, f"{include}\n{deck}" if include else deck, waves, stop, step=STEP)
    vdd = runner.corner.vdd
    edges = rising_edges(data["time"], data["ck0"], vdd / 2)
    results = []
    for i, (_, levels, *_) in enumerate(cases):
        if len(edges) < len(levels):
            raise SpiceError(f"{name}: {len(edges)} clock edges for {len(levels)} levels")
        ones, imbalance = [], []
        for index in range(1, len(levels)):
            edge = edges[index]
            level = float(np.interp(edge + SAMPLER_PERIOD - 30e-12, data["time"], data[f"q{i}"]))
            if 0.2 * vdd < level < 0.8 * vdd:
                raise SpiceError(f"{name}: sampler {i} undecided ({level:.3f} V) at level {index}")
            ones.append(level > vdd / 2)
            imbalance.append(np.interp(edge + PROBE_TIMES, data["time"], data[f"d{i}"]))
        results.append((np.array(levels[1:], dtype=float), np.array(ones), np.array(imbalance)))
    return results


def crossing(levels, ones, imbalance, strict=True):
    """Threshold from one staircase: the first 0-to-1 flip, placed by the latch imbalance.

    The trim current integrates after the clock edge, so the imbalance settles its sign late. We
    read it when the larger of the two levels around the flip first reaches PROBE_LEVEL, where both
    grow exponentially in proportion to their distance from the threshold.
    Returns (threshold, bracketed); an unbracketed threshold is extrapolated for the next try.
    Without strict, decisions after the first flip may fall back to 0, as they do on a rising
    staircase at large codes, where the threshold after a 1 lies far above the one after a 0."""
    if ones.all() or not ones.any():
        spread = levels[-1] - levels[0]
        return float(levels[0] - spread if ones.all() else levels[-1] + spread), False
    flip = int(np.argmax(ones))
    if flip == 0 or (strict and ones[flip:].sum() != len(ones) - flip):
        raise SpiceError("sampler decisions do not rise monotonically with the input")
    low, high = levels[flip - 1], levels[flip]
    d_low, d_high = imbalance[flip - 1], imbalance[flip]
    agree = (d_low > 0) & (d_high < 0) & (np.maximum(d_low, -d_high) >= PROBE_LEVEL)
    if not agree.any():
        return float((low + high) / 2), True
    t = int(np.argmax(agree))
    return float(low + d_low[t] * (high - low) / (d_low[t] - d_high[t])), True


def window_levels(guess, half, both=True):
    """A preset below, then guess -+ half; with both, the same two again after a 1. The first
    cycle after start-up decides at random, so the preset is applied twice and read once."""
    low, high = guess - half, guess + half
    levels = [low - PRESET, low - PRESET, low, high]
    return levels + [high, low] if both else levels


def window_thresholds(levels, ones, imbalance):
    """(after a 0, after a 1 or None) from the decisions on window_levels, read from the second.

    Where the window misses, the first item says which way the next one must go: 'low' (the
    threshold lies below it), 'high', or 'wide' (the latch remembers more than the window spans)."""
    both = len(levels) == 5
    if len(levels) not in (3, 5) or len(ones) != len(levels) or len(imbalance) != len(levels):
        raise SpiceError(f"window of {len(levels)} levels and {len(ones)} decisions")
    if ones[0] or ones[1]:
        return "low", None
    if not ones[2]:
        return "high", None
    if both and not (ones[3] and not ones[4]):
        return "wide", None
    pair = np.array(levels[1:3], dtype=float)
    rising = np.array([False, True])
    after_zero, _ = crossing(pair, rising, np.array([imbalance[1], imbalance[2]]))
    if not both:
        return after_zero, None
    after_one, _ = crossing(pair, rising, np.array([imbalance[4], imbalance[3]]))
    return after_zero, after_one


def windowed(runner, name, requests, cm, both=True, include=""):
    """Thresholds of (code, subckt) keys, each from a window around its guess, retried where missed.

    requests maps a key to (guess, half window); returns key -> (after a 0, after a 1 or None)."""
    found = {}
    pending = dict(requests)
    for attempt in range(FINE_TRIES):
        keys = list(pending)
        cases = [(key[0], window_levels(*pending[key], both), key[1]) for key in keys]
        results = decisions(runner, f"{name}{attempt}", cases, cm, include)
        retry = {}
        for key, result in zip(keys, results):
            first, second = window_thresholds(*result)
            guess, half = pending[key]
            if first == "low":
                retry[key] = (guess - 3 * half - PRESET / 2, 2 * half)
            elif first == "high":
                retry[key] = (guess + 3 * half, 2 * half)
            elif first == "wide":
                retry[key] = (guess, 2 * half)
            else:
                found[key] = (first, second)
        pending = retry
        if not pending:
            return found
    missed = ", ".join(f"{key[0]} of {key[1]}" for key in pending)
    raise SpiceError(f"{name}: threshold not bracketed in {FINE_TRIES} runs ({missed})")


def sampler_thresholds(runner, cm):
    """Threshold at each trim code: coarse staircases on three codes, then windows on a few.

    The sampler remembers its last decision, so each window reads the threshold once after a 0
    and once after a 1. A constant input between the two gives a one every other cycle, so the
    threshold for a one half the time is their mean; their difference is kept as memory_v. Codes
    between the measured ones are interpolated in magnitude, as the loop model reads them."""
    dummy = COARSE_LEVELS[0]
    coarse = decisions(runner, "sampler_coarse",
                       [(code, [dummy, *COARSE_LEVELS]) for code in ANCHOR_CODES], cm)
    anchors = {}
    for code, result in zip(ANCHOR_CODES, coarse):
        value, bracketed = crossing(*result, strict=False)
        if not bracketed:
            raise SpiceError(f"sampler code {code}: threshold outside {COARSE_LEVELS[0]:+.3f} to "
                             f"{COARSE_LEVELS[-1]:+.3f} V")
        anchors[code] = value
    step = {"+": (anchors["+0"] - anchors["+31"]) / 31, "-": (anchors["+0"] - anchors["-31"]) / 31}
    requests = {}
    for code in MEASURED_CODES:
        magnitude = abs(int(code))
        requests[(code, "sampler")] = (anchors["+0"] - step[code[0]] * magnitude,
                                       WINDOW + WINDOW_PER_CODE * magnitude)
    found = windowed(runner, "sampler_fine", requests, cm)

    table = {sign: ([], [], []) for sign in "+-"}
    for code in MEASURED_CODES:
        after_zero, after_one = found[(code, "sampler")]
        magnitudes, means, memories = table[code[0]]
        magnitudes.append(abs(int(code)))
        means.append((after_zero + after_one) / 2)
        memories.append(after_one - after_zero)
    thresholds, memory = [], []
    for code in SAMPLER_CODES:
        magnitudes, means, memories = table[code[0]]
        order = np.argsort(magnitudes)
        x = np.array(magnitudes)[order]
        thresholds.append(float(np.interp(abs(int(code)), x, np.array(means)[order])))
        memory.append(float(np.interp(abs(int(code)), x, np.array(memories)[order])))
    return thresholds, memory, []


def aperture_deck(cm, step_at, ckq_cm):
    """One data sampler clocked through two inverters, its input stepping by 10 mV at step_at, and a
    second one that holds +5 mV from the start, for clock to q."""
    step = APERTURE_STEP
    return "\n".join([
        "vsupply vdd 0 {vdd}",
        f"vclk clksrc 0 pwl(0 0 {APERTURE_CLOCK:.4g} 0 {APERTURE_CLOCK + 15e-12:.4g} {{vdd}})",
        "xinv1 clksrc ckb vdd 0 bench_inverter",
        "xinv2 ckb ck vdd 0 bench_inverter",
        f"vinp inps 0 pwl(0 {cm - step / 2:.6g} {step_at:.6g} {cm - step / 2:.6g} "
        f"{step_at + 20e-12:.6g} {cm + step / 2:.6g})",
        f"vinn inns 0 pwl(0 {cm + step / 2:.6g} {step_at:.6g} {cm + step / 2:.6g} "
        f"{step_at + 20e-12:.6g} {cm - step / 2:.6g})",
        "rinp inps inp 200",
        "rinn inns inn 200",
        "xsampler inp inn ck 0 0 0 0 0 0 q qb vdd 0 sampler",
        "cq q 0 2f",
        "cqb qb 0 2f",
        f"vfixp fixp 0 {ckq_cm + step / 2:.6g}",
        f"vfixn fixn 0 {ckq_cm - step / 2:.6g}",
        "xfixed fixp fixn ck 0 0 0 0 0 0 qf qfb vdd 0 sampler",
        "cqf qf 0 2f",
        "cqfb qfb 0 2f",
        ".ic v(qf)=0 v(qfb)={vdd}",
        ".subckt bench_inverter a y vdd vss",
        "Nn y a vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07",
        "Np y a vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07",
        ".ends bench_inverter",
    ]), {"ck": "v(ck)", "q": "v(q)", "qf": "v(qf)"}


def sampler_timing(runner, cm):
    """Aperture (the input step time at which the decision flips, after the clock's mid-supply
    crossing), by bisection, and clock to q at 10 mV from the same runs."""
    stop = APERTURE_CLOCK + 150e-12
    vdd = runner.corner.vdd
    early, late = APERTURE_CLOCK - 40e-12, APERTURE_CLOCK + 60e-12
    clock_edge = ckq = None
    for index in range(APERTURE_STEPS):
        middle = (early + late) / 2
        deck, waves = aperture_deck(cm, middle - 10e-12, cm)
        data = runner.tran(f"aperture{index}", deck, waves, stop, step=0.5e-12)
        edges = rising_edges(data["time"], data["ck"], vdd / 2)
        if len(edges) != 1:
            raise SpiceError("aperture: the clock did not rise once")
        clock_edge = edges[0]
        if index == 0:
            rises = rising_edges(data["time"], data["qf"], vdd / 2)
            if len(rises) != 1:
                raise SpiceError("aperture: the fixed sampler's q did not rise once")
            ckq = float(rises[0] - clock_edge)
        if data["q"][-1] > vdd / 2:
            early = middle
        else:
            late = middle
    return float((early + late) / 2 - clock_edge), ckq


# all blocks

def measure(corner, runner, noise=True, workers=1):
    """Block parameters of one corner, in the form model/loop.py and the lane bench read.

    After the operating point and the clock loads, the blocks run side by side on workers
    ngspice processes (and as many for the ring), each block on a runner of its own whose decks
    are then counted in with runner's. Without noise the ring's noise runs and the sampler's noise
    and offset runs are left out, for a quiet model like the lane deck, which has neither noise
    sources nor mismatch."""
    from model import detect, frontend, pumpcharge, samplernoise

    target = target_frequency(corner.tx_ppm)
    point = operating_point(runner)
    log(f"vmid {point['vmid_v']:.4f} V, vcm {point['vcm_v']:.4f} V, sampler cm "
        f"{point['sampler_cm_v']:.4f} V")
    loads, each = clock_loads(runner)
    log("clock pin loads " + ", ".join(f"{name} {value * 1e15:.2f} fF" for name, value in each.items()))
    cm = point["sampler_cm_v"]

    def ring_block(part):
        # the noise runs, at the picked band and vmid, beside the curves, on a runner of their own
        # so that their CPU time leaves out the curves'
        ring = Ring(part, loads)
        bands = band_table(ring)
        band = pick_band(bands, F_VCO)
        picked = ring.run(band, VMID_NOMINAL)
        jobs = [lambda: vco_figures(ring, target, bands)]
        walker = Runner(corner, part.slots)
        if noise:
            jobs.append(lambda: ringnoise.measure(walker, band, VMID_NOMINAL, loads, picked))
        vco, *walk = side_by_side(jobs)
        part.add(walker)
        spacing, duty = clock_figures(picked["data"], corner.vdd, picked["settle"])
        log(f"ring runs {part.cpu:.1f} CPU s")
        return vco, spacing, duty, (walk[0] if noise else None)

    def sampler_block(part):
        (thresholds, memory, unresolved), (aperture, ckq) = side_by_side([
            lambda: sampler_thresholds(part, cm), lambda: sampler_timing(part, cm)])
        decisions = samplernoise.measure(part, point, aperture) if noise else None
        return thresholds, memory, unresolved, aperture, ckq, decisions

    runs = {
        "ring": ring_block,
        "sampler": sampler_block,
        "cp": lambda part: pump_currents(part, point["vmid_v"]),
        "detect": lambda part: detect.measure(part, cm),
        "charge": lambda part: pumpcharge.measure(part, point),
        "ctle": frontend.measure,
    }
    # The ring's chains are the longest, so with more than one worker they run on slots of their
    # own rather than wait behind the sampler's noise decks.
    slots = threading.BoundedSemaphore(workers) if workers > 1 else None
    parts = {name: Runner(corner, slots) for name in runs}
    if workers > 1:
        parts["ring"] = Runner(corner, threading.BoundedSemaphore(workers))
    found = dict(zip(runs, side_by_side([lambda name=name: runs[name](parts[name]) for name in runs])))
    for part in parts.values():
        runner.add(part)

    vco, spacing, duty, walk = found["ring"]
    thresholds, memory, unresolved, aperture, ckq, decisions = found["sampler"]
    result = {
        "generated": GENERATED,
        "noise_runs": noise,
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "tx_ppm": corner.tx_ppm,
        "params": dict(corner.params),
        "vmid_v": point["vmid_v"],
        "vcm_v": point["vcm_v"],
        "vco": {key: vco[key] for key in ("vmid_v", "bands_hz", "curves", "kvco_hz_per_v")},
        "pick": {"band": vco["band"], "vctrl_v": vco["vctrl_v"], "band_pos_pct": vco["band_pos_pct"],
                 "target_hz": target},
        "clock": {"spacing_error_s": spacing, "duty": duty, "loads_f": loads},
        "cp": found["cp"],
        "sampler": {"codes": list(SAMPLER_CODES), "threshold_v": thresholds, "aperture_s": aperture,
                    "clock_to_q_s": ckq, "memory_v": memory, "unresolved": unresolved,
                    "cm_v": cm},
        **found["detect"],
        **found["charge"],
        "ctle": found["ctle"],
        "cpu_s": runner.cpu,
    }
    if noise:
        result.update({"ring": walk, "noise": decisions})
    return result


# parameter file

def _numbers(value, where, count=None):
    if isinstance(value, bool) or not isinstance(value, list):
        raise ValueError(f"{where}: not a list of numbers")
    if count is not None and len(value) != count:
        raise ValueError(f"{where}: {len(value)} values, expected {count}")
    for item in value:
        _number(item, where)
    return value


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: {value!r} is not a finite number")
    return value


def _get(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise ValueError(f"{where}: no key {key}")
    return table[key]


def check(data):
    """Refuse block parameters with a key missing or a value that is not a finite number."""
    if not isinstance(data, dict) or next(iter(data), None) != "generated":
        raise ValueError("block parameters: the first key must be 'generated'")
    for key in ("vdd", "temp", "tx_ppm", "vmid_v", "cpu_s"):
        _number(_get(data, key, "parameters"), key)
    if not isinstance(_get(data, "corner", "parameters"), str):
        raise ValueError("corner: not a name")
    for key in ("rscale", "cscale", "cwire"):
        _number(_get(_get(data, "params", "parameters"), key, "params"), f"params.{key}")

    vco = _get(data, "vco", "parameters")
    _number(_get(vco, "vmid_v", "vco"), "vco.vmid_v")
    _numbers(_get(vco, "bands_hz", "vco"), "vco.bands_hz", BANDS)
    curves = _get(vco, "curves", "vco")
    if not isinstance(curves, dict) or not curves:
        raise ValueError("vco.curves: no curve")
    kvco = _get(vco, "kvco_hz_per_v", "vco")
    for band, curve in curves.items():
        volts = _numbers(_get(curve, "vctrl_v", f"vco.curves.{band}"), f"vco.curves.{band}.vctrl_v")
        freqs = _numbers(_get(curve, "freq_hz", f"vco.curves.{band}"), f"vco.curves.{band}.freq_hz",
                         len(volts))
        if len(volts) < 2 or np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
            raise ValueError(f"vco.curves.{band}: vctrl and frequency must both rise")
        middle_points(curve)
        _number(_get(kvco, band, "vco.kvco_hz_per_v"), f"vco.kvco_hz_per_v.{band}")

    clock = _get(data, "clock", "parameters")
    _numbers(_get(clock, "spacing_error_s", "clock"), "clock.spacing_error_s", 8)
    _numbers(_get(clock, "duty", "clock"), "clock.duty", 8)

    cp = _get(data, "cp", "parameters")
    for mode, setting in PUMP_MODES.items():
        table = _get(cp, mode, "cp")
        if _get(table, "code", f"cp.{mode}") != setting["code"]:
            raise ValueError(f"cp.{mode}.code: expected {setting['code']}")
        volts = _numbers(_get(table, "vctrl_v", f"cp.{mode}"), f"cp.{mode}.vctrl_v")
        for key in ("up_a", "dn_a"):
            _numbers(_get(table, key, f"cp.{mode}"), f"cp.{mode}.{key}", len(volts))

    sampler = _get(data, "sampler", "parameters")
    codes = _get(sampler, "codes", "sampler")
    if codes != SAMPLER_CODES:
        raise ValueError(f"sampler.codes: expected {SAMPLER_CODES}")
    _numbers(_get(sampler, "threshold_v", "sampler"), "sampler.threshold_v", len(SAMPLER_CODES))
    for key in ("aperture_s", "clock_to_q_s"):
        _number(_get(sampler, key, "sampler"), f"sampler.{key}")

    for block, keys in (("sigdet", ("threshold_mv",)), ("vwin", ("low_v", "high_v"))):
        for key in keys:
            _number(_get(_get(data, block, "parameters"), key, block), f"{block}.{key}")

    ctle = _get(data, "ctle", "parameters")
    for key in ("freq_hz", "h_re", "h_im"):
        _numbers(_get(ctle, key, "ctle"), f"ctle.{key}")
    for key in ("boost_db", "dc_gain_db", "output_cm_v"):
        _number(_get(ctle, key, "ctle"), f"ctle.{key}")
    from model import pumpcharge
    pumpcharge.check(data, _number)

    noisy = _get(data, "noise_runs", "parameters")
    if not isinstance(noisy, bool):
        raise ValueError("noise_runs: not true or false")
    if not noisy:
        if "ring" in data or "noise" in data:
            raise ValueError("noise_runs is false, yet there is a ring or noise table")
        return data
    ring = _get(data, "ring", "parameters")
    for key in ("period_jitter_s", "diffusion_s", "phase_noise_1mhz_dbc", "run_s", "cycles",
                "pushing_hz_per_v"):
        _number(_get(ring, key, "ring"), f"ring.{key}")
    if not isinstance(_get(ring, "flicker", "ring"), bool):
        raise ValueError("ring.flicker: not true or false")
    for key in ringnoise.RIPPLE_HZ:
        _number(_get(_get(ring, "ripple_jitter_s", "ring"), key, "ring.ripple_jitter_s"),
                f"ring.ripple_jitter_s.{key}")
    if not (ring["period_jitter_s"] > 0 and ring["diffusion_s"] > 0 and ring["cycles"] > 0):
        raise ValueError("ring: jitter, diffusion and cycle count must be positive")

    noise = _get(data, "noise", "parameters")
    for key in ("ctle_rms_v", "sampler_rms_v", "total_rms_v", "sensitivity_v", "aperture_width_s"):
        if not _number(_get(noise, key, "noise"), f"noise.{key}") >= 0:
            raise ValueError(f"noise.{key}: negative")
    _numbers(_get(noise, "edge_offsets_v", "noise"), "noise.edge_offsets_v", 4)
    return data


def write(path, data):
    check(data)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def read(path):
    try:
        data = json.loads(Path(path).read_text())
    except json.JSONDecodeError as problem:
        raise ValueError(f"{path}: garbled JSON ({problem})") from None
    return check(data)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    parser.add_argument("--folder", help="run folder by hand (build/blocks/CORNER)")
    parser.add_argument("--out", required=True, help="the JSON to write")
    args = parser.parse_args()
    try:
        if args.corner:
            folder = Path(args.folder) if args.folder else ROOT / "build" / "blocks" / args.corner
            corner = Corner.by_hand(args.corner, folder)
        else:
            corner = Corner.from_environment()
        runner = Runner(corner)
        data = measure(corner, runner, workers=WORKERS)
        write(args.out, data)
    except (SpiceError, ValueError) as problem:
        log(f"failed: {problem}")
        return 1
    print(f"blocks.cpu_s = {data['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
