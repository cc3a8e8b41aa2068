import math

import numpy as np
import pytest
from scipy.signal import lfilter

from model import ringnoise
from model.spice import SpiceError

KT = ringnoise.BOLTZMANN * 300.0


def rc_response(current, period, resistance, capacitance):
    """Exact voltage of R parallel C at the sample instants for a straight-line joined current."""
    tau = resistance * capacitance
    decay = math.exp(-period / tau)
    share = tau / period * (1 - decay)
    return lfilter([resistance * (1 - share), resistance * (share - decay)], [1, -decay], current)


def thermal_wave(capacitance, count, seed=7, period=ringnoise.SAMPLE, resistance=1e3):
    rng = np.random.default_rng(seed)
    current = ringnoise.white_samples(4 * KT / resistance, period, count, rng)
    return rc_response(current, period, resistance, capacitance)[1000:]


# generator

def test_sample_variance_is_half_the_density_over_the_period():
    rng = np.random.default_rng(1)
    samples = ringnoise.white_samples(2e-22, 8e-12, 200000, rng)
    assert np.var(samples) == pytest.approx(2e-22 / (2 * 8e-12), rel=0.02)


def test_same_seed_gives_the_same_samples():
    first = ringnoise.white_samples(1e-22, 8e-12, 100, np.random.default_rng(3))
    again = ringnoise.white_samples(1e-22, 8e-12, 100, np.random.default_rng(3))
    assert np.array_equal(first, again)


@pytest.mark.parametrize("density, period", [(-1e-22, 8e-12), (1e-22, 0.0), (math.nan, 8e-12)])
def test_bad_density_or_period_is_refused(density, period):
    with pytest.raises(ValueError):
        ringnoise.white_samples(density, period, 10, np.random.default_rng(0))


def test_thermal_current_into_a_slow_rc_gives_kt_over_c():
    capacitance = 500e-15
    wave = thermal_wave(capacitance, 400000)
    assert np.var(wave) == pytest.approx(KT / capacitance, rel=0.05)


def test_fast_rc_matches_the_interpolated_variance():
    capacitance = ringnoise.CHECK_C
    wave = thermal_wave(capacitance, 400000)
    expected = ringnoise.rc_variance(4 * KT / 1e3, ringnoise.SAMPLE, 1e3, capacitance)
    assert np.var(wave) == pytest.approx(expected, rel=0.03)
    assert 0.88 < expected / (KT / capacitance) < 0.96


def test_low_frequency_density_is_four_kt_r():
    count = 100000
    wave = thermal_wave(ringnoise.CHECK_C, count, period=2e-12)
    time = ringnoise.CHECK_SKIP + np.arange(len(wave)) * 2e-12
    variance, density = ringnoise.rc_statistics(time, wave, 2e-12, period=2e-12)
    assert density == pytest.approx(4 * KT * 1e3, rel=0.15)
    assert variance == pytest.approx(KT / ringnoise.CHECK_C, rel=0.1)


def test_interpolation_roll_off():
    assert ringnoise.interpolated_density(1.0, 8e-12, 0.0) == pytest.approx(1.0)
    assert ringnoise.interpolated_density(1.0, 8e-12, 1 / 8e-12) == pytest.approx(0.0, abs=1e-12)
    assert ringnoise.interpolated_density(1.0, 8e-12, 4e9) == pytest.approx(0.9933, abs=0.0005)


def test_pwl_source_lists_every_sample_in_order():
    values = np.arange(20) * 1e-6
    text = ringnoise.pwl_source("inoise3", "0", "ph3", values, 8e-12)
    assert text.startswith("inoise3 0 ph3 pwl(") and text.endswith(")")
    numbers = [float(word) for word in text[len("inoise3 0 ph3 pwl("):-1].replace("+", " ").split()]
    assert numbers[0::2] == pytest.approx([k * 8e-12 for k in range(20)])
    assert numbers[1::2] == pytest.approx(list(values))
    assert all(len(line) < 200 for line in text.splitlines())


def pwl_points(line):
    numbers = [float(word) for word in line[line.index("pwl(") + 4:-1].replace("+", " ").split()]
    return numbers[0::2], numbers[1::2]


def test_clean_sources_break_where_the_noisy_ones_do():
    densities = {"node": 2e-23, "foot": 2e-22, "head": 6e-22}
    noisy = ringnoise.noise_sources(densities, 1e-9, np.random.default_rng(5))
    clean = ringnoise.noise_sources(None, 1e-9)
    assert len(noisy) == len(clean) == 10
    for loud, quiet in zip(noisy, clean):
        assert loud.split()[:3] == quiet.split()[:3]
        assert pwl_points(loud)[0] == pwl_points(quiet)[0]
        assert not any(pwl_points(quiet)[1])
    assert [line.split()[2] for line in noisy[-2:]] == ["xvco.foot", "xvco.head"]
    head = np.array(pwl_points(noisy[-1])[1])
    node = np.array(pwl_points(noisy[0])[1])
    assert np.std(head) > 3 * np.std(node)


# jitter statistics

def random_walk(diffusion, period, cycles, floor=0.0, seed=11, per_period=16):
    rng = np.random.default_rng(seed)
    step = period / per_period
    count = cycles * per_period
    times = 1e-9 + np.arange(count) * step
    walk = np.cumsum(rng.standard_normal(count) * math.sqrt(diffusion * step))
    return times, walk + rng.standard_normal(count) * math.sqrt(floor)


def test_diffusion_and_period_jitter_of_a_known_walk():
    period = 250e-12
    times, shifts = random_walk(5e-17, period, 4000)
    statistics = ringnoise.jitter_statistics(times, shifts, period)
    assert statistics["diffusion_s"] == pytest.approx(5e-17, rel=0.1)
    assert statistics["period_jitter_s"] == pytest.approx(math.sqrt(5e-17 * period), rel=0.05)
    delays, sigmas = statistics["delay_s"], statistics["accumulated_s"]
    assert delays == sorted(delays)
    assert sigmas[-1] == pytest.approx(math.sqrt(5e-17 * delays[-1]), rel=0.15)


def test_scaled_sources_are_scaled_back():
    period = 250e-12
    times, shifts = random_walk(5e-17, period, 2000)
    plain = ringnoise.jitter_statistics(times, shifts, period)
    scaled = ringnoise.jitter_statistics(times, 10 * shifts, period, scale=10)
    assert scaled["diffusion_s"] == pytest.approx(plain["diffusion_s"], rel=1e-9)
    assert scaled["period_jitter_s"] == pytest.approx(plain["period_jitter_s"], rel=1e-9)


def test_a_white_floor_goes_to_the_floor_not_the_diffusion():
    period = 250e-12
    times, shifts = random_walk(5e-17, period, 4000, floor=2e-27)
    statistics = ringnoise.jitter_statistics(times, shifts, period)
    assert statistics["diffusion_s"] == pytest.approx(5e-17, rel=0.15)
    assert statistics["floor_s2"] == pytest.approx(2 * 2e-27, rel=0.3)


def test_lag_out_of_range_is_refused():
    times, shifts = random_walk(5e-17, 250e-12, 4)
    with pytest.raises(ValueError):
        ringnoise.accumulated(times, shifts, 0)
    with pytest.raises(ValueError):
        ringnoise.accumulated(times, shifts, len(times))


def test_phase_noise_of_a_known_diffusion():
    assert ringnoise.phase_noise_dbc(4e9, 5e-17) == pytest.approx(-90.969, abs=0.01)
    assert ringnoise.phase_noise_dbc(4e9, 1e-16) - ringnoise.phase_noise_dbc(4e9, 5e-17) == \
        pytest.approx(3.0103, abs=1e-3)
    assert ringnoise.phase_noise_dbc(4e9, 5e-17, offset=1e5) == pytest.approx(-70.969, abs=0.01)


# edges

def test_deviations_pair_each_crossing_and_merge_in_time():
    period = 250e-12
    clean = [1e-9 + np.arange(12) * period + k * period / 16 for k in range(16)]
    noisy = [edges + 1e-12 * (k + 1) for k, edges in enumerate(clean)]
    times, shifts = ringnoise.deviations(clean, noisy, 0.5e-9, period)
    assert np.all(np.diff(times) > 0)
    assert shifts[:16] == pytest.approx([1e-12 * (k + 1) for k in range(16)])


def test_a_crossing_without_partner_fails():
    period = 250e-12
    clean = [1e-9 + np.arange(12) * period + k * period / 16 for k in range(16)]
    noisy = [edges.copy() for edges in clean]
    noisy[3] = np.delete(noisy[3], 5)
    with pytest.raises(SpiceError):
        ringnoise.deviations(clean, noisy, 0.5e-9, period)


def test_too_few_crossings_fail():
    period = 250e-12
    clean = [np.array([0.1e-9, 0.35e-9]) for _ in range(16)]
    with pytest.raises(SpiceError):
        ringnoise.deviations(clean, clean, 0.5e-9, period)


# supply

@pytest.mark.parametrize("first, second", [(3.0e-12, 0.9e-12), (0.4e-12, 2.5e-12)])
def test_ripple_tones_are_told_apart(first, second):
    times = np.linspace(1e-9, 9e-9, 600)
    shifts = (0.7e-12 + 1e-4 * times + first / 2 * np.cos(2 * math.pi * 125e6 * times + 0.3)
              + second / 2 * np.sin(2 * math.pi * 500e6 * times + 1.1))
    peaks = ringnoise.ripple_amplitudes(times, shifts, [125e6, 500e6])
    assert peaks == pytest.approx([first, second], rel=1e-6)


def test_ripple_prediction_of_a_known_pushing():
    assert ringnoise.ripple_prediction(4.4e9, 1e-3, 125e6, 4e9) == pytest.approx(2.801e-12, rel=1e-3)
    assert ringnoise.ripple_prediction(4.4e9, 1e-3, 500e6, 4e9) == pytest.approx(0.7003e-12, rel=1e-3)


def test_supply_line_is_replaced_once():
    body = "vsupply vdd 0 {vdd}\nxvco vctrl 0 0 0 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 vco"
    assert ringnoise.supplied(body, "vsupply vdd 0 {vdd+0.01}").startswith("vsupply vdd 0 {vdd+0.01}\n")
    with pytest.raises(SpiceError):
        ringnoise.supplied(body.replace("vsupply", "vmain"), "vsupply vdd 0 {vdd+0.01}")


# densities deck

NETLIST = """.subckt vco_stage ia ib oa ob foot head c0 c1 c2 c3 vdd vss
NmainAn oa ia foot vss nmos_lvt l=21n nfin=40
.ends
.subckt vco vctrl band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
Xstage1 ph3 ph7 ph0 ph4 foot head cap0 cap1 cap2 cap3 vdd vss vco_stage
Nstarve foot vctrl vss vss nmos_lvt l=21n nfin=4 nf=32
Cfootrail foot vss {1p*cscale}
.ends
"""


def test_rails_copy_drops_stages_and_phase_pins():
    text = ringnoise.vco_rails_subckt(NETLIST)
    lines = text.splitlines()
    assert lines[0] == ".subckt vco_rails vctrl band0 band1 band2 band3 vdd vss foot head"
    assert not any(line.lower().startswith("x") for line in lines)
    assert any(line.startswith("Nstarve") for line in lines)
    assert "NmainAn" not in text


def test_rails_copy_without_a_vco_fails():
    with pytest.raises(SpiceError):
        ringnoise.vco_rails_subckt(NETLIST.replace(".subckt vco vctrl", ".subckt osc vctrl"))


# figures

def table():
    return {"ring": {"period_jitter_s": 107e-15, "diffusion_s": 5.0e-17, "phase_noise_1mhz_dbc": -90.9,
                     "cycles": 31, "pushing_hz_per_v": 4.67e9,
                     "ripple_jitter_s": {"125e6": 3.04e-12, "500e6": 0.93e-12}}}


def test_figures_in_printed_units():
    figures = ringnoise.figures(table())
    assert figures["ring_period_jitter_fs"] == pytest.approx(107)
    assert figures["ring_diffusion_as"] == pytest.approx(50)
    assert figures["ring_l1mhz_dbc"] == pytest.approx(-90.9)
    assert figures["ring_pushing_ghz_per_v"] == pytest.approx(4.67)
    assert figures["ring_ripple_125mhz_ps"] == pytest.approx(3.04)
    assert figures["ring_ripple_500mhz_ps"] == pytest.approx(0.93)


@pytest.mark.parametrize("drop", ["period_jitter_s", "ripple_jitter_s"])
def test_figures_without_a_key_fail(drop):
    data = table()
    del data["ring"][drop]
    with pytest.raises(KeyError):
        ringnoise.figures(data)
