"""Peak-distortion eye at the sampler input and the margins above the plan's budgets."""
import numpy as np

from model import frontend

# voltage budget, per half eye
RESIDUAL_OFFSET = 10e-3
NOISE_RMS = 1e-3
NOISE_SIGMAS = 7            # 1e-12
SENSITIVITY = 3e-3
VOLTAGE_BUDGET = RESIDUAL_OFFSET + NOISE_SIGMAS * NOISE_RMS + SENSITIVITY

# timing budget
RANDOM_JITTER = 7e-12       # 0.5 ps rms at 1e-12
PHASE_SPACING = 2e-12
BB_DITHER = 3e-12
APERTURE = 3e-12
TRACKING = 1e-12            # at 300 ppm
TIMING_BUDGET = RANDOM_JITTER + PHASE_SPACING + BB_DITHER + APERTURE + TRACKING

UI = 62.5e-12
LEAD_BITS = 8
TRAIL_BITS = 56
STEP = 0.25e-12
PHASE_STEP = 0.25e-12


class PdaError(RuntimeError):
    pass


def unit_interval(tx_ppm):
    """One UI at 16 Gb/s x (1 + tx_ppm 1e-6)."""
    return UI / (1 + tx_ppm * 1e-6)


def pulse_response(front_end, unit, step=STEP):
    """Sampler-input response to a lone one less the idle response, limiting included.

    p(t) = y(0..0 1 0..0)(t) - y(0..0)(t), with t from the lone bit's start, as the lane
    takes its pulse from two front-end transients. Returns (time, p, idle level)."""
    bits = [0] * LEAD_BITS + [1] + [0] * TRAIL_BITS
    time, source = frontend.transmitter(bits, unit, step)
    lone = front_end.output(source, step)
    idle = front_end.output(np.full_like(source, source[0]), step)
    response = lone - idle
    if response.max() <= 0:
        raise PdaError("the pulse response has no positive peak")
    return time - LEAD_BITS * unit, response, float(idle[-1])


def openings(time, response, unit, phases):
    """Peak-distortion opening at each sampling time t after the bit's start.

    With cursors p_k = p(t + k T), h(t) = p_0 - sum over k != 0 of |p_k|: the worst one less
    the worst zero for binary bits."""
    first = int(np.floor((time[0] - np.max(phases)) / unit))
    last = int(np.ceil((time[-1] - np.min(phases)) / unit))
    ks = np.arange(first, last + 1)
    cursors = np.interp(np.asarray(phases)[:, None] + ks[None, :] * unit, time, response,
                        left=0.0, right=0.0)
    main = cursors[:, ks == 0][:, 0]
    return main - np.abs(cursors[:, ks != 0]).sum(axis=1)


def eye(time, response, unit, level=2 * VOLTAGE_BUDGET, step=PHASE_STEP):
    """Peak-distortion eye: height H = max over t of h(t), at the best phase t*, and width W,
    the span of sampling times around t* where h(t) >= level (capped at one UI).

    Returns a dict with height_v, best_s (from the bit's start), width_s, and the openings
    against phase."""
    peak = float(time[int(np.argmax(response))])
    phases = np.arange(peak - unit, peak + unit + step / 2, step)
    heights = openings(time, response, unit, phases)
    best = int(np.argmax(heights))
    width = 0.0
    if heights[best] >= level:
        low = best
        while low > 0 and heights[low - 1] >= level:
            low -= 1
        high = best
        while high < len(heights) - 1 and heights[high + 1] >= level:
            high += 1
        width = min(_crossing(phases, heights, high, high + 1, level)
                    - _crossing(phases, heights, low, low - 1, level), unit)
    return {"height_v": float(heights[best]), "best_s": float(phases[best]),
            "width_s": float(width), "phase_s": phases, "opening_v": heights}


def _crossing(phases, heights, inside, outside, level):
    """Where h passes level between an inside and an outside sample (the end sample if none)."""
    if outside < 0 or outside >= len(heights):
        return float(phases[inside])
    a, b = heights[inside], heights[outside]
    return float(phases[inside] + (a - level) / (a - b) * (phases[outside] - phases[inside]))


def margins(height, width, unit, dither=BB_DITHER):
    """Margins above the budgets.

    voltage_margin_mv = (H - 2 x 20 mV) in mV, the budget per half eye being residual offset
    10 mV + 7 x 1 mV rms noise + 3 mV sensitivity; timing_margin_ui = (W - 16 ps) / T, with W
    taken at h >= 40 mV and the budget being 7 ps random jitter at 1e-12 + 2 ps phase spacing
    + 3 ps BB dither + 3 ps aperture + 1 ps tracking error at 300 ppm. The loop model's own
    peak-to-peak dither replaces the 3 ps where it is given."""
    return {"voltage_margin_mv": (height - 2 * VOLTAGE_BUDGET) * 1e3,
            "timing_margin_ui": (width - (TIMING_BUDGET - BB_DITHER + dither)) / unit}
