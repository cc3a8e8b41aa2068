import numpy as np
import pytest

from benches.cp import MeasureError, mismatch_pct, node_voltages, subcircuit, worst_case
from model.spice import SpiceError


def test_known_mismatch():
    # 10.5 and 9.5 uA: 1 uA apart around a mean of 10 uA is 10 %
    values = mismatch_pct([10.5e-6, 10e-6], [9.5e-6, 10e-6])
    assert values == pytest.approx([10.0, 0.0])


def test_factor_of_two_is_not_hidden():
    # twice the current is 66.7 %, not 100 % or 50 %
    assert mismatch_pct([2e-6], [1e-6])[0] == pytest.approx(200 / 3)


def test_sign_does_not_matter_but_direction_does():
    assert mismatch_pct([1.1e-6], [1.0e-6]) == pytest.approx(mismatch_pct([1.0e-6], [1.1e-6]))
    # a pump that sinks where it should source fails instead of reading as a small mismatch
    with pytest.raises(MeasureError):
        mismatch_pct([-1.0e-6], [1.0e-6])
    with pytest.raises(MeasureError):
        mismatch_pct([1.0e-6], [-1.0e-6])


def curves(first, second):
    flat = np.full(3, 1e-6)
    return {("bb", 1): (flat * (1 + first), flat), ("bb", 2): (flat, flat * (1 + second)),
            ("pfd", 1): (flat * 40, flat * 40.4), ("pfd", 2): (flat * 40, flat * 40)}


@pytest.mark.parametrize("first, second, seed", [(0.02, 0.08, 2), (0.08, 0.02, 1)])
def test_worst_seed_in_both_orders(first, second, seed):
    result = worst_case(curves(first, second))
    assert result["modes"]["bb"]["seed"] == seed
    assert result["worst"]["mode"] == "bb"
    assert result["worst"]["pct"] == pytest.approx(200 * 0.08 / 2.08)
    assert result["modes"]["pfd"]["pct"] == pytest.approx(200 * 0.4 / 80.4)


@pytest.mark.parametrize("point", [0, 2])
def test_worst_point_in_both_orders(point):
    up = np.full(3, 1e-6)
    down = np.full(3, 1e-6)
    down[point] = 1.05e-6
    down[1] = 1.02e-6
    result = worst_case({("bb", 7): (up, down), ("pfd", 7): (up, up)})
    assert result["modes"]["bb"]["point"] == point


def test_worst_mode_in_both_orders():
    flat = np.full(2, 1e-6)
    high = flat * 1.06
    assert worst_case({("bb", 1): (flat, high), ("pfd", 1): (flat, flat * 1.01)})["worst"]["mode"] == "bb"
    assert worst_case({("bb", 1): (flat, flat * 1.01), ("pfd", 1): (flat, high)})["worst"]["mode"] == "pfd"


@pytest.mark.parametrize("up, down", [
    ([], []),
    ([1e-6, 1e-6], [1e-6]),
    ([1e-6, float("nan")], [1e-6, 1e-6]),
    ([1e-6, 0.0], [1e-6, 1e-6]),
])
def test_garbled_currents_fail(up, down):
    with pytest.raises(MeasureError):
        mismatch_pct(up, down)


def test_no_curves_fail():
    with pytest.raises(MeasureError):
        worst_case({})


def test_subcircuit_is_cut_whole_and_missing_one_fails():
    text = ".subckt bias a vdd vss\nR1 a vss {1k*rscale}\n.ends bias\n.subckt cp b vdd vss\n" \
           "R2 b vss {2k*rscale}\n.ends cp\n"
    assert subcircuit(text, "cp") == ".subckt cp b vdd vss\nR2 b vss {2k*rscale}\n.ends cp\n"
    assert "R1" in subcircuit(text, "bias") and "R2" not in subcircuit(text, "bias")
    with pytest.raises(SpiceError):
        subcircuit(text, "lf")


def test_operating_point_is_read_from_the_log():
    log = "Doing analysis at TEMP = 100\nout = 3.5e-01\nxcp.vbp = 4.80e-01\nvm#branch = -4.4e-05\n" \
          "n.xcp.nsv_in#di = 1.0e-08\nxcp.rep = garbled\n"
    assert node_voltages(log) == {"out": 0.35, "xcp.vbp": 0.48}
    assert node_voltages("no operating point here\n") == {}
