#!/usr/bin/env python3
"""div32's first fb rise after div_rst in VCO cycles, and the demux output window around clk2g.

usage: divider.py [--corner NAME]   (by hand at NAME in build/divider/NAME, else under signoff)
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.spice import Corner, Runner, SpiceError, report  # noqa: E402

SDC = ROOT / "logic" / "flow" / "constraint.sdc"
PERIOD = 250e-12
START = 200e-12
EDGE = 17e-12
Q_DELAY = 70e-12
OPTIONS = "method=gear klu trtol=15"

# The reset is held over four ck0 rises and released halfway between two, clear of the
# synchroniser's aperture, so the first ck0 rise after the release is the one that takes it.
COUNT_RELEASE = 1065e-12
COUNT_STOP = COUNT_RELEASE + 35 * PERIOD
# A count needs no fine edges. The window needs 2 ps steps: 3 ps moved it by up to 0.4 ps.
COUNT_STEP = 5e-12
WINDOW_STEP = 2e-12
WINDOW_RELEASE = 565e-12
WINDOW_SETTLE = 1.4e-9
WINDOW_WORDS = 3

# flops of div32, the nets they drive and their clocks
FLOPS = (("xsync1", "rst_meta", "ck0"), ("xsync2", "rst_sync", "ck0"), ("xstate", "state", "ck0"),
         ("xdiv4", "div4", "state"), ("xdiv8", "div8", "div4"), ("xdiv16", "div16", "div8"),
         ("xdiv32", "div32", "div16"))


class DividerError(RuntimeError):
    pass


# decks

def flop_states(level, vdd, instance="xdiv"):
    """An .ic line that puts every flop of div32 at one level before the first ck0 rise.

    A master is set only where its clock starts high; where the clock starts low the master follows
    its input, and setting it as well would fight that input through the open gate."""
    high, low = level * vdd, (1 - level) * vdd
    nodes = []
    for flop, net, clock in FLOPS:
        nodes += [f"v({instance}.{net})={high:g}", f"v({instance}.{flop}.s)={low:g}"]
        if clock != "ck0" and level:
            nodes += [f"v({instance}.{flop}.m)={high:g}", f"v({instance}.{flop}.mb)={low:g}"]
    return ".ic " + " ".join(nodes)


def phases(count):
    """Ideal 4 GHz phases ck0, ck2, ... each through two bench inverters for real edges."""
    lines = []
    for k in range(0, 2 * count, 2):
        delay = START + k * PERIOD / 8 - EDGE / 2
        lines.append(f"Vph{k} ph{k} 0 PULSE(0 {{vdd}} {delay * 1e12:.3f}p {EDGE * 1e12:.0f}p "
                     f"{EDGE * 1e12:.0f}p {(PERIOD / 2 - EDGE) * 1e12:.1f}p {PERIOD * 1e12:.0f}p)")
        lines.append(f"Xckb{k} ph{k} ph{k}_b vdd 0 bench_inv4")
        lines.append(f"Xck{k} ph{k}_b ck{k} vdd 0 bench_inv4")
    return lines


def reset(release):
    return [f"Vrst rst_in 0 PWL(0 {{vdd}} {release * 1e12:.1f}p {{vdd}} {(release + 20e-12) * 1e12:.1f}p 0)",
            "Xrstb rst_in rst_b vdd 0 bench_inv2", "Xrst rst_b div_rst vdd 0 bench_inv2"]


BENCH_CELLS = [
    ".subckt bench_inv2 a y vdd vss",
    "Nn y a vss vss nmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07",
    "Np y a vdd vdd pmos_lvt l=21n nfin=2 asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07",
    ".ends bench_inv2",
    ".subckt bench_inv4 a y vdd vss",
    "Nn y a vss vss nmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07",
    "Np y a vdd vdd pmos_lvt l=21n nfin=4 asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07",
    ".ends bench_inv4",
]


def control(name, waves, stop, step):
    return [f".options {OPTIONS}", ".control", f"tran {step * 1e12:g}p {stop * 1e12:.0f}p 0 {step * 1e12:g}p",
            f"wrdata {name}.txt {' '.join(waves.values())}", ".endc", ".end"]


def count_deck(runner, level):
    """div32 alone from every flop at one level, div_rst released once."""
    vdd = runner.corner.vdd
    lines = [f"div32 first fb rise, every flop from {level}", runner.includes(), "",
             "* supplies", "Vdiv vdd_div 0 {vdd}", "Vbench vdd 0 {vdd}", ""]
    lines += ["* ck0"] + phases(1) + [""]
    lines += ["* div_rst from the logic"] + reset(COUNT_RELEASE) + [""]
    lines += ["* block under test", "Xdiv ck0 div_rst div2 clk2g fb vdd_div 0 div32", ""]

    # four demuxes take div2 on a flop input and two clock inputs each, the logic takes clk2g
    lines.append("* loads")
    lines += [f"Xdl{k} div2 dl{k} vdd 0 bench_inv2" for k in range(12)]
    lines += [f"Xcl{k} clk2g cl{k} vdd 0 bench_inv2" for k in range(8)]
    lines += ["Cfb fb 0 2f"]
    lines += [f"Cw_{net} {net} 0 {{4*cwire}}" for net in ("ck0", "div_rst", "div2", "clk2g", "fb")]
    lines += ["", "* state before the reset", flop_states(level, vdd), ""]
    lines += BENCH_CELLS + [""]
    waves = {name: f"v({name})" for name in ("ck0", "div_rst", "div2", "fb")}
    name = f"count_{level}"
    return name, "\n".join(lines + control(name, waves, COUNT_STOP, COUNT_STEP)) + "\n", waves


def lane_source(lane, bits, stop):
    """PWL points of a sampler stand-in: bit 4k + lane from 70 ps after the k-th rise of its ck."""
    points, level = [(0.0, "0")], 0
    for k in range(int((stop - START) / PERIOD) + 1):
        value = bits[4 * k + lane]
        if value != level:
            at = START + k * PERIOD + lane * PERIOD / 4 + Q_DELAY
            points += [(at, "{%s}" % ("0" if value else "vdd")), (at + EDGE, "{%s}" % ("vdd" if value else "0"))]
            level = value
    return " ".join(f"{t * 1e12:.2f}p {v}" for t, v in points)


def window_release(level):
    # one ck0 cycle later from the other level, so div2 comes up in the opposite phase to the data
    return WINDOW_RELEASE + level * PERIOD


def window_stop(level):
    return window_release(level) + WINDOW_SETTLE + (WINDOW_WORDS + 0.5) * 2 * PERIOD


def window_deck(runner, level, bits):
    """div32 and four demuxes from every divider flop at one level, PRBS7 split over the lanes."""
    vdd = runner.corner.vdd
    stop = window_stop(level)
    lines = [f"div32 and demux window, every divider flop from {level}", runner.includes(), "",
             "* supplies", "Vdiv vdd_div 0 {vdd}", "Vmux vdd_mux 0 {vdd}", "Vbench vdd 0 {vdd}", ""]
    lines += ["* ck0, ck2, ck4, ck6"] + phases(4) + [""]
    lines.append("* sampler stand-ins")
    for lane in range(4):
        lines.append(f"Vs{lane} s{lane} 0 PWL({lane_source(lane, bits, stop)})")
        lines.append(f"Xqb{lane} s{lane} s{lane}_b vdd 0 bench_inv2")
        lines.append(f"Xq{lane} s{lane}_b q{lane} vdd 0 bench_inv2")
    lines.append("")
    lines += ["* div_rst from the logic"] + reset(window_release(level)) + [""]
    lines += ["* blocks under test", "Xdiv ck0 div_rst div2 clk2g fb vdd_div 0 div32"]
    lines += [f"Xmux{lane} q{lane} ck{2 * lane} div2 d{2 * lane} d{2 * lane + 1} vdd_mux 0 demux"
              for lane in range(4)]
    lines += ["Cfb fb 0 2f", ""]

    # the logic's capture flops as loads: a data input each and eight clock inputs
    lines.append("* logic inputs")
    lines += [f"Xdin{bit} d{bit} din{bit} vdd 0 bench_inv2" for bit in range(8)]
    lines += [f"Xcin{bit} clk2g cin{bit} vdd 0 bench_inv2" for bit in range(8)]
    nets = ["ck0", "ck2", "ck4", "ck6", "q0", "q1", "q2", "q3", "div_rst", "div2", "clk2g", "fb"]
    nets += [f"d{bit}" for bit in range(8)]
    lines += [f"Cw_{net} {net} 0 {{4*cwire}}" for net in nets]
    lines += ["", "* divider state before the reset", flop_states(level, vdd), ""]
    lines += BENCH_CELLS + [""]
    waves = {name: f"v({name})" for name in ["clk2g"] + [f"d{bit}" for bit in range(8)]}
    name = f"window_{level}"
    return name, "\n".join(lines + control(name, waves, stop, WINDOW_STEP)) + "\n", waves


# measurements

def crossings(time, value, level, rising=None):
    """Times at which value crosses level (rising only, falling only, or both), interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_rise(time, ck0, div_rst, div2, fb, vdd):
    """ck0 cycles from the first ck0 rise after div_rst falls to the ck0 rise that makes fb's first rise.

    Each fb edge is traced back through the last div2 edge before it to the ck0 rise before that
    edge, since the ripple from ck0 to fb can take longer than a ck0 cycle."""
    half = vdd / 2
    falls = crossings(time, div_rst, half, rising=False)
    if len(falls) != 1:
        raise DividerError(f"div_rst falls {len(falls)} times, not once")
    release = falls[0]
    clock = crossings(time, ck0, half, rising=True)
    clock = clock[clock > release]
    fb_rises = crossings(time, fb, half, rising=True)
    fb_rises = fb_rises[fb_rises > release]
    if not len(clock) or not len(fb_rises):
        raise DividerError("no ck0 rise or no fb rise after the release")
    edges = crossings(time, div2, half)
    edges = edges[edges > clock[0]]

    def cycles(moment):
        before = edges[edges < moment]
        if not len(before):
            raise DividerError("no div2 edge between the release and an fb edge")
        cause = clock[clock < before[-1]]
        if not len(cause):
            raise DividerError("no ck0 rise before div2's edge")
        return len(cause) - 1, cause[-1]

    count, cause = cycles(fb_rises[0])
    fb_falls = crossings(time, fb, half, rising=False)
    fb_falls = fb_falls[(fb_falls > clock[0]) & (fb_falls < fb_rises[0])]
    fall = cycles(fb_falls[0])[0] if len(fb_falls) else None
    return {"cycles": count, "fb_delay_ps": (fb_rises[0] - cause) * 1e12,
            "fall_cycles": fall, "release_to_clock_ps": (clock[0] - release) * 1e12}


def window(clock_rises, changes):
    """Worst setup and hold of data changes around the clock rises that have changes on both sides."""
    setup, hold = [], []
    for edge in clock_rises:
        before, after = changes[changes < edge], changes[changes > edge]
        if len(before) and len(after):
            setup.append(edge - before[-1])
            hold.append(after[0] - edge)
    if not setup:
        raise DividerError("no clock rise with data changes on both sides")
    return min(setup), min(hold)


def word_order(words, bits):
    """Captured words (d0..d7) against the sent stream: (words out of order, first bit).

    The first word must start on a lane 0 bit, or the lanes are a cycle apart."""
    stream = "".join(map(str, bits))
    received = ["".join(map(str, (word[i] for i in measure.WORD_ORDER))) for word in words]
    if not received or any("None" in text for text in received):
        return len(received), -1
    first = stream.find(received[0])
    if first < 0 or first % 4:
        return len(received), first
    wrong = sum(text != stream[first + 8 * n:first + 8 * n + 8] for n, text in enumerate(received))
    return wrong, first


def sdc_window(text):
    """clk2g's period and the d_i input delays of the logic's SDC, in ps, read from its lines."""
    values = {}
    for match in re.finditer(r"^\s*set\s+(\w+)\s+([-+0-9.eE]+)\s*$", text, flags=re.M):
        values[match.group(1)] = match.group(2)

    def number(token, what):
        token = values.get(token[1:], token) if token.startswith("$") else token
        try:
            return float(token)
        except ValueError:
            raise DividerError(f"constraint.sdc: {what} is not a number ({token})") from None

    periods = re.findall(r"^\s*create_clock\s+-name\s+clk2g\s+-period\s+(\S+)", text, flags=re.M)
    if len(periods) != 1:
        raise DividerError(f"constraint.sdc: {len(periods)} clk2g clocks, not one")
    found = {"period": number(periods[0], "the clk2g period")}
    for side in ("max", "min"):
        delays = re.findall(rf"^\s*set_input_delay\s+-clock\s+clk2g\s+-{side}\s+(\S+)\s+"
                            r"\[get_ports\s+\{d_i\[\*\]\}\]", text, flags=re.M)
        if len(delays) != 1:
            raise DividerError(f"constraint.sdc: {len(delays)} -{side} input delays on d_i, not one")
        found[side] = number(delays[0], f"the d_i -{side} delay")
    if not 0 <= found["min"] <= found["max"] < found["period"]:
        raise DividerError(f"constraint.sdc: d_i delays {found['min']:g} and {found['max']:g} ps do not "
                           f"fit a {found['period']:g} ps period")
    return found


def margins(setup_ps, hold_ps, constraint):
    """How far the measured window reaches beyond the one the SDC gives d_i, each side, in ps."""
    return {"setup_margin_ps": setup_ps - (constraint["period"] - constraint["max"]),
            "hold_margin_ps": hold_ps - constraint["min"]}


def worst_count(counts, target=32):
    """The count farthest from the target."""
    return max(counts, key=lambda count: (abs(count - target), count))


# runs

def run(corner, runner):
    constraint = sdc_window(SDC.read_text())
    vdd = corner.vdd
    figures = {}

    counts = []
    for level in (0, 1):
        name, text, waves = count_deck(runner, level)
        wave = runner.run(name, text, waves, COUNT_STOP)
        found = first_rise(wave["time"], wave["ck0"], wave["div_rst"], wave["div2"], wave["fb"], vdd)
        if found["fall_cycles"] is None:
            raise DividerError(f"{name}: fb does not fall before its first rise")
        counts.append(found["cycles"])
        figures[f"first_fb_cycles_from_{level}"] = found["cycles"]
        figures[f"first_fb_fall_cycles_from_{level}"] = found["fall_cycles"]
        figures[f"fb_delay_ps_from_{level}"] = found["fb_delay_ps"]
    figures["first_fb_cycles"] = worst_count(counts)

    bits = [int(bit) for bit in measure.prbs7(4 * int(window_stop(1) / PERIOD) + 16)]
    setups, holds, wrong, words = [], [], 0, 0
    for level in (0, 1):
        name, text, waves = window_deck(runner, level, bits)
        stop = window_stop(level)
        wave = runner.run(name, text, waves, stop)
        time = wave["time"]
        settled = window_release(level) + WINDOW_SETTLE
        outputs = [wave[f"d{bit}"] for bit in range(8)]
        changes = np.sort(np.concatenate([crossings(time, d, vdd / 2) for d in outputs]))
        rises = crossings(time, wave["clk2g"], vdd / 2, rising=True)
        setup, hold = window(rises[rises > settled], changes[changes > settled - PERIOD])
        _, captured = measure.capture_words(time, outputs, wave["clk2g"], vdd, after=settled)
        captured = captured[:WINDOW_WORDS]
        if len(captured) < WINDOW_WORDS:
            raise DividerError(f"{name}: {len(captured)} words captured, {WINDOW_WORDS} needed")
        errors, first = word_order(captured, bits)
        figures[f"setup_ps_from_{level}"] = setup * 1e12
        figures[f"hold_ps_from_{level}"] = hold * 1e12
        figures[f"order_errors_from_{level}"] = errors
        figures[f"first_bit_from_{level}"] = first
        setups.append(setup * 1e12)
        holds.append(hold * 1e12)
        wrong += errors
        words += len(captured)

    figures["setup_ps"] = min(setups)
    figures["hold_ps"] = min(holds)
    figures["sdc_max_ps"] = constraint["max"]
    figures["sdc_min_ps"] = constraint["min"]
    figures.update(margins(min(setups), min(holds), constraint))
    figures["window_margin_ps"] = min(figures["setup_margin_ps"], figures["hold_margin_ps"])
    figures["order_errors"] = wrong
    figures["words"] = words
    figures["cpu_s"] = runner.cpu
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    args = parser.parse_args()

    def work():
        corner = Corner.for_bench("divider", args.corner)
        return run(corner, Runner(corner))

    return report("divider", work, (SpiceError, DividerError, measure.MeasureError, OSError))


if __name__ == "__main__":
    sys.exit(main())
