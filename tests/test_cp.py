import numpy as np
import pytest

from benches.cp import (BIAS_PORTS, CASES, FIRST_SEED, TAIL_SEEDS, MeasureError, bias_instance, case_current,
                        deck, lost_operating_point, mismatch_pct, ports, run_die, run_seeds, sweep_points,
                        tail_seeds, upward, worst_case)
from model.spice import SpiceError, subckt_text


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
    assert subckt_text(text, "cp") == ".subckt cp b vdd vss\nR2 b vss {2k*rscale}\n.ends cp\n"
    assert "R1" in subckt_text(text, "bias") and "R2" not in subckt_text(text, "bias")
    with pytest.raises(SpiceError):
        subckt_text(text, "lf")


def test_ports_are_read_from_the_subcircuit_line():
    text = "* bias\n.subckt bias ib_ctle ib_cp vmid vdd vss\nR1 vmid vss {1k*rscale}\n.ends bias\n" \
           ".subckt cp up dn ib vctrl vdd vss w=2\n.ends cp\n"
    assert ports(text, "bias") == ["ib_ctle", "ib_cp", "vmid", "vdd", "vss"]
    assert ports(text, "cp") == ["up", "dn", "ib", "vctrl", "vdd", "vss"]
    with pytest.raises(SpiceError):
        ports(text, "lf")


def test_bias_instance_follows_the_port_list():
    lines = bias_instance(["ib_ctle", "ib_cp", "vmid", "vdd", "vss"], "s7", "bb_up")
    assert lines[0] == "xbias_bb_up ib_ctle_bb_up cp_bb_up mid_bb_up vdd 0 bias_s7"
    assert len(lines) == 2 and lines[1].startswith("nlib_ctle_bb_up ib_ctle_bb_up ib_ctle_bb_up 0 0 ")
    # an older block with more outputs gets a load on each of them
    older = bias_instance(["ib_ctle", "ib_cp", "ib_trim0", "ib_trim1", "vmid", "vdd", "vss"], "clean", "pfd_dn")
    assert older[0].split()[1:8] == ["ib_ctle_pfd_dn", "cp_pfd_dn", "ib_trim0_pfd_dn", "ib_trim1_pfd_dn",
                                     "mid_pfd_dn", "vdd", "0"]
    assert len(older) == 4


@pytest.mark.parametrize("names", [
    ["ib_ctle", "ib_cp", "vmid", "enable", "vdd", "vss"],
    ["ib_ctle", "vmid", "vdd", "vss"],
    ["ib_ctle", "ib_cp", "vdd", "vss"],
])
def test_bias_instance_refuses_ports_it_cannot_place(names):
    with pytest.raises(SpiceError):
        bias_instance(names, "s1", "pfd_up")


def test_deck_has_no_start_point_and_drives_the_case():
    text = deck("cp_s1001_bb_dn", "/tmp/header.spice", "s1001", "bb_dn")
    assert ".nodeset" not in text and ".ic" not in text and "rshunt" not in text
    assert f"xcp_bb_dn {CASES['bb_dn']} cp_bb_dn out_bb_dn vdd 0 cp_s1001" in text
    assert "dc vctrl 0.26 0.443 0.03" in text
    assert "wrdata cp_s1001_bb_dn.txt i(vm_bb_dn) v(mid_bb_dn)" in text


def test_downward_deck_sweeps_a_negated_source():
    text = deck("cp_s1001_pfd_dn", "/tmp/header.spice", "s1001", "pfd_dn", downward=True)
    assert "evctrl vc 0 sweep 0 -1" in text
    assert "dc vsweep -0.44 -0.257 0.03" in text
    assert not any(line.startswith("vctrl ") for line in text.splitlines())


def test_downward_columns_come_back_in_the_order_of_vctrl():
    data = {"time": np.array([-0.44, -0.41, -0.38]), "i": np.array([3.0, 2.0, 1.0]),
            "mid": np.array([0.36, 0.35, 0.34])}
    back = upward(data)
    assert back["time"] == pytest.approx([0.38, 0.41, 0.44])
    assert back["i"] == pytest.approx([1.0, 2.0, 3.0])
    assert back["mid"] == pytest.approx([0.34, 0.35, 0.36])


def swept(current, vmid):
    sweep = sweep_points()
    return {"time": sweep, "i": np.full(sweep.size, current), "mid": np.full(sweep.size, vmid)}


def test_case_current_keeps_the_sweep():
    assert sweep_points() == pytest.approx([0.26, 0.29, 0.32, 0.35, 0.38, 0.41, 0.44])
    assert case_current(swept(-4e-5, 0.35), 0.7) == pytest.approx(np.full(7, -4e-5))


def test_case_current_fails_on_a_dead_bias_or_a_short_sweep():
    with pytest.raises(SpiceError):
        case_current(swept(-1e-9, 0.1), 0.7)
    data = swept(-4e-5, 0.35)
    data = {key: values[:-1] for key, values in data.items()}
    with pytest.raises(SpiceError):
        case_current(data, 0.7)
    data = swept(-4e-5, 0.35)
    data["time"] = data["time"] + 0.01
    with pytest.raises(SpiceError):
        case_current(data, 0.7)


def test_lost_operating_point_is_read_from_the_log(tmp_path):
    lost = tmp_path / "lost.log"
    lost.write_text("Warning: source stepping failed\nError: The operating point could not be simulated "
                    "successfully.\ndc simulation(s) aborted\n")
    found = tmp_path / "found.log"
    found.write_text("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 7\n")
    other = tmp_path / "other.log"
    other.write_text("Error: unknown subckt: xcp_bb_up\n")
    assert lost_operating_point(lost)
    assert not lost_operating_point(found)
    assert not lost_operating_point(other)
    with pytest.raises(SpiceError):
        lost_operating_point(tmp_path / "missing.log")



def test_tail_takes_the_seeds_after_the_corners_own():
    assert tail_seeds(30) == list(range(FIRST_SEED + 30, FIRST_SEED + TAIL_SEEDS))
    assert tail_seeds(30)[0] == 1031 and tail_seeds(30)[-1] == 1300
    assert tail_seeds(TAIL_SEEDS) == []


class FakeCorner:
    def __init__(self, folder):
        self.folder = folder
        self.header = folder / "header.spice"
        self.vdd = 0.7


class FakeRunner:
    """Answers each case with its own current: the pump sources 0.5 uA up and sinks 0.52 uA down."""

    def __init__(self, folder):
        self.corner = FakeCorner(folder)
        self.names = []

    def run(self, name, text, waves):
        self.names.append(name)
        current = -0.5e-6 if name.endswith("_up") else 0.52e-6
        return swept(current, 0.35)


def test_die_runs_only_the_modes_asked_for(tmp_path):
    runner = FakeRunner(tmp_path)
    measured = run_die(runner, "t1031", "* copies\n", modes=("bb",))
    assert runner.names == ["cp_t1031_bb_up", "cp_t1031_bb_dn"]
    assert set(measured) == {"bb"}
    up, down = measured["bb"]
    # the meter reads current into the pump, so the source's reading is negated
    assert up == pytest.approx(np.full(7, 0.5e-6))
    assert down == pytest.approx(np.full(7, 0.52e-6))
    assert (tmp_path / "t1031_copies.sp").read_text() == "* copies\n"
    everything = FakeRunner(tmp_path)
    assert set(run_die(everything, "s1001", "* copies\n")) == {"pfd", "bb"}
    assert len(everything.names) == 4


def test_seeds_keep_their_order_and_modes(tmp_path):
    cells = ".subckt cp a vdd vss\nNn1 a a vss vss nmos_lvt l=21n nfin=4\n.ends cp\n"
    runner = FakeRunner(tmp_path)
    swept = []
    curves, lost = run_seeds(runner, cells, 0.03, [1031, 1032], BIAS_PORTS, "t", swept, modes=("bb",))
    assert sorted(curves) == [("bb", 1031), ("bb", 1032)] and lost == [] and swept == []
    assert sorted(runner.names) == ["cp_t1031_bb_dn", "cp_t1031_bb_up", "cp_t1032_bb_dn", "cp_t1032_bb_up"]
    # each die draws its own offsets into its own copy
    first = (tmp_path / "t1031_copies.sp").read_text()
    second = (tmp_path / "t1032_copies.sp").read_text()
    assert ".subckt cp_t1031 " in first and "delvtrand=" in first and first != second.replace("t1032", "t1031")

