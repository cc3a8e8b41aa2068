#!/usr/bin/env python3
"""Start-up run of div32, four demuxes and a bench capture of d0..d7 on clk2g.

Usage: startup.py CORNER FOLDER [STATE ...]
STARTUP_STOP (s) shortens the run and STARTUP_CK6_SKEW (s) delays ck6, for margin checks.

For each initial state of the divider's flops (0 and 1 unless named) a deck is written to
FOLDER/startup_STATE.sp and run there. State 1 also releases div_rst one ck0 cycle later than
state 0, so the two runs bring div2 up in opposite phases against the data. benches/divider.py
measures the window and the bit order under signoff; this run adds the lane-select and re-latch
figures.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import measure  # noqa: E402
from benches.divider import BENCH_CELLS, flop_states  # noqa: E402
from model.spice import Corner, Runner, SpiceError  # noqa: E402

PERIOD = 250e-12
START = 200e-12
EDGE = 17e-12
Q_DELAY = 70e-12
RELEASE = 1537e-12
STOP = float(os.environ.get("STARTUP_STOP", "9.5e-9"))
WORDS_FROM = 3.5e-9
ORDER = [0, 2, 4, 6, 1, 3, 5, 7]
# ck6 late by this much narrows the lane-select window on the lane 3 side (margin checks only)
CK6_SKEW = float(os.environ.get("STARTUP_CK6_SKEW", "0"))


def prbs7(count):
    return [int(bit) for bit in measure.prbs7(count)]


def margins(clock_edges, changes):
    """Worst setup and hold of data changes around clock edges that have changes on both sides."""
    setup, hold = [], []
    for edge in clock_edges:
        before, after = changes[changes < edge], changes[changes > edge]
        if before.size and after.size:
            setup.append(edge - before[-1])
            hold.append(after[0] - edge)
    return min(setup), min(hold)


def pwl(points):
    return " ".join(f"{t * 1e12:.2f}p {v}" for t, v in points)


def lane_source(lane, bits):
    """PWL of lane's q stand-in: bit 4k+lane from 70 ps after the k-th rising edge of its ck."""
    points, level = [(0.0, "0")], 0
    cycles = int((STOP - START) / PERIOD) + 1
    for k in range(cycles):
        value = bits[4 * k + lane]
        if value != level:
            at = START + k * PERIOD + lane * PERIOD / 4 + Q_DELAY
            points += [(at, "{%s}" % ("0" if value else "vdd")), (at + EDGE, "{%s}" % ("vdd" if value else "0"))]
            level = value
    return points


def capture_flop(netlist):
    text = Path(netlist).read_text()
    body = text[text.index(".subckt demux_dff"):]
    body = body[:body.index(".ends demux_dff") + len(".ends demux_dff")]
    return body.replace("demux_dff", "capture_dff")


def deck(runner, state, bits):
    release = RELEASE + state * PERIOD
    vdd = runner.corner.vdd
    lines = [f"div32 and demux start-up, divider flops from {state}",
             runner.includes(),
             "",
             "* supplies, one per group for the power figures",
             "Vdiv vdd_div 0 {vdd}", "Vmux vdd_mux 0 {vdd}", "Vbench vdd 0 {vdd}", ""]

    lines.append("* ideal 4 GHz phases, buffered into real edges")
    for k in (0, 2, 4, 6):
        delay = START + k * PERIOD / 8 - EDGE / 2 + (CK6_SKEW if k == 6 else 0.0)
        lines.append(f"Vph{k} ph{k} 0 PULSE(0 {{vdd}} {delay * 1e12:.3f}p {EDGE * 1e12:.0f}p "
                     f"{EDGE * 1e12:.0f}p {(PERIOD / 2 - EDGE) * 1e12:.1f}p {PERIOD * 1e12:.0f}p)")
        lines.append(f"Xckb{k} ph{k} ph{k}_b vdd 0 bench_inv4")
        lines.append(f"Xck{k} ph{k}_b ck{k} vdd 0 bench_inv4")
    lines.append("")

    lines.append("* sampler stand-ins, PRBS7 split over the lanes")
    for lane in range(4):
        lines.append(f"Vs{lane} s{lane} 0 PWL({pwl(lane_source(lane, bits))})")
        lines.append(f"Xqb{lane} s{lane} s{lane}_b vdd 0 bench_inv2")
        lines.append(f"Xq{lane} s{lane}_b q{lane} vdd 0 bench_inv2")
    lines.append("")

    lines += ["* div_rst from the logic, asynchronous to ck0",
              f"Vrst rst_in 0 PWL(0 {{vdd}} {release * 1e12:.1f}p {{vdd}} {(release + 20e-12) * 1e12:.1f}p 0)",
              "Xrstb rst_in rst_b vdd 0 bench_inv2", "Xrst rst_b div_rst vdd 0 bench_inv2", ""]

    lines += ["* blocks under test",
              "Xdiv ck0 div_rst div2 clk2g fb vdd_div 0 div32"]
    for lane in range(4):
        lines.append(f"Xmux{lane} q{lane} ck{2 * lane} div2 d{2 * lane} d{2 * lane + 1} vdd_mux 0 demux")
    lines += ["Cfb fb 0 2f", ""]

    lines.append("* logic stand-in, capture on clk2g")
    for bit in range(8):
        lines.append(f"Xcap{bit} d{bit} clk2g cap{bit} vdd 0 capture_dff")
    lines.append("")

    lines.append("* wire loads of the nets between blocks")
    nets = ["ck0", "ck2", "ck4", "ck6", "q0", "q1", "q2", "q3", "div_rst", "div2", "clk2g", "fb"]
    nets += [f"d{bit}" for bit in range(8)]
    lines += [f"Cw_{net} {net} 0 {{4*cwire}}" for net in nets]
    lines.append("")

    lines += ["* divider flops start from the state under test", flop_states(state, vdd), ""]

    lines += [*BENCH_CELLS, "", capture_flop(runner.corner.netlist), ""]

    probes = ["ck0", "ck2", "ck4", "ck6", "div2", "clk2g", "fb", "div_rst", "q0"]
    probes += [f"d{bit}" for bit in range(8)] + [f"cap{bit}" for bit in range(8)]
    probes += [f"xmux{lane}.ck_late" for lane in range(4)]
    probes += [f"xmux{lane}.pair_even" for lane in range(4)] + [f"xmux{lane}.pair_odd" for lane in range(4)]
    waves = {probe: f"v({probe})" for probe in probes}
    waves.update({"idiv": "i(Vdiv)", "imux": "i(Vmux)"})
    lines += [".control", f"tran 1p {STOP * 1e12:.0f}p 0 1p",
              f"wrdata startup_{state}.txt {' '.join(waves.values())}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", waves


def crossings(t, v, level, rising=None):
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        up = not above[i]
        if rising is not None and up != rising:
            continue
        out.append(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return np.array(out)


def analyse(state, wave, vdd, bits):
    t = wave["time"]
    idiv, imux = wave["idiv"], wave["imux"]
    half = vdd / 2
    figures = {}

    ck0 = crossings(t, wave["ck0"], half, True)
    release = RELEASE + state * PERIOD
    settled = release + 2e-9
    window = t >= settled
    span = t[window][-1] - t[window][0]
    figures["div32_power_uw"] = -np.trapezoid(idiv[window], t[window]) / span * vdd * 1e6
    figures["demux_power_uw"] = -np.trapezoid(imux[window], t[window]) / span * vdd * 1e6 / 4

    def after_ck0(times):
        delays = [x - ck0[ck0 <= x][-1] for x in times if x > settled and np.any(ck0 <= x)]
        return np.array(delays)

    q0 = crossings(t, wave["q0"], half)
    figures["ck0_to_q0_ps"] = after_ck0(q0).mean() * 1e12

    div2_up = crossings(t, wave["div2"], half, True)
    clk_up = crossings(t, wave["clk2g"], half, True)
    figures["ck0_to_div2_ps"] = after_ck0(div2_up).mean() * 1e12
    figures["ck0_to_clk2g_ps"] = after_ck0(clk_up).mean() * 1e12
    d_cross = np.sort(np.concatenate([crossings(t, wave[f"d{b}"], half) for b in range(8)]))
    d_late = after_ck0(d_cross)
    figures["ck0_to_d_min_ps"] = d_late.min() * 1e12
    figures["ck0_to_d_max_ps"] = d_late.max() * 1e12

    # lane copies of div2: div2 must move after lane 3's late ck and before lane 0's
    div2_all = crossings(t, wave["div2"], half)
    early, late = [], []
    for edge in div2_all[div2_all > settled]:
        lane3 = crossings(t, wave["xmux3.ck_late"], half, True)
        lane0 = crossings(t, wave["xmux0.ck_late"], half, True)
        if np.any(lane3 < edge) and np.any(lane0 > edge):
            early.append(edge - lane3[lane3 < edge][-1])
            late.append(lane0[lane0 > edge][0] - edge)
    figures["select_after_lane3_ps"] = min(early) * 1e12
    figures["select_before_lane0_ps"] = min(late) * 1e12

    # re-latch of the pairs on div2
    pairs = np.sort(np.concatenate([crossings(t, wave[f"xmux{lane}.pair_{kind}"], half)
                                    for lane in range(4) for kind in ("even", "odd")]))
    setup, hold = margins(div2_up[div2_up > settled], pairs)
    figures["relatch_setup_ps"] = setup * 1e12
    figures["relatch_hold_ps"] = hold * 1e12

    # valid window: time with every d output outside 10..90 % of vdd
    busy = np.zeros_like(t, dtype=bool)
    for b in range(8):
        busy |= (wave[f"d{b}"] > 0.1 * vdd) & (wave[f"d{b}"] < 0.9 * vdd)
    steps = np.nonzero(busy[1:] != busy[:-1])[0]
    edges = t[steps]
    starts = [edges[i] for i in range(len(steps)) if busy[steps[i] + 1]]
    ends = [edges[i] for i in range(len(steps)) if not busy[steps[i] + 1]]
    gaps = []
    for e in ends:
        nxt = [s for s in starts if s > e]
        if e > settled and nxt:
            gaps.append(nxt[0] - e)
    # gaps shorter than 100 ps are two outputs crossing at slightly different times in one update
    updates = [g for g in gaps if g > 100e-12]
    figures["valid_ps"] = min(updates) * 1e12

    setup, hold = margins(clk_up[clk_up > settled], d_cross)
    figures["setup_ps"] = setup * 1e12
    figures["hold_ps"] = hold * 1e12

    # captured words against the sent stream
    words = []
    for edge in clk_up[clk_up > WORDS_FROM]:
        at = edge + 150e-12
        if at > t[-1]:
            break
        word = [int(np.interp(at, t, wave[f"cap{b}"]) > half) for b in ORDER]
        words.append(word)
    stream = "".join(map(str, bits))
    first = stream.find("".join(map(str, words[0])))
    # d0 must carry a lane 0 bit, or the lanes are a cycle apart
    if first >= 0 and first % 4 == 0:
        errors = sum(int(word != bits[first + 8 * n:first + 8 * n + 8]) for n, word in enumerate(words))
    else:
        errors = len(words)
    figures["words"] = len(words)
    figures["order_errors"] = errors
    figures["first_bit"] = first
    figures["word_offset"] = first % 8 if first >= 0 else -1
    return figures


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    states = [int(s) for s in sys.argv[3:]] or [0, 1]
    bits = prbs7(int(STOP / PERIOD) * 4 + 16)
    failed = False
    try:
        runner = Runner(Corner.by_hand(sys.argv[1], sys.argv[2]))
    except SpiceError as problem:
        sys.exit(f"startup: {problem}")
    for state in states:
        text, waves = deck(runner, state, bits)
        try:
            data = runner.run(f"startup_{state}", text, waves, STOP)
        except SpiceError as problem:
            print(f"state{state}_simulation_failed = 1")
            print(f"startup: {problem}", file=sys.stderr)
            failed = True
            continue
        figures = analyse(state, data, runner.corner.vdd, bits)
        for key, value in figures.items():
            print(f"state{state}_{key} = {value:.4g}" if isinstance(value, float) else f"state{state}_{key} = {value}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
