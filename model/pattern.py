"""Pattern eye of the model over the lane's own bits and counted window."""
import numpy as np

from model import frontend, measure

# the lane's pattern
PRBS_SEED = 0x5B
WARMUP_BITS = 16
COUNTED_BITS = 128
MARGIN_BITS = 24
STEP = 0.25e-12

# The lane aligns its received bits to the sent ones before it counts, so its first counted bit
# is any from the end of the warm-up to where the window meets the last sent bit.
FIRST_COUNTED = range(WARMUP_BITS, WARMUP_BITS + MARGIN_BITS + 1)


class PatternError(measure.MeasureError):
    pass


def lane_bits():
    """The bits the lane sends: warm-up, counted and margin bits of PRBS7 from its seed."""
    return measure.prbs7(WARMUP_BITS + COUNTED_BITS + MARGIN_BITS, PRBS_SEED)


# superposition of a linear pulse

def superpose(time, response, bits, unit, base, grid):
    """The waveform of `bits` rebuilt from a one-bit pulse response over the idle level.

    `response` is the output for a lone one less the idle output, against time from the bit's
    start; bit n starts at n * unit: v(t) = base + sum over ones of p(t - n T)."""
    wave = np.full_like(grid, base, dtype=float)
    for index, bit in enumerate(bits):
        if bit:
            wave += np.interp(grid - index * unit, time, response, left=0.0, right=0.0)
    return wave


def crossing_phase(time, response, bits, unit, base, step=STEP):
    """Mean zero crossing of the pattern rebuilt from a pulse, as a time after a bit's start.

    A bang-bang loop settles with its edge samples on these crossings, so the data samples sit
    half a UI away from them."""
    grid = np.arange(0, len(bits) * unit + time[-1], step)
    return wave_crossing_phase(grid, superpose(time, response, bits, unit, base, grid), unit)


def wave_crossing_phase(time, wave, unit, start=0.0):
    """Circular mean of the zero crossings of a waveform, modulo unit, after `start`.

    Each crossing t gives an angle 2 pi (t - start) / T; the phase is the angle of the mean
    of their unit vectors, back in seconds from 0 to T."""
    sign = wave > 0
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    if len(index) < 4:
        raise PatternError("the rebuilt pattern barely crosses zero")
    t0, t1 = time[index], time[index + 1]
    crossings = t0 - wave[index] * (t1 - t0) / (wave[index + 1] - wave[index])
    angle = 2 * np.pi * ((crossings - start) % unit) / unit
    mean = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    return float((mean % (2 * np.pi)) / (2 * np.pi) * unit)


# the model's pattern

def rebuild(front_end, bits, unit, start=0.0, step=STEP):
    """Sampler-input waveform of the bits through the front end, limiting included."""
    time, source = frontend.transmitter(bits, unit, step, start)
    return time, front_end.output(source, step)


def sampling_centre(crossing, best, unit):
    """Time after a bit's start at which the lane samples it.

    Half a UI from the mean crossing, moved by whole UIs to the peak-distortion best phase, as
    the lane places its data."""
    centre = crossing + unit / 2
    return float(centre + unit * np.round((best - centre) / unit))


def eye(time, wave, bits, unit, centre, first_counted=WARMUP_BITS, counted=COUNTED_BITS):
    """Fold over the counted bits as the lane folds its eye.

    Bit n is centred at centre + n T and the window runs over bits first_counted to
    first_counted + counted - 1. Returns the height (V), the longest open run of bins (UI) and
    the width at 0 V about the sampling instant, the fold's phase 0 (UI)."""
    if first_counted < 0 or first_counted + counted > len(bits):
        raise PatternError(f"bits {first_counted} to {first_counted + counted - 1} are not all sent")
    window = (centre + (first_counted - 0.5) * unit,
              centre + (first_counted + counted - 0.5) * unit)
    if window[1] > time[-1]:
        raise PatternError("the counted window runs past the rebuilt waveform")
    try:
        phase, opening, low, high = measure.fold_eye(time, wave, bits, centre, unit, *window)
        left, right = measure.eye_edges(phase, low, high, 0.0)
    except measure.MeasureError as problem:
        raise PatternError(str(problem)) from None
    return {"height_v": measure.eye_height(opening), "width_ui": measure.eye_width(low, high),
            "instant_width_ui": left + right}


def pattern_eye(front_end, unit, best, bits=None, start=0.0, firsts=(WARMUP_BITS,)):
    """The model's eye over the lane's bits, folded about the lane's sampling instant.

    Returns the crossing phase and the sampling instant after a bit's start (s), and under
    "counted" the figures of eye() from each first counted bit in firsts. The figures from the
    first of firsts are given at the top level as well."""
    bits = lane_bits() if bits is None else np.asarray(bits)
    if len(firsts) == 0:
        raise PatternError("no first counted bit to fold from")
    time, wave = rebuild(front_end, bits, unit, start)
    crossing = wave_crossing_phase(time, wave, unit, start)
    centre = start + sampling_centre(crossing, best, unit)
    counted = {int(first): eye(time, wave, bits, unit, centre, first) for first in firsts}
    result = {"crossing_s": crossing, "centre_s": centre - start, "counted": counted}
    result.update(counted[int(firsts[0])])
    return result
