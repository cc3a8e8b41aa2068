import copy
import json
import math

import numpy as np
import pytest
from scipy import signal

from model import loop
from model.loop import Controls, ParameterError

CODES = ["-31", "-16", "-8", "-4", "-2", "-1", "-0", "+0", "1", "2", "4", "8", "16", "31"]
KVCO = 5e9
PFD = Controls(band=5, hold_mid=False, div_rst=False)
BB = Controls(band=5, hold_mid=False, div_rst=False, sel_bb=True, icp=0)


def block_table():
    """Block parameters with round numbers: 3 % band steps, 5 GHz/V, 40 and 0.5 uA pumps."""
    bands = [3.42e9 * 1.03 ** k for k in range(16)]
    volts = [0.26, 0.35, 0.44]
    curves = {str(b): {"vctrl_v": volts, "freq_hz": [bands[b] + KVCO * (v - 0.35) for v in volts]}
              for b in (5, 6)}
    pump_volts = [0.2, 0.35, 0.5]
    return {"corner": "tt", "vdd": 0.7, "temp": 25, "tx_ppm": 300,
            "params": {"rscale": 1.0, "cscale": 1.0},
            "vmid_v": 0.347,
            "vco": {"vmid_v": 0.35, "bands_hz": bands, "curves": curves},
            "clock": {"spacing_error_s": [0.0] * 8, "duty": [0.5] * 8},
            "cp": {"pfd": {"code": "111", "vctrl_v": pump_volts, "up_a": [40e-6] * 3, "dn_a": [40e-6] * 3},
                   "bb": {"code": "000", "vctrl_v": pump_volts, "up_a": [0.5e-6] * 3, "dn_a": [0.5e-6] * 3}},
            "sampler": {"codes": CODES, "threshold_v": [0.15e-3 - 2.5e-3 * int(c) for c in CODES],
                        "aperture_s": 3e-12, "clock_to_q_s": 30e-12},
            "vwin": {"low_v": 0.23, "high_v": 0.47, "source": "stand-in"}}


def make_loop(table=None, tx_ppm=300, seed=3):
    blocks = loop.Blocks.from_dict(table or block_table())
    return loop.Loop(blocks, loop.triangle_eye(), tx_ppm, seed=seed)


def run(model, controls, cycles):
    return [model.step(controls) for _ in range(cycles)]


def frequency_error(cycle):
    return 1 / cycle.vco_period / loop.TARGET_HZ - 1


# PFD loop
def test_pfd_settles_at_32_times_ref():
    model = make_loop()
    run(model, Controls(band=5), 50)
    last = run(model, PFD, 1500)[-1]
    assert abs(frequency_error(last)) < 1e-6
    # band 5 sits at 3.965 GHz at vmid, so 4.0 GHz needs 7 mV more
    assert last.vctrl == pytest.approx(0.35 + (4e9 - 3.42e9 * 1.03 ** 5) / KVCO, abs=1e-3)


def linear_response(current, kvco, time, step):
    """Frequency error after a step of the VCO's own frequency, of the linear PFD loop."""
    r1, c1, c2 = loop.R1, loop.C1, loop.C2
    # G(s) = Icp Kvco (1 + s R1 C1) / (N s^2 (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
    gain = current * kvco / (loop.DIVIDE * (c1 + c2))
    pole = r1 * c1 * c2 / (c1 + c2)
    numerator = [pole, 1, 0, 0]
    denominator = np.polyadd([pole, 1, 0, 0], [gain * r1 * c1, gain])
    _, response = signal.step((numerator, denominator), T=time)
    return step * response


def test_pfd_settling_follows_the_loop_bandwidth():
    model = make_loop()
    run(model, Controls(band=5), 50)
    run(model, PFD, 1500)
    model.drift = 1e-3
    cycles = run(model, PFD, 300)
    measured = np.array([frequency_error(c) for c in cycles])
    time = (np.arange(len(cycles)) + 0.5) * loop.REFERENCE_PERIOD
    kvco = model.blocks.kvco(5, cycles[0].vctrl)
    deviation = {current: np.sqrt(np.mean((measured - linear_response(current, kvco, time, 1e-3)) ** 2))
                 for current in (20e-6, 40e-6, 80e-6)}
    assert deviation[40e-6] < 0.025e-3
    assert deviation[20e-6] > 2.5 * deviation[40e-6]
    assert deviation[80e-6] > 2.5 * deviation[40e-6]
    assert abs(measured[-1]) < 1e-6


def test_hold_keeps_vctrl_at_vmid_with_the_divider_stopped():
    model = make_loop()
    model.vctrl = model.vzero = 0.45
    last = run(model, Controls(band=5, hold_mid=True, div_rst=True), 400)[-1]
    assert last.vctrl == pytest.approx(0.347, abs=1e-3)


# bang-bang loop
@pytest.mark.parametrize("ppm", [300, -300])
def test_bb_tracks_the_far_end(ppm):
    model = make_loop(tx_ppm=ppm)
    run(model, Controls(band=5), 50)
    run(model, PFD, 1000)
    run(model, BB, 600)
    model.counting = True
    cycles = run(model, BB, 800)
    mean_error = np.mean([frequency_error(c) for c in cycles])
    assert mean_error * 1e6 == pytest.approx(ppm, abs=30)
    assert sum(abs(c.slips) for c in cycles) == 0
    assert model.errors == 0 and model.bits > 100_000
    assert model.dither() < 5e-12
    assert abs(model.sampling_phase()) < 3e-12


def test_swapped_bb_pump_loses_the_data():
    table = block_table()
    bb = table["cp"]["bb"]
    bb["up_a"], bb["dn_a"] = [-x for x in bb["up_a"]], [-x for x in bb["dn_a"]]
    model = make_loop(table)
    run(model, Controls(band=5), 50)
    run(model, PFD, 1000)
    run(model, BB, 600)
    model.counting = True
    run(model, BB, 800)
    assert abs(model.sampling_phase()) > 0.3 * loop.UNIT
    assert model.errors > 1000


# sampler in cal
def test_one_probability_at_zero_and_both_signs():
    blocks = loop.Blocks.from_dict(block_table())
    normal = lambda x: 0.5 * math.erfc(-x / math.sqrt(2))
    assert blocks.one_probability(0b000000) == pytest.approx(normal(-0.15), abs=1e-4)
    assert blocks.one_probability(0b000001) == pytest.approx(normal(2.35), abs=1e-4)
    assert blocks.one_probability(0b100001) == pytest.approx(normal(-2.65), abs=1e-4)
    # +3 lies between +2 and +4: -7.35 mV, and a sampler offset of +7 mV brings it to -0.35 mV
    assert blocks.one_probability(0b000011, offset=7e-3) == pytest.approx(normal(0.35), abs=1e-4)


def test_swapped_trim_sign_shows():
    table = block_table()
    table["sampler"]["threshold_v"] = [0.15e-3 + 2.5e-3 * int(c) for c in CODES]
    blocks = loop.Blocks.from_dict(table)
    assert blocks.one_probability(0b000001) < 0.01
    assert blocks.one_probability(0b100001) > 0.99


def test_trim_code_is_sign_and_magnitude():
    assert loop.decode_trim(0b100101) == ("-", 5)
    assert loop.decode_trim(0b011111) == ("+", 31)
    model = make_loop()
    model.offsets = [0.0, 0.0, 0.0, 0.0]
    trim = 0b000001 | (0b100001 << 6) | (0b011111 << 18)
    cycle = model.step(Controls(band=5, cal=True, trim=trim))
    assert cycle.one_probability[0] > 0.99 and cycle.one_probability[1] < 0.01
    assert cycle.one_probability[2] == pytest.approx(0.4404, abs=1e-3)
    assert not cycle.sig


# stand-ins
def test_window_and_signal_stand_ins():
    table = block_table()
    for pump in table["cp"].values():
        pump["up_a"] = pump["dn_a"] = [0.0] * 3
    model = make_loop(table)
    model.vctrl = model.vzero = 0.48
    cycle = model.step(Controls(band=5, hold_mid=False, div_rst=True))
    assert cycle.vhigh and not cycle.vlow and cycle.sig
    model.vctrl = model.vzero = 0.22
    model.far_end = "idle"
    cycle = model.step(Controls(band=5, hold_mid=False, div_rst=True))
    assert cycle.vlow and not cycle.vhigh and not cycle.sig


# parameter input
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        loop.load(tmp_path / "nothing.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(block_table())[:-40])
    with pytest.raises(ParameterError):
        loop.load(path)


@pytest.mark.parametrize("spoil", [
    lambda t: t.pop("cp"),
    lambda t: t["vco"]["bands_hz"].pop(),
    lambda t: t["vco"]["bands_hz"].__setitem__(3, float("nan")),
    lambda t: t["cp"]["bb"]["up_a"].pop(),
    lambda t: t["cp"]["bb"].__setitem__("code", "111"),
    lambda t: t["sampler"]["codes"].remove("31"),
    lambda t: t["vco"].__setitem__("curves", {}),
    lambda t: t["vco"]["curves"]["5"]["freq_hz"].reverse(),
    lambda t: t["vco"]["curves"]["5"]["freq_hz"].__setitem__(1, 4.5e9),
    lambda t: t["params"].pop("rscale"),
])
def test_incomplete_parameters_fail(spoil):
    table = copy.deepcopy(block_table())
    spoil(table)
    with pytest.raises(ParameterError):
        loop.Blocks.from_dict(table)


# vco curve
NINE = [0.20, 0.23, 0.26, 0.305, 0.35, 0.395, 0.44, 0.47, 0.50]


def bent(v):
    # slope 12 GHz/V at 0.35 V, falling to 2.1 GHz/V at 0.50 V
    return 4.0e9 + 12e9 * (v - 0.35) - 33e9 * (v - 0.35) ** 2


def test_curve_passes_through_nine_points_and_rises_between():
    curve = loop.Curve(NINE, [bent(v) for v in NINE])
    for v in NINE:
        assert curve(v) == pytest.approx(bent(v), rel=1e-12)
    dense = [curve(v) for v in np.linspace(0.20, 0.50, 601)]
    assert np.all(np.diff(dense) > 0)
    for v in (0.215, 0.245, 0.455, 0.485):
        assert curve(v) == pytest.approx(bent(v), rel=2e-3)


def test_curve_extends_straight_only_beyond_its_points():
    curve = loop.Curve(NINE, [bent(v) for v in NINE])
    low, high = curve.end_slopes
    assert curve(0.18) == pytest.approx(bent(0.20) - 0.02 * low)
    assert curve(0.53) == pytest.approx(bent(0.50) + 0.03 * high)
    five = loop.Curve(NINE[2:7], [bent(v) for v in NINE[2:7]])
    # the old five points read the range ends off by several percent
    assert abs(five(0.20) / bent(0.20) - 1) > 0.05
    assert curve.control_for(bent(0.215)) == pytest.approx(0.215, abs=1e-3)


@pytest.mark.parametrize("freqs", [
    [bent(v) for v in NINE][::-1],
    [bent(v) for v in NINE[:8]] + [bent(0.47)],
    [bent(v) for v in NINE[:3]] + [bent(0.25)] + [bent(v) for v in NINE[4:]],
])
def test_curve_that_does_not_rise_fails(freqs):
    with pytest.raises(ValueError):
        loop.Curve(NINE, freqs)


def test_nine_point_curve_is_read_without_extension():
    table = block_table()
    bands = table["vco"]["bands_hz"]
    table["vco"]["curves"] = {"5": {"vctrl_v": NINE, "freq_hz": [bent(v) * bands[5] / 4e9 for v in NINE]}}
    blocks = loop.Blocks.from_dict(table)
    assert blocks.vco_frequency(5, 0.23) == pytest.approx(bent(0.23) * bands[5] / 4e9)
    assert blocks.vco_frequency(6, 0.47) == pytest.approx(bent(0.47) * bands[6] / 4e9)


def test_garbled_eye_fails(tmp_path):
    path = tmp_path / "eye.json"
    path.write_text('{"phase_ui": [0, 0.5, 0.4], "height_v": [0, 0.3, 0]}')
    with pytest.raises(ParameterError):
        loop.Eye.load(path)


def test_training_refuses_missing_parameters(tmp_path):
    from model import train
    with pytest.raises(train.TrainError):
        train.train(tmp_path / "nothing.json", 300, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_eye_folds_from_the_crossing(tmp_path):
    # a triangle 40 ps wide at its base whose top lies 35 ps after a crossing at 100 ps
    phase = np.arange(0.0, 250e-12, 0.5e-12)
    opening = 0.3 * (1 - np.abs(phase - 135e-12) / 20e-12)
    eye = loop.Eye.from_phases(phase, opening, crossing_s=100e-12 - 3 * loop.UNIT)
    assert eye.centre == pytest.approx(35 / 62.5, abs=0.01)
    assert eye.phase_ui.min() >= 0 and eye.phase_ui.max() < 1
    eye.save(tmp_path / "eye.json")
    again = loop.Eye.load(tmp_path / "eye.json")
    assert again.centre == pytest.approx(eye.centre)
    # 150 mV a half at the top, and 15 mV a half 18 ps away, under the 20 mV budget
    assert eye.margin(35 / 62.5) == pytest.approx(0.15 - 0.02)
    assert eye.margin(35 / 62.5 + 18 / 62.5) < 0
