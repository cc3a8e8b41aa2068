"""CTLE boost choice from one data sampler's ones count at a raised threshold, per code and channel.

With the bang-bang loop tracking, one data sampler's trim raises its threshold and the logic counts
the ones it reads over a window of words. Ones whose sampled level lies below the threshold read as
zeros, so the threshold at which ones start to go missing is the top of that code's inner eye, as
far as the trim reaches. This module computes that statistic from the model's front end at each
boost code and the code a search over it would pick.

Usage: python3 -m model.adapt --corner NAME --blocks BLOCKS.json
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.special import erfc

from model import channel, frontend, loop, pattern, pda
from model.samplernoise import MEASURED_TOTAL_NOISE

ROOT = Path(__file__).resolve().parent.parent

# boost_o values, 3 the most boost
CODES = (0, 1, 2, 3)
CHANNELS = (("short", 8.0), ("project", channel.LOSS_DB), ("long", 20.0))

# one window of the trim search: 64 words, so 256 bits of each sampler are ones
WINDOW_ONES = 256
# Ones lost in a window before the threshold counts as inside the eye, so that a single noisy
# decision does not end the search.
LOST_COUNT = 2
PERIODS = 4


class AdaptError(ValueError):
    pass


def boost_bits(code):
    """(boost0, boost1) of a code, the order of the CTLE's pins."""
    if code not in CODES:
        raise AdaptError(f"no boost code {code!r}")
    return code & 1, code >> 1


def channel_length(loss_db):
    """Length of the project's stripline with loss_db of loss at 8 GHz."""
    if not 1.0 <= loss_db <= 40.0:
        raise AdaptError(f"channel loss {loss_db!r} dB out of range")

    def excess(length):
        return 20 * np.log10(abs(channel.s21(channel.LOSS_FREQUENCY, length))) + loss_db

    return brentq(excess, 1e-3, 5.0, xtol=1e-9)


def reach(sampler):
    """Highest threshold the trim reaches: the measured threshold at code -31 (V)."""
    try:
        table = dict(zip(sampler["codes"], sampler["threshold_v"]))
        value = float(table["-31"])
    except (KeyError, TypeError, ValueError):
        raise AdaptError("sampler parameters without a threshold at code -31") from None
    if not 0 < value < 1:
        raise AdaptError(f"trim reach {value!r} V is not a threshold above zero")
    return value


# sampled levels

def sampled_levels(front_end, unit=pda.UI, periods=PERIODS):
    """Sampler-input level of every PRBS7 bit at the bang-bang loop's sampling instant.

    The loop settles with its edge samplers on the mean data crossing, so each bit is sampled
    half a UI after it, moved by whole UIs to the peak-distortion best phase. The first period
    is left out while the front end settles. Returns (levels of ones, levels of zeros) in volts."""
    bits = np.tile(loop.PRBS7, periods)
    time, wave = pattern.rebuild(front_end, bits, unit)
    if not np.all(np.isfinite(wave)):
        raise AdaptError("the front end gave levels that are not finite")
    pulse_time, response, _ = pda.pulse_response(front_end, unit)
    best = pda.eye(pulse_time, response, unit)["best_s"]
    period = len(loop.PRBS7)
    settled = time > period * unit
    crossing = pattern.wave_crossing_phase(time[settled], wave[settled], unit)
    centre = pattern.sampling_centre(crossing, best, unit)
    index = np.arange(period, (periods - 1) * period)
    levels = np.interp(index * unit + centre, time, wave)
    ones = bits[index] == 1
    return levels[ones], levels[~ones]


def ones_lost(ones, threshold, noise=MEASURED_TOTAL_NOISE, window=WINDOW_ONES):
    """Expected ones read as zeros in a window at a threshold, with the sampler's noise."""
    ones = np.asarray(ones, dtype=float)
    if ones.ndim != 1 or len(ones) == 0 or not np.all(np.isfinite(ones)):
        raise AdaptError("needs the finite levels of at least one one")
    below = 0.5 * erfc((ones - threshold) / (noise * math.sqrt(2)))
    return float(below.mean() * window)


def seen_top(ones, limit, noise=MEASURED_TOTAL_NOISE):
    """Threshold at which LOST_COUNT ones a window go missing, or None beyond the trim's reach."""
    def excess(threshold):
        return ones_lost(ones, threshold, noise) - LOST_COUNT

    if excess(limit) < 0:
        return None
    if excess(0.0) >= 0:
        return 0.0
    return float(brentq(excess, 0.0, limit, xtol=1e-5))


def statistic(front_end, limit, unit=pda.UI, noise=MEASURED_TOTAL_NOISE):
    """The figures of one code on one channel (volts)."""
    ones, zeros = sampled_levels(front_end, unit)
    time, response, _ = pda.pulse_response(front_end, unit)
    return {"ones_low_v": float(ones.min()), "zeros_high_v": float(zeros.max()),
            "inner_eye_v": float(ones.min() - zeros.max()),
            "pda_height_v": pda.eye(time, response, unit)["height_v"],
            "lost_at_reach": ones_lost(ones, limit, noise),
            "seen_v": seen_top(ones, limit, noise)}


# the choice

def choose(seen, step):
    """The code with the highest seen top, or the least boost among ties.

    seen maps each code to its top in volts, None where no ones were lost within the trim's reach.
    Codes beyond the reach and codes within one trim step of the best tie. Returns (code, tied)."""
    if sorted(seen) != list(CODES):
        raise AdaptError(f"needs every boost code once, got {sorted(seen)}")
    if not step > 0:
        raise AdaptError("the trim step must be above zero")
    for code, value in seen.items():
        if value is not None and not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise AdaptError(f"code {code}: {value!r} is not a level")
    saturated = [code for code in CODES if seen[code] is None]
    if saturated:
        return saturated[0], len(saturated) > 1
    best = max(seen.values())
    tied = [code for code in CODES if seen[code] >= best - step]
    return tied[0], len(tied) > 1


def survey(ctle_by_code, limit, channels=CHANNELS, unit=pda.UI):
    """Each channel's figures at every code and its choice."""
    if sorted(ctle_by_code) != list(CODES):
        raise AdaptError(f"needs the CTLE at every boost code, got {sorted(ctle_by_code)}")
    result = {}
    for name, loss_db in channels:
        length = channel_length(loss_db)
        figures = {code: statistic(frontend.FrontEnd(ctle_by_code[code], length), limit, unit)
                   for code in CODES}
        code, tied = choose({code: figures[code]["seen_v"] for code in CODES}, limit / 31)
        result[name] = {"loss_db": loss_db, "length_m": length, "codes": figures,
                        "choice": code, "tied": tied}
    return result


# by hand

def measure_codes(runner):
    """The CTLE's parameters at every boost code at the runner's corner."""
    return {code: frontend.measure(runner, boost_bits(code)) for code in CODES}


def figure_lines(result, limit):
    lines = [f"trim_reach_mv = {limit * 1e3:.1f}"]
    for name, entry in result.items():
        lines.append(f"{name}_loss_db = {entry['loss_db']:.1f}")
        lines.append(f"{name}_length_mm = {entry['length_m'] * 1e3:.1f}")
        for code, figures in entry["codes"].items():
            label = f"{name}_code{code:02b}"
            lines.append(f"{label}_ones_low_mv = {figures['ones_low_v'] * 1e3:.1f}")
            lines.append(f"{label}_inner_eye_mv = {figures['inner_eye_v'] * 1e3:.1f}")
            lines.append(f"{label}_pda_height_mv = {figures['pda_height_v'] * 1e3:.1f}")
            lines.append(f"{label}_lost_at_reach = {figures['lost_at_reach']:.3g}")
            seen = figures["seen_v"]
            lines.append(f"{label}_seen_mv = {(limit if seen is None else seen) * 1e3:.1f}")
        lines.append(f"{name}_choice = {entry['choice']}")
        lines.append(f"{name}_tied = {int(entry['tied'])}")
    return lines


def main():
    from model import blocks
    from model.spice import Corner, Runner, SpiceError

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--blocks", required=True, help="block parameters of the corner (trim reach)")
    parser.add_argument("--folder", help="run folder (build/adapt/CORNER)")
    arguments = parser.parse_args()
    try:
        limit = reach(blocks.read(arguments.blocks)["sampler"])
        folder = Path(arguments.folder or ROOT / "build" / "adapt" / arguments.corner)
        runner = Runner(Corner.by_hand(arguments.corner, folder))
        ctle = measure_codes(runner)
        (folder / "ctle_codes.json").write_text(json.dumps({str(k): v for k, v in ctle.items()}))
        result = survey(ctle, limit)
    except (SpiceError, ValueError) as problem:
        print(f"adapt failed: {problem}", file=sys.stderr)
        return 1
    for line in figure_lines(result, limit):
        print(line)
    print(f"ctle_cpu_s = {runner.cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
