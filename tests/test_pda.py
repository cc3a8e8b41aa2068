import json
from pathlib import Path

import numpy as np
import pytest

from front_ends import LinearFrontEnd
from model import frontend, pda, run

UNIT = 62.5e-12
PEAK = 500e-12
CASES = Path(__file__).resolve().parent / "cases"


def cursor_pulse(main, first, second, unit=UNIT):
    """Triangles one UI either side of each cursor: p(PEAK + k T) is cursor k, linear between."""
    time = np.arange(-8 * unit, 40 * unit, 0.05e-12)
    response = np.zeros_like(time)
    for k, size in enumerate((main, first, second)):
        response += size * np.clip(1 - np.abs(time - PEAK - k * unit) / unit, 0, None)
    return time, response


def block_parameters(**changes):
    """Block figures of a made-up corner: 1.5 mV rms noise, 2.5 mV sensitivity, 4 ps aperture."""
    spacing = [0.0, 0.1e-12, -0.5e-12, 0.1e-12, 0.1e-12, 0.1e-12, 0.2e-12, 0.1e-12]
    parameters = {"noise": {"total_rms_v": 1.5e-3, "sensitivity_v": 2.5e-3, "aperture_width_s": 4e-12},
                  "clock": {"spacing_error_s": spacing, "duty": [0.49] * 8}}
    for key, value in changes.items():
        block, name = key.split("__")
        if value is None:
            del parameters[block][name]
        else:
            parameters[block][name] = value
    return parameters


def known_budget():
    return pda.Budget.measured(block_parameters()).with_loop(0.6e-12, 3e-12, 1e-12)


def test_budgets_add_up():
    # 10 + 7 x 1.5 + 2.5 mV; 14.1 x 0.6 + 1.2 (data phase 2 at -0.5 ps, edges at +0.1 ps)
    # + 3 + 4 + 1 ps
    budget = known_budget()
    assert budget.voltage_v == pytest.approx(23e-3)
    assert budget.spacing_s == pytest.approx(1.2e-12)
    assert budget.timing_s == pytest.approx(17.66e-12)
    terms = budget.figures()
    assert terms["budget_noise_mv"] == pytest.approx(10.5)
    assert terms["budget_rj_ps"] == pytest.approx(8.46)
    assert terms["budget_offset_mv"] + terms["budget_noise_mv"] + terms["budget_sensitivity_mv"] \
        == pytest.approx(terms["budget_voltage_mv"])
    assert sum(terms[f"budget_{name}_ps"] for name in ("rj", "spacing", "dither", "aperture", "tracking")) \
        == pytest.approx(terms["budget_timing_ps"])


def test_spacing_takes_the_worst_data_phase_against_the_edge_phases():
    # data phases 0, -0.5, 0.1, 0.2 ps against edges at 0.1 ps: worst 0.6 ps, twice
    errors = [0.0, 0.1e-12, -0.5e-12, 0.1e-12, 0.1e-12, 0.1e-12, 0.2e-12, 0.1e-12]
    assert pda.phase_spacing(errors) == pytest.approx(1.2e-12)
    late = [0.0, 0.1e-12, 0.1e-12, 0.1e-12, -0.5e-12, 0.1e-12, 0.2e-12, 0.1e-12]
    assert pda.phase_spacing(late) == pytest.approx(1.2e-12)
    # the same errors on the edge phases instead hardly move the data samplers against each other
    swapped = [0.1e-12, 0.0, 0.1e-12, -0.5e-12, 0.1e-12, 0.1e-12, 0.1e-12, 0.2e-12]
    assert pda.phase_spacing(swapped) == pytest.approx(0.3e-12)
    with pytest.raises(pda.PdaError):
        pda.phase_spacing(errors[:7])


@pytest.mark.parametrize("change", [
    {"noise__total_rms_v": None}, {"noise__sensitivity_v": None}, {"noise__aperture_width_s": None},
    {"clock__spacing_error_s": None}, {"noise__total_rms_v": float("nan")}, {"noise__total_rms_v": "1e-3"},
    {"noise__total_rms_v": True}, {"noise__sensitivity_v": -1e-3}, {"noise__aperture_width_s": 0.0},
    {"clock__spacing_error_s": [0.0, float("inf")] * 4}, {"clock__spacing_error_s": []}])
def test_missing_or_garbled_block_figures_fail(change):
    with pytest.raises(pda.PdaError):
        pda.Budget.measured(block_parameters(**change))


def test_margins_need_the_loop_terms():
    budget = pda.Budget.measured(block_parameters())
    assert budget.voltage_v == pytest.approx(23e-3)
    with pytest.raises(pda.PdaError):
        pda.margins(0.1, 40e-12, UNIT, budget)
    with pytest.raises(pda.PdaError):
        budget.with_loop(float("nan"), 3e-12, 1e-12)
    with pytest.raises(pda.PdaError):
        budget.with_loop(0.6e-12, -3e-12, 1e-12)


def test_unit_interval_at_the_offset():
    assert pda.unit_interval(300) == pytest.approx(62.5e-12 / 1.0003)
    assert pda.unit_interval(0) == pytest.approx(62.5e-12)


def test_height_and_width_of_known_cursors():
    # At the peak: 0.3 - 0.06 - 0.03 = 0.21. A fraction s of a UI late the cursors are
    # 0.3 s (pre), 0.3 - 0.24 s, 0.06 - 0.09 s and -0.03 (1 - s), so h = 0.21 - 0.42 s and
    # h = 0.04 at s = 0.40476. A fraction s early, h = 0.21 - 0.48 s up to s = 1/3 where the
    # second post-cursor changes sign, then h = 0.27 - 0.66 s, and h = 0.04 at s = 0.34848.
    time, response = cursor_pulse(0.3, 0.06, -0.03)
    eye = pda.eye(time, response, UNIT, level=0.04)
    assert eye["height_v"] == pytest.approx(0.21, abs=1e-6)
    assert eye["best_s"] == pytest.approx(PEAK, abs=0.2e-12)
    assert eye["width_s"] == pytest.approx((0.40476 + 0.34848) * UNIT, abs=0.1e-12)


def test_a_swapped_cursor_sign_shows_in_the_width():
    # -0.06 instead of 0.06: late h = 0.21 - 0.6 s, 0.04 at s = 0.28333; early h stays 0.21
    # to s = 1/6, then 0.33 - 0.72 s, 0.04 at s = 0.40278.
    time, response = cursor_pulse(0.3, -0.06, -0.03)
    eye = pda.eye(time, response, UNIT, level=0.04)
    assert eye["height_v"] == pytest.approx(0.21, abs=1e-6)
    assert eye["width_s"] == pytest.approx((0.28333 + 0.40278) * UNIT, abs=0.1e-12)


def test_a_doubled_cursor_shows():
    time, response = cursor_pulse(0.3, 0.12, -0.03)
    assert pda.eye(time, response, UNIT)["height_v"] == pytest.approx(0.15, abs=1e-6)
    time, response = cursor_pulse(0.6, 0.12, -0.06)
    assert pda.eye(time, response, UNIT)["height_v"] == pytest.approx(0.42, abs=1e-6)


def test_worst_cursor_counts_in_either_order():
    early = pda.eye(*cursor_pulse(0.3, 0.08, 0.02), UNIT)["height_v"]
    late = pda.eye(*cursor_pulse(0.3, 0.02, 0.08), UNIT)["height_v"]
    assert early == pytest.approx(0.2, abs=1e-6)
    assert late == pytest.approx(0.2, abs=1e-6)


def test_shut_eye_has_no_width():
    time, response = cursor_pulse(0.1, 0.07, -0.02)
    eye = pda.eye(time, response, UNIT, level=0.04)
    assert eye["height_v"] == pytest.approx(0.01, abs=1e-6)
    assert eye["width_s"] == 0


def test_width_is_taken_at_the_given_level():
    time, response = cursor_pulse(0.3, 0.06, -0.03)
    assert "width_s" not in pda.eye(time, response, UNIT)
    # h = 0.21 - 0.42 s late and 0.21 - 0.48 s early (to s = 1/3): 0.1 V at s = 0.26190 and 0.22917
    assert pda.eye(time, response, UNIT, level=0.1)["width_s"] == pytest.approx(
        (0.26190 + 0.22917) * UNIT, abs=0.1e-12)


def test_margins_of_known_eyes():
    time, response = cursor_pulse(0.3, 0.06, -0.03)
    budget = known_budget()
    eye = pda.eye(time, response, UNIT, level=2 * budget.voltage_v)
    margins = pda.margins(eye["height_v"], eye["width_s"], UNIT, budget)
    # h = 0.046 at s = 0.39048 late and 0.34848 + 0.006 / 0.66 early
    assert margins["voltage_margin_mv"] == pytest.approx(164.0, abs=1e-3)
    assert margins["timing_margin_ui"] == pytest.approx(
        0.39048 + 0.33939 - 17.66 / 62.5, abs=0.002)
    assert margins["budget_timing_ps"] == pytest.approx(17.66)
    low = pda.margins(0.030, 10e-12, UNIT, budget)
    assert low["voltage_margin_mv"] == pytest.approx(-16.0)
    assert low["timing_margin_ui"] == pytest.approx(-7.66 / 62.5)


def test_each_loop_term_comes_off_the_width():
    budget = pda.Budget.measured(block_parameters())
    base = pda.margins(0.1, 40e-12, UNIT, budget.with_loop(0.0, 0.0, 0.0))["timing_margin_ui"]
    for terms, cost in (((1e-12, 0, 0), 14.1e-12), ((0, 1e-12, 0), 1e-12), ((0, 0, 1e-12), 1e-12)):
        margin = pda.margins(0.1, 40e-12, UNIT, budget.with_loop(*terms))["timing_margin_ui"]
        assert margin == pytest.approx(base - cost / UNIT)
    assert base == pytest.approx((40e-12 - 5.2e-12) / UNIT)


def test_the_model_bench_takes_the_loop_terms_from_its_runs():
    budget = pda.Budget.measured(block_parameters())
    figures = {"pda_height_mv": 100.0, "pda_width_ui": 0.64, "pda_middle_ui": 0.5, "rj_ps": 0.5,
               "dither_quiet_ps": 3.0}
    for plus, minus in ((-0.4, 0.3), (0.3, -0.4)):
        runs = {"plus": {"dither_ps": 9.0, "sampling_position_ui": 0.5 + plus / 62.5},
                "minus": {"dither_ps": 8.0, "sampling_position_ui": 0.5 + minus / 62.5}}
        result = run.margin_figures(figures, budget, runs, UNIT)
        assert result["budget_dither_ps"] == pytest.approx(3.0)
        assert result["budget_tracking_ps"] == pytest.approx(0.8)
        assert result["budget_rj_ps"] == pytest.approx(7.05)
        assert result["voltage_margin_mv"] == pytest.approx(54.0)
        assert result["timing_margin_ui"] == pytest.approx(0.64 - (7.05 + 1.2 + 3 + 4 + 0.8) / 62.5)
    # a position across the UI's end from the middle is near it
    wrapped = dict(figures, pda_middle_ui=0.98)
    for position in (0.02, 0.94):
        runs = {"plus": {"sampling_position_ui": position}, "minus": {"sampling_position_ui": 0.98}}
        assert run.margin_figures(wrapped, budget, runs, UNIT)["budget_tracking_ps"] == pytest.approx(5.0)
    for name in ("rj_ps", "dither_quiet_ps"):
        without = {key: value for key, value in figures.items() if key != name}
        with pytest.raises(run.ModelError, match=name):
            run.margin_figures(without, budget, runs, UNIT)
    with pytest.raises(run.ModelError):
        run.margin_figures(dict(figures, dither_quiet_ps=float("nan")), budget, runs, UNIT)
    for name, value in (("plus", float("nan")), ("minus", float("nan")), ("plus", None)):
        broken = {run_name: dict(values) for run_name, values in runs.items()}
        broken[name]["sampling_position_ui"] = value
        with pytest.raises(run.ModelError):
            run.margin_figures(figures, budget, broken, UNIT)
    del broken["plus"]["sampling_position_ui"]
    with pytest.raises(run.ModelError):
        run.margin_figures(figures, budget, broken, UNIT)


def test_the_span_ends_sit_around_the_peak():
    time, response = cursor_pulse(0.3, 0.06, -0.03)
    eye = pda.eye(time, response, UNIT, level=0.04)
    # 0.34848 UI before the peak to 0.40476 after it
    assert eye["low_s"] == pytest.approx(PEAK - 0.34848 * UNIT, abs=0.1e-12)
    assert eye["high_s"] == pytest.approx(PEAK + 0.40476 * UNIT, abs=0.1e-12)


def test_pulse_of_a_known_front_end():
    # A UI of 1.2 V through a 20 ps lag: the peak is 0.25 x 1.2 x (1 - exp(-T / tau)) less
    # what the linear 25 ps edges cost, and the idle level is 0.25 x -0.6.
    time, response, idle = pda.pulse_response(LinearFrontEnd(), UNIT)
    assert idle == pytest.approx(-0.15)
    assert response.min() > -1e-9
    assert np.all(response[time < 0] == pytest.approx(0.0, abs=1e-12))
    upper = 0.3 * (1 - np.exp(-UNIT / 20e-12))
    assert 0.8 * upper < response.max() < upper


def test_no_positive_peak_fails():
    with pytest.raises(pda.PdaError):
        pda.pulse_response(LinearFrontEnd(gain=-0.25), UNIT)


def test_transmitter_levels_and_edges():
    time, source = frontend.transmitter([1, 0, 0], UNIT, 0.25e-12, start=100e-12, tail=0.1e-9)
    assert source[0] == pytest.approx(-0.6)
    assert np.interp(100e-12 + 12.5e-12, time, source) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(100e-12 + 40e-12, time, source) == pytest.approx(0.6)
    assert np.interp(100e-12 + UNIT + 30e-12, time, source) == pytest.approx(-0.6)


def test_garbled_bits_fail():
    with pytest.raises(ValueError):
        frontend.transmitter([0, 2, 1], UNIT, 0.25e-12)
    with pytest.raises(ValueError):
        frontend.transmitter([], UNIT, 0.25e-12)


# the CTLE's measurement, parsed from made-up ngspice output

class FakeCorner:
    def __init__(self, folder):
        self.folder = folder
        self.name = "tt"
        self.netlist = folder / "cells.spice"


class FakeRunner:
    """Writes a known .ac table instead of running ngspice."""

    def __init__(self, folder, log, table):
        self.corner = FakeCorner(folder)
        self.log, self.table = log, table
        self.cpu = 0.0

    def includes(self, lane=False):
        return ""

    def execute(self, name, deck):
        if self.table is not None:
            (self.corner.folder / f"{name}.txt").write_text(self.table)
        return self.log


LOG = "output_cm_v = 0.51\nmid_cm_v = 0.45\ninput_cm_v = 0.49\nbias_ua = 10.2\n"


def ac_table(points=frontend.AC_POINTS * 5 + 1, stop=frontend.AC_STOP):
    """Pads at 0.2 V a side, a stage-1 zero at 1 GHz and a pole at 10 GHz, stage 2 a gain of 0.8."""
    frequency = np.logspace(6, np.log10(stop), points)
    pads = np.full_like(frequency, 0.2, dtype=complex)
    middle = 2 * pads * (1 + 1j * frequency / 1e9) / (1 + 1j * frequency / 1e10)
    out = 0.8 * middle
    rows = []
    for f, columns in zip(frequency, zip(pads, -pads, middle, out)):
        values = []
        for value in columns:
            values += [f, value.real, f, value.imag]
        rows.append(" ".join(f"{v:.12e}" for v in values))
    return "\n".join(rows) + "\n"


def test_boost_and_gain_of_a_known_response(tmp_path):
    ctle = frontend.small_signal(FakeRunner(tmp_path, LOG, ac_table()))
    expected = 20 * np.log10(abs((1 + 8j) / (1 + 0.8j)) / abs((1 + 1e-3j) / (1 + 1e-4j)))
    assert ctle["boost_db"] == pytest.approx(expected, abs=0.01)
    assert ctle["dc_gain_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-4)
    assert ctle["output_cm_v"] == pytest.approx(0.51)
    # 0.5 V behind 50 ohm gives 0.2 V: 0.3 V / 50 ohm into 0.2 V is 30 mS with the pad taken off
    assert ctle["load_re"][0] == pytest.approx(0.03)
    pad = 2 * np.pi * frontend.AC_STOP * frontend.PAD
    assert ctle["load_im"][-1] == pytest.approx(-pad, rel=1e-6)
    assert ctle["stage2_re"][0] == pytest.approx(0.8)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(frontend.SpiceError, match="output_cm_v"):
        log = "mid_cm_v = 0.45\ninput_cm_v = 0.49\nbias_ua = 10.2\n"
        frontend.small_signal(FakeRunner(tmp_path, log, ac_table()))


def test_short_or_missing_sweep_fails(tmp_path):
    with pytest.raises(frontend.SpiceError):
        frontend.small_signal(FakeRunner(tmp_path, LOG, ac_table(points=150, stop=1e10)))
    with pytest.raises(frontend.SpiceError):
        frontend.small_signal(FakeRunner(tmp_path, LOG, None))
    with pytest.raises(frontend.SpiceError):
        frontend.small_signal(FakeRunner(tmp_path, LOG, ac_table().replace("e-0", "x-0", 3)))


def test_falling_transfer_fails(tmp_path):
    steps = int(round(2 * frontend.SWEEP_LIMIT / frontend.SWEEP_STEP)) + 1
    inputs = np.linspace(-frontend.SWEEP_LIMIT, frontend.SWEEP_LIMIT, steps)
    rising = "\n".join(f"{x:.6e} {np.tanh(x):.9e}" for x in inputs) + "\n"
    falling = "\n".join(f"{x:.6e} {-np.tanh(x):.9e}" for x in inputs) + "\n"
    runner = FakeRunner(tmp_path, "", rising)
    netlist = ".subckt ctle tp tn op on vdd vss\nr1 mid_p mid_n 1k\n.ends ctle\n"
    (tmp_path / "cells.spice").write_text(netlist)
    table = frontend.transfer(runner, 1, 0.45)
    assert table["out_v"][-1] == pytest.approx(np.tanh(0.8))
    runner.table = falling
    with pytest.raises(frontend.SpiceError, match="rise"):
        frontend.transfer(runner, 1, 0.45)
    runner.table = rising.split("\n", 5)[-1]
    with pytest.raises(frontend.SpiceError, match="sweep points"):
        frontend.transfer(runner, 2, 0.45)


def test_probe_needs_the_ctle_and_its_stage_nodes():
    good = ".subckt ctle tp tn op on vdd vss\nr1 vdd mid_p 1k\nr2 vdd mid_n 1k\n.ends ctle\n"
    probe = frontend.probe_subckt("* other\n" + good)
    assert probe.splitlines()[0] == ".subckt ctle_probe tp tn op on vdd vss mid_p mid_n"
    assert "r1 vdd mid_p 1k" in probe and probe.endswith(".ends ctle_probe")
    with pytest.raises(frontend.SpiceError):
        frontend.probe_subckt(good.replace("ctle", "ctl2"))
    with pytest.raises(frontend.SpiceError):
        frontend.probe_subckt(good.replace("mid_n", "mid_x"))


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_block_parameters_give_the_budgets(corner):
    parameters = json.loads((CASES / f"blocks_{corner}.json").read_text())
    budget = pda.Budget.measured(parameters)
    assert 20e-3 < budget.voltage_v < 60e-3
    assert 0 < budget.spacing_s < 5e-12
    assert 1e-12 < budget.aperture_s < 40e-12
