import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

import circuit_rules
from model import blocks
from model.spice import SpiceError

GHZ = 1e9


def geometric(first=3.0 * GHZ, step=0.045):
    return [first * (1 + step) ** k for k in range(16)]


def by_rule(bands, target):
    """The band the logic keeps, by a plain walk: the fastest band at or below the target among
    those a binary search can reach on a rising table, then the nearer of it and the next."""
    below = [b for b in range(16) if bands[b] <= target]
    code = max(below) if below else 0
    if code < 15 and abs(bands[code + 1] - target) < abs(bands[code] - target):
        code += 1
    return code


# band pick

def test_pick_on_a_rising_table_matches_the_rule():
    bands = geometric()
    for target in np.linspace(2.9 * GHZ, 6.2 * GHZ, 67):
        assert blocks.pick_band(bands, target) == by_rule(bands, target)


def test_target_just_above_a_boundary_keeps_the_lower_band():
    bands = geometric()
    bands[7], bands[8] = 3.999 * GHZ, 4.16 * GHZ
    assert blocks.pick_band(bands, 4.0 * GHZ) == 7


def test_target_just_below_a_boundary_takes_the_upper_band():
    bands = geometric()
    bands[7], bands[8] = 3.84 * GHZ, 4.001 * GHZ
    assert blocks.pick_band(bands, 4.0 * GHZ) == 8


def test_nearer_band_wins_in_both_orders():
    bands = geometric()
    bands[7], bands[8] = 3.95 * GHZ, 4.10 * GHZ
    assert blocks.pick_band(bands, 4.0 * GHZ) == 7
    bands[7], bands[8] = 3.85 * GHZ, 4.05 * GHZ
    assert blocks.pick_band(bands, 4.0 * GHZ) == 8


def test_range_ends():
    assert blocks.pick_band([4.1 * GHZ * 1.04 ** k for k in range(16)], 4.0 * GHZ) == 0
    assert blocks.pick_band([2.0 * GHZ * 1.04 ** k for k in range(16)], 4.0 * GHZ) == 15
    bands = geometric(first=2.0 * GHZ)
    bands[15] = 3.999 * GHZ
    assert blocks.pick_band(bands, 4.0 * GHZ) == 15


def test_search_follows_the_bits_not_the_nearest_band():
    # band 8 is slow, so the search keeps bit 3 and never looks below band 8
    bands = geometric()
    bands[8] = 3.5 * GHZ
    nearest = min(range(16), key=lambda b: abs(bands[b] - 4.0 * GHZ))
    picked = blocks.pick_band(bands, 4.0 * GHZ)
    assert picked >= 8 and picked != nearest


def test_band_table_must_have_16_finite_entries():
    with pytest.raises(ValueError):
        blocks.pick_band(geometric()[:15], 4.0 * GHZ)
    bands = geometric()
    bands[3] = float("nan")
    with pytest.raises(ValueError):
        blocks.pick_band(bands, 4.0 * GHZ)


# position on the picked band

VOLTS = [0.26, 0.35, 0.44]
FREQS = [3.8 * GHZ, 4.0 * GHZ, 4.2 * GHZ]


def test_position_by_interpolation():
    assert blocks.control_for(VOLTS, FREQS, 4.0 * GHZ) == pytest.approx(0.35)
    assert blocks.control_for(VOLTS, FREQS, 4.1 * GHZ) == pytest.approx(0.395)
    assert blocks.control_for(VOLTS, FREQS, 3.9 * GHZ) == pytest.approx(0.305)
    assert blocks.position_pct(0.35) == pytest.approx(50)
    assert blocks.position_pct(0.20) == pytest.approx(0)
    assert blocks.position_pct(0.50) == pytest.approx(100)


def test_position_beyond_the_measured_points_uses_the_end_slopes():
    assert blocks.control_for(VOLTS, FREQS, 4.3 * GHZ) == pytest.approx(0.485)
    assert blocks.control_for(VOLTS, FREQS, 3.7 * GHZ) == pytest.approx(0.215)


def test_position_on_a_bent_curve():
    # slope 12 GHz/V at 0.35 V, halving across the range, as the ring's
    def exact(v):
        return (4.0 + 12 * (v - 0.35) - 33 * (v - 0.35) ** 2) * GHZ
    volts = list(blocks.CURVE_VOLTS)
    freqs = [exact(v) for v in volts]
    for target in (3.05, 3.6, 3.95, 4.0, 4.02, 4.4, 4.7):
        found = blocks.control_for(volts, freqs, target * GHZ)
        assert exact(found) == pytest.approx(target * GHZ, rel=3e-4)


def test_position_needs_a_rising_curve():
    with pytest.raises(ValueError):
        blocks.control_for([0.26, 0.35], [4.0 * GHZ, 3.9 * GHZ], 3.95 * GHZ)
    with pytest.raises(ValueError):
        blocks.control_for([0.35], [4.0 * GHZ], 4.0 * GHZ)


def test_curve_that_falls_or_is_garbled_is_refused():
    with pytest.raises(ValueError):
        blocks.control_for(VOLTS, FREQS[::-1], 4.0 * GHZ)
    with pytest.raises(ValueError):
        blocks.control_for(VOLTS[::-1], FREQS, 4.0 * GHZ)
    with pytest.raises(ValueError):
        blocks.control_for(VOLTS, FREQS[:2], 4.0 * GHZ)


# curves over the control range

CASES = Path(__file__).resolve().parent / "cases"

# relative to vmid: a line of 2.5 per V over the middle 60 %, two different sets of outer points
MIDDLE_SHAPE = {v: 1 + 2.5 * (v - 0.35) for v in (0.26, 0.305, 0.35, 0.395, 0.44)}
OUTER_SHAPES = [{0.20: 0.40, 0.23: 0.62, 0.47: 1.33, 0.50: 1.40},
                {0.20: 0.30, 0.23: 0.55, 0.47: 1.31, 0.50: 1.32}]


class ShapedRing:
    """Stands in for blocks.Ring: each band's vmid frequency times a shape over vctrl."""

    def __init__(self, bands, outer):
        self.bands = bands
        self.shape = {**MIDDLE_SHAPE, **outer}
        self.asked = []
        self.started = {}

    def freq(self, band, vctrl, after=None, rest=False):
        self.asked.append((band, vctrl))
        self.started.setdefault((band, round(vctrl, 4)), "rest" if rest else after)
        return self.bands[band] * self.shape[round(vctrl, 4)]


def test_curve_points_reach_both_ends_of_the_control_range():
    volts = blocks.CURVE_VOLTS
    assert (volts[0], volts[-1]) == blocks.CONTROL_RANGE
    assert all(later > earlier for earlier, later in zip(volts, volts[1:]))
    for kept in (*blocks.MIDDLE_RANGE, blocks.VMID_NOMINAL, 0.23, 0.47):
        assert kept in volts


def test_pump_sweep_stays_on_the_middle_60_percent():
    volts = np.array(blocks.PUMP_VOLTS)
    assert (volts[0], volts[-1]) == blocks.MIDDLE_RANGE
    assert np.allclose(np.diff(volts), volts[1] - volts[0])


def test_curves_run_outward_from_vmid():
    ring = ShapedRing(geometric(step=0.045), OUTER_SHAPES[0])
    vco = blocks.vco_figures(ring, 4.0 * GHZ)
    assert vco["band"] == 7 and sorted(vco["curves"]) == ["6", "7"]
    order = [v for band, v in ring.asked[16:] if band == 6]
    assert [v for v in order if v > 0.35] == [0.395, 0.44, 0.47, 0.50]
    assert [v for v in order if v < 0.35] == [0.305, 0.26, 0.23, 0.20]
    curve = vco["curves"]["7"]
    assert curve["vctrl_v"] == list(blocks.CURVE_VOLTS)
    assert curve["freq_hz"][0] == pytest.approx(geometric(step=0.045)[7] * 0.40)


def test_chains_start_from_rest_or_from_their_neighbour():
    ring = ShapedRing(geometric(step=0.045), OUTER_SHAPES[0])
    blocks.vco_figures(ring, 4.0 * GHZ)
    assert ring.started[(0, 0.35)] == ring.started[(8, 0.35)] == "rest"
    assert ring.started[(9, 0.35)] == (8, 0.35) and ring.started[(7, 0.35)] == (6, 0.35)
    assert ring.started[(6, 0.44)] == (6, 0.395) and ring.started[(6, 0.395)] == (6, 0.35)
    assert ring.started[(6, 0.305)] == (6, 0.35) and ring.started[(6, 0.20)] == (6, 0.23)
    assert ring.started[(7, 0.44)] == (6, 0.44) and ring.started[(7, 0.20)] == (6, 0.20)


def test_middle_figures_ignore_the_outer_points():
    bands = geometric(step=0.045)
    found = []
    for outer in OUTER_SHAPES:
        vco = blocks.vco_figures(ShapedRing(bands, outer), 4.0 * GHZ)
        found.append((vco, blocks.span_figures(vco)))
    (first, first_span), (second, second_span) = found
    assert first["curves"]["7"]["freq_hz"][0] != second["curves"]["7"]["freq_hz"][0]
    for band in ("6", "7"):
        kvco = bands[int(band)] * 2.5
        assert first["kvco_hz_per_v"][band] == pytest.approx(kvco, rel=1e-9)
        assert second["kvco_hz_per_v"][band] == pytest.approx(kvco, rel=1e-9)
    # (1.225 - 0.775) / 1 over a 4.5 % step
    assert first_span == pytest.approx((0.045, 10.0))
    assert second_span == pytest.approx((0.045, 10.0))
    assert first["vctrl_v"] == pytest.approx(0.35 - (1 - 4.0 / (3.0 * 1.045 ** 7)) / 2.5)


def test_span_of_a_five_point_curve_uses_all_of_it():
    volts = list(blocks.PUMP_VOLTS)
    vco = {"bands_hz": geometric(step=0.045), "band": 6,
           "curves": {"6": {"vctrl_v": volts, "freq_hz": [3.4e9, 3.7e9, 4.0e9, 4.2e9, 4.3e9]}}}
    assert blocks.span_figures(vco) == pytest.approx((0.045, 0.9 / 4.0 / 0.045))


def test_span_without_a_point_at_an_end_of_the_middle_fails():
    vco = {"bands_hz": geometric(), "band": 6,
           "curves": {"6": {"vctrl_v": [0.20, 0.35, 0.50], "freq_hz": [3.0e9, 4.0e9, 4.5e9]}}}
    with pytest.raises(ValueError):
        blocks.span_figures(vco)
    vco["curves"]["6"] = {"vctrl_v": [0.26, 0.35, 0.43], "freq_hz": [3.0e9, 4.0e9, 4.5e9]}
    with pytest.raises(ValueError):
        blocks.span_figures(vco)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_five_point_parameters_still_read(corner):
    data = blocks.read(CASES / f"blocks_{corner}.json")
    vco = dict(data["vco"], band=data["pick"]["band"])
    step, span = blocks.span_figures(vco)
    assert 0 < step < 0.1 and span > 2


# clock figures

def square_waves(period, shifts, duties, cycles=8, dt=0.25e-12, vdd=0.7, edge=10e-12):
    time = np.arange(0, cycles * period, dt)
    data = {"time": time}
    for k in range(8):
        start = k * period / 8 + shifts[k] + period / 4
        phase = ((time - start) % period) / period
        high = phase < duties[k]
        wave = np.where(high, vdd, 0.0)
        kernel = np.ones(int(edge / dt)) / int(edge / dt)
        data[f"ck{k}"] = np.convolve(wave, kernel, mode="same")
    return data


def test_clock_spacing_and_duty_known_answer():
    period = 250e-12
    shifts = [0, 1e-12, -2e-12, 0, 0.5e-12, 0, 0, 3e-12]
    duties = [0.5, 0.5, 0.47, 0.5, 0.53, 0.5, 0.5, 0.5]
    spacing, duty = blocks.clock_figures(square_waves(period, shifts, duties), 0.7, 0.5e-9)
    assert np.allclose(spacing, shifts, atol=0.05e-12)
    assert np.allclose(duty, duties, atol=0.002)


# sampler threshold from a staircase

def test_threshold_from_a_flip_and_the_latch_imbalance():
    levels = np.array([-6e-3, 0.0, 6e-3])
    times = blocks.PROBE_TIMES
    growth = np.exp(times / 6e-12)
    threshold = 1.2e-3
    imbalance = np.array([-(v - threshold) * 0.1 * growth for v in levels])
    ones = levels > threshold
    value, bracketed = blocks.crossing(levels, ones, imbalance)
    assert bracketed and value == pytest.approx(threshold, abs=1e-6)


def test_unbracketed_threshold_points_the_right_way():
    levels = np.array([-6e-3, 0.0, 6e-3])
    imbalance = np.zeros((3, len(blocks.PROBE_TIMES)))
    value, bracketed = blocks.crossing(levels, np.array([True, True, True]), imbalance)
    assert not bracketed and value < levels[0]
    value, bracketed = blocks.crossing(levels, np.array([False, False, False]), imbalance)
    assert not bracketed and value > levels[-1]


def test_decisions_that_do_not_rise_fail():
    levels = np.array([-6e-3, 0.0, 6e-3])
    imbalance = np.zeros((3, len(blocks.PROBE_TIMES)))
    with pytest.raises(SpiceError):
        blocks.crossing(levels, np.array([False, True, False]), imbalance)
    with pytest.raises(SpiceError):
        blocks.crossing(levels, np.array([True, False, True]), imbalance)


def test_trim_code_bits():
    assert blocks.code_bits("+5") == [1, 0, 1, 0, 0, 0]
    assert blocks.code_bits("-5") == [1, 0, 1, 0, 0, 1]
    assert blocks.code_bits("-0") == [0, 0, 0, 0, 0, 1]
    assert blocks.code_bits("+0") == [0, 0, 0, 0, 0, 0]
    assert blocks.code_bits(31) == [1, 1, 1, 1, 1, 0]
    for bad in ("+32", "x", "", "+", "5.0"):
        with pytest.raises(ValueError):
            blocks.code_bits(bad)


# parameter file

def valid():
    return {
        "generated": blocks.GENERATED,
        "noise_runs": True,
        "corner": "tt", "vdd": 0.7, "temp": 25, "tx_ppm": 300,
        "params": {"rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15},
        "vmid_v": 0.347,
        "vco": {"vmid_v": 0.35, "bands_hz": geometric(),
                "curves": {"6": {"vctrl_v": VOLTS, "freq_hz": FREQS}},
                "kvco_hz_per_v": {"6": 2.8e9}},
        "clock": {"spacing_error_s": [0.0] * 8, "duty": [0.5] * 8},
        "ring": {"period_jitter_s": 107e-15, "diffusion_s": 5.0e-17, "phase_noise_1mhz_dbc": -90.9,
                 "run_s": 8e-9, "cycles": 31, "flicker": False, "pushing_hz_per_v": 4.7e9,
                 "ripple_jitter_s": {"125e6": 3.0e-12, "500e6": 0.9e-12}},
        "cp": {"pfd": {"code": "111", "vctrl_v": VOLTS, "up_a": [40e-6] * 3, "dn_a": [40e-6] * 3},
               "bb": {"code": "000", "vctrl_v": VOLTS, "up_a": [0.5e-6] * 3, "dn_a": [0.5e-6] * 3}},
        "bb": {"charge_c": {"up": [154e-18, 273e-18, 329e-18, 353e-18],
                            "down": [17e-18, 19e-18, 2e-18, -11e-18]},
               "code": "000", "idle_charge_c": 0.0},
        "pfd": {"reset_s": 106e-12},
        "lf": {"hold_ohm": 5.9e3, "switch_ohm": 182.0, "track_c_f": 0.28e-12, "pfd_c_f": 2.6e-12},
        "sampler": {"codes": list(blocks.SAMPLER_CODES), "threshold_v": [0.0] * 14,
                    "aperture_s": 9e-12, "clock_to_q_s": 45e-12},
        "ctle": {"freq_hz": [1e6, 8e9], "h_re": [1.0, 3.0], "h_im": [0.0, 1.0], "boost_db": 14.0,
                 "dc_gain_db": -0.3, "output_cm_v": 0.51},
        "sigdet": dict(blocks.STAND_INS["sigdet"]), "vwin": dict(blocks.STAND_INS["vwin"]),
        "noise": {"ctle_rms_v": 3.0e-3, "sampler_rms_v": 1.37e-3, "total_rms_v": 3.3e-3,
                  "sensitivity_v": 6e-6, "aperture_width_s": 12.3e-12,
                  "edge_offsets_v": [8.1e-3, 25.9e-3, 17.6e-3, -16.5e-3]},
        "cpu_s": 120.0,
    }


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "blocks.json"
    blocks.write(path, valid())
    assert blocks.read(path) == json.loads(json.dumps(valid()))
    assert next(iter(json.loads(path.read_text()))) == "generated"


def test_curve_over_the_whole_control_range_round_trips(tmp_path):
    data = valid()
    data["vco"]["curves"]["6"] = {"vctrl_v": list(blocks.CURVE_VOLTS),
                                  "freq_hz": [2.0e9 + 8e9 * (v - 0.20) for v in blocks.CURVE_VOLTS]}
    path = tmp_path / "blocks.json"
    blocks.write(path, data)
    assert blocks.read(path)["vco"]["curves"]["6"]["vctrl_v"] == list(blocks.CURVE_VOLTS)


@pytest.mark.parametrize("where", [("vco", "bands_hz"), ("cp", "bb"), ("sampler", "aperture_s"),
                                   ("clock", "duty"), ("vmid_v",), ("ctle", "boost_db"),
                                   ("vwin", "low_v"), ("generated",), ("ring", "diffusion_s"),
                                   ("ring", "flicker"), ("ring", "ripple_jitter_s", "500e6"),
                                   ("bb", "charge_c", "down"), ("pfd", "reset_s"), ("lf", "track_c_f"),
                                   ("noise", "aperture_width_s"), ("noise", "edge_offsets_v"),
                                   ("noise_runs",)])
def test_missing_key_is_refused(tmp_path, where):
    data = valid()
    table = data
    for key in where[:-1]:
        table = table[key]
    del table[where[-1]]
    with pytest.raises(ValueError):
        blocks.check(data)
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        blocks.read(path)


def test_a_file_without_noise_runs_has_no_noise_tables(tmp_path):
    data = valid()
    data["noise_runs"] = False
    with pytest.raises(ValueError):
        blocks.check(data)
    del data["ring"]
    with pytest.raises(ValueError):
        blocks.check(data)
    del data["noise"]
    path = tmp_path / "blocks.json"
    blocks.write(path, data)
    assert blocks.read(path)["noise_runs"] is False
    data["noise_runs"] = "no"
    with pytest.raises(ValueError):
        blocks.check(data)


@pytest.mark.parametrize("change", [
    lambda d: d["vco"]["bands_hz"].pop(),
    lambda d: d["vco"]["bands_hz"].__setitem__(3, "fast"),
    lambda d: d["vco"]["bands_hz"].__setitem__(3, math.nan),
    lambda d: d["clock"].__setitem__("duty", [0.5] * 7),
    lambda d: d["cp"]["pfd"].__setitem__("code", "000"),
    lambda d: d["cp"]["bb"]["up_a"].append(1e-6),
    lambda d: d["sampler"]["codes"].reverse(),
    lambda d: d["sampler"].__setitem__("aperture_s", True),
    lambda d: d["vco"]["curves"]["6"]["freq_hz"].pop(),
    lambda d: d["vco"]["curves"]["6"]["freq_hz"].reverse(),
    lambda d: d["vco"]["curves"]["6"].__setitem__("vctrl_v", [0.20, 0.35, 0.50]),
    lambda d: d.__setitem__("vdd", "0.7"),
    lambda d: d["noise"]["edge_offsets_v"].pop(),
    lambda d: d["noise"].__setitem__("total_rms_v", -3.3e-3),
    lambda d: d["noise"].__setitem__("ctle_rms_v", math.inf),
])
def test_garbled_value_is_refused(change):
    data = copy.deepcopy(valid())
    change(data)
    with pytest.raises(ValueError):
        blocks.check(data)


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(valid())[:-20])
    with pytest.raises(ValueError):
        blocks.read(path)


def test_first_flip_only_when_not_strict():
    levels = np.array([-6e-3, 0.0, 6e-3, 12e-3])
    imbalance = np.zeros((4, len(blocks.PROBE_TIMES)))
    ones = np.array([False, True, False, True])
    value, bracketed = blocks.crossing(levels, ones, imbalance, strict=False)
    assert bracketed and -6e-3 < value < 0.0


# instances follow the cells' ports

ROOT = Path(blocks.__file__).resolve().parent.parent


def cell_ports(cell):
    subckts, _ = circuit_rules.parse((ROOT / "circuits" / f"{cell}.sp").read_text())
    return subckts[cell]["ports"]


def instances(text, cell):
    """Node lists of every X line in a deck that instantiates cell."""
    found = []
    for line in circuit_rules.logical_lines(text):
        tokens = [t for t in line.split() if "=" not in t]
        if tokens[0][0] in "xX" and tokens[-1] == cell:
            found.append(tokens[1:-1])
    return found


class DeckRunner:
    """Keeps each deck and answers its figures with the values given."""

    def __init__(self, values):
        self.corner = type("Corner", (), {"name": "tt", "vdd": 0.7, "params": {"cwire": 0.15e-15}})()
        self.values, self.decks = values, {}

    def includes(self, lane=False):
        return "* includes"

    def figures(self, name, deck):
        self.decks[name] = deck
        return dict(self.values)


def test_removed_ports_are_gone():
    assert "ib" not in cell_ports("sampler") and len(cell_ports("sampler")) == 13
    assert not any(port.startswith("ib_trim") for port in cell_ports("bias"))
    assert cell_ports("bias") == ["ib_ctle", "ib_cp", "vmid", "vdd", "vss"]


@pytest.mark.parametrize("path", sorted((ROOT / "benches").glob("*.sp")) + [ROOT / "circuits" / "rx_lane.sp"],
                         ids=lambda p: p.name)
def test_deck_instances_match_the_ports(path):
    text = path.read_text()
    for cell in ("sampler", "bias"):
        for nodes in instances(text, cell):
            assert len(nodes) == len(cell_ports(cell)), f"{path.name}: {cell} with {nodes}"


def test_model_decks_match_the_ports():
    from model import frontend
    deck, _, _ = blocks.threshold_deck([("+5", [0.0, 0.01]), ("-31", [0.0, 0.01])], 0.5)
    aperture, _ = blocks.aperture_deck(0.5, 100e-12, 0.5)
    texts = [deck, aperture, frontend._samplers(), frontend._bias()]
    point = DeckRunner({"vmid_v": 0.35, "vcm_v": 0.45, "sampler_cm_v": 0.5})
    assert blocks.operating_point(point) == {"vmid_v": 0.35, "vcm_v": 0.45, "sampler_cm_v": 0.5}
    loads = DeckRunner({f"q_{name}_{i}": 1.4e-15 for name in ("data", "edge", "demux", "bbpd", "div32")
                        for i in range(2)})
    blocks.clock_loads(loads)
    texts += list(point.decks.values()) + list(loads.decks.values())
    counted = 0
    for text in texts:
        assert "iref" not in text and "ib_trim" not in text
        for cell in ("sampler", "bias"):
            for nodes in instances(text, cell):
                assert len(nodes) == len(cell_ports(cell)), f"{cell} with {nodes}"
                counted += 1
    assert counted >= 15


def test_operating_point_missing_figure_fails():
    with pytest.raises(SpiceError):
        blocks.operating_point(DeckRunner({"vmid_v": 0.35, "vcm_v": 0.45}))
