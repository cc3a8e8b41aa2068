import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import results_table  # noqa: E402

ROW = {"name": "eye_height", "min": 40, "unit": "mV", "corners": ["slow"],
       "about": "transistors (schematic): eye height"}


def write(path, text):
    path.write_text(text)
    return path


def test_values_read_by_row_and_corner(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                 "eye_height,slow,374.675,mV,schematic\nvco_band,tt,52.3,%,schematic\n")
    values = results_table.read_values(path)
    assert values[("eye_height", "slow")] == pytest.approx(374.675)
    assert values[("vco_band", "tt")] == pytest.approx(52.3)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError):
        results_table.read_values(write(tmp_path / "values.csv", "name;value\nx;1\n"))
    with pytest.raises(ValueError):
        results_table.read_values(write(tmp_path / "values.csv", "row,where,value\neye,tt,wide\n"))
    with pytest.raises(FileNotFoundError):
        results_table.read_values(tmp_path / "missing.csv")


def test_limits_on_both_sides():
    band = {"name": "vco_band", "min": 20, "max": 80, "unit": "%"}
    assert results_table.met(band, 52.3)
    assert not results_table.met(band, 19.9)
    assert not results_table.met(band, 80.1)
    assert not results_table.met(ROW, 39.0)
    assert results_table.met(ROW, 41.0)


def test_cells_mark_misses_and_open_rows():
    assert results_table.cells(ROW, {("eye_height", "slow"): 30.0}, set()) == ["", "30.0 (missed)", ""]
    assert results_table.cells(ROW, {}, {"eye_height"}) == ["", "open", ""]
    assert results_table.cells(ROW, {}, set()) == ["", "not run", ""]


def test_pending_spec_rows_only(tmp_path):
    path = write(tmp_path / "pending", "# header\nrx:spec:setup_slack   the flow misses\n"
                 "wire_study   not run yet\nrx:faults:x   some reason\n")
    assert results_table.read_pending(path) == {"setup_slack"}


def test_readme_block_replaced_once():
    text = f"top\n{results_table.README_START}\nold\n{results_table.README_END}\nbottom\n"
    assert results_table.replace_block(text, "new") == "top\nnew\nbottom\n"
    with pytest.raises(ValueError):
        results_table.replace_block("no markers", "new")
