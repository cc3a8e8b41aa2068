import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import plot_bathtub, plot_eye, plot_layout, plot_training, results_table

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "logic" / "bench"))
import closed_loop  # noqa: E402

def jitter_file(tmp_path, corner="tt", offsets=(-0.5, -0.25, 0.0, 0.25, 0.5), rates=(0.5, 1e-6, 1e-20, 1e-14, 0.5)):
    path = tmp_path / f"jitter_{corner}.json"
    path.write_text(json.dumps({"corner": corner, "bathtub": {"offset_ui": list(offsets), "rate": list(rates)},
                                "assumed": {"noise_rms_v": 3.3e-3, "random_jitter_s": 1e-12}}))
    return path


# bathtub

def test_bathtub_width_at_the_target_rate():
    offsets = np.linspace(-0.5, 0.5, 65)
    rates = np.where(np.abs(offsets) <= 0.2, 1e-15, 1e-3)
    assert plot_bathtub.width(offsets, rates) == pytest.approx(0.375, abs=1e-9)
    assert plot_bathtub.width(offsets, np.full_like(offsets, 1e-3)) == 0.0


def test_bathtub_width_is_taken_about_offset_zero():
    offsets = np.linspace(-0.5, 0.5, 65)
    rates = np.where(offsets > 0.1, 1e-15, 1e-3)
    assert plot_bathtub.width(offsets, rates) == 0.0
    assert plot_bathtub.width(offsets, rates[::-1]) == 0.0


def test_bathtub_reads_a_jitter_file(tmp_path):
    curve = plot_bathtub.read(jitter_file(tmp_path))
    assert curve["corner"] == "tt" and curve["noise_v"] == 3.3e-3 and len(curve["rate"]) == 5


@pytest.mark.parametrize("offsets, rates", [
    ((0.5, 0.0, -0.5), (0.5, 1e-20, 0.5)),
    ((-0.5, 0.0, 0.5), (0.5, float("nan"), 0.5)),
    ((-0.5, 0.0, 0.5), (0.5, 2.0, 0.5)),
    ((-0.5, 0.5), (0.5, 0.5)),
])
def test_garbled_bathtubs_fail(tmp_path, offsets, rates):
    with pytest.raises(plot_bathtub.BathtubError):
        plot_bathtub.read(jitter_file(tmp_path, offsets=offsets, rates=rates))


def test_a_missing_jitter_file_fails(tmp_path):
    with pytest.raises(plot_bathtub.BathtubError):
        plot_bathtub.read(tmp_path / "none.json")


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


# eye and routed-logic pictures name their run

def lane_run(tmp_path):
    from test_results_table import project
    top = project(tmp_path)
    unit = 62.5e-12
    time = np.linspace(0, 20 * unit, 401)
    wave = 0.15 * np.sign(np.sin(np.pi * time / unit + 0.3))
    for height, corner in zip((281.0, 275.0, 262.0), ("tt", "slow", "fast")):
        folder = top / "build" / "signoff" / "rx" / "spec" / "lane" / corner
        (folder / "lane.txt").write_text("".join(f"{t:.6e} {v:.6e} {t:.6e} {-v:.6e}\n"
                                                 for t, v in zip(time, wave)))
        (folder / "lane.json").write_text(json.dumps({
            "corner": corner, "unit": unit, "centre": 0.0, "window": [unit, 19 * unit], "waves": ["op", "on"],
            "figures": {"bits": 128, "eye_height_mv": height, "eye_width_ui": 0.64, "errors": 0}}))
    return top


def test_eye_of_a_signoff_run_names_that_run(tmp_path):
    from test_results_table import head
    top = lane_run(tmp_path)
    run_folder = top / "build" / "signoff" / "rx"
    assert plot_eye.lane_folders(run_folder) == [run_folder / "spec" / "lane" / corner
                                                 for corner in ("tt", "slow", "fast")]
    run = results_table.Run(run_folder / "spec" / "lane" / "tt")
    lane = json.loads((run_folder / "spec" / "lane" / "tt" / "lane.json").read_text())
    title = plot_eye.title(run, lane["figures"], "tt")
    assert f"sign-off run of commit {head(top)}, SIGNOFF FAIL" in title and "281 mV" in title
    out = plot_eye.plot(run_folder / "spec" / "lane" / "tt", run, tmp_path)
    assert out == tmp_path / "eye_tt.png" and out.read_bytes()[:4] == b"\x89PNG"


def test_eye_needs_a_lane_run_at_every_corner(tmp_path):
    with pytest.raises(results_table.TableError):
        plot_eye.lane_folders(tmp_path)
    top = lane_run(tmp_path)
    run_folder = top / "build" / "signoff" / "rx"
    (run_folder / "spec" / "lane" / "slow" / "lane.json").unlink()
    with pytest.raises(results_table.TableError, match="slow"):
        plot_eye.lane_folders(run_folder)


def test_routed_layout_found_by_hand_and_in_a_signoff_run(tmp_path):
    by_hand = tmp_path / "flow" / plot_layout.GDS
    by_hand.parent.mkdir(parents=True)
    by_hand.write_text("")
    assert plot_layout.find_gds(tmp_path / "flow") == by_hand
    in_run = tmp_path / "rx" / "spec" / "flow" / "tt" / "flow" / plot_layout.GDS
    in_run.parent.mkdir(parents=True)
    in_run.write_text("")
    assert plot_layout.find_gds(tmp_path / "rx") == in_run
    with pytest.raises(plot_layout.LayoutError):
        plot_layout.find_gds(tmp_path)


def test_layout_picture_gets_title_and_key(tmp_path):
    import matplotlib.image
    top = lane_run(tmp_path)
    run = results_table.Run(top / "build" / "signoff" / "rx")
    picture, box = tmp_path / "drawn.png", tmp_path / "box.json"
    matplotlib.image.imsave(picture, np.ones((90, 90, 3)))
    box.write_text(json.dumps({"box_um": [-1.0, -1.0, 37.3, 37.3], "layers": ["M3 drawing", "Die Area"]}))
    out = plot_layout.frame(picture, box, run, tmp_path / "routed_logic.png")
    assert out.read_bytes()[:4] == b"\x89PNG"
    assert [label for label, _ in plot_layout.legend_entries()] == ["M3", "M4", "M5", "M6", "M7", "die area"]
    assert plot_layout.legend_entries(["Die Area", "M5 drawing"]) == [("M5", "#4cb050"),
                                                                      ("die area", "#909090")]
