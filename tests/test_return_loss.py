import numpy as np
import pytest

from benches import ctle

FREQUENCY = np.logspace(6, 11, 251)


def test_a_matched_input_reflects_nothing():
    reflection = ctle.input_reflection(FREQUENCY, np.full(len(FREQUENCY), 1 / 50), pad=0.0)
    assert np.allclose(reflection, 0.0)


def test_a_resistive_mismatch_known_answer():
    # 100 ohm a side is 200 ohm across, so S11 = 1/3
    reflection = ctle.input_reflection(FREQUENCY, np.full(len(FREQUENCY), 1 / 100), pad=0.0)
    assert np.allclose(reflection, 1 / 3)
    reflection = ctle.input_reflection(FREQUENCY, np.full(len(FREQUENCY), 1 / 25), pad=0.0)
    assert np.allclose(reflection, -1 / 3)


def test_pad_capacitance_against_the_termination():
    pad = 200e-15
    reflection = ctle.input_reflection(FREQUENCY, np.full(len(FREQUENCY), 1 / 50), pad=pad)
    susceptance = 2 * np.pi * FREQUENCY * pad * 50
    expected = np.abs(susceptance) / np.abs(2 + 1j * susceptance)
    assert np.allclose(np.abs(reflection), expected)
    worst, at_8ghz = ctle.return_loss(FREQUENCY, reflection)
    b4, b8 = (2 * np.pi * f * pad * 50 for f in (4e9, 8e9))
    assert worst == pytest.approx(20 * np.log10(b4 / np.hypot(2, b4)), abs=0.05)
    assert at_8ghz == pytest.approx(20 * np.log10(b8 / np.hypot(2, b8)), abs=0.05)


def test_the_worst_is_taken_wherever_it_lies():
    for peak in (1e9, 3e9):
        reflection = np.full(len(FREQUENCY), 0.01, dtype=complex)
        reflection[np.argmin(np.abs(FREQUENCY - peak))] = 0.5
        worst, _ = ctle.return_loss(FREQUENCY, reflection)
        assert worst == pytest.approx(20 * np.log10(0.5))


def test_a_peak_above_the_band_is_not_counted():
    reflection = np.full(len(FREQUENCY), 0.01, dtype=complex)
    reflection[np.argmin(np.abs(FREQUENCY - 6e9))] = 0.5
    worst, _ = ctle.return_loss(FREQUENCY, reflection)
    assert worst == pytest.approx(-40)


def test_a_short_or_garbled_sweep_fails():
    reflection = np.full(len(FREQUENCY), 0.1, dtype=complex)
    with pytest.raises(ValueError):
        ctle.return_loss(FREQUENCY[FREQUENCY < 5e9], reflection[FREQUENCY < 5e9])
    reflection[10] = np.nan
    with pytest.raises(ValueError):
        ctle.return_loss(FREQUENCY, reflection)
