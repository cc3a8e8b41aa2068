#!/usr/bin/env python3
"""Transistor lane at one corner: PRBS7 through pads and channel with the loop closed."""
import argparse
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import corner as corners  # noqa: E402
from benches import measure  # noqa: E402

LEAVES = ["bias", "term", "ctle", "sampler", "demux", "vco", "clkbuf", "div32", "pfd", "bbpd",
          "cp", "lf"]
F_VCO = 4.0e9
UI = 62.5e-12
TX_SWING = 0.3          # open-circuit volts per side: 600 mVppd into 100 ohm
TX_EDGE = 25e-12        # 0-100 % of a linear edge, 15 ps from 20 to 80 %
PAD = 200e-15
CHANNEL = ROOT / "benches" / "channel.sp"
PRBS_SEED = 0x5B
WARMUP_BITS = 16
COUNTED_BITS = 128
SETTLE_CYCLES = 4       # VCO cycles ignored before a frequency is read
MEASURE_CYCLES = 8
MARGIN_BITS = 24        # demux and capture latency behind the last counted bit
APERTURE_STEP = 10e-3   # differential input step of the aperture bench
APERTURE_CLOCK = 200e-12
APERTURE_STEPS = 8
VCO_KICK = "ph0"
CLOCK_LOAD = (6e-15, 4e-15)     # even phases: sampler, demux and detector; odd: sampler, detector
DIVIDER_LOAD = 1e-15

# lane codes
BB_CODE = (0, 0, 0)     # icp0, icp1, icp2: 0.5 uA, the bang-bang current
BOOST_CODE = (1, 1)
TRIM_ZERO = (0, 0, 0, 0, 0, 0)


class LaneError(RuntimeError):
    pass


def log(text):
    print(f"lane: {text}", file=sys.stderr, flush=True)


# set-up

class Setup:
    """Where the bench runs and what it simulates, under signoff or by hand."""

    def __init__(self, corner=None, scaffold=()):
        if corner is None:
            missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                       if not os.environ.get(k)]
            if missing:
                raise LaneError(f"not run by signoff and no --corner given ({', '.join(missing)})")
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            env = os.environ
        else:
            self.folder = ROOT / "build" / "lane" / corner
            self.header = corners.write(corner, self.folder)
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text(leaf_cells(scaffold))
            os.environ["SPICE_USERINIT_DIR"] = str(self.folder)
            env = corners.environment(corner)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise LaneError(f"missing {path}")
        self.corner = env["SIGNOFF_CORNER"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.tx_ppm = float(env["SIGNOFF_TX_PPM"])
        self.unit = UI / (1 + self.tx_ppm * 1e-6)
        self.f_target = F_VCO * (1 + self.tx_ppm * 1e-6)
        self.cpu = 0.0
        self.vcm = None


def leaf_cells(scaffold):
    """The leaf cells as signoff writes them, from circuits/ or, for named blocks, the scaffold."""
    parts = []
    for block in LEAVES:
        source = ROOT / "benches" / "scaffold" / f"{block}.sp" if block in scaffold \
            else ROOT / "circuits" / f"{block}.sp"
        if not source.is_file():
            raise LaneError(f"missing {source}")
        text = source.read_text()
        if block in scaffold:
            models = (ROOT / "benches" / "scaffold" / "models.inc").read_text()
            text = text.replace(".include models.inc", models)
        parts.append(f"* {block}\n{text}\n")
    return "".join(parts)


def includes(setup, lane=True):
    lines = [f".include {setup.header}", f".include {setup.netlist}"]
    if lane:
        lines.append(f".include {ROOT / 'circuits' / 'rx_lane.sp'}")
    return "\n".join(lines)


# ngspice

def ngspice(setup, name, deck, waves, stop):
    """Run one deck, check its log and return its waveforms."""
    path = setup.folder / f"{name}.sp"
    out = setup.folder / f"{name}.txt"
    logfile = setup.folder / f"{name}.log"
    if out.exists():
        out.unlink()
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(logfile, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=setup.folder, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = logfile.read_text(errors="replace").lower()
    for sign in ("error", "timestep too small", "aborted", "no convergence"):
        if sign in text:
            raise LaneError(f"{name}: ngspice reports '{sign}' (see {logfile})")
    if result.returncode != 0:
        raise LaneError(f"{name}: ngspice exit code {result.returncode} (see {logfile})")
    try:
        data = measure.read_wrdata(out, list(waves))
    except measure.MeasureError as problem:
        raise LaneError(f"{name}: {problem}") from None
    if data["time"][-1] < stop * 0.999:
        raise LaneError(f"{name}: waveform ends at {data['time'][-1]:.4g} s of {stop:.4g} s")
    return data


def control(stop, waves, name, step=2e-12):
    return "\n".join([".control", f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
                      f"wrdata {name}.txt {' '.join(waves.values())}", ".endc", ".end", ""])


# lane deck

def bits_of(code, names):
    return {name: bit for name, bit in zip(names, code)}


def lane_instance(setup, band, ic_vctrl):
    pins = {"band0": 0, "band1": 0, "band2": 0, "band3": 0}
    pins.update(bits_of([(band >> k) & 1 for k in range(4)], ["band0", "band1", "band2", "band3"]))
    for lane in range(4):
        pins.update(bits_of(TRIM_ZERO, [f"trim{lane}_{k}" for k in range(6)]))
    pins.update({"cal": 0, "sel_bb": 1, "hold_mid": 0})
    pins.update(bits_of(BB_CODE, ["icp0", "icp1", "icp2"]))
    pins.update(bits_of(BOOST_CODE, ["boost0", "boost1"]))
    order = (["inp", "inn", "ref"] + [f"band{k}" for k in range(4)]
             + [f"trim{lane}_{k}" for lane in range(4) for k in range(6)]
             + ["cal", "sel_bb", "hold_mid", "icp0", "icp1", "icp2", "div_rst", "boost0", "boost1"]
             + [f"d{k}" for k in range(8)] + ["clk2g", "fb", "vdd", "vss"])
    nets = {"inp": "rxp", "inn": "rxn", "ref": "ref", "div_rst": "div_rst", "clk2g": "clk2g",
            "fb": "fb", "vdd": "vdd", "vss": "0"}
    nets.update({f"d{k}": f"d{k}" for k in range(8)})
    nets.update({name: ("vdd" if bit else "0") for name, bit in pins.items()})
    line = "xlane " + " ".join(nets[p] for p in order) + " rx_lane"
    return "\n".join([
        line,
        *[f"cd{k} d{k} 0 2f" for k in range(8)],
        "cclk2g clk2g 0 2f",
        "cfb fb 0 1f",
        "* reference clock and divider reset",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} 1n 20p 20p {4e-9 - 20e-12:.6g} 8n)",
        "rref refsrc ref 50",
        f"vrst rstsrc 0 pwl(0 {{vdd}} 300p {{vdd}} 320p 0)",
        "rrst rstsrc div_rst 50",
        f".ic v(xlane.vctrl)={ic_vctrl:.6g} v(xlane.xlf.zero)={ic_vctrl:.6g}",
        ".ic " + kick(),
    ])


def kick(prefix="xlane."):
    """A start-up push for the ring, so it leaves its balanced operating point."""
    return f"v({prefix}{VCO_KICK})=0"


def transmitter(setup, bits, start):
    """PWL of the bench transmitter, 1.2 V open circuit behind 50 ohm a side, around vcm.

    The line rests at a zero until bit 0 starts at `start`, so every deck begins from the same
    operating point as the idle clock runs."""
    levels = np.concatenate([[-1.0], np.where(np.asarray(bits) == 1, 1.0, -1.0)])
    points = [(0.0, -1.0)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = start + (index - 1) * setup.unit
            points.append((edge, levels[index - 1]))
            points.append((edge + TX_EDGE, levels[index]))
    positive = " ".join(f"{t:.6g} {setup.vcm + TX_SWING * v:.6g}" for t, v in points)
    negative = " ".join(f"{t:.6g} {setup.vcm - TX_SWING * v:.6g}" for t, v in points)
    return "\n".join([
        "* bench transmitter, pads and channel",
        f"vtxp txsp 0 pwl({positive})",
        f"vtxn txsn 0 pwl({negative})",
        "rtxp txsp txp 50",
        "rtxn txsn txn 50",
        f"ctxp txp 0 {PAD:.3g}",
        f"ctxn txn 0 {PAD:.3g}",
        "xchannel txp txn rxp rxn 0 channel",
        f"crxp rxp 0 {PAD:.3g}",
        f"crxn rxn 0 {PAD:.3g}",
    ])


def lane_deck(setup, name, band, vctrl, bits, start, stop, waves):
    return "\n".join([
        f"* grebe-retime lane, {name}, corner {setup.corner}",
        includes(setup),
        f".include {CHANNEL}",
        "vsupply vdd 0 {vdd}",
        transmitter(setup, bits, start),
        lane_instance(setup, band, vctrl),
        ".options method=gear rshunt=1e9 klu",
        control(stop, waves, name),
    ])


def clock_waves(prefix="xlane."):
    return {"ck0": f"v({prefix}ck0)", "vctrl": f"v({prefix}vctrl)"}


def oscillator_deck(setup, name, band, vctrl, stop, waves):
    """VCO and phase buffers alone, each phase loaded as in the lane."""
    code = " ".join("vdd" if (band >> k) & 1 else "0" for k in range(4))
    phases = " ".join(f"ph{k}" for k in range(8))
    clocks = " ".join(f"ck{k}" for k in range(8))
    loads = [f"cload{k} ck{k} 0 {CLOCK_LOAD[k % 2] + (DIVIDER_LOAD if k == 0 else 0):.3g}"
             for k in range(8)]
    return "\n".join([
        f"* grebe-retime oscillator, {name}, corner {setup.corner}",
        includes(setup, lane=False),
        "vsupply vdd 0 {vdd}",
        f"vctrl vctrl 0 {vctrl:.6g}",
        f"xvco vctrl {code} {phases} vdd 0 vco",
        f"xclkbuf {phases} {clocks} vdd 0 clkbuf",
        *loads,
        ".ic " + kick(""),
        ".options method=gear rshunt=1e9 klu",
        control(stop, waves, name),
    ])


def clock_run(setup, name, band, vctrl, whole=False, cycles=SETTLE_CYCLES + MEASURE_CYCLES):
    """Frequency of ck0 and its rising edges, from the oscillator alone or the idle lane."""
    stop = cycles / setup.f_target
    if whole:
        waves = clock_waves()
        deck = lane_deck(setup, name, band, vctrl, [0, 0], 0.0, stop, waves)
    else:
        waves = clock_waves("")
        deck = oscillator_deck(setup, name, band, vctrl, stop, waves)
    data = ngspice(setup, name, deck, waves, stop)
    edges = measure.rising_edges(data["time"], data["ck0"], setup.vdd / 2)
    if len(edges) < SETTLE_CYCLES + 4:
        raise LaneError(f"{name}: the VCO gave {len(edges)} edges in {stop * 1e9:.2f} ns")
    steady = edges[SETTLE_CYCLES:]
    period = np.polyfit(np.arange(len(steady)), steady, 1)[0]
    return 1 / period, steady


# band and control voltage

def pick_band(setup):
    """Band table at mid control voltage, then the two bands around the target at three points."""
    table = {}
    for band in range(16):
        table[band], _ = clock_run(setup, f"band{band:02d}", band, 0.35)
        log(f"band {band}: {table[band] / 1e9:.4f} GHz at 0.35 V")
    below = [b for b in table if table[b] <= setup.f_target]
    above = [b for b in table if table[b] > setup.f_target]
    # at a range end the nearest band may still reach the target away from mid control
    candidates = sorted({max(below, key=lambda b: table[b]) if below else 0,
                         min(above, key=lambda b: table[b]) if above else 15})
    best = None
    for band in candidates:
        points = [(v, clock_run(setup, f"band{band:02d}_{int(v * 1000)}", band, v)[0])
                  for v in (0.26, 0.35, 0.44)]
        volts = np.array([p[0] for p in points])
        freqs = np.array([p[1] for p in points])
        if np.any(np.diff(freqs) <= 0):
            raise LaneError(f"band {band}: frequency does not rise with vctrl")
        vctrl = float(np.interp(setup.f_target, freqs, volts, left=np.nan, right=np.nan))
        if np.isnan(vctrl):
            vctrl = float(np.polyval(np.polyfit(freqs, volts, 1), setup.f_target))
        if not 0.20 <= vctrl <= 0.50:
            log(f"band {band}: 4 GHz would need {vctrl:.3f} V, outside the control range")
            continue
        position = (vctrl - 0.20) / 0.30 * 100
        kvco = float(np.polyfit(volts, freqs, 1)[0])
        log(f"band {band}: 4 GHz at {vctrl:.4f} V ({position:.1f} %), Kvco {kvco / 1e9:.2f} GHz/V")
        if best is None or abs(position - 50) < abs(best[2] - 50):
            best = (band, vctrl, position, kvco)
    if best is None:
        raise LaneError("no band reaches the target frequency inside 0.20 to 0.50 V")
    return table, best


def trim_vctrl(setup, band, vctrl, kvco):
    """Close the frequency on the whole idle lane: a Newton step from the oscillator table's Kvco,
    then a secant step through the two lane runs.

    The ring starts at t = 0 in every run, so a small change of vctrl stretches the whole edge
    train about t = 0: the last run's edges, scaled by its frequency over the target, place the
    data. The residual is the frequency change times the start-up time, well under a picosecond."""
    first, _ = clock_run(setup, "clock_a", band, vctrl, whole=True)
    log(f"whole lane: {first / 1e9:.5f} GHz at {vctrl:.5f} V")
    second_vctrl = vctrl - (first - setup.f_target) / kvco
    second, edges = clock_run(setup, "clock_b", band, second_vctrl, whole=True)
    log(f"whole lane: {second / 1e9:.5f} GHz at {second_vctrl:.5f} V")
    if second == first:
        raise LaneError("the lane's frequency does not move with vctrl")
    slope = (second - first) / (second_vctrl - vctrl)
    final = second_vctrl - (second - setup.f_target) / slope
    log(f"lane Kvco {slope / 1e9:.2f} GHz/V, vctrl {final:.5f} V")
    return final, edges * second / setup.f_target


# pulse response and sampling phase

def pulse_response(setup):
    """The CTLE output for one bit against none, through transmitter, pads, channel and term."""
    length = 64
    stop = 40 * setup.unit + 3e-9
    waves = {"op": "v(op)", "on": "v(on)"}
    results = []
    for name, bits in (("idle", [0] * length), ("pulse", [0] * 8 + [1] + [0] * (length - 9))):
        deck = front_end_deck(setup, name, bits, stop, waves)
        data = ngspice(setup, name, deck, waves, stop)
        results.append(data)
    grid = np.arange(0, stop, 1e-12)
    base = np.interp(grid, results[0]["time"], results[0]["op"] - results[0]["on"])
    hit = np.interp(grid, results[1]["time"], results[1]["op"] - results[1]["on"])
    response = hit - base
    peak = int(np.argmax(response))
    if response[peak] <= 0:
        raise LaneError("the pulse response has no positive peak")
    common_mode = float((results[0]["op"][-1] + results[0]["on"][-1]) / 2)
    return grid - 8 * setup.unit, response, float(base[-1]), common_mode


def front_end_deck(setup, name, bits, stop, waves):
    """Transmitter, channel, pads, term and CTLE, loaded by the eight samplers with clocks at rest."""
    boost = " ".join("vdd" if bit else "0" for bit in BOOST_CODE)
    samplers = [f"xsampler{k} op on 0 {'ib_trim%d' % (k // 2) if k % 2 == 0 else '0'} 0 0 0 0 0 0 "
                f"q{k} qb{k} vdd 0 sampler" for k in range(8)]
    return "\n".join([
        f"* grebe-retime front end, {name}, corner {setup.corner}",
        includes(setup, lane=False),
        f".include {CHANNEL}",
        "vsupply vdd 0 {vdd}",
        transmitter(setup, bits, 0.0),
        "xbias ib_ctle ib_cp ib_trim0 ib_trim1 ib_trim2 ib_trim3 vmid vdd 0 bias",
        "xterm rxp rxn vcm vdd 0 term",
        f"xctle rxp rxn vcm ib_ctle 0 {boost} op on vdd 0 ctle",
        *samplers,
        ".options method=gear rshunt=1e9 klu",
        control(stop, waves, name),
    ])


def aperture_deck(setup, name, cm, step_at, stop):
    """One data sampler, its clock through two inverters, a small input step at step_at."""
    step = APERTURE_STEP
    return "\n".join([
        f"* grebe-retime sampler aperture, {name}, corner {setup.corner}",
        includes(setup, lane=False),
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
        "xbias ib_ctle ib_cp ib_trim0 ib_trim1 ib_trim2 ib_trim3 vmid vdd 0 bias",
        "xsampler inp inn ck ib_trim0 0 0 0 0 0 0 q qb vdd 0 sampler",
        "cq q 0 2f",
        "cqb qb 0 2f",
        ".subckt bench_inverter a y vdd vss",
        "Nn y a vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07",
        "Np y a vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07",
        ".ends bench_inverter",
        ".options method=gear rshunt=1e9 klu",
        control(stop, {"ck": "v(ck)", "q": "v(q)"}, name, step=0.5e-12),
    ])


def sampler_aperture(setup, cm):
    """Effective sampling instant of a data sampler after the 50 % point of its rising clock.

    A step of the input from -5 mV to +5 mV is moved against the clock edge by bisection: the
    step time at which the decision flips is the instant the sampler looks at its input. Edge
    and data samplers are the same cell, so a bang-bang loop sets these instants, not the clock
    edges, on the data."""
    stop = APERTURE_CLOCK + 150e-12
    waves = {"ck": "v(ck)", "q": "v(q)"}
    early, late = APERTURE_CLOCK - 40e-12, APERTURE_CLOCK + 60e-12
    clock_edge = None
    for step in range(APERTURE_STEPS):
        middle = (early + late) / 2
        data = ngspice(setup, "aperture", aperture_deck(setup, "aperture", cm, middle - 10e-12, stop),
                       waves, stop)
        edges = measure.rising_edges(data["time"], data["ck"], setup.vdd / 2)
        if len(edges) != 1:
            raise LaneError("the aperture bench's clock did not rise once")
        clock_edge = edges[0]
        if data["q"][-1] > setup.vdd / 2:
            early = middle
        else:
            late = middle
    return (early + late) / 2 - clock_edge


def best_phase(time, response, unit):
    """Peak-distortion opening against sampling time; returns (time from bit start, opening)."""
    peak = float(time[np.argmax(response)])
    offsets = np.arange(peak - unit / 2, peak + unit / 2, 0.5e-12)
    openings = []
    for offset in offsets:
        cursors = np.interp(offset + unit * np.arange(-4, 40), time, response, left=0, right=0)
        main = cursors[4]
        openings.append(main - np.sum(np.abs(np.delete(cursors, 4))))
    index = int(np.argmax(openings))
    return float(offsets[index]), float(openings[index])


# the lane

def run(setup, start_point=None):
    setup.vcm = vcm_of(setup)
    if start_point:
        band, vctrl, kvco = start_point
        position = (vctrl - 0.20) / 0.30 * 100
    else:
        _, (band, vctrl, position, kvco) = pick_band(setup)
    vctrl, edges = trim_vctrl(setup, band, vctrl, kvco)
    time, response, base, sampler_cm = pulse_response(setup)
    best_at, pda_height = best_phase(time, response, setup.unit)
    total = WARMUP_BITS + COUNTED_BITS + MARGIN_BITS
    bits = measure.prbs7(total, PRBS_SEED)
    crossing = measure.crossing_phase(time, response, bits, setup.unit, base)
    sample_at = crossing + setup.unit / 2
    sample_at += setup.unit * np.round((best_at - sample_at) / setup.unit)
    log(f"crossings {crossing * 1e12:.1f} ps into a bit, sampling {sample_at * 1e12:.1f} ps after "
        f"a bit leaves (peak distortion: {best_at * 1e12:.1f} ps, {pda_height * 1e3:.1f} mV)")

    aperture = sampler_aperture(setup, sampler_cm)
    log(f"sampler looks at its input {aperture * 1e12:.1f} ps after its clock crosses mid supply")

    # place the bits so that their best phase meets the data samplers' sampling instants
    clock_edge = edges[-1] + aperture
    start = setup.unit + (clock_edge - sample_at) % setup.unit
    arrival = start + sample_at
    stop = arrival + total * setup.unit + 0.2e-9
    waves = {"op": "v(xlane.op)", "on": "v(xlane.on)", "clk2g": "v(clk2g)",
             "current": "i(vsupply)", "ck0": "v(xlane.ck0)", "vctrl": "v(xlane.vctrl)"}
    waves.update({f"d{k}": f"v(d{k})" for k in range(8)})
    deck = lane_deck(setup, "lane", band, vctrl, bits, start, stop, waves)
    data = ngspice(setup, "lane", deck, waves, stop)

    # the clock as it ran, against the edges that placed the data
    lane_edges = measure.rising_edges(data["time"], data["ck0"], setup.vdd / 2)
    late = lane_edges[lane_edges > arrival]
    if len(late) < 8:
        raise LaneError("ck0 stopped during the lane run")
    period = np.polyfit(np.arange(len(late)), late, 1)[0]
    predicted = edges[-1] + np.round((late - edges[-1]) * setup.f_target) / setup.f_target
    clock_slip = float(np.max(np.abs(late - predicted)))

    # bits
    outputs = [data[f"d{k}"] for k in range(8)]
    _, words = measure.capture_words(data["time"], outputs, data["clk2g"], setup.vdd)
    received = measure.serialise(words)
    first_valid = WARMUP_BITS
    errors, lag = measure.count_errors(received, bits, COUNTED_BITS, first_valid)
    first_counted = len(received) - COUNTED_BITS + lag

    # eye over the counted bits
    centre = arrival
    window = (centre + (first_counted - 0.5) * setup.unit,
              centre + (first_counted + COUNTED_BITS - 0.5) * setup.unit)
    differential = data["op"] - data["on"]
    _, opening, low, high = measure.fold_eye(data["time"], differential, bits, centre, setup.unit,
                                             *window)
    energy = measure.energy_per_bit(data["time"], data["current"], setup.vdd, setup.unit, *window)

    figures = {
        "errors": errors,
        "bits": COUNTED_BITS,
        "bits_simulated": total,
        "eye_height_mv": measure.eye_height(opening) * 1e3,
        "eye_width_ui": measure.eye_width(low, high),
        "energy_pj": energy * 1e12,
        "band": band,
        "vctrl_v": vctrl,
        "band_pos_pct": position,
        "kvco_ghz_per_v": kvco / 1e9,
        "lane_ghz": 1 / period / 1e9,
        "clock_slip_ps": clock_slip * 1e12,
        "pda_eye_mv": pda_height * 1e3,
        "phase_from_pda_ps": (sample_at - best_at) * 1e12,
        "aperture_ps": aperture * 1e12,
        "vctrl_drift_mv": (data["vctrl"][-1] - data["vctrl"][0]) * 1e3,
        "cpu_s": setup.cpu,
    }
    figures["cpu_s_per_bit"] = setup.cpu / total
    (setup.folder / "lane.json").write_text(json.dumps({
        "corner": setup.corner, "figures": figures, "centre": centre, "unit": setup.unit,
        "window": window, "bits": [int(b) for b in bits], "waves": list(waves)}, indent=1))
    return figures


def vcm_of(setup):
    """The term's common mode at this corner, from its operating point."""
    name = "vcm"
    deck = "\n".join([f"* term common mode, corner {setup.corner}", includes(setup, lane=False),
                      "vsupply vdd 0 {vdd}", "xterm a b vcm vdd 0 term",
                      ".control", "op", "print v(vcm)", ".endc", ".end", ""])
    path = setup.folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=setup.folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    (setup.folder / f"{name}.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.strip().lower().startswith("v(vcm)"):
            return float(line.split("=")[1])
    raise LaneError("no operating point for the term's common mode")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    parser.add_argument("--scaffold", default="",
                        help="comma-separated blocks taken from benches/scaffold instead of circuits")
    parser.add_argument("--channel", help="another channel netlist, while developing")
    parser.add_argument("--start", help="band,vctrl,kvco: skip the band table, while developing")
    args = parser.parse_args()
    if args.channel:
        global CHANNEL
        CHANNEL = Path(args.channel).resolve()
    try:
        scaffold = [b for b in args.scaffold.split(",") if b]
        setup = Setup(args.corner, scaffold)
        start_point = None
        if args.start:
            band, vctrl, kvco = args.start.split(",")
            start_point = (int(band), float(vctrl), float(kvco))
        figures = run(setup, start_point)
    except (LaneError, measure.MeasureError) as problem:
        log(f"failed: {problem}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
