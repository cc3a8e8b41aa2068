"""The model at one corner: block runs, eye and margins, and the logic trained on the loop."""
import json
import sys

import numpy as np

from model import blocks, frontend, loop, pattern, pda, train

WINDOW = {"warmup": pattern.WARMUP_BITS, "counted": pattern.COUNTED_BITS,
          "margin": pattern.MARGIN_BITS}
BOOST_CODE = (1, 1)
SIGNS = (("plus", 1), ("minus", -1))
REF_PERIOD_US = 0.008


class ModelError(RuntimeError):
    pass


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def eye_figures(ctle, tx_ppm):
    """Peak-distortion eye and the pattern eye over the lane's bits."""
    front_end = frontend.FrontEnd(ctle)
    unit = pda.unit_interval(tx_ppm)
    time, response, _ = pda.pulse_response(front_end, unit)
    peak = pda.eye(time, response, unit)
    folded = pattern.pattern_eye(front_end, unit, peak["best_s"])
    eye = loop.Eye.from_phases(peak["phase_s"], peak["opening_v"], folded["crossing_s"], unit)
    figures = {"pda_height_mv": peak["height_v"] * 1e3, "pda_width_ui": peak["width_s"] / unit}
    figures.update({"pattern_eye_mv": folded["height_v"] * 1e3,
                    "pattern_width_ui": folded["width_ui"]})
    return figures, eye, folded


def at_corner(runner):
    """Everything the model bench prints, and the lane's start point."""
    corner = runner.corner
    folder = corner.folder
    parameters = blocks.measure(corner, runner)
    if "ctle" not in parameters:
        raise ModelError("the block runs gave no CTLE response")
    blocks.write(folder / "blocks.json", parameters)
    log(f"block runs {runner.cpu:.0f} CPU s")

    figures, eye, folded = eye_figures(parameters["ctle"], corner.tx_ppm)
    eye.save(folder / "eye.json")

    runs = {}
    for name, sign in SIGNS:
        try:
            runs[name] = train.train(folder / "blocks.json", sign * corner.tx_ppm,
                                     folder / f"train_{name}", eye=folder / "eye.json")
        except train.TrainError as problem:
            raise ModelError(f"training at {sign * corner.tx_ppm:+.0f} ppm: {problem}") from None
        result = runs[name]
        log(f"{sign * corner.tx_ppm:+.0f} ppm: locked {result['locked']} in "
            f"{result['lock_time_us']:.2f} us, band {result['band']}, vctrl {result['vctrl_v']:.4f} V, "
            f"trim {' '.join(result['trim'])}, {result['errors']} errors in {result['bits']} bits")
    # a run that never locked gives the length of its run as a lower bound on the lock time
    lock_times = []
    for name, run in runs.items():
        if run["locked"]:
            lock_times.append(run["lock_time_us"])
        else:
            log(f"{name}: not locked within {run['lock_run_us']:.0f} us of simulated time")
            lock_times.append(run["lock_run_us"] + REF_PERIOD_US)
        if run["locked"] and not run["still_locked"]:
            log(f"{name}: lost lock while tracking")

    # the timing budget takes its dither from the loop model
    dither = max(run["dither_ps"] for run in runs.values()) * 1e-12
    unit = pda.unit_interval(corner.tx_ppm)
    figures.update(pda.margins(figures["pda_height_mv"] * 1e-3, figures["pda_width_ui"] * unit, unit,
                               dither=dither))

    plus = runs["plus"]
    figures.update({
        "lock_time_us": max(lock_times),
        "track_errors": sum(run["errors"] for run in runs.values()),
        "track_bits": min(run["bits"] if run["locked"] and run["still_locked"] else 0
                          for run in runs.values()),
        "rtl_prbs_errors": sum(run.get("rtl_errors", 0) for run in runs.values()),
        "band": plus["band"],
        "vctrl_v": plus["vctrl_v"],
        "band_pos_pct": blocks.position_pct(plus["vctrl_v"]),
        "start_error_ppm_model": plus["start_error_ppm"],
        "dither_ps": dither * 1e12,
        "cal_fail": plus["cal_fail"],
        "block_cpu_s": runner.cpu,
        "train_cpu_s": sum(run["cpu_s"] for run in runs.values()),
    })
    for lane, code in enumerate(plus["trim"]):
        figures[f"trim{lane}"] = int(code)
    # the noise and jitter behind the error estimates
    figures.update({f"assumed_{name}": value for name, value in loop.assumptions().items()})
    if not (plus["locked"] and plus["still_locked"]):
        return figures, None

    # the lane's start point: the logic's codes and the loop's vctrl at +tx_ppm
    codes = {"band": int(plus["band"]), "trim": list(plus["trim"]), "boost": BOOST_CODE}
    for code in codes["trim"]:
        try:
            blocks.code_bits(code)
        except ValueError as problem:
            raise ModelError(str(problem)) from None
    found = {
        "codes": codes,
        "vctrl_v": float(plus["vctrl_v"]),
        "vcm_v": parameters["vcm_v"],
        "aperture_s": parameters["sampler"]["aperture_s"],
        "sample_at_s": folded["centre_s"],
        "pattern_eye_v": folded["height_v"],
        "bits": pattern.lane_bits(),
        "window": WINDOW,
        "other_cpu_s": figures["train_cpu_s"],
        "loads_f": parameters["clock"]["loads_f"],
        "vmid_v": parameters["vmid_v"],
    }
    (folder / "start.json").write_text(json.dumps(
        {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in found.items()}, indent=1))
    return figures, found
