import numpy as np
import pytest

from benches import pullin

UNIT = 62.5e-12


def four_samplers(offset):
    """Four data samplers a UI apart, each with its own spacing error, on a shared offset."""
    spacing = (1e-12, -1e-12, 0.5e-12, -0.5e-12)
    sampling = {}
    for index, error in enumerate(spacing):
        times = index * UNIT + np.arange(100) * 4 * UNIT
        sampling[f"ck{2 * index}"] = [times.tolist(), (offset(times) + error).tolist()]
    return sampling


def test_the_mean_of_four_cancels_the_phase_spacing():
    times, offsets, mean_times, mean = pullin.combined_track(four_samplers(lambda t: 0 * t - 3e-12))
    assert len(times) == 400 and np.all(np.diff(times) > 0)
    assert np.ptp(offsets) == pytest.approx(2e-12)
    assert np.allclose(mean, -3e-12)
    assert len(mean_times) == len(mean) == 397


def test_an_empty_record_fails():
    with pytest.raises(pullin.PullInError):
        pullin.combined_track({"ck0": [[], []]})


def test_pull_in_of_an_exponential_known_answer():
    tau = 2e-9
    times = np.linspace(0, 20e-9, 2001)
    mean = -15.6e-12 * np.exp(-times / tau)
    reached, settled = pullin.pull_in_time(times, mean, 0.0, 2e-12)
    expected = tau * np.log(15.6 / 2)
    assert reached == pytest.approx(expected, abs=0.02e-9)
    assert settled == pytest.approx(expected, abs=0.02e-9)


def test_a_swing_back_out_of_the_band_delays_the_settling():
    times = np.linspace(0, 20e-9, 2001)
    mean = np.where(times < 5e-9, -15e-12 + 3e-12 * times / 1e-9, 0.0)
    mean[(times > 8e-9) & (times < 9e-9)] = 3e-12
    reached, settled = pullin.pull_in_time(times, mean, 0.0, 2e-12)
    assert reached == pytest.approx(4.34e-9, abs=0.02e-9)
    assert settled == pytest.approx(9e-9, abs=0.02e-9)


def test_a_phase_that_never_arrives_fails():
    times = np.linspace(0, 20e-9, 201)
    with pytest.raises(pullin.PullInError):
        pullin.pull_in_time(times, np.full(201, -10e-12), 0.0, 2e-12)
    mean = np.zeros(201)
    mean[-1] = 5e-12
    with pytest.raises(pullin.PullInError):
        pullin.pull_in_time(times, mean, 0.0, 2e-12)


def test_a_recorded_start_point_is_read_and_named(tmp_path):
    path = tmp_path / "start.json"
    path.write_text('{"codes": {"band": 6}, "vctrl_v": 0.357}')
    found = pullin.start_point(None, path)
    assert found["codes"]["band"] == 6 and found["start_file"] == str(path)


def test_a_missing_or_garbled_start_point_fails(tmp_path):
    with pytest.raises(pullin.rx.LaneError):
        pullin.start_point(None, tmp_path / "none.json")
    path = tmp_path / "start.json"
    path.write_text('{"codes": ')
    with pytest.raises(pullin.rx.LaneError):
        pullin.start_point(None, path)
