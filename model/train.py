"""The real logic trained on the loop model: cocotb on Icarus, from reset to lock and tracking.

Usage: python3 -m model.train PARAMETERS.json {+300|-300} FOLDER [--bits N] [--trace TRACE.json]
"""
import argparse
import json
import resource
import shutil
import sys
import time
from pathlib import Path

from model import loop

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
BENCH = LOGIC / "bench"
HARNESS = BENCH / "loop_harness.sv"
TOP = "loop_harness"


class TrainError(RuntimeError):
    pass


def rtl_sources(folder=LOGIC):
    sources = sorted(Path(folder).glob("*.sv"))
    if not any(source.name == "rx_logic.sv" for source in sources):
        raise TrainError(f"no rx_logic.sv in {folder}")
    return sources + [HARNESS]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, test_module, settings, testcase=None, rtl=LOGIC):
    """Build the harness into a fresh folder, run a cocotb module, and return (tests, failed, results)."""
    from cocotb_tools.runner import get_results, get_runner

    folder = Path(folder).resolve()
    build = folder / "sim_build"
    # Icarus reuses a build whose sources are unchanged, whatever the arguments, so start clean.
    if build.exists():
        shutil.rmtree(build)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    log = folder / "build.log"
    try:
        runner.build(sources=rtl_sources(rtl), hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1fs"),
                     always=True, log_file=log)
    except Exception as problem:
        raise TrainError(f"build failed ({problem}), see {log}") from None

    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    environment = {name: json.dumps(value) for name, value in settings.items()}
    try:
        runner.test(test_module=test_module, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                    results_xml=str(results), extra_env=environment, testcase=testcase, seed=1,
                    log_file=folder / "sim.log")
    except Exception as problem:
        raise TrainError(f"simulation failed ({problem}), see {folder / 'sim.log'}") from None
    try:
        tests, failed = get_results(results)
    except Exception as problem:
        raise TrainError(f"can't read {results}: {problem}") from None
    if tests == 0:
        raise TrainError(f"no test ran, see {folder / 'sim.log'}")
    return tests, failed, results


def train(parameters, tx_ppm, folder, track_bits=100_000, seed=1, rtl=LOGIC, trace=None):
    """Train and track once at one corner's block parameters and a far end at tx_ppm.

    Returns a dict with lock_time_us, bits, errors (the model's), rtl_errors (the PRBS7 checker's),
    band, band_error_ppm, icp, start_error_ppm, vctrl_v, trim, cal_fail, sampling_phase_ps,
    sampling_position_ui, sampling_rms_ps, dither_ps, the model's numeric assumptions, and cpu_s.
    With trace, the run also writes one row a reference cycle to that file
    (logic/bench/closed_loop.py TRACE_COLUMNS).
    """
    try:
        loop.load(parameters)
    except loop.ParameterError as problem:
        raise TrainError(str(problem)) from None
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result_file = folder / "train.json"
    if result_file.exists():
        result_file.unlink()
    settings = {"parameters": str(Path(parameters).resolve()), "tx_ppm": float(tx_ppm),
                "track_bits": int(track_bits), "seed": int(seed), "result": str(result_file)}
    environment = {"LOOP_TRAIN": settings}
    if trace is not None:
        trace = Path(trace).resolve()
        if trace.exists():
            trace.unlink()
        environment["LOOP_TRACE"] = str(trace)
    start = time.process_time() + child_cpu()
    simulate(folder, "test_train", environment, rtl=rtl)
    if not result_file.exists():
        raise TrainError(f"the run wrote no {result_file}, see {folder / 'sim.log'}")
    if trace is not None and not trace.exists():
        raise TrainError(f"the run wrote no trace {trace}, see {folder / 'sim.log'}")
    result = json.loads(result_file.read_text())
    result["cpu_s"] = time.process_time() + child_cpu() - start
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters")
    parser.add_argument("tx_ppm", type=float)
    parser.add_argument("folder")
    parser.add_argument("--bits", type=int, default=100_000)
    parser.add_argument("--trace", help="write a trace of the run, one row a reference cycle")
    arguments = parser.parse_args()
    try:
        result = train(arguments.parameters, arguments.tx_ppm, arguments.folder, track_bits=arguments.bits,
                       trace=arguments.trace)
    except TrainError as problem:
        print(f"train failed: {problem}", file=sys.stderr)
        return 1
    figures = dict(result)
    figures.update({f"assumed_{name}": value for name, value in result["assumed"].items()})
    for name, value in figures.items():
        if isinstance(value, (bool, int, float)):
            print(f"train.{name} = {float(value):.6g}")
    print(f"train.trim = {' '.join(result['trim'])}")
    return 0 if result.get("locked") else 1


if __name__ == "__main__":
    sys.exit(main())
