#!/usr/bin/env python3
"""Band table and clock figures of vco with clkbuf, from runs of benches/vco_tran.sp.

usage: vco_bands.py [CORNER] [FOLDER]   (band drift over temperature and supply: benches/drift.py)
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.spice import Corner, Runner, SpiceError, read_wrdata, rising_edges  # noqa: E402

DECK = ROOT / "benches" / "vco_tran.sp"
TARGET = 4.0e9
VMIN, VMAX = 0.20, 0.50
VLOW, VHIGH = 0.26, 0.44
TSTOP, TSTART = 10e-9, 2.5e-9
WAVES = [f"ck{k}" for k in range(8)] + ["ph0", "ph4", "vctrl"]
MEASURES = ("ivco", "ibuf", "vctrl_mean")


def crossings(t, v, level, rising=True):
    return rising_edges(t, v, level) if rising else rising_edges(t, -v, -level)


def waveform_figures(data, vdd):
    t = data["time"]
    clocks = np.column_stack([data[f"ck{k}"] for k in range(8)])
    level = vdd / 2
    rise0 = crossings(t, clocks[:, 0], level)
    rise0 = rise0[rise0 > TSTART]
    if len(rise0) < 21:
        return None
    cycles = len(rise0) - 1
    period = (rise0[-1] - rise0[0]) / cycles
    start = crossings(t, clocks[:, 0], level)
    positions, duties, edges = [], [], []
    for k in range(8):
        rises = crossings(t, clocks[:, k], level)
        falls = crossings(t, clocks[:, k], level, rising=False)
        lags = []
        for edge in rise0[:-1]:
            later = rises[rises >= edge - 0.25 * period]
            lags.append((later[0] - edge) % period)
        positions.append(np.mean(lags))
        rises = rises[rises > TSTART]
        falls = falls[falls > rises[0]]
        count = min(len(rises) - 1, len(falls))
        duties.append(np.mean(falls[:count] - rises[:count]) / period)
        low = crossings(t, clocks[:, k], 0.2 * vdd)
        high = crossings(t, clocks[:, k], 0.8 * vdd)
        low = low[low > TSTART]
        high = high[high > low[0]]
        count = min(len(low), len(high))
        edges.append(np.mean(high[:count] - low[:count]))
    positions = np.array(positions)
    ideal = np.arange(8) * period / 8
    return {"freq": 1 / period, "cycles": cycles, "first_edge": start[0] if len(start) else None,
            "position_error": positions - ideal, "duty": np.array(duties), "rise": np.array(edges)}


def measured(log, name):
    """Last value of a .meas line in an ngspice log."""
    found = re.findall(rf"^{name}\s+=\s+([-+0-9.eE]+)", log, flags=re.M)
    if not found:
        raise SpiceError(f"no {name} in the log")
    return float(found[-1])


class Bench:
    def __init__(self, runner, header, vdd):
        self.runner = runner
        self.header = Path(header)
        self.vdd = vdd
        self.simulated = 0.0
        self.runs = 0
        self.cache = {}

    def deck(self, code, vtune, tstop):
        text = DECK.read_text()
        includes = f".include {self.header}\n.include {self.runner.corner.netlist}\n"
        text = re.sub(r"^\.include .*\n", "", text, flags=re.M)
        text = text.replace("\n.param vtune=", f"\n{includes}\n.param vtune=", 1)
        text = re.sub(r"^\.param tstop=.*$", f".param tstop={tstop:.3g}", text, flags=re.M)
        bits = " ".join(f"bit{i}={(code >> i) & 1}" for i in range(4))
        text = re.sub(r"^\.param vtune=.*$", f".param vtune={vtune:.4f}", text, flags=re.M)
        text = re.sub(r"^\.param bit0=.*$", f".param {bits}", text, flags=re.M)
        text = re.sub(r"^wrdata phases\.txt .*$", "wrdata vco_run.txt " + " ".join(
            f"v({wave})" for wave in WAVES), text, flags=re.M)

        # the deck's .meas lines make batch mode run the .tran again after the control block,
        # so the block quits once the waves are written
        return text.replace("\n.endc", "\nquit\n.endc", 1)

    def run(self, code, vtune, tstop=TSTOP):
        key = (code, round(vtune, 4))
        if key in self.cache:
            return self.cache[key]
        deck = self.deck(code, vtune, tstop)
        where = f"band {code}, vctrl {vtune:.4f} V"
        if self.header != self.runner.corner.header:
            where += f", {self.header.name}"
        out = self.runner.corner.folder / "vco_run.txt"
        out.unlink(missing_ok=True)
        try:
            log = self.runner.execute("vco_run", deck)
            data = read_wrdata(out, WAVES)
            if data["time"][-1] < 0.999 * tstop:
                raise SpiceError(f"waveform ends at {data['time'][-1]:.4g} s")
            figures = waveform_figures(data, self.vdd)
            if figures is not None:
                figures.update({name: measured(log, name) for name in MEASURES})
        except SpiceError as problem:
            raise SpiceError(f"{where}: {problem}") from None
        self.simulated += tstop
        self.runs += 1
        if figures is None and tstop == TSTOP:
            # too slow for 20 cycles in the window: run longer
            return self.run(code, vtune, 2 * TSTOP)
        if figures is None:
            raise SpiceError(f"{where}: fewer than 20 cycles in {tstop:.3g} s")
        self.cache[key] = figures
        return figures

    def freq(self, code, vtune):
        return self.run(code, vtune)["freq"]

    def vctrl_for(self, code, points):
        volts = sorted(points)
        freqs = [self.freq(code, v) for v in volts]
        if not freqs[0] <= TARGET <= freqs[-1]:
            return None
        return float(np.interp(TARGET, freqs, volts))


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  # {unit}" if unit else ""))


def characterise(runner):
    corner = runner.corner
    bench = Bench(runner, corner.header, corner.vdd)
    table = {code: bench.freq(code, 0.35) for code in range(16)}
    print("band  f(0.35 V) GHz  step %")
    for code in range(16):
        step = "" if code == 0 else f"{(table[code] / table[code - 1] - 1) * 100:6.2f}"
        print(f"{code:4d}  {table[code] / 1e9:12.4f}  {step}")
    steps = [table[c] / table[c - 1] - 1 for c in range(1, 16)]
    report("vco.band_step_max_pct", max(steps) * 100)
    report("vco.band_step_min_pct", min(steps) * 100)

    best = min(table, key=lambda c: abs(table[c] - TARGET))
    near = sorted({max(best - 1, 0), best, min(best + 1, 15)})
    volts = [VMIN, VLOW, 0.35, VHIGH, VMAX]
    print("band  " + "  ".join(f"{v:.2f} V" for v in volts) + "   (GHz)   Kvco GHz/V over 0.26-0.44 V")
    kvco = {}
    for code in sorted(set(near) | {0, 15}):
        points = volts if code in near else [VLOW, 0.35, VHIGH] + ([VMIN] if code == 0 else [VMAX] if code == 15 else [])
        freqs = {v: bench.freq(code, v) for v in points}
        kvco[code] = (freqs[VHIGH] - freqs[VLOW]) / (VHIGH - VLOW)
        cells = "  ".join(f"{freqs[v] / 1e9:6.3f}" if v in freqs else "     -" for v in volts)
        print(f"{code:4d}  {cells}   {kvco[code] / 1e9:6.3f}")
    report("vco.f_min_ghz", bench.freq(0, VMIN) / 1e9, "band 0 at 0.20 V")
    report("vco.f_max_ghz", bench.freq(15, VMAX) / 1e9, "band 15 at 0.50 V")
    report("vco.kvco_min_ghz_per_v", min(kvco.values()) / 1e9, "bands " + " ".join(map(str, sorted(kvco))))

    placed = {code: bench.vctrl_for(code, volts) for code in near}
    inside = {c: v for c, v in placed.items() if v is not None}
    code = min(inside, key=lambda c: abs(inside[c] - 0.35))
    vtune = inside[code]
    report("vco.band_for_4ghz", code)
    report("vco.vctrl_for_4ghz", vtune, "V")
    report("vco.position_pct", (vtune - VMIN) / (VMAX - VMIN) * 100, "of 0.20-0.50 V")
    span = (bench.freq(code, VHIGH) - bench.freq(code, VLOW)) / bench.freq(code, 0.35)
    report("vco.span_to_step", span / max(steps))

    figures = bench.run(code, round(vtune, 4))
    report("vco.freq_at_lock_ghz", figures["freq"] / 1e9)
    report("vco.cycles_measured", figures["cycles"])
    for k in range(8):
        print(f"ck{k}: position error {figures['position_error'][k] * 1e12:6.2f} ps  "
              f"duty {figures['duty'][k] * 100:5.2f} %  rise 20-80 {figures['rise'][k] * 1e12:5.2f} ps")
    report("clkbuf.spacing_error_ps", np.max(np.abs(figures["position_error"])) * 1e12)
    report("clkbuf.duty_error_pct", np.max(np.abs(figures["duty"] - 0.5)) * 100)
    report("clkbuf.rise_max_ps", np.max(figures["rise"]) * 1e12)
    report("vco.power_mw", -figures["ivco"] * bench.vdd * 1e3)
    report("clkbuf.power_mw", -figures["ibuf"] * bench.vdd * 1e3)
    report("vco.first_edge_ns", figures["first_edge"] * 1e9, "ck0 after the supply ramp starts")
    report("sim.cpu_s_per_ns", runner.cpu / (bench.simulated * 1e9))
    report("sim.runs", bench.runs)


def main(args):
    default = ROOT / "build" / "dev" / "vco"
    try:
        runner = Runner(Corner.by_hand(args[0] if args else "tt", args[1] if len(args) > 1 else default))
        characterise(runner)
    except SpiceError as problem:
        sys.exit(f"vco_bands: {problem}")


if __name__ == "__main__":
    main(sys.argv[1:])
