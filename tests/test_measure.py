import numpy as np
import pytest

from model import measure
from model.measure import MeasureError

UNIT = 62.5e-12
VDD = 0.7


def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    longest = max(len(run) for run in "".join(map(str, bits[:127])).split("0"))
    assert longest == 7


def test_prbs7_rejects_zero_seed():
    with pytest.raises(MeasureError):
        measure.prbs7(10, seed=0)


def test_errors_found_at_the_right_lag():
    sent = measure.prbs7(300)
    received = list(sent[37:37 + 200])
    received[150] ^= 1
    received[190] ^= 1
    errors, lag = measure.count_errors(received, sent, count=128, first_valid=16)
    assert (errors, lag) == (2, 37)


def test_undecided_bit_is_an_error():
    sent = measure.prbs7(300)
    received = list(sent[20:220])
    received[-1] = None
    assert measure.count_errors(received, sent, 128, 16)[0] == 1


def test_swapped_bit_order_is_caught():
    sent = measure.prbs7(400)
    words = []
    for start in range(40, 360, 8):
        chunk = sent[start:start + 8]
        word = [0] * 8
        for position, index in enumerate(measure.WORD_ORDER):
            word[index] = chunk[position]
        words.append(word)
    right = measure.serialise(words)
    swapped = measure.serialise(words, order=(0, 1, 2, 3, 4, 5, 6, 7))
    assert measure.count_errors(right, sent, 160, 16)[0] == 0
    assert measure.count_errors(swapped, sent, 160, 16)[0] > 20


def test_window_outside_sent_bits_fails():
    sent = measure.prbs7(100)
    with pytest.raises(MeasureError):
        measure.count_errors(list(sent), sent, 90, 16)
    with pytest.raises(MeasureError):
        measure.count_errors([1, 0], sent, 5, 0)


def synthetic_eye(bits, amplitude, isi, edge, unit=UNIT, points=40):
    """NRZ with linear edges, plus isi volts of the previous bit: a known eye."""
    time = np.arange(len(bits) * points) * unit / points
    level = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    previous = np.concatenate([[level[0]], level[:-1]]) * isi / amplitude
    ideal = np.repeat(level + previous, points)
    ramp = int(round(edge / unit * points))
    kernel = np.ones(ramp) / ramp
    smooth = np.convolve(ideal, kernel, mode="full")[:len(ideal)]
    return time - edge / 2, smooth


def test_eye_height_and_width_of_a_known_waveform():
    bits = measure.prbs7(300)
    time, wave = synthetic_eye(bits, amplitude=0.1, isi=0.02, edge=20e-12)
    phase, opening, low, high = measure.fold_eye(time, wave, bits, UNIT / 2, UNIT,
                                                 10 * UNIT, 290 * UNIT)
    # worst one is 0.1 - 0.02, worst zero -0.1 + 0.02
    assert measure.eye_height(opening) == pytest.approx(0.16, abs=0.004)
    # zero crossings spread by the isi over the 20 ps edge: 0.02/0.1 of half the edge each way
    assert measure.eye_width(low, high) == pytest.approx(1 - 4e-12 / UNIT, abs=2 / 64)


def test_eye_sign_flip_is_caught():
    bits = measure.prbs7(300)
    time, wave = synthetic_eye(bits, amplitude=0.1, isi=0.0, edge=20e-12)
    phase, opening, low, high = measure.fold_eye(time, -wave, bits, UNIT / 2, UNIT,
                                                 10 * UNIT, 290 * UNIT)
    assert measure.eye_height(opening) < 0
    assert measure.eye_width(low, high) == 0


def test_eye_worst_sample_wins_in_either_order():
    bits = measure.prbs7(300)
    time, wave = synthetic_eye(bits, amplitude=0.1, isi=0.0, edge=10e-12)
    ones = [n for n in range(20, 280) if bits[n] and bits[n - 1] and bits[n + 1]]
    first, second = ones[0], ones[-1]
    heights = []
    for low_bit, high_bit in ((first, second), (second, first)):
        dented = wave.copy()
        dented[np.abs(time - (low_bit + 0.5) * UNIT) < UNIT / 2] = 0.05
        dented[np.abs(time - (high_bit + 0.5) * UNIT) < UNIT / 2] = 0.08
        opening = measure.fold_eye(time, dented, bits, UNIT / 2, UNIT, 10 * UNIT, 290 * UNIT)[1]
        heights.append(measure.eye_height(opening))
    assert heights[0] == pytest.approx(0.15, abs=0.004)
    assert heights[1] == pytest.approx(heights[0])


def test_eye_needs_both_symbols():
    bits = np.ones(300, dtype=int)
    time, wave = synthetic_eye(bits, 0.1, 0.0, 10e-12)
    with pytest.raises(MeasureError):
        measure.fold_eye(time, wave, bits, UNIT / 2, UNIT, 10 * UNIT, 290 * UNIT)


def test_width_takes_the_longest_run_circularly():
    low = np.array([1, 1, -1, -1, 1, 1, 1, 1.0])
    high = -np.ones(8)
    assert measure.eye_width(low, high) == pytest.approx(6 / 8)
    assert measure.eye_width(low[::-1], high) == pytest.approx(6 / 8)


def test_energy_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -20e-3, -30e-3)
    energy = measure.energy_per_bit(time, current, VDD, UNIT, 0, 10e-9)
    assert energy == pytest.approx(VDD * 25e-3 * UNIT, rel=0.01)
    late = measure.energy_per_bit(time, current, VDD, UNIT, 6e-9, 10e-9)
    assert late == pytest.approx(VDD * 30e-3 * UNIT, rel=0.01)


def test_capture_words_reads_levels_and_marks_undecided():
    time = np.linspace(0, 2e-9, 2001)
    clock = np.where((time % 0.5e-9) < 0.25e-9, 0.0, VDD)
    outputs = [np.full_like(time, VDD * (index % 2)) for index in range(8)]
    outputs[3] = np.full_like(time, VDD / 2)
    edges, words = measure.capture_words(time, outputs, clock, VDD)
    assert len(words) == 4
    assert words[0] == [0, 1, 0, None, 0, 1, 0, 1]




def test_edges_about_the_sampling_position():
    # margin 0.1 - 0.5 |phase|: open from -0.2 to 0.2 UI
    phase = (np.arange(64) + 0.5) / 64 - 0.5
    margin = 0.1 - 0.5 * np.abs(phase)
    left, right = measure.eye_edges(phase, margin, -margin, 0.05)
    assert (left, right) == (pytest.approx(0.25, abs=1e-9), pytest.approx(0.15, abs=1e-9))
    left, right = measure.eye_edges(phase, margin, -margin, -0.05)
    assert (left, right) == (pytest.approx(0.15, abs=1e-9), pytest.approx(0.25, abs=1e-9))
    # outside the eye, minus the distance to the nearer edge
    assert measure.eye_edges(phase, margin, -margin, 0.3) == (pytest.approx(-0.1), pytest.approx(-0.1))


def test_edges_of_an_open_or_garbled_eye():
    phase = (np.arange(64) + 0.5) / 64 - 0.5
    assert measure.eye_edges(phase, np.ones(64), -np.ones(64), 0.0) == (0.5, 0.5)
    with pytest.raises(MeasureError):
        measure.eye_edges(phase, np.full(64, np.nan), -np.ones(64), 0.0)
    with pytest.raises(MeasureError):
        measure.eye_edges(phase[:10], np.ones(64), -np.ones(64), 0.0)
