#!/usr/bin/env python3
"""Run as `python3 benches/plot_training.py [--replot]` (make training): writes doc/training.png.

rx_logic is trained once on the loop model at tt, +300 ppm, with its trace in build/training;
--replot plots the trace already there without training again.
"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks, train  # noqa: E402

SEQUENCER = ROOT / "logic" / "rx_sequencer.sv"
OUT = ROOT / "doc" / "training.png"
COLUMNS = ("cycle", "state", "band", "hold_mid", "sel_bb", "cal", "div_rst", "vctrl_v", "pfd_error_ps",
           "edge_error_ps")


class TraceError(ValueError):
    pass


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def state_names(path=SEQUENCER):
    """{number: name} of the sequencer's state enum."""
    text = Path(path).read_text()
    found = re.search(r"typedef\s+enum\s+logic\s*\[[^\]]*\]\s*\{([^}]*)\}\s*state_e\s*;", text)
    if not found:
        raise TraceError(f"no state_e enum in {path}")
    names = {}
    for name, value in re.findall(r"(\w+)\s*=\s*\d+'d(\d+)", found.group(1)):
        names[int(value)] = name
    if len(names) < 2:
        raise TraceError(f"can't read the states of {path}")
    return names


def read_trace(path):
    """The trace's columns as arrays (None as NaN), its time in us from reset, and tx_ppm."""
    try:
        data = json.loads(Path(path).read_text())
        columns = data["columns"]
        period = float(data["reference_period_s"])
        reset_cycle = int(data["reset_cycle"])
        tx_ppm = float(data["tx_ppm"])
        trace = {name: np.array([np.nan if value is None else value for value in columns[name]], dtype=float)
                 for name in COLUMNS}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as problem:
        raise TraceError(f"can't read trace {path}: {problem}") from None
    lengths = {len(values) for values in trace.values()}
    if len(lengths) != 1 or lengths == {0}:
        raise TraceError(f"{path}: columns empty or of unequal length")
    trace["time_us"] = (trace["cycle"] - reset_cycle) * period * 1e6
    return trace, tx_ppm


def provenance(parameters):
    """Commit of the block file, and the commit of the logic and model (marked when edited since)."""
    relative = str(Path(parameters).resolve().relative_to(ROOT))
    data = git("log", "-1", "--format=%h", "--", relative)
    if not data or git("status", "--porcelain", "--", relative):
        raise RuntimeError(f"{relative} must be committed, so the plot can name its commit")
    code = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--", "logic", "model", "benches/plot_training.py"):
        code += " with local edits"
    return data, code


def training(parameters, tx_ppm, folder):
    """One training run with its trace, on the eye that the model bench gives the loop."""
    data, code = provenance(parameters)
    folder.mkdir(parents=True, exist_ok=True)
    values = blocks.read(parameters)
    result = train.train(parameters, tx_ppm, folder, trace=folder / "trace.json")
    (folder / "run.json").write_text(json.dumps({"parameters": str(parameters), "corner": values["corner"],
                                                 "data_commit": data, "code_commit": code,
                                                 "result": result}, indent=1) + "\n")


def plot(folder, names):
    trace, tx_ppm = read_trace(folder / "trace.json")
    try:
        record = json.loads((folder / "run.json").read_text())
        result, data, code = record["result"], record["data_commit"], record["code_commit"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as problem:
        raise TraceError(f"can't read {folder / 'run.json'}: {problem}") from None
    time = trace["time_us"]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(5, 1, sharex=True, figsize=(6, 4.8), dpi=100,
                                gridspec_kw={"height_ratios": [1.6, 1, 1, 1.2, 1]})
    state, band, vctrl, phase, controls = axes

    shown = sorted(int(value) for value in np.unique(trace["state"][np.isfinite(trace["state"])]))
    state.step(time, trace["state"], where="post", color="black", linewidth=1)
    state.set_yticks(shown)
    state.set_yticklabels([names.get(value, str(value)) for value in shown])
    state.set_ylim(min(shown) - 0.5, max(shown) + 0.5)

    band.step(time, trace["band"], where="post", color="tab:purple", linewidth=1)
    band.set_ylabel("band", fontsize=7)

    vctrl.plot(time, trace["vctrl_v"] * 1e3, color="tab:blue", linewidth=0.8)
    vctrl.set_ylabel("vctrl (mV)", fontsize=7)

    phase.plot(time, trace["pfd_error_ps"], color="tab:orange", linewidth=0.8, label="fb less ref (PFD)")
    phase.plot(time, trace["edge_error_ps"], color="tab:green", linewidth=0.6,
               label="edge sample less crossing (BB)")
    phase.set_yscale("symlog", linthresh=10)
    phase.set_ylabel("phase error (ps)", fontsize=7)
    phase.legend(fontsize=6, loc="upper right", ncol=2)

    signals = ("hold_mid", "cal", "sel_bb")
    for offset, name in enumerate(signals):
        controls.step(time, trace[name] * 0.8 + 1.5 * offset, where="post", linewidth=1)
    controls.set_yticks([1.5 * offset + 0.4 for offset in range(len(signals))])
    controls.set_yticklabels(signals)
    controls.set_ylim(-0.3, 1.5 * len(signals) - 0.4)
    controls.set_xlabel("time from reset (us)", fontsize=8)

    for panel in axes:
        panel.tick_params(labelsize=7)
        panel.grid(True, linewidth=0.3)
    state.set_title(f"rx_logic trained on the loop model at {record['corner']}, {tx_ppm:+.0f} ppm: locked in "
                    f"{result['lock_time_us']:.1f} us, band {result['band']}\n"
                    f"blocks_{record['corner']}.json of {data}, code at {code} (make training)", fontsize=8)
    figure.tight_layout(pad=0.4, h_pad=0.2)
    figure.savefig(OUT)
    print(OUT)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", default=str(ROOT / "tests" / "cases" / "blocks_tt.json"))
    parser.add_argument("--tx-ppm", type=float, default=300.0)
    parser.add_argument("--folder", default=str(ROOT / "build" / "training"))
    parser.add_argument("--replot", action="store_true", help="plot the folder's trace without training")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    try:
        names = state_names()
        if not arguments.replot:
            training(arguments.parameters, arguments.tx_ppm, folder)
        plot(folder, names)
    except (TraceError, train.TrainError, RuntimeError, OSError, ValueError) as problem:
        print(f"plot_training: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
