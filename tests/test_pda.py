import numpy as np
import pytest

from front_ends import LinearFrontEnd
from model import frontend, pda

UNIT = 62.5e-12
PEAK = 500e-12


def cursor_pulse(main, first, second, unit=UNIT):
    """Triangles one UI either side of each cursor: p(PEAK + k T) is cursor k, linear between."""
    time = np.arange(-8 * unit, 40 * unit, 0.05e-12)
    response = np.zeros_like(time)
    for k, size in enumerate((main, first, second)):
        response += size * np.clip(1 - np.abs(time - PEAK - k * unit) / unit, 0, None)
    return time, response


def test_budgets_add_up():
    assert pda.VOLTAGE_BUDGET == pytest.approx(20e-3)
    assert pda.TIMING_BUDGET == pytest.approx(16e-12)


def test_unit_interval_at_the_offset():
    assert pda.unit_interval(300) == pytest.approx(62.5e-12 / 1.0003)
    assert pda.unit_interval(0) == pytest.approx(62.5e-12)


def test_height_and_width_of_known_cursors():
    # At the peak: 0.3 - 0.06 - 0.03 = 0.21. A fraction s of a UI late the cursors are
    # 0.3 s (pre), 0.3 - 0.24 s, 0.06 - 0.09 s and -0.03 (1 - s), so h = 0.21 - 0.42 s and
    # h = 0.04 at s = 0.40476. A fraction s early, h = 0.21 - 0.48 s up to s = 1/3 where the
    # second post-cursor changes sign, then h = 0.27 - 0.66 s, and h = 0.04 at s = 0.34848.
    time, response = cursor_pulse(0.3, 0.06, -0.03)
    eye = pda.eye(time, response, UNIT)
    assert eye["height_v"] == pytest.approx(0.21, abs=1e-6)
    assert eye["best_s"] == pytest.approx(PEAK, abs=0.2e-12)
    assert eye["width_s"] == pytest.approx((0.40476 + 0.34848) * UNIT, abs=0.1e-12)


def test_a_swapped_cursor_sign_shows_in_the_width():
    # -0.06 instead of 0.06: late h = 0.21 - 0.6 s, 0.04 at s = 0.28333; early h stays 0.21
    # to s = 1/6, then 0.33 - 0.72 s, 0.04 at s = 0.40278.
    time, response = cursor_pulse(0.3, -0.06, -0.03)
    eye = pda.eye(time, response, UNIT)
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
    eye = pda.eye(time, response, UNIT)
    assert eye["height_v"] == pytest.approx(0.01, abs=1e-6)
    assert eye["width_s"] == 0


def test_margins_of_known_eyes():
    time, response = cursor_pulse(0.3, 0.06, -0.03)
    eye = pda.eye(time, response, UNIT)
    margins = pda.margins(eye["height_v"], eye["width_s"], UNIT)
    assert margins["voltage_margin_mv"] == pytest.approx(170.0, abs=1e-3)
    assert margins["timing_margin_ui"] == pytest.approx(0.75324 - 16 / 62.5, abs=0.002)
    low = pda.margins(0.030, 10e-12, UNIT)
    assert low["voltage_margin_mv"] == pytest.approx(-10.0)
    assert low["timing_margin_ui"] == pytest.approx(-6 / 62.5)


def test_the_loop_dither_replaces_the_budgeted_one():
    wide = pda.margins(0.1, 40e-12, UNIT, dither=1e-12)
    narrow = pda.margins(0.1, 40e-12, UNIT, dither=5e-12)
    assert wide["timing_margin_ui"] == pytest.approx(26 / 62.5)
    assert narrow["timing_margin_ui"] == pytest.approx(22 / 62.5)
    assert wide["voltage_margin_mv"] == narrow["voltage_margin_mv"]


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
