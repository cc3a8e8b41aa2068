import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import plot_bathtub, plot_training

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "logic" / "bench"))
import closed_loop  # noqa: E402

ASSUMED = {"residual_offset_mv": 10.0, "noise_rms_mv": 1.0, "sensitivity_mv": 3.0, "random_jitter_ps": 0.5}
PHASES = np.linspace(-40e-12, 40e-12, 801)


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# bathtub estimate

def test_flat_opening_gives_the_noise_tail_of_the_half_eye():
    # 40 mV open: 20 mV half eye less 13 mV leaves 7 sigma
    rate = plot_bathtub.error_rate(PHASES, np.full_like(PHASES, 40e-3), [0.0], ASSUMED)
    assert rate[0] == pytest.approx(q(7), rel=1e-3)


def test_jitter_spreads_a_wall_by_its_sigma():
    # wide open inside +-10 ps, shut outside; 1.5 ps from a wall is 3 jitter sigmas
    phases = np.linspace(-40e-12, 40e-12, 80001)
    opening = np.where(np.abs(phases) <= 10e-12, 0.3, -0.3)
    rate = plot_bathtub.error_rate(phases, opening, [8.5e-12, -8.5e-12, 0.0], ASSUMED)
    assert rate[0] == pytest.approx(q(3), rel=0.05)
    assert rate[1] == pytest.approx(q(3), rel=0.05)
    assert rate[2] < 1e-20


def test_the_open_side_has_the_lower_rate():
    opening = np.clip(0.2 - 0.02 * np.abs(PHASES) / 1e-12, -0.3, None)
    late = np.where(PHASES > 0, 0.1, 0.0)
    for tilted in (opening + late, opening - late):
        early, after = plot_bathtub.error_rate(PHASES, tilted, [-8e-12, 8e-12], ASSUMED)
        assert (early > after) == (tilted[PHASES > 0].mean() > tilted[PHASES < 0].mean())


def test_width_at_the_target_rate():
    at = np.linspace(-30e-12, 30e-12, 601)
    rate = np.where(np.abs(at) <= 12e-12, 1e-15, 1e-3)
    assert plot_bathtub.opening_width(at, rate, 0.0) == pytest.approx(24e-12, abs=0.2e-12)
    assert plot_bathtub.opening_width(at, np.full_like(at, 1e-3), 0.0) == 0.0


@pytest.mark.parametrize("phases, opening, at", [
    (PHASES[::-1], np.zeros_like(PHASES), [0.0]),
    (PHASES, np.full_like(PHASES, np.nan), [0.0]),
    (PHASES, np.zeros(5), [0.0]),
    (PHASES, np.zeros_like(PHASES), [60e-12]),
])
def test_garbled_openings_fail(phases, opening, at):
    with pytest.raises(plot_bathtub.BathtubError):
        plot_bathtub.error_rate(phases, opening, at, ASSUMED)


# training trace

def test_state_names_come_from_the_sequencer():
    names = plot_training.state_names()
    assert names[1] == "Reset" and names[7] == "Track"


def test_a_file_without_the_enum_fails(tmp_path):
    path = tmp_path / "seq.sv"
    path.write_text("module m; endmodule\n")
    with pytest.raises(plot_training.TraceError):
        plot_training.state_names(path)


def trace_file(tmp_path, columns):
    path = tmp_path / "trace.json"
    path.write_text(json.dumps({"reference_period_s": 8e-9, "reset_cycle": 8, "tx_ppm": 300.0,
                                "columns": columns}))
    return path


def test_trace_reads_with_time_from_reset(tmp_path):
    columns = {name: [0, 1] for name in plot_training.COLUMNS}
    columns["cycle"] = [8, 133]
    columns["pfd_error_ps"] = [None, 2.0]
    trace, tx_ppm = plot_training.read_trace(trace_file(tmp_path, columns))
    assert trace["time_us"].tolist() == pytest.approx([0.0, 1.0])
    assert math.isnan(trace["pfd_error_ps"][0]) and tx_ppm == 300.0


def test_short_or_missing_trace_columns_fail(tmp_path):
    columns = {name: [0, 1] for name in plot_training.COLUMNS}
    columns["band"] = [0]
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(trace_file(tmp_path, columns))
    del columns["band"]
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(trace_file(tmp_path, columns))
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(tmp_path / "none.json")


def bench_at(phase, divider_start=0.0, edges=()):
    model = SimpleNamespace(phase=phase, divider_start=divider_start, edge_phases=list(edges),
                            frequency=lambda band: 4e9)
    return SimpleNamespace(model=model)


@pytest.mark.parametrize("phase, expected", [(32 * 5 + 1, -250.0), (32 * 5 - 1, 250.0), (32 * 5, 0.0)])
def test_pfd_error_is_feedback_less_ref(phase, expected):
    # one VCO cycle (250 ps) past a feedback edge at the ref edge: feedback came first
    controls = SimpleNamespace(hold_mid=False, sel_bb=False, band=7)
    error = closed_loop.Bench.pfd_error(bench_at(phase), controls)
    assert error == pytest.approx(expected, abs=1e-9)


def test_pfd_error_is_absent_in_hold_and_bang_bang():
    for hold, bang_bang in ((True, False), (False, True)):
        controls = SimpleNamespace(hold_mid=hold, sel_bb=bang_bang, band=7)
        assert closed_loop.Bench.pfd_error(bench_at(33.0), controls) is None


def test_edge_error_averages_the_cycle_only():
    bench = bench_at(0.0, edges=[9e-12, 2e-12, 4e-12])
    assert closed_loop.Bench.edge_error(bench, 1) == pytest.approx(3.0)
    assert closed_loop.Bench.edge_error(bench, 3) is None
