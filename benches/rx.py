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

from benches import measure  # noqa: E402
from model import blocks, detect, run as model_run  # noqa: E402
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


def run_lane(runner, found, more_waves=None, more_figures=None):
    """The whole transistor lane from the model's start point; returns the lane's figures.

    more_waves adds vectors to the run, and more_figures(data, span) adds figures read from them
    over the counted bits."""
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
    start = unit + (clock_edge - sample_at) % unit
    arrival = start + sample_at
    stop = arrival + total * unit + 0.2e-9
    log(f"band {band}, vctrl {vctrl:.4f} V (model {found['vctrl_v']:.4f} V), trims "
        f"{found['codes']['trim']}, first bit at {start * 1e12:.1f} ps")

    waves = {"op": "v(xlane.op)", "on": "v(xlane.on)", "clk2g": "v(clk2g)",
             "current": "i(vsupply)", "ck0": "v(xlane.ck0)", "vctrl": "v(xlane.vctrl)"}
    waves.update({f"d{k}": f"v(d{k})" for k in range(8)})
    waves.update({name: f"v({name})" for name in DETECT_OUTPUTS})
    waves.update(more_waves or {})
    body = "\n".join([f".include {CHANNEL}", "vsupply vdd 0 {vdd}",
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
    _, opening, low, high = measure.fold_eye(data["time"], differential, bits, arrival, unit, *span)
    energy = measure.energy_per_bit(data["time"], data["current"], corner.vdd, unit, *span)
    height = measure.eye_height(opening)

    figures = {
        "errors": errors,
        "bits": window["counted"],
        "bits_simulated": total,
        "eye_height_mv": height * 1e3,
        "eye_width_ui": measure.eye_width(low, high),
        "energy_pj": energy * 1e12,
        "model_eye_mv": found["pattern_eye_v"] * 1e3,
        "model_error_pct": abs(found["pattern_eye_v"] - height) / height * 100,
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
    if more_figures is not None:
        figures.update(more_figures(data, span))
    (corner.folder / "lane.json").write_text(json.dumps({
        "corner": corner.name, "figures": figures, "centre": arrival, "unit": unit,
        "window": span, "bits": [int(b) for b in bits], "waves": list(waves)}, indent=1))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stage", choices=["model", "lane"])
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    args = parser.parse_args()

    def work():
        corner = Corner.for_bench(args.stage, args.corner)
        runner = Runner(corner)
        figures, found = model_run.at_corner(runner)
        if args.stage == "lane":
            if found is None:
                raise LaneError("the logic did not lock on the model, so the lane has no start point")
            figures.update(run_lane(runner, found))
            figures["cpu_s"] = runner.cpu + found["other_cpu_s"]
        return figures

    return report("rx", work, (LaneError, SpiceError, measure.MeasureError, model_run.ModelError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
