#!/usr/bin/env python3
"""Band table and clock figures of vco with clkbuf, from runs of benches/vco_tran.sp.

usage: vco_bands.py [CORNER] [FOLDER], or vco_bands.py drift [FOLDER [COLD_START HOT_START]]
"""
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "vco_tran.sp"
TARGET = 4.0e9
VMIN, VMAX = 0.20, 0.50
VLOW, VHIGH = 0.26, 0.44
TSTOP, TSTART = 10e-9, 2.5e-9
VDD = 0.70

sys.path.insert(0, str(ROOT / "benches"))
import corner  # noqa: E402


def crossings(t, v, level, rising=True):
    above = v > level
    index = np.where((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def waveform_figures(path, vdd):
    data = np.loadtxt(path)
    t, clocks = data[:, 0], data[:, 1:17:2]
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


class Bench:
    def __init__(self, folder, header_lines=None, vdd=VDD):
        self.folder = Path(folder)
        self.vdd = vdd
        self.cpu = 0.0
        self.simulated = 0.0
        self.runs = 0
        if header_lines is not None:
            (self.folder / "header.spice").write_text("\n".join(header_lines) + "\n")
        self.cache = {}

    def run(self, code, vtune, tstop=TSTOP):
        key = (code, round(vtune, 4))
        if key in self.cache:
            return self.cache[key]
        text = DECK.read_text()
        text = re.sub(r"^\.param tstop=.*$", f".param tstop={tstop:.3g}", text, flags=re.M)
        text = text.replace("../../../circuits/", f"{ROOT}/circuits/")
        bits = " ".join(f"bit{i}={(code >> i) & 1}" for i in range(4))
        text = re.sub(r"^\.param vtune=.*$", f".param vtune={vtune:.4f}", text, flags=re.M)
        text = re.sub(r"^\.param bit0=.*$", f".param {bits}", text, flags=re.M)
        deck = self.folder / "vco_run.sp"
        deck.write_text(text)
        began = time.process_time()
        child = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                               capture_output=True, text=True)
        log = child.stdout + child.stderr
        (self.folder / "vco_run.log").write_text(log)
        usage = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
        if usage:
            self.cpu += float(usage.group(1))
            self.simulated += tstop
        self.runs += 1
        figures = waveform_figures(self.folder / "phases.txt", self.vdd) if usage else None
        if figures is None and usage and tstop == TSTOP:
            # too slow for 20 cycles in the window: run longer
            return self.run(code, vtune, 2 * TSTOP)
        if figures is None:
            raise SystemExit(f"vco_bands: run failed at band {code}, vctrl {vtune}; see {self.folder}/vco_run.log")
        for name in ("ivco", "ibuf", "vctrl_mean"):
            found = re.findall(rf"^{name}\s+=\s+([-+0-9.e]+)", log, flags=re.M)
            figures[name] = float(found[-1])
        self.cache[key] = figures
        return figures

    def freq(self, code, vtune):
        return self.run(code, vtune)["freq"]

    def nearest_band(self, start=8):
        """Band whose frequency at mid control is nearest the target, walking from start."""
        code = start
        here = self.freq(code, 0.35)
        step = 1 if here < TARGET else -1
        while 0 <= code + step <= 15:
            there = self.freq(code + step, 0.35)
            if (there - TARGET) * step >= 0:
                if abs(there - TARGET) < abs(here - TARGET):
                    code += step
                break
            code, here = code + step, there
        return code

    def vctrl_for(self, code, points):
        volts = sorted(points)
        freqs = [self.freq(code, v) for v in volts]
        if not freqs[0] <= TARGET <= freqs[-1]:
            return None
        return float(np.interp(TARGET, freqs, volts))


def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"  # {unit}" if unit else ""))


def characterise(folder, VDD=VDD):
    bench = Bench(folder, vdd=VDD)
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
    report("vco.power_mw", -figures["ivco"] * VDD * 1e3)
    report("clkbuf.power_mw", -figures["ibuf"] * VDD * 1e3)
    report("vco.first_edge_ns", figures["first_edge"] * 1e9, "ck0 after the supply ramp starts")
    report("sim.cpu_s_per_ns", bench.cpu / (bench.simulated * 1e9))
    report("sim.runs", bench.runs)


def drift(folder, starts=(8, 8)):
    base = corner.header_text("tt").splitlines()
    def header(temp, vdd):
        lines = [l for l in base if not l.startswith((".temp", ".param vdd"))]
        return lines + [f".temp {temp}", f".param vdd={vdd}"]
    cold = (0, 0.735)
    hot = (100, 0.665)
    volts = [VMIN, 0.35, VMAX]
    for (first, second), start in zip(((cold, hot), (hot, cold)), starts):
        bench = Bench(folder, header(*first), vdd=first[1])
        code = bench.nearest_band(start)
        vtune = bench.vctrl_for(code, volts)
        label = f"{first[0]}C_{first[1]}V"
        report(f"drift.{label}.band", code)
        report(f"drift.{label}.vctrl", vtune if vtune is not None else float("nan"), "V")
        other = Bench(folder, header(*second), vdd=second[1])
        low, high = other.freq(code, VMIN), other.freq(code, VMAX)
        tag = f"{second[0]}C_{second[1]}V"
        report(f"drift.{tag}.f_at_0v20_ghz", low / 1e9)
        report(f"drift.{tag}.f_at_0v50_ghz", high / 1e9)
        report(f"drift.{tag}.reachable", int(low <= TARGET <= high))
        if low <= TARGET <= high:
            report(f"drift.{tag}.vctrl", other.vctrl_for(code, volts), "V")


if __name__ == "__main__":
    args = sys.argv[1:]
    if args and args[0] == "drift":
        folder = Path(args[1] if len(args) > 1 else ROOT / "build" / "dev" / "vco")
        folder.mkdir(parents=True, exist_ok=True)
        corner.write("tt", folder)
        drift(folder, tuple(int(a) for a in args[2:4]) if len(args) > 3 else (8, 8))
    else:
        name = args[0] if args else "tt"
        folder = Path(args[1] if len(args) > 1 else ROOT / "build" / "dev" / "vco")
        corner.write(name, folder)
        characterise(folder, corner.corners()[name]["vdd"])
