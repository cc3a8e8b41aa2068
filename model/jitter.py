"""Jitter tolerance, jitter transfer, random jitter at the sampler and a bathtub from the loop model.

Usage: python3 -m model.jitter FOLDER [--full] [--icp CODE] [--c2 FARAD] [--out FILE]
"""
import argparse
import copy
import json
import math
import multiprocessing
import resource
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.special import erfc
from scipy.stats import norm

from model import loop

TARGET_RATE = 1e-12

# tolerance
TOLERANCE_HZ = (1e6, 3e6, 9.6e6, 30e6, 100e6)
FULL_TOLERANCE_HZ = tuple(float(f) for f in np.geomspace(1e5, 1e8, 13))
MASK_CORNER_HZ = 9.6e6
MASK_UIPP = 0.1
CAP_OVER_MASK = 4
FULL_CAP_OVER_MASK = 32
BISECTION_STEPS = 6
FULL_BISECTION_STEPS = 9

# transfer: peak amplitudes and their counted reference cycles, the smaller amplitude run longer
# since the loop's own wander stays the same
TRANSFER_HZ = tuple(float(f) for f in np.geomspace(1e6, 400e6, 11))
TRANSFER_RUNS = ((0.02, 2048), (0.1, 512))

# run lengths, in reference cycles of 128 bits
SETTLE_CYCLES = 128
MINIMUM_CYCLES = 128
SJ_PERIODS = 4
RJ_CYCLES = 1024

# tail probabilities of the positions' Gaussian fit
TAIL_LOW = 1e-3
TAIL_HIGH = 5e-2

BATHTUB_OFFSETS_UI = tuple(float(x) for x in np.linspace(-0.5, 0.5, 65))


class JitterError(RuntimeError):
    pass


def mask_uipp(frequency):
    """Tolerance mask: 0.1 UIpp at and above 9.6 MHz, rising 20 dB a decade below."""
    return MASK_UIPP * max(1.0, MASK_CORNER_HZ / frequency)


# records

@dataclass
class Record:
    """What one tracking run leaves: each counted data decision, and the recovered clock.

    position_ui is the decision's place in the far end's bit (0 at the crossing before it),
    level_v the sampled level before noise, positive on the right side of the threshold, and
    slope_v_per_ui its slope against position. clock_ui is the recovered clock's phase against
    the far end's unjittered bit grid, later positive. bit, sent and threshold_v let a
    bathtub move the positions; errors counts the run's decisions that differed from the sent bits."""
    time_s: np.ndarray
    position_ui: np.ndarray
    level_v: np.ndarray
    slope_v_per_ui: np.ndarray
    lane: np.ndarray
    clock_time_s: np.ndarray
    clock_ui: np.ndarray
    bit: np.ndarray = None
    sent: np.ndarray = None
    threshold_v: np.ndarray = None
    errors: int = 0

    def __post_init__(self):
        for name in ("time_s", "position_ui", "level_v", "slope_v_per_ui", "lane", "clock_time_s", "clock_ui"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.ndim != 1 or not np.all(np.isfinite(value)):
                raise JitterError(f"record: {name} is not a finite series")
            setattr(self, name, value)
        decisions = len(self.time_s)
        if decisions == 0:
            raise JitterError("record: no decision was recorded")
        for name in ("position_ui", "level_v", "slope_v_per_ui", "lane"):
            if len(getattr(self, name)) != decisions:
                raise JitterError(f"record: {len(getattr(self, name))} values of {name} against "
                                  f"{decisions} decisions")
        if len(self.clock_time_s) < 8 or len(self.clock_ui) != len(self.clock_time_s):
            raise JitterError("record: the recovered clock needs eight or more points with one time each")
        if np.any(np.diff(self.clock_time_s) <= 0):
            raise JitterError("record: the recovered clock's times do not rise")
        if np.any((self.position_ui < 0) | (self.position_ui >= 1)):
            raise JitterError("record: a position lies outside its bit")


# measurements

def fit_sinusoid(time_s, values, frequency):
    """Least-squares sinusoid at a known frequency, with an offset and a slope beside it.

    Returns (amplitude, phase) with values ~ amplitude sin(2 pi f t + phase)."""
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time_s) < 8 or len(values) != len(time_s) or not np.all(np.isfinite(values)):
        raise JitterError("a sinusoid fit needs eight or more finite points")
    if frequency <= 0 or (time_s[-1] - time_s[0]) * frequency < 1:
        raise JitterError("a sinusoid fit needs at least one whole period")
    angle = 2 * math.pi * frequency * time_s
    centred = time_s - time_s.mean()
    design = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(time_s), centred])
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1])), float(math.atan2(coefficients[1], coefficients[0]))


def error_rate(level_v, slope_v_per_ui, sigma_v, sigma_ui, loss_v=0.0):
    """Estimated error rate, each decision's Q(margin / spread) averaged.

    The margin is the noiseless level less loss_v, and the spread puts the voltage noise and
    the random jitter through the level's slope in quadrature."""
    level_v = np.asarray(level_v, dtype=float)
    slope = np.asarray(slope_v_per_ui, dtype=float)
    if level_v.size == 0 or slope.shape != level_v.shape:
        raise JitterError("an error-rate estimate needs one slope for each level")
    if not (sigma_v > 0 and sigma_ui >= 0):
        raise JitterError("the noise must be positive and the random jitter not negative")
    spread = np.sqrt(sigma_v ** 2 + (slope * sigma_ui) ** 2)
    return float(np.mean(0.5 * erfc((level_v - loss_v) / (spread * math.sqrt(2)))))


def bisect(passes, cap, steps=BISECTION_STEPS):
    """Largest amplitude in [0, cap] that passes, to cap / 2^steps; (amplitude, reached_cap)."""
    if passes(cap):
        return cap, True
    low, high = 0.0, cap
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, False


def peaking(frequencies, gains_db):
    """Largest gain of a transfer in dB, and its -3 dB bandwidth (inf when never crossed)."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if len(frequencies) < 2 or gains_db.shape != frequencies.shape or not np.all(np.isfinite(gains_db)):
        raise JitterError("a transfer needs two or more frequencies with one finite gain each")
    if np.any(np.diff(frequencies) <= 0):
        raise JitterError("the transfer's frequencies do not rise")
    below = np.nonzero(gains_db < -3)[0]
    if len(below) == 0:
        bandwidth = math.inf
    elif below[0] == 0:
        bandwidth = float(frequencies[0])
    else:
        k = below[0]
        share = (-3 - gains_db[k - 1]) / (gains_db[k] - gains_db[k - 1])
        bandwidth = float(np.exp(np.log(frequencies[k - 1]) + share * np.log(frequencies[k] / frequencies[k - 1])))
    return float(gains_db.max()), bandwidth


def random_jitter_ui(quiet, noisy):
    """rms sampling-instant jitter that the random sources add, from the position variances of
    a run without and one with them, each lane about its own mean."""
    def variance(record):
        total = 0.0
        for lane in np.unique(record.lane):
            positions = record.position_ui[record.lane == lane]
            total += float(np.sum((positions - positions.mean()) ** 2))
        return total / len(record.position_ui)

    difference = variance(noisy) - variance(quiet)
    return math.sqrt(max(difference, 0.0))


def tail_jitter_ui(record, low=TAIL_LOW, high=TAIL_HIGH):
    """Gaussian sigma of the sampling positions' tails, each lane about its own mean: the slope of
    position against the normal quantile between two tail probabilities, the larger side."""
    positions = record.position_ui.copy()
    for lane in np.unique(record.lane):
        positions[record.lane == lane] -= positions[record.lane == lane].mean()
    ordered = np.sort(positions)
    probability = (np.arange(len(ordered)) + 0.5) / len(ordered)
    inside = (probability >= low) & (probability <= high)
    if np.count_nonzero(inside) < 8:
        raise JitterError(f"{len(ordered)} positions leave too few in the tails for a fit")
    quantile = norm.isf(probability[inside])
    late = np.polyfit(quantile, ordered[::-1][inside], 1)[0]
    early = np.polyfit(quantile, -ordered[inside], 1)[0]
    return float(max(late, early))


def dither_ui(record):
    """Peak-to-peak of the recovered clock's phase, each lane about its own mean."""
    clock = record.clock_ui.copy()
    for lane in np.unique(record.lane):
        clock[record.lane == lane] -= clock[record.lane == lane].mean()
    return float(np.ptp(clock))


def bathtub(record, level_at, sigma_v, sigma_ui, loss_v=0.0, offsets_ui=BATHTUB_OFFSETS_UI):
    """Estimated error rate with every recorded position moved by each offset (UI)."""
    rates = []
    for offset in offsets_ui:
        level, slope = level_at(record, offset)
        rates.append(error_rate(level, slope, sigma_v, sigma_ui, loss_v))
    return list(offsets_ui), rates


def opening(offsets_ui, rates, level=TARGET_RATE):
    """Width of the span of offsets around 0 whose rate stays at most level, to the grid's step."""
    offsets_ui = list(offsets_ui)
    middle = offsets_ui.index(0.0)
    if rates[middle] > level:
        return 0.0
    low = high = middle
    while low > 0 and rates[low - 1] <= level:
        low -= 1
    while high < len(rates) - 1 and rates[high + 1] <= level:
        high += 1
    return float(offsets_ui[high] - offsets_ui[low])


def cycles_for(frequency):
    """Settling and counted reference cycles of a run with SJ at a frequency."""
    period = 1 / (frequency * loop.REFERENCE_PERIOD)
    return SETTLE_CYCLES, max(MINIMUM_CYCLES, math.ceil(SJ_PERIODS * period))


# tracking runs

def pack_trim(codes):
    """The logic's packed trim word from four codes such as "-0" or "+12"."""
    if len(codes) != 4:
        raise JitterError(f"{len(codes)} trim codes, expected four")
    word = 0
    for lane, code in enumerate(codes):
        text = str(code).strip()
        try:
            magnitude = abs(int(text))
        except ValueError:
            raise JitterError(f"trim code {code!r} is not a number") from None
        if magnitude > 31:
            raise JitterError(f"trim code {code!r} is beyond 31")
        word |= ((0x20 if text.startswith("-") else 0) | magnitude) << (6 * lane)
    return word


@dataclass
class Lock:
    """The state that training leaves: band, vctrl, trims and the logic's BB code at the far end's rate."""
    band: int
    vctrl: float
    trim: int
    tx_ppm: float
    icp: int

    @classmethod
    def from_training(cls, result):
        try:
            band, vctrl, codes, tx_ppm, icp = (result["band"], result["vctrl_v"], result["trim"], result["tx_ppm"],
                                               result["icp"])
        except (KeyError, TypeError):
            raise JitterError("the training result lacks band, vctrl_v, trim, tx_ppm or icp") from None
        if not result.get("locked") or not result.get("still_locked"):
            raise JitterError("the training run did not stay locked, so there is no state to track from")
        if not (isinstance(band, int) and 0 <= band < loop.BANDS) or not math.isfinite(float(vctrl)):
            raise JitterError(f"the training result's band {band!r} or vctrl {vctrl!r} is not usable")
        if not (isinstance(icp, int) and 0 <= icp < 8):
            raise JitterError(f"the training result's icp {icp!r} is not a three-bit code")
        return cls(band, float(vctrl), pack_trim(codes), float(tx_ppm), icp)


class Tracker:
    """Runs of the loop model locked in BB mode from one state, the logic held at its codes.

    Every run starts afresh from the same seed, so two runs differ only in what they are given."""

    def __init__(self, blocks, lock, icp=None, seed=1):
        self.blocks = blocks
        self.lock = lock
        self.icp = lock.icp if icp is None else icp
        self.unit = loop.UNIT / (1 + lock.tx_ppm * 1e-6)
        self.start = loop.Loop.tracking(blocks, lock.tx_ppm, lock.band, vctrl=lock.vctrl, icp=self.icp,
                                        trim=lock.trim, seed=seed)
        self.wave = self.start.waveform()

    def model(self):
        # A copy of the loop as made, sharing the block tables and the waveform, starts every
        # run from one state at a tenth of the cost of making the loop again.
        shared = {id(self.blocks): self.blocks, id(self.start.waveforms): self.start.waveforms}
        return copy.deepcopy(self.start, shared)

    def run(self, sj_uipp, sj_hz, settle, cycles, random=True):
        """A settled run with the far end's SJ from its start; the counted cycles' record."""
        model = self.model()
        if not random:
            model.noise = set()
        if sj_uipp:
            model.set_far_end_jitter(sj_ui_pp=sj_uipp, sj_hz=sj_hz)
        start = model.time
        model.run(settle)
        model.counting = True
        model.run(cycles)
        return self.record(model, start)

    def record(self, model, start):
        found = model.records()
        decisions = len(found["time_s"])
        if decisions == 0:
            raise JitterError("the tracking run counted no decision")
        toward = np.where(found["sent"] == 1, 1.0, -1.0)
        wave = model.waveform()
        step = 1 / wave.points
        slope = toward * (wave.level(found["bit"], found["position_ui"] + step)
                          - wave.level(found["bit"], found["position_ui"] - step)) / (2 * step)
        # Decisions follow one another a UI apart on the recovered clock, so a decision's time
        # against the far end's nominal grid is the clock's phase there, sampled at the bit rate.
        clock = (found["time_s"] - found["time_s"][0]) / self.unit - np.arange(decisions)
        return Record(time_s=found["time_s"] - start, position_ui=found["position_ui"],
                      level_v=found["margin_v"], slope_v_per_ui=slope, lane=found["sampler"],
                      clock_time_s=found["time_s"] - start, clock_ui=clock, bit=found["bit"],
                      sent=found["sent"], threshold_v=found["threshold_v"],
                      errors=int(np.sum(found["decided"] != found["sent"])))

    def level_at(self, record, offset_ui):
        """Margins and slopes of the recorded decisions with every position moved by an offset."""
        if record.bit is None or record.sent is None or record.threshold_v is None:
            raise JitterError("the record has no bits, sent values or thresholds to move")
        wave = self.wave
        step = 1 / wave.points
        toward = np.where(record.sent == 1, 1.0, -1.0)
        position = record.position_ui + offset_ui
        margin = toward * (wave.level(record.bit, position) - record.threshold_v)
        slope = toward * (wave.level(record.bit, position + step)
                          - wave.level(record.bit, position - step)) / (2 * step)
        return margin, slope


# the analysis at one corner

def tolerated_at(tracker, frequency, sigma_v, sigma_ui, loss_v, cap_over_mask, steps):
    """Largest SJ at one frequency whose estimated error rate stays at most 1e-12; (amplitude,
    capped, cap, trials)."""
    settle, cycles = cycles_for(frequency)
    trials = []

    def passes(amplitude):
        record = tracker.run(amplitude, frequency, settle, cycles)
        rate = error_rate(record.level_v, record.slope_v_per_ui, sigma_v, sigma_ui, loss_v)
        trials.append([amplitude, rate])
        return rate <= TARGET_RATE

    cap = cap_over_mask * mask_uipp(frequency)
    amplitude, capped = bisect(passes, cap, steps)
    return amplitude, capped, cap, trials


def tolerance(tracker, frequencies, sigma_v, sigma_ui, loss_v, cap_over_mask=CAP_OVER_MASK,
              steps=BISECTION_STEPS, log=None):
    """Largest SJ at each frequency whose estimated error rate stays at most 1e-12, the
    frequencies side by side."""
    found = {"frequency_hz": [], "uipp": [], "capped": [], "cap_uipp": [], "mask_uipp": [], "trials": []}
    bisected = side_by_side(tracker, tolerated_at,
                            [(frequency, sigma_v, sigma_ui, loss_v, cap_over_mask, steps)
                             for frequency in frequencies])
    for frequency, (amplitude, capped, cap, trials) in zip(frequencies, bisected):
        for name, value in (("frequency_hz", frequency), ("uipp", amplitude), ("capped", capped),
                            ("cap_uipp", cap), ("mask_uipp", mask_uipp(frequency)), ("trials", trials)):
            found[name].append(value)
        if log is not None:
            log(f"tolerance at {frequency / 1e6:g} MHz: {amplitude:.3f} UIpp{' (the cap)' if capped else ''}")
    return found


def transfer(tracker, frequencies, runs, log=None):
    """The recovered clock's phase against the far end's SJ, fitted as sinusoids.

    Each run's clock less that of a run without SJ from the same seed is fitted, which takes
    out most of the ring's walk and the pump's dither, the two being common to both runs."""
    longest = max(max(cycles, cycles_for(frequency)[1]) for _, cycles in runs for frequency in frequencies)
    calls = [(0.0, None, SETTLE_CYCLES, longest)]
    for amplitude, cycles in runs:
        calls += [(2 * amplitude, frequency, SETTLE_CYCLES, max(cycles, cycles_for(frequency)[1]))
                  for frequency in frequencies]
    reference, *records = side_by_side(tracker, Tracker.run, calls)
    found = {"frequency_hz": list(frequencies), "amplitudes": []}
    for index, (amplitude, cycles) in enumerate(runs):
        gains, phases = [], []
        for frequency, record in zip(frequencies, records[index * len(frequencies):]):
            common = np.interp(record.clock_time_s, reference.clock_time_s, reference.clock_ui)
            size, phase = fit_sinusoid(record.clock_time_s, record.clock_ui - common, frequency)
            gains.append(20 * math.log10(size / amplitude))
            phases.append(math.degrees(math.remainder(phase, 2 * math.pi)))
        top, bandwidth = peaking(frequencies, gains)
        found["amplitudes"].append({"uipk": amplitude, "cycles": cycles, "gain_db": gains, "phase_deg": phases,
                                    "peaking_db": top, "bandwidth_hz": bandwidth})
        if log is not None:
            log(f"transfer at {amplitude:g} UIpk: peaking {top:+.2f} dB, -3 dB at {bandwidth / 1e6:.1f} MHz")
    return found


# Every tracked run starts afresh from one state, so runs go side by side in forked workers,
# which find the tracker where the parent left it before the fork.
WORKERS = 4
_FORKED = {}


def _forked_call(arguments):
    function, call = arguments
    return function(_FORKED["tracker"], *call)


def cpu_seconds():
    """CPU time of this process and of its reaped workers."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def side_by_side(tracker, function, calls):
    """function(tracker, *call) for each call, in order, in forked workers."""
    if len(calls) < 2:
        return [function(tracker, *call) for call in calls]
    _FORKED["tracker"] = tracker
    try:
        with multiprocessing.get_context("fork").Pool(min(WORKERS, len(calls))) as pool:
            return pool.map(_forked_call, [(function, call) for call in calls], chunksize=1)
    finally:
        _FORKED.clear()


def analyse(tracker, sigma_v, loss_v=0.0, full=False, log=None):
    """Random jitter, tolerance, transfer and bathtub of one locked loop; (figures, details).
    full gives the tolerance from 100 kHz alone."""
    start = cpu_seconds()

    # random jitter at the sampler
    quiet, noisy = side_by_side(tracker, Tracker.run, [(0.0, None, SETTLE_CYCLES, RJ_CYCLES, False),
                                                       (0.0, None, SETTLE_CYCLES, RJ_CYCLES, True)])
    difference = random_jitter_ui(quiet, noisy)
    tails = tail_jitter_ui(noisy)
    unit = tracker.unit
    figures = {"rj_ps": difference * unit * 1e12, "rj_tail_ps": tails * unit * 1e12}
    if log is not None:
        log(f"random jitter at the sampler {figures['rj_ps']:.3f} ps rms, its tails {figures['rj_tail_ps']:.3f} ps")

    # Where the pump's dither is large the noise breaks its cycle up and the variance difference
    # reads low, so the estimate takes the larger of the two.
    sigma_ui = max(difference, tails)
    runs = {"cycles": RJ_CYCLES, "bits": len(noisy.position_ui), "errors": noisy.errors,
            "quiet_errors": quiet.errors}
    if full:
        tolerated = tolerance(tracker, FULL_TOLERANCE_HZ, sigma_v, sigma_ui, loss_v, FULL_CAP_OVER_MASK,
                              FULL_BISECTION_STEPS, log)
    else:
        tolerated = tolerance(tracker, TOLERANCE_HZ, sigma_v, sigma_ui, loss_v, log=log)
    details = {"full": full, "tolerance": tolerated, "random_runs": runs}
    if not full:
        for frequency, amplitude in zip(tolerated["frequency_hz"], tolerated["uipp"]):
            figures[f"jtol_{frequency / 1e6:g}mhz_uipp".replace(".", "p")] = amplitude

        transferred = transfer(tracker, TRANSFER_HZ, TRANSFER_RUNS, log)
        details["transfer"] = transferred
        for run in transferred["amplitudes"]:
            name = f"{run['uipk']:g}".replace(".", "p")
            figures[f"peaking_{name}uipk_db"] = run["peaking_db"]
            if math.isfinite(run["bandwidth_hz"]):
                figures[f"bandwidth_{name}uipk_mhz"] = run["bandwidth_hz"] / 1e6
        figures["peaking_db"] = max(run["peaking_db"] for run in transferred["amplitudes"])

        offsets, rates = bathtub(noisy, tracker.level_at, sigma_v, sigma_ui, loss_v)
        details["bathtub"] = {"offset_ui": offsets, "rate": rates}
        figures["ber_estimate"] = rates[offsets.index(0.0)]
        figures["bathtub_width_ui"] = opening(offsets, rates)

    figures["dither_quiet_ps"] = dither_ui(quiet) * unit * 1e12
    figures["jitter_cpu_s"] = cpu_seconds() - start
    details["assumed"] = {
        "noise_rms_v": sigma_v, "random_jitter_s": sigma_ui * unit, "loss_v": loss_v,
        "estimate": "each counted decision's Q((level - loss) / sqrt(noise^2 + (slope x random jitter)^2)), "
                    "averaged; the random jitter is the larger of the variance difference and the tail fit; "
                    "the recorded positions carry the run's own random jitter and the Gaussian term "
                    "adds it again, so the random jitter is counted about twice",
    }
    return figures, details


def read_training(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise JitterError(f"can't read the training result {path}: {problem}") from None


def sensitivity(path):
    """The sampler's sensitivity from a block parameter file, taken off every margin."""
    try:
        value = float(json.loads(Path(path).read_text())["noise"]["sensitivity_v"])
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as problem:
        raise JitterError(f"no noise.sensitivity_v in {path}: {problem}") from None
    if not (math.isfinite(value) and value >= 0):
        raise JitterError(f"noise.sensitivity_v in {path} is {value}")
    return value


def at_corner(folder, training, full=False, icp=None, c2=None, seed=1, out=None, log=None):
    """Everything above for the corner whose block runs are in folder, from the state that the
    training run left; writes jitter.json (or out) there and returns the figures."""
    folder = Path(folder)
    try:
        blocks = loop.load(folder / "blocks.json")
    except loop.ParameterError as problem:
        raise JitterError(str(problem)) from None
    if c2 is not None:
        blocks.filter = replace(blocks.filter, c2=c2, c2b=blocks.filter.c2 + blocks.filter.c2b - c2)
    lock = Lock.from_training(training)
    tracker = Tracker(blocks, lock, icp=icp, seed=seed)
    loss = sensitivity(folder / "blocks.json")
    figures, details = analyse(tracker, blocks.noise_rms, loss, full=full, log=log)
    details.update({"corner": blocks.corner, "seed": seed, "icp": tracker.icp,
                    "filter_f": {"c2": blocks.filter.c2, "c2b": blocks.filter.c2b},
                    "lock": {"band": lock.band, "vctrl_v": lock.vctrl, "trim": lock.trim, "tx_ppm": lock.tx_ppm},
                    "figures": figures})
    target = folder / ("jitter_full.json" if full else "jitter.json") if out is None else Path(out)
    target.write_text(json.dumps(details, indent=1) + "\n")

    # A transfer still above -3 dB at the grid's top may peak beyond it, so its peaking is unknown.
    for run in details.get("transfer", {}).get("amplitudes", []):
        if math.isinf(run["bandwidth_hz"]):
            raise JitterError(f"the transfer at {run['uipk']:g} UIpk stays above -3 dB up to "
                              f"{TRANSFER_HZ[-1] / 1e6:g} MHz (peaking {run['peaking_db']:+.2f} dB within it), "
                              f"see {target}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="a model bench's corner folder: blocks.json and train_plus/train.json")
    parser.add_argument("--full", action="store_true", help="the tolerance from 100 kHz to 100 MHz only")
    parser.add_argument("--icp", type=lambda text: int(text, 2), help="BB current code, three bits")
    parser.add_argument("--c2", type=float, help="tracking C2 in farads, C2 + C2b held")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)

    def log(text):
        print(f"jitter: {text}", file=sys.stderr, flush=True)

    try:
        figures = at_corner(folder, read_training(folder / "train_plus" / "train.json"), full=arguments.full,
                            icp=arguments.icp, c2=arguments.c2, seed=arguments.seed, out=arguments.out, log=log)
    except JitterError as problem:
        print(f"jitter failed: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"jitter.{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
