import numpy as np
import pytest

from front_ends import LinearFrontEnd
from model import frontend, measure, pda, pattern, run

UNIT = 62.5e-12


class GainFrontEnd:
    def __init__(self, gain):
        self.gain = gain

    def output(self, source, step):
        return self.gain * np.asarray(source)


def triangle_pulse(delay, unit=UNIT, height=0.2):
    """A lone one: a triangle two UI wide whose peak is half a UI after `delay`."""
    time = np.arange(0, 40 * unit, 0.25e-12)
    response = np.clip(height * (1 - np.abs(time - delay - unit / 2) / unit), 0, None)
    return time, response


def tanh_table(limit, slope):
    inputs = np.linspace(-0.8, 0.8, 321)
    return {"in_v": inputs.tolist(), "out_v": (limit * np.tanh(slope * inputs / limit)).tolist()}


def flat_ctle(first, second, points=60):
    """CTLE parameters of flat stages with the given limiters and a 50 ohm load."""
    frequency = np.logspace(6, 11, points)
    return {"freq_hz": frequency.tolist(),
            "stage1_re": [first[1]] * points, "stage1_im": [0.0] * points,
            "stage2_re": [second[1]] * points, "stage2_im": [0.0] * points,
            "load_re": [0.02] * points, "load_im": [0.0] * points,
            "limit1": tanh_table(*first), "limit2": tanh_table(*second)}


# superposition and crossings

def test_lane_bits_are_its_prbs7():
    bits = pattern.lane_bits()
    assert len(bits) == 16 + 128 + 24
    assert np.array_equal(bits, measure.prbs7(168, 0x5B))


def test_superpose_rebuilds_a_known_pattern():
    time, response = triangle_pulse(delay=100e-12)
    bits = [0, 1, 1, 0, 1]
    grid = np.array([100e-12 + 1.5 * UNIT, 100e-12 + 3.5 * UNIT, 100e-12 + 4.5 * UNIT])
    wave = pattern.superpose(time, response, bits, UNIT, -0.1, grid)
    assert wave == pytest.approx([0.1, -0.1, 0.1], abs=1e-9)


@pytest.mark.parametrize("delay", [100e-12, 130e-12])
def test_crossings_sit_at_bit_boundaries(delay):
    time, response = triangle_pulse(delay)
    bits = measure.prbs7(127)
    phase = pattern.crossing_phase(time, response, bits, UNIT, base=-0.1)
    expected = delay % UNIT
    assert min(abs(phase - expected), UNIT - abs(phase - expected)) < 0.5e-12


def test_crossing_phase_follows_a_late_pulse():
    bits = measure.prbs7(127)
    early = pattern.crossing_phase(*triangle_pulse(100e-12), bits, UNIT, base=-0.1)
    late = pattern.crossing_phase(*triangle_pulse(110e-12), bits, UNIT, base=-0.1)
    assert (late - early) % UNIT == pytest.approx(10e-12, abs=0.5e-12)


def test_flat_pattern_has_no_crossing():
    time, response = triangle_pulse(100e-12)
    with pytest.raises(pattern.PatternError):
        pattern.crossing_phase(time, response, [0] * 40, UNIT, base=-0.1)


# the pattern eye

def test_eye_of_the_bare_transmitter():
    # Full swing 1.2 V x 0.5 at every bit centre; crossings mid-edge, 12.5 ps into a bit.
    result = pattern.pattern_eye(GainFrontEnd(0.5), UNIT, best=UNIT / 2, start=50e-12)
    assert result["height_v"] == pytest.approx(0.6, abs=1e-6)
    assert result["crossing_s"] == pytest.approx(12.5e-12, abs=0.05e-12)
    assert result["centre_s"] == pytest.approx(12.5e-12 + UNIT / 2, abs=0.05e-12)
    inverted = pattern.pattern_eye(GainFrontEnd(-0.5), UNIT, best=UNIT / 2, start=50e-12)
    assert inverted["height_v"] < 0


def test_pattern_eye_against_direct_superposition():
    front_end = LinearFrontEnd()
    time, response, idle = pda.pulse_response(front_end, UNIT)
    best = pda.eye(time, response, UNIT)["best_s"]
    model = pattern.pattern_eye(front_end, UNIT, best)

    bits = pattern.lane_bits()
    grid = np.arange(0, len(bits) * UNIT + 1e-9, 0.25e-12)
    direct = pattern.superpose(time, response, bits, UNIT, idle, grid)
    crossing = pattern.wave_crossing_phase(grid, direct, UNIT)
    centre = pattern.sampling_centre(crossing, best, UNIT)
    folded = pattern.eye(grid, direct, bits, UNIT, centre)
    assert crossing == pytest.approx(model["crossing_s"], abs=0.05e-12)
    assert model["height_v"] == pytest.approx(folded["height_v"], abs=0.5e-3)
    assert model["width_ui"] == pytest.approx(folded["width_ui"], abs=1 / 64)
    assert model["instant_width_ui"] == pytest.approx(folded["instant_width_ui"], abs=0.005)
    assert 0.5 < model["instant_width_ui"] < 1
    # a smaller gain shrinks the eye in proportion and leaves its width
    half = pattern.pattern_eye(LinearFrontEnd(gain=0.125), UNIT, best)
    assert half["height_v"] == pytest.approx(folded["height_v"] / 2, abs=0.5e-3)
    assert half["instant_width_ui"] == pytest.approx(model["instant_width_ui"], abs=0.005)


class DentFrontEnd(GainFrontEnd):
    """A gain that halves the output over one bit's span in the fold, which runs from a crossing
    (12.5 ps into a bit) to the next."""

    def __init__(self, gain, bit):
        super().__init__(gain)
        self.bit = bit

    def output(self, source, step):
        wave = super().output(source, step)
        time = np.arange(len(wave)) * step
        start = self.bit * UNIT + 12.5e-12
        wave[(time >= start) & (time < start + UNIT)] *= 0.5
        return wave


def test_the_fold_starts_at_the_first_counted_bit():
    # A one dented to half of 0.3 V opens the eye 0.45 V, not 0.6, when it is counted.
    bits = pattern.lane_bits()
    early = next(n for n in range(16, 40) if bits[n])
    late = next(n for n in range(144, 168) if bits[n])
    for dent, heights in ((early, (0.45, 0.6)), (late, (0.6, 0.45))):
        result = pattern.pattern_eye(DentFrontEnd(0.5, dent), UNIT, best=UNIT / 2, firsts=(16, 40))
        assert result["counted"][16]["height_v"] == pytest.approx(heights[0], abs=1e-6)
        assert result["counted"][40]["height_v"] == pytest.approx(heights[1], abs=1e-6)
        assert result["height_v"] == result["counted"][16]["height_v"]


def test_every_first_counted_bit_the_lane_can_take_is_folded():
    assert list(pattern.FIRST_COUNTED) == list(range(16, 41))
    result = pattern.pattern_eye(GainFrontEnd(0.5), UNIT, best=UNIT / 2, firsts=pattern.FIRST_COUNTED)
    assert sorted(result["counted"]) == list(range(16, 41))
    with pytest.raises(pattern.PatternError):
        pattern.pattern_eye(GainFrontEnd(0.5), UNIT, best=UNIT / 2, firsts=(41,))
    with pytest.raises(pattern.PatternError):
        pattern.pattern_eye(GainFrontEnd(0.5), UNIT, best=UNIT / 2, firsts=())


def test_the_lane_reads_the_model_eye_of_its_own_first_bit():
    found = {"model_eye": {"16": {"height_v": 0.30, "width_ui": 0.72, "instant_width_ui": 0.70},
                           "23": {"height_v": 0.25, "width_ui": 0.66, "instant_width_ui": 0.65}}}
    assert run.model_eye(found, 23) == {"model_eye_mv": pytest.approx(250.0), "model_eye_width_ui": 0.65}
    assert run.model_eye(found, 16)["model_eye_mv"] == pytest.approx(300.0)
    with pytest.raises(run.ModelError):
        run.model_eye(found, 24)
    with pytest.raises(run.ModelError):
        run.model_eye({}, 16)
    with pytest.raises(run.ModelError):
        run.model_eye({"model_eye": {"16": {"height_v": 0.3}}}, 16)


def test_window_past_the_waveform_or_the_bits_fails():
    time, wave = pattern.rebuild(GainFrontEnd(1.0), pattern.lane_bits()[:40], UNIT)
    with pytest.raises(pattern.PatternError, match="waveform"):
        pattern.eye(time, wave, pattern.lane_bits(), UNIT, UNIT / 2)
    with pytest.raises(pattern.PatternError, match="not all sent"):
        pattern.eye(time, wave, pattern.lane_bits()[:40], UNIT, UNIT / 2)


# limiting

def test_limiter_follows_its_table_and_holds_its_ends():
    limiter = frontend.Limiter(tanh_table(0.25, 1.2))
    assert limiter.slope == pytest.approx(1.2, rel=1e-3)
    assert limiter(0.1) == pytest.approx(0.25 * np.tanh(1.2 * 0.1 / 0.25), abs=1e-4)
    assert limiter(-0.1) == pytest.approx(-limiter(0.1))
    assert limiter(2.0) == pytest.approx(0.25 * np.tanh(1.2 * 0.8 / 0.25))


def test_limiter_rejects_garbled_tables():
    table = tanh_table(0.25, 1.2)
    for bad in ({"in_v": table["in_v"], "out_v": table["out_v"][::-1]},
                {"in_v": table["in_v"][:5], "out_v": table["out_v"]},
                {"in_v": [0.1, 0.2, 0.3, 0.4, 0.5], "out_v": [1, 2, 3, 4, 5]},
                {"in_v": table["in_v"], "out_v": [np.nan] + table["out_v"][1:]}):
        with pytest.raises(ValueError):
            frontend.Limiter(bad)


def unit_path(self, grid):
    return np.ones_like(grid, dtype=complex)


def test_chain_limits_stage_one_then_stage_two(monkeypatch):
    monkeypatch.setattr(frontend.FrontEnd, "to_pads", unit_path)
    front_end = frontend.FrontEnd(flat_ctle((0.25, 1.2), (0.4, 0.8)))
    source = np.concatenate([np.full(800, -0.3), np.full(800, 0.6), np.full(800, 0.05)])
    out = front_end.output(source, 0.25e-12)

    def first(x):
        return 0.25 * np.tanh(1.2 * x / 0.25)

    def second(x):
        return 0.4 * np.tanh(0.8 * x / 0.4)

    for x, y in ((-0.3, out[400]), (0.6, out[1200]), (0.05, out[2000])):
        assert y == pytest.approx(second(first(x)), abs=2e-4)
    assert out[1200] != pytest.approx(first(second(0.6)), abs=0.01)


def test_small_signals_pass_the_chain_linearly(monkeypatch):
    monkeypatch.setattr(frontend.FrontEnd, "to_pads", unit_path)
    front_end = frontend.FrontEnd(flat_ctle((0.25, 1.2), (0.4, 0.8)))
    source = np.concatenate([np.zeros(800), np.full(800, 1e-3)])
    out = front_end.output(source, 0.25e-12)
    assert out[1200] == pytest.approx(1.2 * 0.8 * 1e-3, rel=1e-3)


def test_front_end_rejects_missing_or_garbled_parameters():
    good = flat_ctle((0.25, 1.2), (0.4, 0.8))
    missing = dict(good)
    del missing["limit2"]
    with pytest.raises(ValueError):
        frontend.FrontEnd(missing)
    short = dict(good, stage2_re=good["stage2_re"][:10])
    with pytest.raises(ValueError):
        frontend.FrontEnd(short)
    backwards = dict(good, freq_hz=good["freq_hz"][::-1])
    with pytest.raises(ValueError):
        frontend.FrontEnd(backwards)
    broken = dict(good, stage1_re=[np.inf] + good["stage1_re"][1:])
    with pytest.raises(ValueError):
        frontend.FrontEnd(broken)


def test_eye_figures_hang_together():
    ctle = flat_ctle((0.25, 1.2), (0.4, 0.8))
    figures, folded = run.eye_figures(ctle, 300, level=0.01)
    unit = pda.unit_interval(300)
    assert 0 < figures["pda_width_ui"] <= 1
    assert 0 <= figures["pda_middle_ui"] < 1
    # the lane samples half a UI from the crossing, inside the span
    assert abs(figures["pda_middle_ui"] - 0.5) < figures["pda_width_ui"] / 2
    assert folded["centre_s"] % unit == pytest.approx((folded["crossing_s"] + unit / 2) % unit, abs=1e-15)
    assert sorted(folded["counted"]) == list(pattern.FIRST_COUNTED)
    assert "pda_width_ui" not in run.eye_figures(ctle, 300)[0]
