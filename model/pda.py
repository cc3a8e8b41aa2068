"""Peak-distortion eye at the sampler input and the margins above the measured budgets."""
import math
from dataclasses import dataclass, fields, replace

import numpy as np

from model import frontend

# The one assumed term of the budgets. The block runs draw no mismatch, so the offset left after
# trim is taken as the trim's allowance, the sampler_offset row's limit, which the sampler bench
# checks over its seeds.
TRIM_ALLOWANCE = 10e-3

# Gaussian tails at 1e-12
NOISE_SIGMAS = 7            # per half eye
JITTER_SIGMAS = 14.1        # peak to peak

DATA_PHASES = slice(0, 8, 2)    # ck0, ck2, ck4, ck6
EDGE_PHASES = slice(1, 8, 2)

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


def eye(time, response, unit, level=None, step=PHASE_STEP):
    """Peak-distortion eye: height H = max over t of h(t), at the best phase t*, and, with a
    level, width W, the span of sampling times around t* where h(t) >= level (capped at one UI).

    Returns a dict with height_v, best_s (from the bit's start), the openings against phase and,
    with a level, width_s and the span's ends low_s and high_s."""
    peak = float(time[int(np.argmax(response))])
    phases = np.arange(peak - unit, peak + unit + step / 2, step)
    heights = openings(time, response, unit, phases)
    best = int(np.argmax(heights))
    result = {"height_v": float(heights[best]), "best_s": float(phases[best]),
              "phase_s": phases, "opening_v": heights}
    if level is None:
        return result
    start = stop = float(phases[best])
    if heights[best] >= level:
        low = best
        while low > 0 and heights[low - 1] >= level:
            low -= 1
        high = best
        while high < len(heights) - 1 and heights[high + 1] >= level:
            high += 1
        start = _crossing(phases, heights, low, low - 1, level)
        stop = _crossing(phases, heights, high, high + 1, level)
    result.update({"width_s": float(min(stop - start, unit)), "low_s": start, "high_s": stop})
    return result


def _crossing(phases, heights, inside, outside, level):
    """Where h passes level between an inside and an outside sample (the end sample if none)."""
    if outside < 0 or outside >= len(heights):
        return float(phases[inside])
    a, b = heights[inside], heights[outside]
    return float(phases[inside] + (a - level) / (a - b) * (phases[outside] - phases[inside]))


# budgets at the sampler input

@dataclass(frozen=True)
class Budget:
    """What the sampler needs of the eye: volts per half eye, seconds of width.

    The loop's terms stay None until the loop model has run; a margin needs them all."""
    offset_v: float
    noise_rms_v: float
    sensitivity_v: float
    aperture_s: float
    spacing_s: float
    random_jitter_s: float = None
    dither_s: float = None
    tracking_s: float = None

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if value is None and field.default is None:
                continue
            if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                    or value < 0):
                raise PdaError(f"budget: {field.name} must be a finite figure of at least 0, not {value!r}")
        for name in ("noise_rms_v", "aperture_s"):
            if getattr(self, name) == 0:
                raise PdaError(f"budget: a measured {name} of 0")

    @classmethod
    def measured(cls, parameters):
        """The block runs' terms from a block parameter file's contents."""
        return cls(offset_v=TRIM_ALLOWANCE,
                   noise_rms_v=_figure(parameters, "noise", "total_rms_v"),
                   sensitivity_v=_figure(parameters, "noise", "sensitivity_v"),
                   aperture_s=_figure(parameters, "noise", "aperture_width_s"),
                   spacing_s=phase_spacing(_figure(parameters, "clock", "spacing_error_s")))

    def with_loop(self, random_jitter_s, dither_s, tracking_s):
        """Random jitter at the sampler (rms), peak-to-peak dither and the tracking term from the loop."""
        return replace(self, random_jitter_s=random_jitter_s, dither_s=dither_s, tracking_s=tracking_s)

    @property
    def voltage_v(self):
        return self.offset_v + NOISE_SIGMAS * self.noise_rms_v + self.sensitivity_v

    @property
    def timing_s(self):
        loop_terms = (self.random_jitter_s, self.dither_s, self.tracking_s)
        if any(term is None for term in loop_terms):
            raise PdaError("budget: the loop's random jitter, dither and tracking are not in")
        return (JITTER_SIGMAS * self.random_jitter_s + self.spacing_s + self.dither_s
                + self.aperture_s + self.tracking_s)

    def figures(self):
        """Each term as it enters its sum, for the budget table."""
        timing = self.timing_s
        return {"budget_offset_mv": self.offset_v * 1e3,
                "budget_noise_mv": NOISE_SIGMAS * self.noise_rms_v * 1e3,
                "budget_sensitivity_mv": self.sensitivity_v * 1e3,
                "budget_voltage_mv": self.voltage_v * 1e3,
                "budget_rj_ps": JITTER_SIGMAS * self.random_jitter_s * 1e12,
                "budget_spacing_ps": self.spacing_s * 1e12,
                "budget_dither_ps": self.dither_s * 1e12,
                "budget_aperture_ps": self.aperture_s * 1e12,
                "budget_tracking_ps": self.tracking_s * 1e12,
                "budget_timing_ps": timing * 1e12}


def _figure(parameters, block, key):
    try:
        value = parameters[block][key]
    except (KeyError, TypeError):
        raise PdaError(f"budget: the block parameters have no {block}.{key}") from None
    array = None
    if isinstance(value, (int, float, list)) and not isinstance(value, bool):
        try:
            array = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            pass
    if array is None or array.size == 0 or not np.all(np.isfinite(array)):
        raise PdaError(f"budget: {block}.{key} is not a finite figure ({value!r})")
    return float(array) if array.ndim == 0 else array


def phase_spacing(spacing_error_s):
    """Eye width that the data phases' spacing errors take.

    The bang-bang loop centres the edge phases on the crossings on average, so data phase k sits
    s_k less the edge phases' mean error from the middle of the eye, and the worse side of that
    comes off the width twice. Only rising edges sample, and ck4 to ck7 rise where ck0 to ck3's
    complements do, so these errors already hold what the clock's duty does to sampling."""
    errors = np.asarray(spacing_error_s, dtype=float)
    if errors.shape != (8,) or not np.all(np.isfinite(errors)):
        raise PdaError("budget: clock.spacing_error_s needs eight finite errors")
    return 2 * float(np.max(np.abs(errors[DATA_PHASES] - errors[EDGE_PHASES].mean())))


def margins(height, width, unit, budget):
    """Margins above the budget: voltage_margin_mv = (H - 2 V) in mV, V per half eye, and
    timing_margin_ui = (W - B) / T, W taken at h >= 2 V.

    V = trim allowance + 7 sigma of the CTLE's and sampler's noise + sensitivity, and B = 14.1
    sigma of random jitter at the sampler + phase spacing + bang-bang dither + aperture width +
    tracking. The crossings' data-dependent jitter has no term of its own: the peak-distortion
    width takes the worst pattern at every phase, so W is already net of it."""
    result = {"voltage_margin_mv": (height - 2 * budget.voltage_v) * 1e3,
              "timing_margin_ui": (width - budget.timing_s) / unit}
    result.update(budget.figures())
    return result
