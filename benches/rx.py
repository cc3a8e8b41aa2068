#!/usr/bin/env python3
"""The model at one corner, and the transistor lane started from what the logic found on it.

usage: rx.py model|lane [--corner NAME]   (signoff sets the corner; --corner runs by hand in build/)
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, detect, measure, run as model_run  # noqa: E402
from model.spice import Corner, Runner, SpiceError, rising_edges, report  # noqa: E402

UI = 62.5e-12
TX_SWING = 0.3          # open-circuit volts per side: 600 mVppd into 100 ohm
TX_EDGE = 25e-12        # 0-100 % of a linear edge, 15 ps from 20 to 80 %
PAD = 200e-15
CHANNEL = ROOT / "benches" / "channel.sp"
VCO_KICK = "ph0"
BB_CODE = (0, 0, 0)     # icp0, icp1, icp2: 0.5 uA, the bang-bang current
START_CYCLES = (4, 12)  # ck0 cycles over which the start frequency is read
DETECT_OUTPUTS = ("sig", "vlow", "vhigh")
DATA_CLOCKS = ("ck0", "ck2", "ck4", "ck6")


class LaneError(RuntimeError):
    pass


def log(text):
    print(f"rx: {text}", file=sys.stderr, flush=True)


# lane deck

def lane_instance(codes, vctrl):
    pins = {f"band{k}": (codes["band"] >> k) & 1 for k in range(4)}
    for lane, code in enumerate(codes["trim"]):
        pins.update({f"trim{lane}_{k}": bit for k, bit in enumerate(blocks.code_bits(code))})
    pins.update({"cal": 0, "sel_bb": 1, "hold_mid": 0})
    pins.update({f"icp{k}": bit for k, bit in enumerate(BB_CODE)})
    pins.update({f"boost{k}": bit for k, bit in enumerate(codes["boost"])})
    order = (["inp", "inn", "ref"] + [f"band{k}" for k in range(4)]
             + [f"trim{lane}_{k}" for lane in range(4) for k in range(6)]
             + ["cal", "sel_bb", "hold_mid", "icp0", "icp1", "icp2", "div_rst", "boost0", "boost1"]
             + [f"d{k}" for k in range(8)] + ["clk2g", "fb"] + list(DETECT_OUTPUTS) + ["vdd", "vss"])
    nets = {"inp": "rxp", "inn": "rxn", "ref": "ref", "div_rst": "div_rst", "clk2g": "clk2g",
            "fb": "fb", "vdd": "vdd", "vss": "0"}
    nets.update({name: name for name in DETECT_OUTPUTS})
    nets.update({f"d{k}": f"d{k}" for k in range(8)})
    nets.update({name: ("vdd" if bit else "0") for name, bit in pins.items()})
    return "\n".join([
        "xlane " + " ".join(nets[p] for p in order) + " rx_lane",
        *[f"cd{k} d{k} 0 2f" for k in range(8)],
        "cclk2g clk2g 0 2f",
        "cfb fb 0 1f",
        *[f"c{name} {name} 0 1f" for name in DETECT_OUTPUTS],
        "* reference clock and divider reset",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} 1n 20p 20p {4e-9 - 20e-12:.6g} 8n)",
        "rref refsrc ref 50",
        "vrst rstsrc 0 pwl(0 {vdd} 300p {vdd} 320p 0)",
        "rrst rstsrc div_rst 50",
        f".ic v(xlane.vctrl)={vctrl:.6g} v(xlane.xlf.zero)={vctrl:.6g}",
        f".ic v(xlane.{VCO_KICK})=0",
    ])


def transmitter(vcm, unit, bits, start):
    """PWL of the bench transmitter, 1.2 V open circuit behind 50 ohm a side, around vcm.

    The line rests at a zero until bit 0 starts at `start`, so the deck starts from the operating
    point that the model's clock runs start from."""
    levels = np.concatenate([[-1.0], np.where(np.asarray(bits) == 1, 1.0, -1.0)])
    points = [(0.0, -1.0)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            edge = start + (index - 1) * unit
            points.append((edge, levels[index - 1]))
            points.append((edge + TX_EDGE, levels[index]))
    positive = " ".join(f"{t:.6g} {vcm + TX_SWING * v:.6g}" for t, v in points)
    negative = " ".join(f"{t:.6g} {vcm - TX_SWING * v:.6g}" for t, v in points)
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


# sampling instant

def sampling_track(edges, aperture, centre, unit):
    """One data sampler's decision instants from the first bit on, and their offsets from the
    nearest bit centre.

    Bit n is centred at centre + n unit. The offsets are unwrapped, so a drift past half a UI
    stays a drift and does not fold back. The ring's start-up edges ahead of the first bit move by
    more than half a UI a cycle, so they are left out, or the unwrap would take a whole UI from
    them."""
    instants = np.asarray(edges, dtype=float) + aperture
    instants = instants[instants >= centre - unit / 2]
    if len(instants) == 0:
        raise measure.MeasureError("a data sampler's clock never rises after the first bit")
    raw = instants - centre - unit * np.round((instants - centre) / unit)
    return instants, unit / (2 * np.pi) * np.unwrap(raw * 2 * np.pi / unit)


def sampling_drift(tracks, start, stop):
    """Common slope (s/s) of the samplers' offsets over [start, stop], and each offset at stop.

    Each sampler keeps an intercept of its own, so the phase spacing of the clocks stays out of
    the slope."""
    rows, values = [], []
    for index, (instants, offsets) in enumerate(tracks):
        keep = (instants >= start) & (instants <= stop)
        if keep.sum() < 2:
            raise measure.MeasureError(f"data sampler {index} has {keep.sum()} decisions in the "
                                       "window")
        for instant, offset in zip(instants[keep], offsets[keep]):
            row = np.zeros(1 + len(tracks))
            row[0] = instant - stop
            row[1 + index] = 1.0
            rows.append(row)
            values.append(offset)
    solution = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0]
    return float(solution[0]), solution[1:]


def period_jitter(edges, start, stop):
    """rms and peak-to-peak of the clock's periods that end inside [start, stop] (s)."""
    edges = np.asarray(edges, dtype=float)
    periods = np.diff(edges)[(edges[1:] >= start) & (edges[1:] <= stop)]
    if len(periods) < 4:
        raise measure.MeasureError(f"{len(periods)} clock periods in the window")
    return float(np.std(periods)), float(np.ptp(periods))


# the lane

def start_frequency(edges):
    """ck0's frequency over the start-up cycles that the lane's start figure reads."""
    first, last = START_CYCLES
    if len(edges) <= last - 1:
        raise LaneError(f"{len(edges)} start-up edges, {last} needed")
    return (last - 1 - first) / (edges[last - 1] - edges[first])


def start_control(runner, found, f_target, nudge=2e-3):
    """The model's vctrl moved so that the ring, started as in the lane, runs at the far end's rate.

    The model's curves come from settled runs at fixed vctrl. Started from its operating point,
    the reworked ring runs up to 0.2 % faster over its first cycles, and the lane lost bits to
    that at fast. Two start-up runs give the start frequency and its slope against vctrl."""
    band, vctrl = found["codes"]["band"], found["vctrl_v"]
    here = start_frequency(blocks.ring_edges(runner, band, vctrl, found["loads_f"], found["vmid_v"]))
    above = start_frequency(blocks.ring_edges(runner, band, vctrl + nudge, found["loads_f"],
                                              found["vmid_v"]))
    slope = (above - here) / nudge
    if not slope > 0:
        raise LaneError(f"the ring's start frequency does not rise with vctrl ({slope:.3g} Hz/V)")
    return vctrl + (f_target - here) / slope


def run_lane(runner, found, more_waves=None, more_figures=None, shift=0.0, supply=None,
             against_model=True):
    """The whole transistor lane from the model's start point; returns the lane's figures.

    more_waves adds vectors to the run, and more_figures(data, span) adds figures read from them
    over the counted bits. shift moves the far end's bits later by that time against the model's
    sampling phase. supply replaces the ideal supply with a network that feeds vdd through a
    source named vsupply. against_model=False leaves out the model's eye, for bits other than the
    ones the model folded."""
    corner = runner.corner
    unit = UI / (1 + corner.tx_ppm * 1e-6)
    f_target = 1 / (4 * unit)
    window = found["window"]
    bits = found["bits"]
    total = len(bits)

    # ck0 from a start-up run of the loaded ring, started as the lane deck starts it
    band = found["codes"]["band"]
    vctrl = start_control(runner, found, f_target)
    edges = blocks.ring_edges(runner, band, vctrl, found["loads_f"], found["vmid_v"])

    # place the bits so that the model's sampling phase meets the data samplers' instants
    clock_edge = edges[-1] + found["aperture_s"]
    sample_at = found["sample_at_s"]
    start = unit + (clock_edge - sample_at) % unit + shift
    arrival = start + sample_at
    stop = arrival + total * unit + 0.2e-9
    log(f"band {band}, vctrl {vctrl:.4f} V (model {found['vctrl_v']:.4f} V), trims "
        f"{found['codes']['trim']}, first bit at {start * 1e12:.1f} ps")

    waves = {"op": "v(xlane.op)", "on": "v(xlane.on)", "clk2g": "v(clk2g)",
             "current": "i(vsupply)", "vctrl": "v(xlane.vctrl)"}
    waves.update({clock: f"v(xlane.{clock})" for clock in DATA_CLOCKS})
    waves.update({f"d{k}": f"v(d{k})" for k in range(8)})
    waves.update({name: f"v({name})" for name in DETECT_OUTPUTS})
    waves.update(more_waves or {})
    body = "\n".join([f".include {CHANNEL}", supply or "vsupply vdd 0 {vdd}",
                      transmitter(found["vcm_v"], unit, bits, start),
                      lane_instance(found["codes"], vctrl)])
    before = runner.cpu
    data = runner.tran("lane", body, waves, stop, lane=True)
    lane_cpu = runner.cpu - before

    # the clock as it ran
    lane_edges = rising_edges(data["time"], data["ck0"], corner.vdd / 2)
    first, last = START_CYCLES
    if len(lane_edges) <= last:
        raise LaneError(f"ck0 gave {len(lane_edges)} edges")
    start_period = (lane_edges[last] - lane_edges[first]) / (last - first)
    late = lane_edges[lane_edges > arrival]
    if len(late) < 8:
        raise LaneError("ck0 stopped during the lane run")
    period = np.polyfit(np.arange(len(late)), late, 1)[0]
    shared = min(len(edges), len(lane_edges))
    edge_error = float(np.max(np.abs(lane_edges[:shared] - np.asarray(edges[:shared]))))

    # bits
    outputs = [data[f"d{k}"] for k in range(8)]
    _, words = measure.capture_words(data["time"], outputs, data["clk2g"], corner.vdd)
    received = measure.serialise(words)
    errors, lag = measure.count_errors(received, bits, window["counted"], window["warmup"])
    first_counted = len(received) - window["counted"] + lag

    # eye over the counted bits
    span = (arrival + (first_counted - 0.5) * unit,
            arrival + (first_counted + window["counted"] - 0.5) * unit)
    differential = data["op"] - data["on"]
    phase, opening, low, high = measure.fold_eye(data["time"], differential, bits, arrival, unit,
                                                 *span)
    energy = measure.energy_per_bit(data["time"], data["current"], corner.vdd, unit, *span)
    height = measure.eye_height(opening)

    # sampling instant against the far end's bit grid
    tracks = {clock: sampling_track(rising_edges(data["time"], data[clock], corner.vdd / 2),
                                    found["aperture_s"], arrival, unit)
              for clock in DATA_CLOCKS}
    drift, offsets_at_end = sampling_drift(list(tracks.values()), *span)
    distances = [measure.eye_edges(phase, low, high, offset / unit) for offset in offsets_at_end]
    left, right = measure.eye_edges(phase, low, high, float(np.mean(offsets_at_end)) / unit)
    jitter_rms, jitter_pp = period_jitter(lane_edges, *span)

    figures = {
        "errors": errors,
        "bits": window["counted"],
        "bits_simulated": total,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": measure.eye_width(low, high),
        "lane_eye_width_ui": max(left + right, 0.0),
        "sampling_drift_ps_per_ns": drift * 1e3,
        "sampling_offset_ps": float(np.mean(offsets_at_end)) * 1e12,
        "sampling_edge_ps": min(min(pair) for pair in distances) * unit * 1e12,
        "ck0_jitter_rms_ps": jitter_rms * 1e12,
        "ck0_jitter_pp_ps": jitter_pp * 1e12,
        "energy_pj": energy * 1e12,
        "start_error_ppm": (1 / start_period / f_target - 1) * 1e6,
        "start_shift_mv": (vctrl - found["vctrl_v"]) * 1e3,
        "lane_ghz": 1 / period / 1e9,
        "predicted_edge_error_ps": edge_error * 1e12,
        "vctrl_drift_mv": (data["vctrl"][-1] - data["vctrl"][0]) * 1e3,
        **{f"{name}_high_pct": detect.high_fraction(data["time"], data[name], corner.vdd, *span) * 100
           for name in DETECT_OUTPUTS},
        "lane_cpu_s": lane_cpu,
        "lane_cpu_s_per_bit": lane_cpu / total,
    }
    if against_model:
        model_eye = model_run.model_eye(found, first_counted)
        figures.update({
            "model_eye_mv": model_eye["model_eye_mv"],
            "model_eye_width_ui": model_eye["model_eye_width_ui"],
            "model_error_pct": abs(model_eye["model_eye_mv"] * 1e-3 - height) / height * 100,
        })
    if more_figures is not None:
        figures.update(more_figures(data, span))
    (corner.folder / "lane.json").write_text(json.dumps({
        "corner": corner.name, "figures": figures, "centre": arrival, "unit": unit,
        "window": span, "bits": [int(b) for b in bits], "waves": list(waves),
        "sampling": {clock: [instants.tolist(), offsets.tolist()]
                     for clock, (instants, offsets) in tracks.items()}}, indent=1))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stage", choices=["model", "lane"])
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    args = parser.parse_args()

    def work():
        corner = Corner.for_bench(args.stage, args.corner)
        runner = Runner(corner)
        # the lane needs only its start point, so its run of the model leaves out the noise
        # runs and the jitter analysis, which the model bench gives
        figures, found = model_run.at_corner(runner, start_only=args.stage == "lane")
        if args.stage == "lane":
            if found is None:
                raise LaneError("the logic did not lock on the model, so the lane has no start point")
            figures.update(run_lane(runner, found))
            figures["cpu_s"] = runner.cpu + found["other_cpu_s"]
        return figures

    return report("rx", work, (LaneError, SpiceError, measure.MeasureError, model_run.ModelError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
