import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model.spice import SpiceError, varied_header

GHZ = 1e9
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


drift = load("drift")
vco = load("vco")

HEADER = """* tt
.include /kit/7nm_TT.pm
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=1.5e-16
"""


# header variants

def test_varied_header_replaces_temperature_and_supply_only():
    text = varied_header(HEADER, temp=100, vdd=0.665)
    assert ".temp 100\n" in text and ".param vdd=0.665\n" in text
    assert ".temp 25" not in text and "vdd=0.7\n" not in text
    for kept in (".include /kit/7nm_TT.pm", ".param rscale=1.0", ".param cscale=1.0", ".param cwire=1.5e-16"):
        assert kept in text


def test_varied_header_finds_vdd_among_other_parameters():
    text = varied_header(".temp 27\n.param rscale=1 vdd = 0.735 cwire=0\n", temp=0, vdd=0.665)
    assert ".param rscale=1 vdd = 0.665 cwire=0" in text
    assert ".temp 0" in text


@pytest.mark.parametrize("broken", [
    HEADER.replace(".temp 25\n", ""),
    HEADER.replace(".param vdd=0.7\n", ""),
    HEADER + ".temp 30\n",
    "",
])
def test_varied_header_without_exactly_one_of_each_fails(broken):
    with pytest.raises(SpiceError):
        varied_header(broken, temp=0, vdd=0.735)


def test_varied_header_changes_the_passives_alone():
    text = varied_header(HEADER, params={"rscale": 0.85, "cscale": 0.9})
    assert ".param rscale=0.85\n" in text and ".param cscale=0.9\n" in text
    assert ".temp 25\n" in text and ".param vdd=0.7\n" in text and ".param cwire=1.5e-16" in text
    with pytest.raises(SpiceError):
        varied_header(HEADER, params={"tx_ppm": 300})


# band pick with lazy reads

def geometric(first=3.0 * GHZ, step=0.05):
    return [first * (1 + step) ** k for k in range(16)]


def test_logic_band_matches_pick_band_on_rising_and_broken_tables():
    rng = np.random.default_rng(7)
    tables = [geometric()]
    tables += [list(np.sort(rng.uniform(2.5, 6.5, 16)) * GHZ) for _ in range(20)]
    tables += [list(rng.uniform(2.5, 6.5, 16) * GHZ) for _ in range(20)]
    tables.append(geometric()[::-1])
    for table in tables:
        for target in np.linspace(2.4, 6.6, 43) * GHZ:
            assert drift.logic_band(lambda code: table[code], target) == blocks.pick_band(table, target)


def test_logic_band_reads_only_what_the_search_counts():
    table = geometric()
    asked = []

    def freq_of(code):
        asked.append(code)
        return table[code]

    drift.logic_band(freq_of, 4.0 * GHZ)
    assert len(set(asked)) <= 6


# margin

def test_margin_known_answer():
    assert drift.margin_mv([0.30, 0.41]) == pytest.approx(90.0)
    assert drift.margin_mv([0.35]) == pytest.approx(150.0)


def test_margin_outside_is_negative_on_either_side():
    assert drift.margin_mv([0.18, 0.35]) == pytest.approx(-20.0)
    assert drift.margin_mv([0.35, 0.53]) == pytest.approx(-30.0)


def test_margin_takes_the_worst_in_both_orders():
    assert drift.margin_mv([0.22, 0.40]) == pytest.approx(20.0)
    assert drift.margin_mv([0.40, 0.22]) == pytest.approx(20.0)
    assert drift.margin_mv([0.47, 0.30]) == drift.margin_mv([0.30, 0.47]) == pytest.approx(30.0)


def test_margin_of_nothing_fails():
    with pytest.raises(ValueError):
        drift.margin_mv([])


def test_margin_against_the_window_trips():
    assert drift.margin_mv([0.30, 0.41], 0.245, 0.455) == pytest.approx(45.0)
    assert drift.margin_mv([0.41, 0.30], 0.245, 0.455) == pytest.approx(45.0)
    assert drift.margin_mv([0.25, 0.44], 0.245, 0.455) == pytest.approx(5.0)
    assert drift.margin_mv([0.36, 0.46], 0.245, 0.455) == pytest.approx(-5.0)


def test_margin_refuses_crossed_trips():
    with pytest.raises(ValueError):
        drift.margin_mv([0.35], 0.46, 0.24)


# held band

def linear(f_mid, kvco):
    return lambda v: f_mid + kvco * (v - 0.35)


def test_held_control_above_and_below_vmid():
    vctrl, inside = drift.held_control(linear(3.6 * GHZ, 5 * GHZ), 4.0 * GHZ)
    assert inside and vctrl == pytest.approx(0.43)
    vctrl, inside = drift.held_control(linear(4.5 * GHZ, 5 * GHZ), 4.0 * GHZ)
    assert inside and vctrl == pytest.approx(0.25)


def test_held_control_follows_a_bent_curve():
    # f = 4 GHz at exactly 0.45 V on a curve that flattens toward 0.50 V
    curve = lambda v: 4.0 * GHZ + 8 * GHZ * (v - 0.45) - 40 * GHZ * (v - 0.45) ** 2
    vctrl, inside = drift.held_control(curve, 4.0 * GHZ)
    assert inside and vctrl == pytest.approx(0.45, abs=1e-4)


def test_held_control_reads_the_end_of_the_middle_60_percent_second():
    for middle, side in ((3.6 * GHZ, 0.44), (4.5 * GHZ, 0.26)):
        asked = []
        drift.held_control(lambda v: asked.append(v) or linear(middle, 5 * GHZ)(v), 4.0 * GHZ)
        assert asked[:2] == [0.35, side]


def test_held_control_out_of_reach_is_reported_outside():
    vctrl, inside = drift.held_control(linear(3.0 * GHZ, 5 * GHZ), 4.0 * GHZ)
    assert not inside and vctrl == pytest.approx(0.55)
    vctrl, inside = drift.held_control(linear(5.0 * GHZ, 5 * GHZ), 4.0 * GHZ)
    assert not inside and vctrl == pytest.approx(0.15)


def test_held_control_on_a_falling_curve_fails():
    with pytest.raises(ValueError):
        drift.held_control(linear(3.6 * GHZ, -5 * GHZ), 4.0 * GHZ)


# vco bench figures

def test_end_steps_known_answer_and_both_ends():
    assert vco.end_steps(2) == 2
    assert vco.end_steps(13) == 2
    assert vco.end_steps(6) == 6 and vco.end_steps(9) == 6
    assert vco.end_steps(0) == 0 and vco.end_steps(15) == 0


@pytest.mark.parametrize("band", [-1, 16, 3.5])
def test_end_steps_outside_the_table_fails(band):
    with pytest.raises(ValueError):
        vco.end_steps(band)


def test_crossing_on_a_parabola_in_any_order():
    curve = {0.35: 2.8 * GHZ, 0.47: 4.144 * GHZ, 0.50: 4.3 * GHZ}
    assert drift.crossing(curve, 4.0 * GHZ) == pytest.approx(0.45, abs=1e-4)
    shuffled = {v: curve[v] for v in (0.50, 0.35, 0.47)}
    assert drift.crossing(shuffled, 4.0 * GHZ) == pytest.approx(0.45, abs=1e-4)


def test_crossing_on_two_points_is_a_line():
    assert drift.crossing({0.35: 3.6 * GHZ, 0.50: 4.35 * GHZ}, 4.0 * GHZ) == pytest.approx(0.43)


def test_crossing_of_a_falling_curve_fails():
    with pytest.raises(ValueError):
        drift.crossing({0.35: 4.3 * GHZ, 0.47: 4.1 * GHZ, 0.50: 3.9 * GHZ}, 4.0 * GHZ)


def test_held_control_runs_the_range_end_before_calling_a_miss():
    # a line through 0.35 and 0.26 V leaves the range, but the bent curve meets 4 GHz at 0.21 V
    curve = lambda v: 4.0 * GHZ + 20 * GHZ * (v - 0.21) - 30 * GHZ * (v - 0.21) ** 2
    asked = []
    vctrl, inside = drift.held_control(lambda v: asked.append(v) or curve(v), 4.0 * GHZ)
    assert inside and vctrl == pytest.approx(0.21, abs=1e-4)
    assert 0.20 in asked



class FakeRing:
    """Stands in for blocks.Ring: records the snapshot each run starts from."""

    def __init__(self, fail_seeded=False):
        self.snapshots = {0.35: {"foot": 0.08}}
        self.runs = {}
        self.started = []
        self.fail_seeded = fail_seeded

    def freq(self, band, vctrl):
        key = round(vctrl, 4)
        seed = self.snapshots.get(key)
        self.started.append(seed)
        if seed is not None and self.fail_seeded and key != 0.35:
            raise SpiceError("did not settle")
        self.snapshots[key] = {"foot": vctrl / 4}
        self.runs[(band, key)] = {"freq": 4.0 * GHZ}
        return 4.0 * GHZ


def test_seeded_run_starts_from_the_nearest_vctrl():
    ring = FakeRing()
    ring.snapshots[0.44] = {"foot": 0.11}
    drift.seeded_freq(ring, 5, 0.43)
    assert ring.started == [{"foot": 0.11}]


def test_seeded_run_that_fails_starts_again_from_the_operating_point():
    ring = FakeRing(fail_seeded=True)
    assert drift.seeded_freq(ring, 5, 0.44) == 4.0 * GHZ
    assert ring.started == [{"foot": 0.08}, None]
