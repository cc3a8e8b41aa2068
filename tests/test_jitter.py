import json
import math

import numpy as np
import pytest
from scipy.special import erfc

from benches import plot_jitter
from model import jitter, loop
from model.jitter import JitterError, Record


def q(x):
    return 0.5 * erfc(x / math.sqrt(2))


def record(decisions=1000, clock_points=64, **changes):
    rng = np.random.default_rng(5)
    fields = {
        "time_s": np.arange(decisions) * 62.5e-12,
        "position_ui": 0.5 + rng.normal(0.0, 0.02, decisions),
        "level_v": np.full(decisions, 0.1),
        "slope_v_per_ui": np.zeros(decisions),
        "lane": np.arange(decisions) % 4,
        "clock_time_s": np.arange(clock_points) * 250e-12,
        "clock_ui": np.zeros(clock_points),
    }
    fields.update(changes)
    return Record(**fields)


# sinusoid fit
@pytest.mark.parametrize("phase", [0.0, 1.0, -2.5])
def test_fit_finds_amplitude_and_phase_beside_offset_and_slope(phase):
    time = np.arange(2000) * 250e-12
    values = 0.03 * np.sin(2 * math.pi * 7e6 * time + phase) + 0.2 + 1e6 * time
    amplitude, found = jitter.fit_sinusoid(time, values, 7e6)
    assert amplitude == pytest.approx(0.03, rel=1e-6)
    assert math.cos(found - phase) == pytest.approx(1.0, abs=1e-9)


def test_fit_tells_an_inverted_sinusoid_by_its_phase():
    time = np.arange(2000) * 250e-12
    _, upright = jitter.fit_sinusoid(time, np.sin(2 * math.pi * 7e6 * time), 7e6)
    _, inverted = jitter.fit_sinusoid(time, -np.sin(2 * math.pi * 7e6 * time), 7e6)
    assert abs(upright) < 1e-9
    assert abs(abs(inverted) - math.pi) < 1e-9


def test_fit_refuses_less_than_a_period():
    time = np.arange(100) * 250e-12
    with pytest.raises(JitterError):
        jitter.fit_sinusoid(time, np.sin(2 * math.pi * 1e6 * time), 1e6)
    with pytest.raises(JitterError):
        jitter.fit_sinusoid(time[:4], time[:4], 1e10)


# bisection
@pytest.mark.parametrize("limit", [0.13, 0.71, 1.9])
def test_bisection_lands_within_a_step_below_the_limit(limit):
    found, capped = jitter.bisect(lambda amplitude: amplitude <= limit, 4.0, steps=6)
    assert not capped
    assert limit - 4.0 / 64 < found <= limit


def test_bisection_reports_the_cap_when_the_cap_passes():
    assert jitter.bisect(lambda amplitude: amplitude <= 10, 4.0, steps=6) == (4.0, True)


def test_bisection_gives_zero_when_nothing_passes():
    assert jitter.bisect(lambda amplitude: False, 4.0, steps=6) == (0.0, False)


# the estimate
def test_estimate_is_q_of_level_over_noise():
    assert jitter.error_rate([0.007], [0.0], 1e-3, 0.0) == pytest.approx(q(7), rel=1e-9)


def test_estimate_puts_jitter_through_the_slope_in_quadrature():
    # 3 mV of noise and 0.01 UI through 0.4 V/UI give 5 mV
    found = jitter.error_rate([0.035], [0.4], 3e-3, 0.01)
    assert found == pytest.approx(q(7), rel=1e-9)
    assert jitter.error_rate([0.035], [-0.4], 3e-3, 0.01) == pytest.approx(found)


def test_estimate_averages_decisions_and_subtracts_the_loss():
    found = jitter.error_rate([0.006, 0.010], [0.0, 0.0], 1e-3, 0.0, loss_v=0.002)
    assert found == pytest.approx(0.5 * (q(4) + q(8)), rel=1e-9)


def test_a_level_on_the_wrong_side_counts_as_more_than_half():
    assert jitter.error_rate([-0.005], [0.0], 1e-3, 0.0) == pytest.approx(1 - q(5), rel=1e-9)


def test_estimate_refuses_missing_slopes_or_no_noise():
    with pytest.raises(JitterError):
        jitter.error_rate([0.01, 0.02], [0.0], 1e-3, 0.0)
    with pytest.raises(JitterError):
        jitter.error_rate([], [], 1e-3, 0.0)
    with pytest.raises(JitterError):
        jitter.error_rate([0.01], [0.0], 0.0, 0.0)


# peaking and bandwidth
def test_peaking_and_bandwidth_of_a_known_transfer():
    frequencies = np.array([1e6, 10e6, 20e6, 40e6, 80e6])
    gains = np.array([0.0, 0.4, 1.5, -1.0, -5.0])
    top, bandwidth = jitter.peaking(frequencies, gains)
    assert top == 1.5
    assert bandwidth == pytest.approx(40e6 * 2 ** 0.5, rel=1e-9)
    assert jitter.peaking(frequencies, np.zeros(5))[1] == math.inf


def test_peaking_refuses_garbled_transfers():
    with pytest.raises(JitterError):
        jitter.peaking([1e6, 2e6], [0.0, float("nan")])
    with pytest.raises(JitterError):
        jitter.peaking([2e6, 1e6], [0.0, 0.0])


# random jitter
def test_random_jitter_is_the_variance_difference():
    rng = np.random.default_rng(2)
    base = 0.5 + 0.02 * np.sin(np.arange(40000) * 0.1)
    lanes = np.arange(40000) % 4
    quiet = record(40000, position_ui=base + 0.01 * lanes, lane=lanes)
    noisy = record(40000, position_ui=base + 0.01 * lanes + rng.normal(0.0, 0.016, 40000), lane=lanes)
    assert jitter.random_jitter_ui(quiet, noisy) == pytest.approx(0.016, rel=0.03)
    assert jitter.random_jitter_ui(noisy, quiet) == 0.0


# records
def test_a_garbled_or_empty_record_fails():
    with pytest.raises(JitterError):
        record(0)
    with pytest.raises(JitterError):
        record(level_v=np.full(999, 0.1))
    with pytest.raises(JitterError):
        record(level_v=np.full(1000, float("nan")))
    with pytest.raises(JitterError):
        record(position_ui=np.full(1000, 1.2))
    with pytest.raises(JitterError):
        record(clock_points=4)


def test_mask_is_a_tenth_above_the_corner_and_rises_20_db_a_decade_below():
    assert jitter.mask_uipp(30e6) == 0.1
    assert jitter.mask_uipp(9.6e6) == pytest.approx(0.1)
    assert jitter.mask_uipp(0.96e6) == pytest.approx(1.0)


# locked state
def test_trim_codes_pack_as_the_logic_reads_them():
    word = jitter.pack_trim(["-0", "+5", "12", "-31"])
    fields = [(word >> (6 * lane)) & 0x3F for lane in range(4)]
    assert fields == [0x20, 5, 12, 0x20 | 31]
    with pytest.raises(JitterError):
        jitter.pack_trim(["+32", "0", "0", "0"])
    with pytest.raises(JitterError):
        jitter.pack_trim(["0", "0", "0"])


def training(**changes):
    result = {"locked": True, "still_locked": True, "band": 6, "vctrl_v": 0.357, "trim": ["-0"] * 4,
              "tx_ppm": 300.0, "icp": 1}
    result.update(changes)
    return result


def test_lock_comes_from_a_run_that_stayed_locked():
    lock = jitter.Lock.from_training(training())
    assert (lock.band, lock.vctrl, lock.trim, lock.tx_ppm, lock.icp) == (6, 0.357, 0x820820, 300.0, 1)
    for changes in ({"still_locked": False}, {"locked": False}, {"band": 16}, {"vctrl_v": float("nan")},
                    {"icp": 8}, {"icp": "001"}):
        with pytest.raises(JitterError):
            jitter.Lock.from_training(training(**changes))
    with pytest.raises(JitterError):
        jitter.Lock.from_training({"locked": True})


# bathtub
def test_opening_spans_the_offsets_at_or_below_the_target():
    offsets = [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert jitter.opening(offsets, [1e-3, 1e-13, 1e-20, 1e-12, 1e-9]) == pytest.approx(0.2)
    assert jitter.opening(offsets, [1e-3, 1e-3, 1e-3, 1e-13, 1e-13]) == 0.0


def test_moved_positions_read_the_level_and_slope_of_the_waveform():
    # a triangle wave between the bits: level 0 at the crossings, 0.1 V at the middle
    bits = loop.PRBS7
    points = 64
    phase = (np.arange(points) + 0.5) / points
    shape = 0.1 * (1 - np.abs(2 * phase - 1))
    values = np.concatenate([(1 if bit else -1) * shape for bit in bits])
    tracker = type("Stub", (), {"wave": loop.Waveform(values, bits, points, 0.0)})()
    one = int(np.argmax(bits))
    sample = record(1, position_ui=[0.5], bit=np.array([one]), sent=np.array([1]),
                    threshold_v=np.array([0.01]))
    margin, slope = jitter.Tracker.level_at(tracker, sample, -0.25)
    assert margin[0] == pytest.approx(0.05 - 0.01, abs=2e-3)
    assert slope[0] == pytest.approx(0.2, rel=0.02)
    margin, slope = jitter.Tracker.level_at(tracker, sample, 0.25)
    assert slope[0] == pytest.approx(-0.2, rel=0.02)


def test_dither_is_peak_to_peak_about_each_lanes_mean():
    lanes = np.arange(64) % 4
    clock = 0.05 * lanes + np.where(np.arange(64) % 8 < 4, 0.01, -0.01)
    assert jitter.dither_ui(record(64, lane=lanes, clock_ui=clock)) == pytest.approx(0.02)


def test_tail_fit_reads_the_sigma_of_a_gaussian_and_the_wider_side():
    rng = np.random.default_rng(4)
    lanes = np.arange(200000) % 4
    spread = rng.normal(0.0, 0.02, 200000)
    wide = np.where(spread > 0, 2 * spread, spread)
    assert jitter.tail_jitter_ui(record(200000, position_ui=0.5 + spread, lane=lanes)) == pytest.approx(0.02, rel=0.05)
    assert jitter.tail_jitter_ui(record(200000, position_ui=0.5 + wide, lane=lanes)) == pytest.approx(0.04, rel=0.05)
    flipped = 0.5 - wide
    assert jitter.tail_jitter_ui(record(200000, position_ui=flipped, lane=lanes)) == pytest.approx(0.04, rel=0.05)


def test_tail_fit_refuses_too_few_positions():
    with pytest.raises(JitterError):
        jitter.tail_jitter_ui(record(100))


# plots
def jitter_file(tmp_path, **changes):
    data = {"corner": "tt", "tolerance": {"frequency_hz": [1e6, 3e6], "uipp": [2.0, 0.8], "capped": [True, False]},
            "transfer": {"frequency_hz": [1e6, 1e7, 1e8],
                         "amplitudes": [{"uipk": 0.02, "gain_db": [0.1, 0.4, -6.0]},
                                        {"uipk": 0.1, "gain_db": [0.0, 0.2, -5.0]}]}}
    data.update(changes)
    path = tmp_path / "jitter.json"
    path.write_text(json.dumps(data))
    return path


def test_plot_reads_tolerance_and_transfer(tmp_path):
    found = plot_jitter.read(jitter_file(tmp_path))
    assert found["corner"] == "tt"
    assert list(found["tolerance_uipp"]) == [2.0, 0.8]
    assert [amplitude for amplitude, _, _ in found["transfer"]] == [0.02, 0.1]


@pytest.mark.parametrize("changes", [{"corner": None}, {"tolerance": {"frequency_hz": [1e6], "uipp": []}},
                                     {"transfer": {"frequency_hz": [1e6, 1e7], "amplitudes": [{"uipk": 0.02,
                                                                                             "gain_db": [0.1]}]}}])
def test_plot_refuses_a_garbled_file(tmp_path, changes):
    with pytest.raises(plot_jitter.PlotError):
        plot_jitter.read(jitter_file(tmp_path, **changes))


def test_plot_refuses_a_missing_or_broken_file(tmp_path):
    with pytest.raises(plot_jitter.PlotError):
        plot_jitter.read(tmp_path / "none.json")
    broken = tmp_path / "broken.json"
    broken.write_text("{")
    with pytest.raises(plot_jitter.PlotError):
        plot_jitter.read(broken)


def scaled(tracker, value, power):
    return tracker["scale"] * value ** power


def test_tracked_runs_side_by_side_keep_their_order():
    calls = [(value, 2) for value in range(6)]
    assert jitter.side_by_side({"scale": 3}, scaled, calls) == [3 * v ** 2 for v in range(6)]
    assert jitter.side_by_side({"scale": 3}, scaled, [(2, 3)]) == [24]
