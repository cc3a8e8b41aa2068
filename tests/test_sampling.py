import numpy as np
import pytest

from benches import rx
from model import measure
from model.measure import MeasureError

UNIT = 62.5e-12


def triangle_eye(bins=64, centre=0.0, half_width=0.25):
    phase = (np.arange(bins) + 0.5) / bins - 0.5
    distance = np.abs((phase - centre + 0.5) % 1.0 - 0.5)
    ones_low = 0.4 * (half_width - distance)
    return phase, ones_low, -ones_low


# sampling track

def test_track_measures_offsets_from_the_nearest_bit_centre():
    edges = 100e-12 + np.arange(8) * 4 * UNIT
    instants, offsets = rx.sampling_track(edges, 15e-12, 112e-12, UNIT)
    assert instants[0] == pytest.approx(115e-12)
    assert np.allclose(offsets, 3e-12)


def test_track_unwraps_a_drift_past_half_a_unit():
    edges = np.arange(100) * 4 * UNIT * (1 + 2e-3)
    _, offsets = rx.sampling_track(edges, 0.0, 0.0, UNIT)
    expected = np.arange(100) * 4 * UNIT * 2e-3
    assert expected[-1] > UNIT / 2
    assert np.allclose(offsets, expected)


def test_track_leaves_out_the_start_up_before_the_first_bit():
    edges = np.array([-300e-12, -100e-12, -40e-12, -20e-12, 230e-12, 480e-12])
    instants, offsets = rx.sampling_track(edges, 0.0, 0.0, UNIT)
    assert np.allclose(instants, [-20e-12, 230e-12, 480e-12])
    assert np.allclose(offsets, -20e-12)


def test_track_needs_edges():
    with pytest.raises(MeasureError):
        rx.sampling_track([], 0.0, 0.0, UNIT)


# drift

def test_drift_takes_a_common_slope_beside_each_samplers_intercept():
    tracks = []
    for index, intercept in enumerate((-2e-12, 1e-12, 0.5e-12, 3e-12)):
        instants = 1e-9 + index * UNIT + np.arange(30) * 4 * UNIT
        tracks.append((instants, intercept + 1e-3 * (instants - 1e-9)))
    drift, at_end = rx.sampling_drift(tracks, 1e-9, 8e-9)
    assert drift == pytest.approx(1e-3, rel=1e-6)
    expected = [c + 1e-3 * (8e-9 - 1e-9) for c in (-2e-12, 1e-12, 0.5e-12, 3e-12)]
    assert np.allclose(at_end, expected, atol=1e-16)


def test_drift_keeps_its_sign():
    instants = np.arange(40) * 4 * UNIT
    drift, _ = rx.sampling_drift([(instants, -0.4e-3 * instants)], 0.0, instants[-1])
    assert drift == pytest.approx(-0.4e-3, rel=1e-6)


def test_drift_needs_decisions_in_the_window():
    instants = np.arange(10) * 4 * UNIT
    with pytest.raises(MeasureError):
        rx.sampling_drift([(instants, instants * 0)], 5e-9, 6e-9)


# eye edges

def test_edges_of_a_triangle_eye_both_ways():
    phase, low, high = triangle_eye()
    left, right = measure.eye_edges(phase, low, high, 0.05)
    assert (left, right) == (pytest.approx(0.30), pytest.approx(0.20))
    left, right = measure.eye_edges(phase, low, high, -0.05)
    assert (left, right) == (pytest.approx(0.20), pytest.approx(0.30))


def test_edges_of_an_eye_that_wraps_round_the_unit():
    phase, low, high = triangle_eye(centre=0.45, half_width=0.2)
    left, right = measure.eye_edges(phase, low, high, -0.45)
    assert (left, right) == (pytest.approx(0.30), pytest.approx(0.10))


def test_a_position_outside_the_eye_is_negative():
    phase, low, high = triangle_eye()
    assert measure.eye_edges(phase, low, high, 0.4) == (pytest.approx(-0.15), pytest.approx(-0.15))


def test_the_lower_of_ones_and_zeros_sets_the_edge():
    phase, low, high = triangle_eye()
    high = high + 0.02
    left, right = measure.eye_edges(phase, low, high, 0.0)
    assert left == pytest.approx(0.20) and right == pytest.approx(0.20)


def test_a_garbled_eye_fails():
    phase, low, high = triangle_eye()
    low[3] = np.nan
    with pytest.raises(MeasureError):
        measure.eye_edges(phase, low, high, 0.0)
    with pytest.raises(MeasureError):
        measure.eye_edges(phase[:10], low, high, 0.0)


# period jitter

def test_period_jitter_of_alternating_periods():
    periods = np.tile([250e-12, 252e-12], 20)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    rms, peak = rx.period_jitter(edges, 0.0, edges[-1])
    assert rms == pytest.approx(1e-12) and peak == pytest.approx(2e-12)


def test_period_jitter_needs_periods():
    with pytest.raises(MeasureError):
        rx.period_jitter([0.0, 250e-12, 500e-12], 0.0, 1e-9)
