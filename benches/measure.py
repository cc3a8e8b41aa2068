"""Measurements of the lane bench: PRBS7 errors, eye and energy."""
import numpy as np

from model.spice import rising_edges

# bit order in time within a captured word (lane 0 even first)
WORD_ORDER = (0, 2, 4, 6, 1, 3, 5, 7)


class MeasureError(RuntimeError):
    pass


# waveforms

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
    bit_values = np.asarray(bits)[index[valid]]
    for value, bit, slot in zip(values[valid], bit_values, phase_bin[valid]):
        if bit:
            ones_low[slot] = min(ones_low[slot], value)
        else:
            zeros_high[slot] = max(zeros_high[slot], value)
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


# energy

def energy_per_bit(time, supply_current, vdd, unit, start, stop):
    """Mean supply power over [start, stop] times the bit time, in joules."""
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasureError("too few samples in the energy window")
    t = time[keep]
    mean = np.trapezoid(supply_current[keep], t) / (t[-1] - t[0])
    return vdd * abs(mean) * unit
