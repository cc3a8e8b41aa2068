import hashlib
import json
import shutil
import subprocess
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


# one sign-off run, from tests/cases/signoff_run

CASES = Path(__file__).resolve().parent / "cases" / "signoff_run"
ROOT = Path(__file__).resolve().parent.parent


def git(top, *args):
    subprocess.run(["git", "-C", str(top), "-c", "user.name=pytest", "-c", "user.email=pytest@localhost",
                    "-c", "commit.gpgsign=false", *args], check=True, capture_output=True)


def project(tmp_path, vwin="* vctrl window\n"):
    """A repository with one committed circuit and the case run in build/signoff/rx."""
    top = tmp_path / "project"
    (top / "circuits").mkdir(parents=True)
    (top / "circuits" / "vwin.sp").write_text(vwin)
    (top / "doc").mkdir()
    (top / "doc" / "notes.rst").write_text("notes\n")
    git(top, "init", "-q")
    git(top, "add", "-A")
    git(top, "commit", "-q", "-m", "case")
    shutil.copytree(CASES, top / "build" / "signoff" / "rx")
    return top


def head(top):
    return subprocess.run(["git", "-C", str(top), "rev-parse", "--short=7", "HEAD"], check=True,
                          capture_output=True, text=True).stdout.strip()


def ci_record(top, digest):
    (top / "build" / "ci").mkdir(parents=True)
    (top / "build" / "ci" / "record.json").write_text(json.dumps(
        {"commit": "abc1234", "report_sha256": digest, "wall_seconds": 1500, "status": 1}))


def logs():
    return results_table.read_logs(CASES)


def test_ci_record_of_this_report_names_the_run(tmp_path):
    top = project(tmp_path)
    report = top / "build" / "signoff" / "rx" / "report.json"
    ci_record(top, hashlib.sha256(report.read_bytes()).hexdigest())
    run = results_table.Run(top / "build" / "signoff" / "rx" / "spec" / "lane" / "tt")
    assert (run.commit, run.ci, run.verdict) == ("abc1234", True, "FAIL")
    assert run.line() == ("Figures of ``signoff run signoff/rx.toml`` in the CI run of commit "
                          "abc1234, which ended SIGNOFF FAIL.")
    assert run.name() == "CI run of commit abc1234, SIGNOFF FAIL"


def test_record_of_another_report_gives_way_to_head(tmp_path):
    top = project(tmp_path)
    ci_record(top, "0" * 64)
    run = results_table.Run(top / "build" / "signoff" / "rx")
    assert (run.commit, run.ci) == (head(top), False)
    assert "the sign-off run of commit" in run.line()


def test_changed_inputs_or_tree_mark_the_commit_dirty(tmp_path):
    top = project(tmp_path, vwin="* another window\n")
    assert results_table.Run(top / "build" / "signoff" / "rx").commit == head(top) + "-dirty"

    top = project(tmp_path / "second")
    (top / "doc" / "notes.rst").write_text("regenerated\n")
    assert results_table.Run(top / "build" / "signoff" / "rx").commit == head(top)
    (top / "circuits" / "vwin.sp").write_text("* edited\n")
    assert results_table.Run(top / "build" / "signoff" / "rx").commit == head(top) + "-dirty"


def test_a_run_by_hand_says_so(tmp_path):
    top = project(tmp_path)
    folder = top / "build" / "lane" / "tt"
    folder.mkdir(parents=True)
    run = results_table.Run(folder)
    assert run.verdict is None and run.name() == f"run by hand on commit {head(top)}"


def test_model_table_keeps_the_corner_order():
    lines = {line[0]: line[1:] for line in results_table.figure_cells(results_table.MODEL_TABLE, logs())}
    assert lines["reset to lock at +-300 ppm (us)"] == ("32.05", "32.11", "31.90")
    assert lines["trim codes found on the clean netlist, cal_fail register"] == (
        "0 -2 1 0, 0", "1 0 0 -1, 0", "0 0 3 0, 1")
    lines = {line[0]: line[1:] for line in results_table.figure_cells(results_table.LANE_TABLE, logs())}
    assert lines["errors in the counted bits"] == ("0 of 128", "0 of 128", "1 of 128")
    assert lines["start vctrl less the model's (mV)"] == ("+0.07", "+0.27", "-0.41")


def test_a_row_at_one_corner_leaves_the_others_empty():
    lines = results_table.figure_cells(results_table.OTHER_TABLE, logs())
    assert lines[-1][1:] == ("19, 2, 1", "", "")


def test_missing_figure_or_bench_fails():
    with pytest.raises(results_table.TableError, match="printed no nothing_mv"):
        results_table.figure_cells((("x", "lane", "{nothing_mv:.0f}"),), logs())
    with pytest.raises(results_table.TableError, match="no log"):
        results_table.figure_cells((("x", "cp", "{mismatch_pct:.1f}"),), logs())


def test_flow_slacks_by_corner_in_either_order():
    for text in ("slow: setup 0.105 ns, hold 0.045 ns\nfast: setup 0.148 ns, hold 0.019 ns\n",
                 "fast: setup 0.148 ns, hold 0.019 ns, 12 crossing endpoints bounded\n"
                 "slow: setup 0.105 ns, hold 0.045 ns, 12 crossing endpoints bounded\n"):
        lines = results_table.flow_cells({("flow", "tt"): ({}, text)})
        assert lines == [("worst setup slack (ns)", "+0.105", "+0.148"),
                         ("worst hold slack (ns)", "+0.045", "+0.019")]
    with pytest.raises(results_table.TableError):
        results_table.flow_cells({("flow", "tt"): ({}, "slow: setup 0.105 ns, hold 0.045 ns\n")})
    with pytest.raises(results_table.TableError):
        results_table.flow_cells({})
    twice = "slow: setup 0.105 ns, hold 0.045 ns\nfast: setup 0.148 ns, hold 0.019 ns\n" * 2
    with pytest.raises(results_table.TableError):
        results_table.flow_cells({("flow", "tt"): ({}, twice)})


def test_judged_values_must_be_the_printed_figures():
    all_rows = results_table.rows(ROOT / "signoff" / "rx.limits.toml", ROOT / "signoff" / "rx.toml")
    values = results_table.read_values(CASES / "spec" / "values.csv")
    results_table.check_values(all_rows, values, logs())
    values[("lock_time", "fast")] = 32.5
    with pytest.raises(results_table.TableError, match="lock_time at fast"):
        results_table.check_values(all_rows, values, logs())


def test_garbled_figure_line_fails():
    with pytest.raises(results_table.TableError):
        results_table.parse_log("errors = many\n")
    with pytest.raises(results_table.TableError):
        results_table.parse_log("errors = 1\nerrors = 2\n")


def readme(markers=True):
    other = (f"{results_table.OTHER_START}\nstale table\n{results_table.OTHER_END}\n" if markers else "")
    return (f"# project\n{results_table.README_START}\nstale table\n{results_table.README_END}\n\n"
            f"Other figures:\n\n{other}\n## Commands\n")


def test_every_table_names_its_run(tmp_path):
    top = project(tmp_path)
    shutil.copytree(ROOT / "signoff", top / "signoff")
    (top / "README.md").write_text(readme())
    written, run = results_table.write_all(top / "build" / "signoff" / "rx", root=top)
    line = f"in the sign-off run of commit {head(top)}, which ended SIGNOFF FAIL."
    for name in ("results_table.rst", "model_table.rst", "lane_table.rst", "sampler_table.rst",
                 "sigdet_table.rst", "vwin_table.rst", "vco_table.rst", "routed_table.rst"):
        text = (top / "doc" / name).read_text()
        assert text.index(line) < text.index(".. list-table::")
        assert text.startswith(f".. Generated by benches/results_table.py from the sign-off run of "
                               f"commit {run.commit}.")
    text = (top / "README.md").read_text()
    assert "stale table" not in text and text.count(line) == 2
    assert "| prbs_errors |" in text and "| 0 | 0 | 1 (missed) |" in text
    assert "| lane energy | 0.227 pJ/bit | 0.203 pJ/bit | 0.284 pJ/bit |" in text
    assert "+0.105" in (top / "doc" / "routed_table.rst").read_text()
    assert "     - 4.14 (3.27 to 5.68)\n" in (top / "doc" / "sampler_table.rst").read_text()
    assert "     - 11.7\n     - 9.1\n     - 12.9\n" in (top / "doc" / "vco_table.rst").read_text()
    assert "     - +2.8, +0.5\n     - +4.5, +6.5\n" in (top / "doc" / "vwin_table.rst").read_text()


def test_readme_without_markers_writes_nothing(tmp_path):
    top = project(tmp_path)
    shutil.copytree(ROOT / "signoff", top / "signoff")
    (top / "README.md").write_text(readme(markers=False))
    with pytest.raises(ValueError, match="other figures"):
        results_table.write_all(top / "build" / "signoff" / "rx", root=top)
    assert not (top / "doc" / "model_table.rst").exists()


def test_a_folder_without_a_report_is_refused(tmp_path):
    top = project(tmp_path)
    folder = top / "build" / "lane"
    folder.mkdir(parents=True)
    with pytest.raises(results_table.TableError):
        results_table.write_all(folder, root=top)
