"""The model at one corner: block runs, eye and margins, and the logic trained on the loop."""
import json
import multiprocessing
import sys

import numpy as np

from model import blocks, frontend, jitter, loop, pattern, pda, pumpcharge, ringnoise, samplernoise, train

WINDOW = {"warmup": pattern.WARMUP_BITS, "counted": pattern.COUNTED_BITS,
          "margin": pattern.MARGIN_BITS}
BOOST_CODE = (1, 1)
SIGNS = (("plus", 1), ("minus", -1))
REF_PERIOD_US = 0.008


class ModelError(RuntimeError):
    pass


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def eye_figures(ctle, tx_ppm, level=None):
    """Peak-distortion eye, with its width at level where one is given, and the pattern eye over
    the lane's bits from every first counted bit the lane can take."""
    front_end = frontend.FrontEnd(ctle)
    unit = pda.unit_interval(tx_ppm)
    time, response, _ = pda.pulse_response(front_end, unit)
    peak = pda.eye(time, response, unit, level)
    folded = pattern.pattern_eye(front_end, unit, peak["best_s"], firsts=pattern.FIRST_COUNTED)
    figures = {"pda_height_mv": peak["height_v"] * 1e3}
    if level is not None:
        middle = ((peak["low_s"] + peak["high_s"]) / 2 - folded["crossing_s"]) / unit % 1.0
        figures.update({"pda_width_ui": peak["width_s"] / unit, "pda_middle_ui": middle})
    figures.update({"pattern_eye_mv": folded["height_v"] * 1e3,
                    "pattern_width_ui": folded["width_ui"]})
    return figures, folded


def model_eye(found, first_counted):
    """The model's eye over the bits that the lane counted, from its first counted bit: height,
    and width at 0 V about the sampling instant."""
    try:
        eye = found["model_eye"][str(int(first_counted))]
        return {"model_eye_mv": float(eye["height_v"]) * 1e3,
                "model_eye_width_ui": float(eye["instant_width_ui"])}
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"the model folded no eye from bit {first_counted}") from None


def margin_figures(figures, budget, runs, unit):
    """Margins with the loop's terms: random jitter at the sampler (rj_ps), the dither of the
    tracking run without random sources (dither_quiet_ps), and twice the worse training run's mean
    sampling position off the middle of the peak-distortion span.

    The dither is taken without the random sources because rj_ps already holds them. The tracking
    term is taken against the span's middle (pda_middle_ui, from the crossing), since the width W
    is that span, and its tallest point is not where a bang-bang loop settles."""
    for name in ("rj_ps", "dither_quiet_ps"):
        if name not in figures:
            raise ModelError(f"no {name} for the timing budget")
    try:
        positions = [float(run["sampling_position_ui"]) for run in runs.values()]
    except (KeyError, TypeError, ValueError):
        raise ModelError("a training run gave no sampling position for the timing budget") from None
    if not positions or not np.all(np.isfinite(positions)):
        raise ModelError("a training run gave no sampling position for the timing budget")
    middle = figures["pda_middle_ui"]
    tracking = 2 * max(abs((position - middle + 0.5) % 1.0 - 0.5) for position in positions) * unit
    dither = figures["dither_quiet_ps"] * 1e-12
    try:
        budget = budget.with_loop(figures["rj_ps"] * 1e-12, dither, tracking)
        return pda.margins(figures["pda_height_mv"] * 1e-3, figures["pda_width_ui"] * unit, unit, budget)
    except pda.PdaError as problem:
        raise ModelError(str(problem)) from None


def at_corner(runner, start_only=False):
    """Everything the model bench prints, and the lane's start point.

    start_only trains a quiet model for the lane's start point alone, as the lane deck runs
    without noise sources or mismatch: the block runs leave out the noise runs and run one deck at
    a time, only the +tx_ppm training runs, and the jitter analysis and the margins, which rest on
    the noise runs, are left out too."""
    corner = runner.corner
    folder = corner.folder
    parameters = blocks.measure(corner, runner, noise=not start_only,
                                workers=1 if start_only else blocks.WORKERS)
    blocks.write(folder / "blocks.json", parameters)
    log(f"block runs {runner.cpu:.0f} CPU s")

    if start_only:
        budget = None
        figures, folded = eye_figures(parameters["ctle"], corner.tx_ppm)
    else:
        try:
            budget = pda.Budget.measured(parameters)
        except pda.PdaError as problem:
            raise ModelError(str(problem)) from None
        figures, folded = eye_figures(parameters["ctle"], corner.tx_ppm, 2 * budget.voltage_v)

    # block figures behind the loop and the budgets
    for block in ((pumpcharge,) if start_only else (ringnoise, samplernoise, pumpcharge)):
        figures.update(block.figures(parameters))

    # the trainings side by side, each in a forked process that counts its own CPU time; the
    # lane's start point needs only the +tx_ppm one
    signs = SIGNS[:1] if start_only else SIGNS
    runs = {}
    with multiprocessing.get_context("fork").Pool(len(signs)) as pool:
        pending = {name: pool.apply_async(train.train, (folder / "blocks.json", sign * corner.tx_ppm,
                                                        folder / f"train_{name}"))
                   for name, sign in signs}
        for name, sign in signs:
            try:
                runs[name] = pending[name].get()
            except train.TrainError as problem:
                raise ModelError(f"training at {sign * corner.tx_ppm:+.0f} ppm: {problem}") from None
    for name, sign in signs:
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

    # jitter tolerance, transfer and random jitter, tracked from the +tx_ppm run's locked state;
    # without one they and the margins are left unprinted, so that their rows fail, and the
    # tracking figures below still show what went wrong
    plus = runs["plus"]
    tracking = plus["locked"] and plus["still_locked"]
    if not tracking:
        log("no locked loop at +tx_ppm to run the jitter analysis and the margins from")
    elif not start_only:
        try:
            figures.update(jitter.at_corner(folder, plus, log=log))
        except jitter.JitterError as problem:
            raise ModelError(f"jitter: {problem}") from None
        figures.update(margin_figures(figures, budget, runs, pda.unit_interval(corner.tx_ppm)))

    dither = max(run["dither_ps"] for run in runs.values()) * 1e-12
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
    # what the loop model still assumes
    figures.update({f"assumed_{name}": value for name, (value, _) in loop.assumptions().items()
                    if value is not None})
    if not tracking:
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
        "model_eye": {str(first): eye for first, eye in folded["counted"].items()},
        "bits": pattern.lane_bits(),
        "window": WINDOW,
        "other_cpu_s": figures["train_cpu_s"],
        "loads_f": parameters["clock"]["loads_f"],
        "vmid_v": parameters["vmid_v"],
    }
    (folder / "start.json").write_text(json.dumps(
        {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in found.items()}, indent=1))
    return figures, found
