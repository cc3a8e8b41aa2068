import copy
from pathlib import Path
import json
import math

import numpy as np
import pytest
from scipy import signal

from model import loop
from model.loop import Controls, ParameterError

CODES = ["-31", "-16", "-8", "-4", "-2", "-1", "-0", "+0", "1", "2", "4", "8", "16", "31"]
KVCO = 5e9
PFD = Controls(band=5, hold_mid=False, div_rst=False)
BB = Controls(band=5, hold_mid=False, div_rst=False, sel_bb=True, icp=0)


SQUARE = 0.15
CHARGES = [0.5e-6 * (125e-12 + (n - 1) * 62.5e-12) for n in range(1, 5)]
DOWN = [-q for q in CHARGES]
FILTER = loop.Filter(r1=3.3e3, c1=27e-12, c2=0.27e-12, c2b=2.43e-12)


def block_table():
    """Block parameters with round numbers: 3 % band steps, 5 GHz/V, 40 and 0.5 uA pumps."""
    bands = [3.42e9 * 1.03 ** k for k in range(16)]
    volts = [0.26, 0.35, 0.44]
    curves = {str(b): {"vctrl_v": volts, "freq_hz": [bands[b] + KVCO * (v - 0.35) for v in volts]}
              for b in (5, 6)}
    pump_volts = [0.2, 0.35, 0.5]
    return {"noise_runs": True, "corner": "tt", "vdd": 0.7, "temp": 25, "tx_ppm": 300,
            "params": {"rscale": 1.0, "cscale": 1.0},
            "vmid_v": 0.347,
            "vco": {"vmid_v": 0.35, "bands_hz": bands, "curves": curves},
            "clock": {"spacing_error_s": [0.0] * 8, "duty": [0.5] * 8},
            "cp": {"pfd": {"code": "111", "vctrl_v": pump_volts, "up_a": [40e-6] * 3, "dn_a": [40e-6] * 3},
                   "bb": {"code": "000", "vctrl_v": pump_volts, "up_a": [0.5e-6] * 3, "dn_a": [0.5e-6] * 3}},
            "sampler": {"codes": CODES, "threshold_v": [0.15e-3 - 2.5e-3 * int(c) for c in CODES],
                        "aperture_s": 3e-12, "clock_to_q_s": 30e-12},
            "vwin": {"low_v": 0.23, "high_v": 0.47, "source": "stand-in"},
            "ring": {"diffusion_s": 5e-16},
            "noise": {"total_rms_v": 1e-3, "edge_offsets_v": [0.0] * 4},
            "bb": {"charge_c": {"up": CHARGES, "down": DOWN}, "code": "000", "idle_charge_c": 0.0},
            "pfd": {"reset_s": 50e-12},
            "lf": {"hold_ohm": 2.5e3, "switch_ohm": 280.0, "track_c_f": 0.285e-12, "pfd_c_f": 2.62e-12},
            "ctle": {}}


def square(bits=loop.PRBS7, one=SQUARE, zero=-SQUARE):
    return {"prbs7": loop.Waveform.from_levels(bits, one, zero)}


def make_loop(table=None, tx_ppm=300, seed=3, quiet=True):
    blocks = loop.Blocks.from_dict(table or block_table(), FILTER)
    model = loop.Loop(blocks, tx_ppm, seed=seed, waveforms=square())
    if quiet:
        model.noise = set()
    return model


def run(model, controls, cycles):
    return [model.step(controls) for _ in range(cycles)]


def frequency_error(cycle):
    return 1 / cycle.vco_period / loop.TARGET_HZ - 1


# PFD loop
def test_pfd_settles_at_32_times_ref():
    model = make_loop()
    run(model, Controls(band=5), 50)
    last = run(model, PFD, 1500)[-1]
    assert abs(frequency_error(last)) < 1e-6
    # band 5 sits at 3.965 GHz at vmid, so 4.0 GHz needs 7 mV more
    assert last.vctrl == pytest.approx(0.35 + (4e9 - 3.42e9 * 1.03 ** 5) / KVCO, abs=1e-3)


def linear_response(current, kvco, time, step):
    """Frequency error after a step of the VCO's own frequency, of the linear PFD loop."""
    r1, c1, c2 = FILTER.r1, FILTER.c1, FILTER.c2 + FILTER.c2b
    # G(s) = Icp Kvco (1 + s R1 C1) / (N s^2 (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))
    gain = current * kvco / (loop.DIVIDE * (c1 + c2))
    pole = r1 * c1 * c2 / (c1 + c2)
    numerator = [pole, 1, 0, 0]
    denominator = np.polyadd([pole, 1, 0, 0], [gain * r1 * c1, gain])
    _, response = signal.step((numerator, denominator), T=time)
    return step * response


def test_pfd_settling_follows_the_loop_bandwidth():
    model = make_loop()
    run(model, Controls(band=5), 50)
    run(model, PFD, 1500)
    model.drift = 1e-3
    cycles = run(model, PFD, 300)
    measured = np.array([frequency_error(c) for c in cycles])
    time = (np.arange(len(cycles)) + 0.5) * loop.REFERENCE_PERIOD
    kvco = model.blocks.kvco(5, cycles[0].vctrl)
    deviation = {current: np.sqrt(np.mean((measured - linear_response(current, kvco, time, 1e-3)) ** 2))
                 for current in (20e-6, 40e-6, 80e-6)}
    assert deviation[40e-6] < 0.025e-3
    assert deviation[20e-6] > 2.5 * deviation[40e-6]
    assert deviation[80e-6] > 2.5 * deviation[40e-6]
    assert abs(measured[-1]) < 1e-6


def test_hold_keeps_vctrl_at_vmid_with_the_divider_stopped():
    model = make_loop()
    model.vctrl = model.vzero = model.vc2b = 0.45
    last = run(model, Controls(band=5, hold_mid=True, div_rst=True), 400)[-1]
    assert last.vctrl == pytest.approx(0.347, abs=1e-3)


# bang-bang loop
@pytest.mark.parametrize("ppm", [300, -300])
def test_bb_tracks_the_far_end(ppm):
    model = make_loop(tx_ppm=ppm)
    run(model, Controls(band=5), 50)
    run(model, PFD, 1000)
    run(model, BB, 600)
    model.counting = True
    cycles = run(model, BB, 800)
    mean_error = np.mean([frequency_error(c) for c in cycles])
    assert mean_error * 1e6 == pytest.approx(ppm, abs=30)
    assert sum(abs(c.slips) for c in cycles) == 0
    assert model.errors == 0 and model.bits > 100_000
    assert model.dither() < 5e-12
    assert abs(model.sampling_phase()) < 3e-12


def test_swapped_votes_lose_the_data():
    model = make_loop()
    measured = model.blocks.votes

    def swapped(up, down):
        ups, downs, idle = measured(up, down)
        return [-q for q in ups], [-q for q in downs], -idle

    model.blocks.votes = swapped
    run(model, Controls(band=5), 50)
    run(model, PFD, 1000)
    run(model, BB, 600)
    model.counting = True
    run(model, BB, 800)
    assert abs(model.sampling_phase()) > 0.3 * loop.UNIT
    assert model.errors > 1000


# sampler in cal
def test_one_probability_at_zero_and_both_signs():
    blocks = loop.Blocks.from_dict(block_table(), FILTER)
    normal = lambda x: 0.5 * math.erfc(-x / math.sqrt(2))
    assert blocks.one_probability(0b000000) == pytest.approx(normal(-0.15), abs=1e-4)
    assert blocks.one_probability(0b000001) == pytest.approx(normal(2.35), abs=1e-4)
    assert blocks.one_probability(0b100001) == pytest.approx(normal(-2.65), abs=1e-4)
    # +3 lies between +2 and +4: -7.35 mV, and a sampler offset of +7 mV brings it to -0.35 mV
    assert blocks.one_probability(0b000011, offset=7e-3) == pytest.approx(normal(0.35), abs=1e-4)


def test_swapped_trim_sign_shows():
    table = block_table()
    table["sampler"]["threshold_v"] = [0.15e-3 + 2.5e-3 * int(c) for c in CODES]
    blocks = loop.Blocks.from_dict(table, FILTER)
    assert blocks.one_probability(0b000001) < 0.01
    assert blocks.one_probability(0b100001) > 0.99


def test_trim_code_is_sign_and_magnitude():
    assert loop.decode_trim(0b100101) == ("-", 5)
    assert loop.decode_trim(0b011111) == ("+", 31)
    model = make_loop()
    model.offsets = [0.0, 0.0, 0.0, 0.0]
    trim = 0b000001 | (0b100001 << 6) | (0b011111 << 18)
    cycle = model.step(Controls(band=5, cal=True, trim=trim))
    assert cycle.one_probability[0] > 0.99 and cycle.one_probability[1] < 0.01
    assert cycle.one_probability[2] == pytest.approx(0.4404, abs=1e-3)
    assert not cycle.sig


# stand-ins
def test_window_and_signal_stand_ins():
    table = block_table()
    for pump in table["cp"].values():
        pump["up_a"] = pump["dn_a"] = [0.0] * 3
    model = make_loop(table)
    model.vctrl = model.vzero = model.vc2b = 0.48
    cycle = model.step(Controls(band=5, hold_mid=False, div_rst=True))
    assert cycle.vhigh and not cycle.vlow and cycle.sig
    model.vctrl = model.vzero = model.vc2b = 0.22
    model.far_end = "idle"
    cycle = model.step(Controls(band=5, hold_mid=False, div_rst=True))
    assert cycle.vlow and not cycle.vhigh and not cycle.sig


# parameter input
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        loop.load(tmp_path / "nothing.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(block_table())[:-40])
    with pytest.raises(ParameterError):
        loop.load(path)


@pytest.mark.parametrize("spoil", [
    lambda t: t.pop("cp"),
    lambda t: t["vco"]["bands_hz"].pop(),
    lambda t: t["vco"]["bands_hz"].__setitem__(3, float("nan")),
    lambda t: t["cp"]["bb"]["up_a"].pop(),
    lambda t: t["cp"]["bb"].__setitem__("code", "111"),
    lambda t: t["sampler"]["codes"].remove("31"),
    lambda t: t["vco"].__setitem__("curves", {}),
    lambda t: t["vco"]["curves"]["5"]["freq_hz"].reverse(),
    lambda t: t["vco"]["curves"]["5"]["freq_hz"].__setitem__(1, 4.5e9),
    lambda t: t["params"].pop("rscale"),
    lambda t: t.pop("ring"),
    lambda t: t["ring"].pop("diffusion_s"),
    lambda t: t["noise"].pop("total_rms_v"),
    lambda t: t["noise"]["edge_offsets_v"].pop(),
    lambda t: t["bb"]["charge_c"]["up"].pop(),
    lambda t: t["lf"].__setitem__("pfd_c_f", -0.2e-12),
    lambda t: t["lf"].pop("track_c_f"),
    lambda t: t["bb"].pop("idle_charge_c"),
    lambda t: t["bb"].__setitem__("code", "011"),
    lambda t: t["pfd"].pop("reset_s"),
    lambda t: t["lf"].pop("hold_ohm"),
    lambda t: t["lf"].__setitem__("switch_ohm", 0.0),
    lambda t: t.pop("ctle"),
    lambda t: t.pop("temp"),
    lambda t: t.pop("noise_runs"),
    lambda t: t.__setitem__("noise_runs", 1),
])
def test_incomplete_parameters_fail(spoil):
    table = copy.deepcopy(block_table())
    spoil(table)
    with pytest.raises(ParameterError):
        loop.Blocks.from_dict(table, FILTER)


def test_a_file_without_noise_runs_gives_a_quiet_loop():
    table = block_table()
    table["noise_runs"] = False
    for key in ("ring", "noise"):
        del table[key]
    blocks = loop.Blocks.from_dict(table, FILTER)
    assert blocks.diffusion == 0.0 and list(blocks.edge_offsets) == [0.0] * 4
    assert loop.Loop(blocks, 300).noise == set()
    assert loop.Loop(loop.Blocks.from_dict(block_table(), FILTER), 300).noise == set(loop.NOISE_SOURCES)
    threshold = blocks.threshold(0)
    assert blocks.one_probability(0, signal=threshold + 1e-6) == 1.0
    assert blocks.one_probability(0, signal=threshold - 1e-6) == 0.0


# vco curve
NINE = [0.20, 0.23, 0.26, 0.305, 0.35, 0.395, 0.44, 0.47, 0.50]


def bent(v):
    # slope 12 GHz/V at 0.35 V, falling to 2.1 GHz/V at 0.50 V
    return 4.0e9 + 12e9 * (v - 0.35) - 33e9 * (v - 0.35) ** 2


def test_curve_passes_through_nine_points_and_rises_between():
    curve = loop.Curve(NINE, [bent(v) for v in NINE])
    for v in NINE:
        assert curve(v) == pytest.approx(bent(v), rel=1e-12)
    dense = [curve(v) for v in np.linspace(0.20, 0.50, 601)]
    assert np.all(np.diff(dense) > 0)
    for v in (0.215, 0.245, 0.455, 0.485):
        assert curve(v) == pytest.approx(bent(v), rel=2e-3)


def test_curve_extends_straight_only_beyond_its_points():
    curve = loop.Curve(NINE, [bent(v) for v in NINE])
    low, high = curve.end_slopes
    assert curve(0.18) == pytest.approx(bent(0.20) - 0.02 * low)
    assert curve(0.53) == pytest.approx(bent(0.50) + 0.03 * high)
    five = loop.Curve(NINE[2:7], [bent(v) for v in NINE[2:7]])
    # the old five points read the range ends off by several percent
    assert abs(five(0.20) / bent(0.20) - 1) > 0.05
    assert curve.control_for(bent(0.215)) == pytest.approx(0.215, abs=1e-3)


@pytest.mark.parametrize("freqs", [
    [bent(v) for v in NINE][::-1],
    [bent(v) for v in NINE[:8]] + [bent(0.47)],
    [bent(v) for v in NINE[:3]] + [bent(0.25)] + [bent(v) for v in NINE[4:]],
])
def test_curve_that_does_not_rise_fails(freqs):
    with pytest.raises(ValueError):
        loop.Curve(NINE, freqs)


def test_nine_point_curve_is_read_without_extension():
    table = block_table()
    bands = table["vco"]["bands_hz"]
    table["vco"]["curves"] = {"5": {"vctrl_v": NINE, "freq_hz": [bent(v) * bands[5] / 4e9 for v in NINE]}}
    blocks = loop.Blocks.from_dict(table, FILTER)
    assert blocks.vco_frequency(5, 0.23) == pytest.approx(bent(0.23) * bands[5] / 4e9)
    assert blocks.vco_frequency(6, 0.47) == pytest.approx(bent(0.47) * bands[6] / 4e9)


def test_training_refuses_missing_parameters(tmp_path):
    from model import train
    with pytest.raises(train.TrainError):
        train.train(tmp_path / "nothing.json", 300, tmp_path / "run")
    assert not (tmp_path / "run").exists()


# loop filter from the netlist
NETLIST = """* filter
.subckt lf vctrl hold_mid sel_bb vmid vdd vss
R1 vctrl zero {3.3k*rscale}
C1 zero vss {27p*cscale}
C2 vctrl vss {0.27p*cscale}
C2b c2b vss {2.43p*cscale}
Cw_zero zero vss {cwire}
.ends lf
"""


def test_filter_is_read_from_the_netlist():
    values = loop.Filter.from_netlist(NETLIST)
    assert values == loop.Filter(r1=3.3e3, c1=27e-12, c2=0.27e-12, c2b=2.43e-12)
    assert loop.Filter.from_netlist(NETLIST.replace("{27p*", "{2.7e-11*")).c1 == pytest.approx(27e-12)


def test_project_filter_splits_c2():
    values = loop.Filter.read()
    assert values.c2 + values.c2b == pytest.approx(2.7e-12)
    assert values.c2 < values.c2b


@pytest.mark.parametrize("spoil", [
    lambda text: text.replace("C2b c2b vss {2.43p*cscale}\n", ""),
    lambda text: text.replace("{0.27p*cscale}", "{0.27p*rscale}"),
    lambda text: text.replace("{3.3k*rscale}", "{three*rscale}"),
    lambda text: text.replace("R1 vctrl zero", "R1 vctrl vss"),
    lambda text: text.replace("C1 zero vss {27p*cscale}", "C1 zero vss {27p*cscale}\nC1 zero vss {1p*cscale}"),
    lambda text: text.replace(".subckt lf", ".subckt filter"),
    lambda text: text.replace("{27p*cscale}", "{0p*cscale}"),
])
def test_wrong_or_missing_filter_value_fails(spoil):
    with pytest.raises(ParameterError):
        loop.Filter.from_netlist(spoil(NETLIST))


def test_missing_filter_netlist_fails(tmp_path):
    with pytest.raises(ParameterError):
        loop.Filter.read(tmp_path / "lf.sp")


# ring phase walk
def walk_increments(diffusion, cycles, lag, sources=("ring",)):
    table = block_table()
    table["ring"]["diffusion_s"] = diffusion
    for pump in table["cp"].values():
        pump["up_a"] = pump["dn_a"] = [0.0] * 3
    model = make_loop(table)
    model.noise = set(sources)
    frequency = model.frequency(5)
    phases = []
    for _ in range(cycles):
        model.step(Controls(band=5, hold_mid=False, div_rst=True))
        phases.append(model.phase)
    drift = np.array(phases) / frequency - (np.arange(cycles) + 1) * loop.REFERENCE_PERIOD
    return drift[lag:] - drift[:-lag]


@pytest.mark.parametrize("lag", [1, 8])
def test_phase_walk_variance_grows_as_c_t(lag):
    diffusion = 1e-15
    steps = walk_increments(diffusion, 3000, lag)[::lag]
    expected = diffusion * lag * loop.REFERENCE_PERIOD
    assert np.var(steps) == pytest.approx(expected, rel=0.25 if lag > 1 else 0.1)


def test_phase_walk_stops_without_its_source():
    assert np.ptp(walk_increments(1e-15, 50, 1, sources=())) < 1e-18


# R1 noise
def resistor_variance(joined, substeps=40_000, dt=loop.REFERENCE_PERIOD / loop.SUBSTEPS):
    blocks = loop.Blocks.from_dict(block_table(), FILTER)
    model = make_loop()
    step = blocks.filter_steps(dt)[joined, False]
    draws = np.random.default_rng(5).standard_normal((substeps, 3)).tolist()
    voltages = []
    for draw in draws:
        model.filter(0.0, step, draw)
        voltages.append(model.vctrl)
    return np.var(voltages[1000:])


def test_resistor_noise_matches_4ktr_through_the_filter():
    # 4kTR1 through R1 between C1 and C2 leaves kT C1 / (C2 (C1 + C2)) on vctrl
    kt = loop.BOLTZMANN * (25 + 273.15)
    c1, c2 = FILTER.c1, FILTER.c2
    expected = kt * c1 / (c2 * (c1 + c2))
    assert resistor_variance(False) == pytest.approx(expected, rel=0.1)
    assert resistor_variance(False, substeps=20_000, dt=1e-9) == pytest.approx(expected, rel=0.1)


def test_resistor_noise_falls_with_c2b_joined():
    kt = loop.BOLTZMANN * (25 + 273.15)
    tracking = kt * FILTER.c1 / (FILTER.c2 * (FILTER.c1 + FILTER.c2))
    assert resistor_variance(True) < 0.3 * tracking


# votes
# charges small enough to leave vctrl alone, that tell the pair counts apart
TINY = 1e-24
COUNTS_UP = [TINY * n for n in range(5)]
COUNTS_DOWN = [-10 * TINY * n for n in range(5)]


def cycle_counts(charges):
    """The charge of each 4 GHz cycle after the first reference cycle, in TINY, from the substeps
    that ended one; with the far end at 4.0 GHz a cycle ends within each substep or on its edge."""
    counted = np.round(np.array(charges[loop.SUBSTEPS:]) / TINY)
    return counted[counted != 0]


def voted_charge(bits, position, cycles=20, idle=0.0):
    """Charge the votes put on the filter, with the data samplers at a position within the bit."""
    blocks = loop.Blocks.from_dict(block_table(), FILTER)
    model = loop.Loop.tracking(blocks, 0.0, 5, waveforms=square(bits))
    model.noise = set()
    model.tx_start = model.sample_offsets[0] - position * model.unit_tx
    charges = []
    measured = model.bang_bang

    def counted(*arguments):
        charge, errors = measured(*arguments)
        charges.append(charge)
        return charge, errors

    model.bang_bang = counted
    blocks.votes = lambda up, down: (COUNTS_UP, COUNTS_DOWN, idle)
    model.run(cycles)
    return cycle_counts(charges)


def test_votes_count_pairs_and_pick_the_charge():
    clock = [1, 0] * 64
    # samplers late: each edge sample already holds the next bit, four up votes a cycle
    late = voted_charge(clock, 0.7)
    assert len(late) > 500 and np.all(late == 4)
    # samplers early: four down votes a cycle
    assert np.all(voted_charge(clock, 0.3) == -40)
    # two transitions a 4 GHz cycle, late
    assert np.all(voted_charge([1, 1, 0, 0] * 32, 0.7) == 2)
    # the pump's charge in every cycle, votes or none
    assert np.all(voted_charge([1, 1, 0, 0] * 32, 0.7, idle=100 * TINY) == 102)


def test_vote_charge_follows_the_pump_code():
    blocks = loop.Blocks.from_dict(block_table(), FILTER)
    up, down, idle = blocks.votes(*blocks.pump(0, blocks.vmid))
    assert up == pytest.approx([0.0] + CHARGES) and down == pytest.approx([0.0] + DOWN) and idle == 0.0
    up, down, _ = blocks.votes(*blocks.pump(7, blocks.vmid))
    assert up[2] == pytest.approx(80 * CHARGES[1])
    assert down[3] == pytest.approx(80 * DOWN[2])
    up, down, _ = blocks.votes(*blocks.pump(1, blocks.vmid))
    assert up[4] == pytest.approx(2 * CHARGES[3])


def test_unmeasured_pump_codes_scale_by_their_legs():
    blocks = loop.Blocks.from_dict(block_table(), FILTER)
    assert blocks.pump(1, 0.35) == pytest.approx((1.0e-6, 1.0e-6))
    assert blocks.pump(3, 0.35) == pytest.approx((2.0e-6, 2.0e-6))
    assert blocks.pump(4, 0.35) == pytest.approx((10e-6, 10e-6))
    assert blocks.pump(6, 0.35) == pytest.approx((30e-6, 30e-6))


def test_sampling_position_is_a_circular_mean():
    model = make_loop()
    model.data_record = [(0.0, position, 0.1, 0.0, 1, 1, 0, 0) for position in (0.98, 0.04, 0.96, 0.02)]
    assert (model.sampling_position() + 0.5) % 1.0 - 0.5 == pytest.approx(0.0, abs=1e-9)
    model.data_record = [(0.0, position, 0.1, 0.0, 1, 1, 0, 0) for position in (0.45, 0.55)]
    assert model.sampling_position() == pytest.approx(0.5)


# decisions
def decision_errors(threshold_offsets, level, noise, cycles=300):
    table = block_table()
    table["noise"]["total_rms_v"] = noise
    table["sampler"]["threshold_v"] = [0.0] * len(CODES)
    blocks = loop.Blocks.from_dict(table, FILTER)
    model = loop.Loop.tracking(blocks, 300, 5, offsets=threshold_offsets,
                               waveforms=square(one=level, zero=-level))
    model.noise = {"decision"}
    model.counting = True
    model.run(cycles)
    return model.records()


def test_decisions_against_a_known_level_and_noise():
    normal = lambda x: 0.5 * math.erfc(-x / math.sqrt(2))
    records = decision_errors((0.5e-3, -0.5e-3, 0.0, 0.0), 1e-3, 1e-3)
    wrong = records["sent"] != records["decided"]
    ones = records["sent"] == 1
    for sampler, offset in ((0, 0.5e-3), (1, -0.5e-3), (2, 0.0)):
        mine = records["sampler"] == sampler
        # a one errs below the threshold, a zero above it
        assert wrong[mine & ones].mean() == pytest.approx(normal((offset - 1e-3) / 1e-3), abs=0.012)
        assert wrong[mine & ~ones].mean() == pytest.approx(normal((-1e-3 - offset) / 1e-3), abs=0.012)
    assert np.all(records["level_v"] == pytest.approx(1e-3))
    assert np.all(records["margin_v"][records["sampler"] == 0] == pytest.approx(
        np.where(ones, 0.5e-3, 1.5e-3)[records["sampler"] == 0]))


def test_decisions_without_noise_are_right():
    records = decision_errors((0.0,) * 4, 1e-3, 1e-3, cycles=50)
    assert np.any(records["sent"] != records["decided"])
    table = block_table()
    blocks = loop.Blocks.from_dict(table, FILTER)
    model = loop.Loop.tracking(blocks, 300, 5, waveforms=square(one=1e-3, zero=-1e-3))
    model.noise = set()
    model.counting = True
    model.run(50)
    assert model.errors == 0 and model.bits > 6000


def test_edge_offset_moves_the_edge_decision():
    # all ones at 1 mV: an edge sampler at threshold 1.5 mV reads zero, so every pair votes both ways
    table = block_table()
    table["noise"]["edge_offsets_v"] = [1.5e-3, -1.5e-3, -1.5e-3, -1.5e-3]
    blocks = loop.Blocks.from_dict(table, FILTER)
    model = loop.Loop.tracking(blocks, 0.0, 5, waveforms=square([1] * 127, one=1e-3, zero=-1e-3))
    model.noise = set()
    charges = []
    measured = model.bang_bang

    def counted(*arguments):
        charges.append(measured(*arguments)[0])
        return charges[-1], 0

    model.bang_bang = counted
    blocks.votes = lambda up, down: (COUNTS_UP, COUNTS_DOWN, 0.0)
    model.run(5)
    # edge sampler 0 alone reads zero: one up and one down vote a cycle
    counts = cycle_counts(charges)
    assert len(counts) > 100 and np.all(counts == 1 - 10)


# far-end jitter and records
def test_clock_follows_far_end_sinusoidal_jitter():
    model = loop.Loop.tracking(loop.Blocks.from_dict(block_table(), FILTER), 300, 5, waveforms=square())
    model.noise = set()
    model.run(100)
    model.set_far_end_jitter(sj_ui_pp=0.2, sj_hz=1e6)
    model.counting = True
    model.run(500)
    records = model.records()
    clock = records["clock_phase_ui"] - records["clock_phase_ui"].mean()
    sj = records["sj_phase_ui"]
    assert np.ptp(sj) == pytest.approx(0.2, rel=0.01)
    gain = np.dot(clock, sj) / np.dot(sj, sj)
    assert gain == pytest.approx(1.0, abs=0.15)
    # the data samplers stay in the eye although the far end moves 0.2 UI
    assert model.errors == 0
    assert np.ptp(records["position_ui"]) < 0.3


def test_far_end_random_jitter_spreads_the_positions():
    spreads = {}
    for rj in (0.0, 2e-12):
        model = loop.Loop.tracking(loop.Blocks.from_dict(block_table(), FILTER), 300, 5, waveforms=square())
        model.noise = {"far_end"}
        model.set_far_end_jitter(rj_s=rj)
        model.run(50)
        model.counting = True
        model.run(100)
        spreads[rj] = np.std(model.records()["position_ui"]) * loop.UNIT
    assert spreads[2e-12] == pytest.approx(math.hypot(2e-12, spreads[0.0]), rel=0.15)


def test_tracking_start_holds_lock_on_the_rate():
    blocks = loop.Blocks.from_dict(block_table(), FILTER)
    model = loop.Loop.tracking(blocks, -300, 5, waveforms=square())
    model.counting = True
    cycles = model.run(200)
    assert sum(abs(c.slips) for c in cycles) == 0
    assert model.errors == 0
    assert abs(model.sampling_phase()) < 0.1 * loop.UNIT


def test_no_slips_with_the_clock_edge_on_a_bit_boundary():
    # an aperture of nearly half a UI puts the data clock's edge on the far end's bit boundary
    table = block_table()
    table["sampler"]["aperture_s"] = 0.47 * loop.UNIT
    model = loop.Loop.tracking(loop.Blocks.from_dict(table, FILTER), 300, 5, waveforms=square())
    cycles = model.run(200)
    assert sum(abs(c.slips) for c in cycles) == 0


def test_records_are_empty_before_counting():
    model = make_loop()
    run(model, BB, 5)
    records = model.records()
    assert len(records["time_s"]) == 0 and len(records["clock_phase_ui"]) == 0


# waveform through the front end
def test_waveform_lines_up_with_its_bits():
    table = json.loads((Path(__file__).parent / "cases" / "blocks_tt.json").read_text())
    wave = loop.waveform(table["ctle"], "prbs7")
    middle = wave.level(np.arange(127), wave.centre)
    assert np.all((middle > 0) == (loop.PRBS7 == 1))
    assert 0.3 < wave.centre < 0.7


def unflatten(step):
    step = np.array(step)
    return step[:9].reshape(3, 3), step[9:15].reshape(3, 2), step[15:].reshape(3, 3)


def test_noise_over_a_cycle_matches_its_substeps():
    # the hold steps a whole reference cycle at once, across the switch's fast pole
    blocks = loop.Blocks.from_dict(block_table(), FILTER)
    whole = unflatten(blocks.filter_steps(loop.REFERENCE_PERIOD)[True, True])
    part = unflatten(blocks.filter_steps(loop.REFERENCE_PERIOD / loop.SUBSTEPS)[True, True])
    exact, root = part[0], part[2]
    covariance, step = root @ root.T, exact
    for _ in range(loop.SUBSTEPS - 1):
        covariance = exact @ covariance @ exact.T + root @ root.T
        step = exact @ step
    assert whole[0] == pytest.approx(step, abs=1e-9)
    assert whole[2] @ whole[2].T == pytest.approx(covariance, rel=1e-6, abs=1e-16)


def test_pfd_holds_the_rate_with_the_ring_walking():
    # a walk back over an fb edge, or past one at a substep's boundary, once slipped a cycle
    table = block_table()
    table["ring"]["diffusion_s"] = 4e-15
    model = make_loop(table, quiet=False)
    run(model, Controls(band=5), 50)
    run(model, PFD, 700)
    errors = np.array([frequency_error(c) for c in run(model, PFD, 700)])
    assert np.abs(errors).max() < 3e-3
    assert abs(errors.mean()) < 50e-6


# filter poles from the block run's capacitance on vctrl

def filter_rates(blocks, joined, dt=10e-12):
    """Decay rates of the filter's states, slowest first, from the exact step with the hold open."""
    step = np.array(blocks.filter_steps(dt)[joined, False])
    return np.sort(-np.log(np.abs(np.linalg.eigvals(step[:9].reshape(3, 3))))) / dt


def zero_pole(resistor, c1, c2):
    return (c1 + c2) / (resistor * c1 * c2)


def test_tracking_pole_takes_the_measured_capacitance():
    table = block_table()
    blocks = loop.Blocks.from_dict(table, FILTER)
    tracking = table["lf"]["track_c_f"]
    assert filter_rates(blocks, joined=False)[-1] == pytest.approx(zero_pole(3.3e3, FILTER.c1, tracking), rel=1e-3)


def test_a_c2b_switch_that_never_opens_slows_the_tracking_pole():
    table = block_table()
    table["lf"]["track_c_f"] = 2.6e-12
    table["lf"]["pfd_c_f"] = 2.62e-12
    blocks = loop.Blocks.from_dict(table, FILTER)
    assert filter_rates(blocks, joined=False)[-1] == pytest.approx(zero_pole(3.3e3, FILTER.c1, 2.6e-12), rel=1e-3)


def test_crossed_votes_are_simulated_as_measured():
    table = block_table()
    table["bb"]["charge_c"].update(up=list(DOWN), down=list(CHARGES))
    blocks = loop.Blocks.from_dict(table, FILTER)
    assert blocks.filter.c2 > 0


def test_a_switch_that_never_opens_keeps_c2b_regular():
    table = block_table()
    table["lf"]["track_c_f"] = 2.62e-12
    table["lf"]["pfd_c_f"] = 2.62e-12
    blocks = loop.Blocks.from_dict(table, FILTER)
    assert blocks.filter.c2 == pytest.approx(2.62e-12) and blocks.filter.c2b == pytest.approx(2.62e-15)
    assert np.all(np.isfinite(np.array(blocks.filter_steps(10e-12)[True, False])))
