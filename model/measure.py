"""PRBS7 errors, folded eye and energy of a lane's waveforms."""
import numpy as np

from model.spice import rising_edges

# bit order in time within a captured word (lane 0 even first)
WORD_ORDER = (0, 2, 4, 6, 1, 3, 5, 7)


class MeasureError(RuntimeError):
    pass


# PRBS7

def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1, as sent by the bench transmitter."""
    state = seed & 0x7F
    if state == 0:
        raise MeasureError("PRBS7 seed must be non-zero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=int)


# captured words

def capture_words(time, outputs, clock, vdd, after=0.0):
    """Sample d0..d7 on the rising edges of clk2g; a level between 20 % and 80 % of vdd is None."""
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasureError("clk2g never rises")
    words = []
    for edge in edges:
        word = []
        for output in outputs:
            level = float(np.interp(edge, time, output))
            if level > 0.8 * vdd:
                word.append(1)
            elif level < 0.2 * vdd:
                word.append(0)
            else:
                word.append(None)
        words.append(word)
    return edges, words


def serialise(words, order=WORD_ORDER):
    """Received bits in time order; an undecided level stays None."""
    return [word[index] for word in words for index in order]


def count_errors(received, sent, count, first_valid):
    """Errors over the last `count` received bits at the best alignment to the sent bits.

    Received bit k is compared with sent bit k + lag. Only lags that put the whole window on sent
    bits at or after `first_valid` are tried. An undecided bit is an error. Returns
    (errors, lag)."""
    received = list(received)
    sent = np.asarray(sent)
    if count <= 0 or count > len(received):
        raise MeasureError(f"cannot count {count} of {len(received)} received bits")
    start = len(received) - count
    window = received[start:]
    best = None
    for lag in range(first_valid - start, len(sent) - len(received) + 1):
        reference = sent[start + lag:start + lag + count]
        errors = sum(1 for got, want in zip(window, reference) if got is None or got != want)
        if best is None or errors < best[0]:
            best = (errors, lag)
    if best is None:
        raise MeasureError("no alignment keeps the counted window inside the sent bits")
    return best


# eye at the sampler input

def fold_eye(time, differential, bits, first_time, unit, start, stop, bins=64):
    """Opening of the folded eye against phase.

    Bit n of `bits` is centred at first_time + n * unit. Samples between start and stop are
    folded into `bins` phase bins; a bin's opening is the lowest sample of a one less the highest
    sample of a zero. Returns (phase in UI from -0.5 to 0.5, opening, low-of-ones, high-of-zeros)."""
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 4 * bins:
        raise MeasureError("too few samples in the eye window")
    grid = np.arange(start, stop, unit / bins / 4)
    values = np.interp(grid, time, differential)
    position = (grid - first_time) / unit + 0.5
    index = np.floor(position).astype(int)
    phase_bin = np.minimum(((position - index) * bins).astype(int), bins - 1)
    valid = (index >= 0) & (index < len(bits))
    ones_low = np.full(bins, np.inf)
    zeros_high = np.full(bins, -np.inf)
    one = np.asarray(bits)[index[valid]] == 1
    values, phase_bin = values[valid], phase_bin[valid]
    np.minimum.at(ones_low, phase_bin[one], values[one])
    np.maximum.at(zeros_high, phase_bin[~one], values[~one])
    if np.any(~np.isfinite(ones_low)) or np.any(~np.isfinite(zeros_high)):
        raise MeasureError("a phase bin saw only ones or only zeros")
    phase = (np.arange(bins) + 0.5) / bins - 0.5
    return phase, ones_low - zeros_high, ones_low, zeros_high


def eye_height(opening):
    """Largest vertical opening over phase (negative where the eye is shut)."""
    return float(np.max(opening))


def eye_width(ones_low, zeros_high):
    """Longest run of phase bins, circularly, where every one is above 0 V and every zero below."""
    open_at_zero = (np.asarray(ones_low) > 0) & (np.asarray(zeros_high) < 0)
    bins = len(open_at_zero)
    if open_at_zero.all():
        return 1.0
    longest = run = 0
    for flag in np.concatenate([open_at_zero, open_at_zero]):
        run = run + 1 if flag else 0
        longest = max(longest, run)
    return min(longest, bins) / bins


def eye_edges(phase, ones_low, zeros_high, position):
    """Distances (UI) from a sampling position back to the eye's left edge and on to its right.

    The eye's margin at 0 V is the smaller of the lowest one and the negated highest zero,
    linear between bin centres and taken round the UI. Outside the eye both distances are minus
    the distance to the nearest edge."""
    phase = np.asarray(phase, dtype=float)
    margin = np.minimum(np.asarray(ones_low, dtype=float), -np.asarray(zeros_high, dtype=float))
    bins = len(margin)
    if bins < 2 or len(phase) != bins or not np.all(np.isfinite(margin)):
        raise MeasureError("the folded eye is empty or garbled")
    step = 1.0 / bins
    position = (position + 0.5) % 1.0 - 0.5

    rising, falling = [], []
    for i in range(bins):
        a, b = margin[i], margin[(i + 1) % bins]
        if (a > 0) != (b > 0):
            crossing = phase[i] + step * a / (a - b)
            (rising if b > 0 else falling).append(crossing)
    if not rising:
        return (0.5, 0.5) if margin[0] > 0 else (-0.5, -0.5)

    below = int(np.floor((position - phase[0]) / step)) % bins
    fraction = ((position - phase[below]) % 1.0) / step
    here = margin[below] + fraction * (margin[(below + 1) % bins] - margin[below])
    if here > 0:
        left = min((position - x) % 1.0 for x in rising)
        right = min((x - position) % 1.0 for x in falling)
        return left, right
    nearest = min(min((position - x) % 1.0, (x - position) % 1.0) for x in rising + falling)
    return -nearest, -nearest


# energy

def energy_per_bit(time, supply_current, vdd, unit, start, stop):
    """Mean supply power over [start, stop] times the bit time, in joules."""
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasureError("too few samples in the energy window")
    t = time[keep]
    mean = np.trapezoid(supply_current[keep], t) / (t[-1] - t[0])
    return vdd * abs(mean) * unit
