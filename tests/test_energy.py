import numpy as np
import pytest

from benches import energy
from model import measure

LANE = """* lane
.subckt rx_lane a b vdd vss
+ c
xone a b vdd vss one
xtwo b c vdd vdd vss two
cw_b b vss 1f
.ends rx_lane
"""


def test_meters_every_instance_and_its_tie_offs():
    netlist, instances = energy.metered_lane(LANE)
    assert instances == {"one": "one", "two": "two"}
    lines = netlist.splitlines()
    assert "vmeter_one vdd vdd_one 0" in lines
    assert "xone a b vdd_one vss one" in lines
    assert "xtwo b c vdd_two vdd_two vss two" in lines
    assert lines.index("vmeter_two vdd vdd_two 0") < lines.index("xtwo b c vdd_two vdd_two vss two")
    assert energy.meter_waves(instances)["meter_two"] == "i(v.xlane.vmeter_two)"


def test_refuses_supplies_out_of_place():
    with pytest.raises(energy.EnergyError, match="xone"):
        energy.metered_lane(LANE.replace("xone a b vdd vss one", "xone a vdd vss b one"))


def test_refuses_a_device_on_vdd_outside_the_blocks():
    with pytest.raises(energy.EnergyError, match="outside"):
        energy.metered_lane(LANE.replace("cw_b b vss 1f", "cw_b b vdd 1f"))


def test_refuses_a_netlist_without_the_lane():
    with pytest.raises(energy.EnergyError):
        energy.metered_lane("* nothing\n")


def test_block_energy_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    first = np.full_like(time, 2e-3)
    second = np.where(time < 5e-9, 1e-3, 3e-3)
    # the source's current runs against the blocks' own
    whole = -(first + second)
    blocks, total, supply, error = energy.block_energy(
        time, {"first": first, "second": second}, whole, 0.7, 62.5e-12, 2e-9, 8e-9)
    assert blocks["first"] == pytest.approx(0.7 * 2e-3 * 62.5e-12)
    assert blocks["second"] == pytest.approx(0.7 * 2e-3 * 62.5e-12, rel=1e-3)
    assert total == pytest.approx(supply, rel=1e-3)
    assert error == pytest.approx(0, abs=0.1)


def test_block_energy_reports_the_sign_of_a_shortfall():
    time = np.linspace(0, 1e-9, 101)
    blocks, total, supply, error = energy.block_energy(
        time, {"only": np.full_like(time, 0.9e-3)}, np.full_like(time, -1e-3), 0.7, 62.5e-12, 0, 1e-9)
    assert error == pytest.approx(-10)
    blocks, total, supply, error = energy.block_energy(
        time, {"only": np.full_like(time, 1.1e-3)}, np.full_like(time, -1e-3), 0.7, 62.5e-12, 0, 1e-9)
    assert error == pytest.approx(10)


def test_block_energy_fails_without_currents_or_samples():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasureError):
        energy.block_energy(time, {}, np.full_like(time, -1e-3), 0.7, 62.5e-12, 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        energy.block_energy(time, {"only": np.ones_like(time)}, -np.ones_like(time), 0.7,
                            62.5e-12, 2e-9, 3e-9)
    with pytest.raises(measure.MeasureError):
        energy.block_energy(time, {"only": np.ones_like(time)}, np.zeros_like(time), 0.7,
                            62.5e-12, 0, 1e-9)
