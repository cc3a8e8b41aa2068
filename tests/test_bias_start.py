import numpy as np
import pytest

from benches.bias_start import (MeasureError, instance, judge, multiplier, settled, start_time,
                                 subcircuit)
from model.spice import SpiceError


def test_settled_reads_only_the_window():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([50.0, 40.0, 3.0, 5.0, 4.0])
    assert settled(time, values, start=2.0) == (3.0, 5.0)
    assert settled(time, values, start=0.5) == (3.0, 40.0)


@pytest.mark.parametrize("time, values, start", [
    ([0.0, 1.0, 2.0], [1.0, 2.0], 0.0),
    ([0.0, 1.0, 2.0], [1.0, float("nan"), 2.0], 0.0),
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0], 1.5),
    ([0.0], [1.0], 0.0),
])
def test_garbled_or_short_waves_fail(time, values, start):
    with pytest.raises(MeasureError):
        settled(time, values, start)


def test_start_time_interpolates_the_last_rise():
    # settles at 10; 90 % is 9, crossed halfway between 2 and 3 after a dip at 1.5
    time = np.array([0.0, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0])
    core = np.array([0.0, 9.5, 5.0, 8.0, 10.0, 10.0, 10.0])
    assert start_time(time, core, start=4.0) == pytest.approx(2.5)


def test_start_time_without_a_settled_current_fails():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        start_time(time, np.zeros(4), start=2.0)


def end(core=10e-6, startup=1e-9, vmid=0.35, start=0.9e-6):
    return {"core_a": core, "startup_a": startup, "vmid_v": vmid, "start_s": start}


def test_judge_counts_each_seed_once_over_temperatures():
    ends = {(0, 1): end(core=0.5e-6), (100, 1): end(core=0.2e-6),
            (0, 2): end(startup=0.3e-6), (100, 2): end(),
            (0, 3): end(core=3e-6), (100, 3): end(startup=-0.2e-6)}
    verdict = judge(ends)
    assert verdict["failed"] == [1]
    assert verdict["conducting"] == [2, 3]


def test_judge_bounds_are_the_stated_ones():
    # 1.1 uA is above a tenth of 10 uA, 0.9 uA below; 90 nA is under 1 % of 10 uA, 110 nA over
    verdict = judge({(0, 1): end(core=1.1e-6), (0, 2): end(core=0.9e-6),
                     (0, 3): end(startup=90e-9), (0, 4): end(startup=110e-9)})
    assert verdict["failed"] == [2]
    assert verdict["conducting"] == [4]


@pytest.mark.parametrize("first, second, seed", [(4e-6, 6e-6, 1), (6e-6, 4e-6, 2)])
def test_worst_core_in_both_orders(first, second, seed):
    verdict = judge({(0, 1): end(core=first), (100, 2): end(core=second)})
    assert verdict["core_min"][0] == pytest.approx(4e-6)
    assert verdict["core_min"][2] == seed


@pytest.mark.parametrize("first, second, seed", [(2e-9, -5e-9, 2), (-5e-9, 2e-9, 1)])
def test_worst_startup_in_both_orders_by_magnitude(first, second, seed):
    verdict = judge({(0, 1): end(startup=first), (100, 2): end(startup=second)})
    assert verdict["startup_max"][0] == pytest.approx(5e-9)
    assert verdict["startup_max"][2] == seed


def test_vmid_spread():
    verdict = judge({(0, 1): end(vmid=0.33), (100, 1): end(vmid=0.37), (0, 2): end(vmid=0.35)})
    assert (verdict["vmid_min"], verdict["vmid_max"]) == (0.33, 0.37)


def test_missing_or_garbled_ends_fail():
    with pytest.raises(MeasureError):
        judge({})
    broken = end()
    del broken["startup_a"]
    with pytest.raises(MeasureError):
        judge({(0, 1): broken})
    with pytest.raises(MeasureError):
        judge({(0, 1): end(core=float("nan"))})


def test_ports_come_from_the_subcircuit_line():
    text = "* top\n.subckt bias ib_ctle ib_cp vmid vdd vss\nR1 vmid vss {1k*rscale}\n.ends bias\n"
    body, ports = subcircuit(text, "bias")
    assert ports == ["ib_ctle", "ib_cp", "vmid", "vdd", "vss"]
    assert body.startswith(".subckt bias") and body.endswith(".ends bias\n")
    with pytest.raises(SpiceError):
        subcircuit(text, "cp")


def test_instance_loads_each_output_and_refuses_strange_ports():
    lines = instance("s7", ["ib_ctle", "ib_cp", "vmid", "vdd", "vss"])
    assert lines[0] == "xs7 ib_ctle_s7 ib_cp_s7 vmid_s7 vdd 0 bias_s7"
    assert sum(line.startswith("nload_") for line in lines) == 2
    assert sum(line.startswith("vm_") for line in lines) == 2
    with pytest.raises(SpiceError):
        instance("s7", ["ib_ctle", "trim", "vmid", "vdd", "vss"])
    with pytest.raises(SpiceError):
        instance("s7", ["ib_ctle", "vdd", "vss"])


def test_multiplier_of_a_device():
    text = (".subckt bias a vdd vss\nNnref a a vss vss nmos_lvt l=21n nfin=8 m=4\n"
            "Nnstart a a vss vss nmos_rvt l=21n nfin=2\n.ends bias\n")
    assert multiplier(text, "nnref") == 4
    assert multiplier(text, "nnstart") == 1
    with pytest.raises(SpiceError):
        multiplier(text, "nnsense")
    with pytest.raises(SpiceError):
        multiplier(text.replace("m=4", "m=x"), "nnref")
