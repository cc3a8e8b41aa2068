import numpy as np
import pytest

from benches import supply


def test_the_network_feeds_the_die_from_one_source():
    lines = supply.network().splitlines()
    sources = [line for line in lines if line[:1].lower() == "v"]
    assert sources == ["vsupply package 0 {vdd}"]
    elements = {line.split()[0]: line.split()[1:] for line in lines if not line.startswith("*")}
    assert elements["rbump"][:2] == ["package", "bump"]
    assert elements["lbump"][:2] == ["bump", "vdd"]
    assert elements["cdecap"][:2] == ["vdd", "decap"]
    assert elements["rdecap"][:2] == ["decap", "0"]


def test_the_stated_decap_and_its_area():
    assert supply.DECAP_FARAD / supply.DECAP_DENSITY == pytest.approx(0.02e-6)
    resonance = 1 / (2 * np.pi * np.sqrt(supply.BUMP_HENRY * supply.DECAP_FARAD))
    assert resonance == pytest.approx(1.125e9, rel=0.01)


def test_ripple_over_the_counted_bits_only():
    time = np.linspace(0, 10e-9, 1001)
    die = 0.7 + 0.01 * np.sin(2 * np.pi * 1e9 * time)
    die[time > 8e-9] = 0.5
    figures = supply.ripple({"time": time, "vdd_die": die}, (1e-9, 7e-9))
    assert figures["die_ripple_mvpp"] == pytest.approx(20, abs=0.1)
    assert figures["die_ripple_mv_rms"] == pytest.approx(10 / np.sqrt(2), abs=0.1)
    assert figures["die_vdd_mean_v"] == pytest.approx(0.7, abs=1e-3)


def test_ripple_needs_samples():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(supply.SupplyError):
        supply.ripple({"time": time, "vdd_die": time * 0}, (2e-9, 3e-9))
