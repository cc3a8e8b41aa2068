import math
from types import SimpleNamespace

import numpy as np
import pytest
from scipy import special

from model import samplernoise
from model.samplernoise import FitError
from model.spice import SpiceError

BOLTZMANN = 1.380649e-23


# noise integration

def test_white_density_integrates_to_density_times_root_bandwidth():
    frequency = np.logspace(6, 11, 101)
    rms = samplernoise.integrate_noise(frequency, np.full_like(frequency, 10e-9))
    assert rms == pytest.approx(10e-9 * math.sqrt(1e11 - 1e6), rel=0.01)


def test_flicker_density_integrates_exactly():
    frequency = np.logspace(3, 9, 61)
    rms = samplernoise.integrate_noise(frequency, np.sqrt(1e-12 / frequency))
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(1e6)), rel=1e-9)


def test_resistor_through_rc_gives_kt_over_c():
    resistance, capacitance, temperature = 1e3, 100e-15, 300.0
    frequency = np.logspace(3, 15, 241)
    density = np.sqrt(4 * BOLTZMANN * temperature * resistance
                      / (1 + (2 * np.pi * frequency * resistance * capacitance) ** 2))
    rms = samplernoise.integrate_noise(frequency, density)
    assert rms == pytest.approx(math.sqrt(BOLTZMANN * temperature / capacitance), rel=0.01)


def test_white_density_through_a_gaussian_window():
    spread = 4e-12
    frequency = np.logspace(3, 14, 441)
    rms = samplernoise.through_window(frequency, np.full_like(frequency, 20e-9), spread)
    assert rms == pytest.approx(20e-9 / math.sqrt(4 * math.sqrt(math.pi) * spread), rel=0.01)
    assert samplernoise.through_window(frequency, np.full_like(frequency, 20e-9), 0.0) == \
        pytest.approx(samplernoise.integrate_noise(frequency, np.full_like(frequency, 20e-9)))
    with pytest.raises(ValueError):
        samplernoise.through_window(frequency, np.full_like(frequency, 20e-9), -1e-12)


@pytest.mark.parametrize("frequency, density", [
    ([1e6, 1e7, 1e8], [1e-9, 1e-9]),
    ([1e6, 1e7, 1e8], [1e-9, math.nan, 1e-9]),
    ([1e6, 1e8, 1e7], [1e-9, 1e-9, 1e-9]),
    ([0.0, 1e7, 1e8], [1e-9, 1e-9, 1e-9]),
    ([1e6, 1e7, 1e8], [1e-9, -1e-9, 1e-9]),
    ([1e6], [1e-9]),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        samplernoise.integrate_noise(frequency, density)


# injected noise

def test_injected_samples_carry_the_density_at_low_frequency():
    density, step, span = 1e-11, 2e-12, 400e-12
    samples = samplernoise.white_samples(density, step, 400_000, np.random.default_rng(3))
    charges = samples.reshape(-1, int(round(span / step))).sum(axis=1) * step
    # a white current of one-sided density S puts S T / 2 of charge variance into a span T
    assert charges.var() == pytest.approx(density ** 2 * span / 2, rel=0.05)


def test_negative_density_fails():
    with pytest.raises(ValueError):
        samplernoise.white_samples(-1e-11, 2e-12, 10, np.random.default_rng(1))


def test_noise_table_is_zero_between_windows_and_ends_level():
    points = samplernoise.noise_points(1e-11, 3, np.random.default_rng(2))
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    assert np.all(np.diff(times) > 0)
    assert values[-1] == values[-2] == 0.0
    edge = samplernoise.FIRST_EDGE + samplernoise.PERIOD
    quiet = (times > edge - samplernoise.PERIOD + samplernoise.NOISE_WINDOW[1]) & \
        (times < edge + samplernoise.NOISE_WINDOW[0])
    assert np.all(values[quiet] == 0.0)


def test_input_table_steps_at_the_given_time_and_ends_level():
    points = samplernoise.input_points([-1e-3, -2e-3], [-1e-3, 2e-3], [None, 5e-12])
    times = np.array([t for t, _ in points])
    values = np.array([v for _, v in points])
    assert np.all(np.diff(times) >= 0)
    step_at = samplernoise.FIRST_EDGE + samplernoise.PERIOD + 5e-12
    assert np.interp(step_at - 2e-12, times, values) == pytest.approx(-2e-3)
    assert np.interp(step_at + 2e-12, times, values) == pytest.approx(2e-3)
    assert values[-1] == values[-2] == pytest.approx(2e-3)


# S-curve fits

def decisions(levels, offset, sigma, memory, generator):
    ones, previous = [], []
    last = 0
    for level in levels:
        threshold = offset + memory * (last - 0.5)
        previous.append(last)
        last = int(level + generator.normal(0.0, sigma) > threshold)
        ones.append(last)
    return np.array(ones), np.array(previous)


@pytest.mark.parametrize("offset", [-1.5e-3, 2.5e-3])
def test_scurve_fit_recovers_offset_noise_and_memory(offset):
    generator = np.random.default_rng(11)
    levels = offset + generator.uniform(-4e-3, 4e-3, 4000)
    ones, previous = decisions(levels, offset, 1.2e-3, 0.8e-3, generator)
    fit = samplernoise.fit_scurve(levels, ones, previous)
    assert fit["offset_v"] == pytest.approx(offset, abs=4 * fit["offset_error_v"])
    assert fit["sigma_v"] == pytest.approx(1.2e-3, rel=0.1)
    assert fit["sigma_v"] == pytest.approx(1.2e-3, abs=4 * fit["sigma_error_v"])
    assert fit["memory_v"] == pytest.approx(0.8e-3, abs=4 * fit["memory_error_v"])
    assert fit["sigma_error_v"] < 0.1e-3
    assert fit["count"] == 4000


def test_scurve_fit_without_previous_decisions():
    generator = np.random.default_rng(5)
    levels = generator.uniform(-3e-3, 3e-3, 2000)
    ones = (levels + generator.normal(0.0, 0.6e-3, 2000) > 0.4e-3).astype(int)
    fit = samplernoise.fit_scurve(levels, ones)
    assert fit["offset_v"] == pytest.approx(0.4e-3, abs=0.1e-3)
    assert fit["sigma_v"] == pytest.approx(0.6e-3, rel=0.15)
    assert fit["memory_v"] == 0.0


def test_scurve_fit_with_sigma_given_on_few_separable_decisions():
    levels = np.linspace(-3e-3, 3e-3, 14)
    ones = (levels > 0.5e-3).astype(int)
    fit = samplernoise.fit_scurve(levels, ones, sigma=0.1e-3)
    assert levels[7] < fit["offset_v"] < levels[8]
    assert fit["sigma_v"] == pytest.approx(0.1e-3)
    assert fit["sigma_error_v"] == 0.0
    with pytest.raises(FitError):
        samplernoise.fit_scurve(levels, ones, sigma=-1e-3)


@pytest.mark.parametrize("levels, ones, previous", [
    (np.linspace(-1, 1, 20), np.ones(20), None),
    (np.linspace(-1, 1, 20), np.zeros(20), None),
    (np.linspace(-1, 1, 20), np.r_[np.zeros(10), np.ones(9)], None),
    (np.linspace(-1, 1, 20), np.r_[np.zeros(10), np.full(10, 2)], None),
    (np.r_[np.linspace(-1, 1, 19), math.nan], np.r_[np.zeros(10), np.ones(10)], None),
    (np.linspace(-1, 1, 20), np.r_[np.zeros(10), np.ones(10)], np.ones(19)),
    (np.linspace(-1, 1, 5), np.r_[np.zeros(2), np.ones(3)], None),
])
def test_garbled_decisions_fail(levels, ones, previous):
    with pytest.raises(FitError):
        samplernoise.fit_scurve(levels, ones, previous)


def test_aperture_fit_recovers_the_window_width():
    generator = np.random.default_rng(21)
    offset, sigma, instant, spread = -1.0e-3, 1.3e-3, 10e-12, 4e-12
    levels = offset + generator.uniform(-4e-3, 4e-3, 3000)
    ones, previous = decisions(levels, offset, sigma, 0.0, generator)
    centre, amplitude = -1.2e-3, 6 * sigma
    steps = instant + generator.uniform(-10e-12, 10e-12, 3000)
    sampled = centre + amplitude * (0.5 - special.ndtr((steps - instant) / spread))
    step_ones, step_previous = decisions(sampled, offset, sigma, 0.0, generator)
    fit = samplernoise.fit_aperture(levels, ones, previous, steps, step_ones, step_previous,
                                    centre, amplitude)
    width = 2 * special.ndtri(0.9) * spread
    assert fit["width_s"] == pytest.approx(width, rel=0.12)
    assert fit["width_s"] == pytest.approx(width, abs=4 * fit["width_error_s"])
    assert fit["instant_s"] == pytest.approx(instant, abs=0.5e-12)
    assert fit["sigma_v"] == pytest.approx(sigma, rel=0.1)


def test_aperture_fit_refuses_a_step_of_no_size():
    levels = np.linspace(-1e-3, 1e-3, 20)
    ones = (levels > 0).astype(int)
    ones[5], ones[15] = 1, 0
    with pytest.raises(FitError):
        samplernoise.fit_aperture(levels, ones, None, levels * 1e-8, ones, None, 0.0, 0.0)


def test_regeneration_law_known_answer():
    distance = np.array([5e-3, -5e-3, 40e-3, -40e-3, 1e-3])
    times = 12e-12 - 4e-12 * np.log(np.abs(distance))
    t0, tau = samplernoise.regeneration_law(distance, times)
    assert tau == pytest.approx(4e-12, rel=1e-6)
    assert t0 == pytest.approx(12e-12, rel=1e-6)
    with pytest.raises(FitError):
        samplernoise.regeneration_law(distance, 12e-12 + 4e-12 * np.log(np.abs(distance)))
    with pytest.raises(FitError):
        samplernoise.regeneration_law([5e-3, 6e-3, 7e-3, 8e-3], [1e-11, 1e-11, 1e-11, 1e-11])


# decks

SAMPLER = """.subckt sampler inp inn ck trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss
Ninp int_p inp tail vss nmos_lvt l=21n nfin=32
* trim DAC
Rtop vdd top {568k*rscale}
Nsignp positive trim5 vdd vdd pmos_lvt l=21n nfin=1
Nnphp high positive trim_p vss nmos_lvt l=21n nfin=1
Cdecp trim_p vss {100f*cscale}
Cdecn trim_n vss {100f*cscale}
Cw_int_p int_p vss {cwire}
Cw_top top vss {cwire}
.ends sampler
"""


def test_probed_sampler_brings_out_the_integrating_nodes_and_drops_the_dac():
    text = samplernoise.probed(SAMPLER, "sampler_probe")
    lines = text.splitlines()
    assert lines[0].split()[1] == "sampler_probe"
    assert lines[0].split()[-4:] == ["int_p", "int_n", "dac_p", "dac_n"]
    assert lines[-1] == ".ends sampler_probe"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["Ninp", "Cdecp", "Cdecn", "Cw_int_p", "Rdacp", "Rdacn"]
    assert "Rdacp dac_p trim_p" in text


@pytest.mark.parametrize("text", [
    SAMPLER.replace(".subckt sampler", "* sampler"),
    SAMPLER.replace("Cdecn trim_n vss {100f*cscale}\n", ""),
])
def test_garbled_sampler_text_fails(text):
    with pytest.raises(SpiceError):
        samplernoise.probed(text, "sampler_probe")


def test_noise_deck_replaces_the_ac_request(tmp_path):
    runner = SimpleNamespace(corner=SimpleNamespace(name="tt"), includes=lambda: "* includes")
    deck = samplernoise.noise_deck(runner, "ctle_noise")
    assert "noise v(op,on) vtxp" in deck
    assert "\nac dec" not in deck
    assert "wrdata ctle_noise.txt onoise_spectrum" in deck
    assert "rtxp txp tp 50" in deck


# model bench figures

def parameters(offsets):
    return {"noise": {"ctle_rms_v": 3e-3, "sampler_rms_v": 1.3e-3, "total_rms_v": 3.27e-3,
                      "sensitivity_v": 6e-6, "aperture_width_s": 12e-12, "edge_offsets_v": offsets}}


def test_figures_in_millivolts_and_picoseconds():
    figures = samplernoise.figures(parameters([6.9e-3, 24e-3, 15.7e-3, -17.1e-3]))
    assert figures["ctle_noise_mv"] == pytest.approx(3.0)
    assert figures["sampler_noise_mv"] == pytest.approx(1.3)
    assert figures["noise_total_mv"] == pytest.approx(3.27)
    assert figures["sensitivity_mv"] == pytest.approx(0.006)
    assert figures["aperture_width_ps"] == pytest.approx(12.0)
    assert figures["edge_offset_max_mv"] == pytest.approx(24.0)


@pytest.mark.parametrize("offsets", [[-30e-3, 5e-3, 1e-3, 2e-3], [5e-3, 1e-3, 2e-3, -30e-3]])
def test_largest_edge_offset_is_taken_by_magnitude_in_either_order(offsets):
    assert samplernoise.figures(parameters(offsets))["edge_offset_max_mv"] == pytest.approx(30.0)


@pytest.mark.parametrize("table", [
    {},
    {"noise": "none"},
    parameters([1e-3, 2e-3, 3e-3]),
    parameters([1e-3, 2e-3, 3e-3, math.nan]),
    {"noise": {**parameters([1e-3] * 4)["noise"], "ctle_rms_v": None}},
    {"noise": {key: value for key, value in parameters([1e-3] * 4)["noise"].items()
               if key != "aperture_width_s"}},
])
def test_figures_refuse_a_garbled_table(table):
    with pytest.raises(ValueError):
        samplernoise.figures(table)
