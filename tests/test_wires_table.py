import pytest

from benches import wires_table as wt

ROWS = wt.spec_rows()


def fake_run(folder, cwire, values, suffix=""):
    """A run folder with every bench at every corner, each figure of its rows at `values` or 1."""
    names = {}
    for row in ROWS:
        bench, name = row["figure"].split(".", 1)
        names.setdefault(wt.SOURCE.get(bench, bench), set()).add(name)
    for figure, _ in wt.EXTRA:
        bench, name = figure.split(".", 1)
        names[bench].add(name)
    for bench in wt.BENCHES:
        for corner in wt.CORNERS:
            place = folder / "spec" / bench / f"{corner}{suffix}"
            place.mkdir(parents=True)
            (place / "header.spice").write_text(f"* {corner}\n.param cwire={cwire}\n")
            lines = [f"{bench}: a progress line = not a figure"]
            lines += [f"{name} = {values.get((bench, name, corner), 1.0):g}"
                      for name in sorted(names[bench])]
            (place / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def line(rows, figure, corner):
    [found] = [cells for cells in rows if cells[1].startswith(f"``{figure}`` (") and cells[2] == corner]
    return found


def make(tmp_path, base_values=None, wide_values=None):
    base = wt.Run([fake_run(tmp_path / "base", 1.5e-16, base_values or {})], "b663323",
                  wt.expected_benches(ROWS))
    wide = wt.Run([fake_run(tmp_path / "wide", 3e-16, wide_values or {}, "_cwire_3e-16")],
                  "abc1234", set())
    return base, wide, wt.table(ROWS, base, wide)


def test_known_answer_and_the_miss_of_a_minimum(tmp_path):
    base, wide, rows = make(tmp_path, {("ctle", "boost_db", "slow"): 13.29},
                            {("ctle", "boost_db", "slow"): 10.5})
    assert (base.cwire, wide.cwire) == (1.5e-16, 3e-16)
    cells = line(rows, "ctle.boost_db", "slow")
    assert cells[3:7] == ["13.29", "10.5", "-2.79", "at least 11 dB"]
    assert cells[7] == "misses by 0.5 dB"


def test_miss_of_a_maximum_and_of_either_end_of_a_range(tmp_path):
    _, _, rows = make(tmp_path, {("cp", "mismatch_pct", "slow"): 5.8,
                                 ("vco", "band_pos_pct", "tt"): 50, ("vco", "band_pos_pct", "fast"): 50},
                      {("cp", "mismatch_pct", "slow"): 5.2, ("vco", "band_pos_pct", "tt"): 15,
                       ("vco", "band_pos_pct", "fast"): 86, ("vco", "band_pos_pct", "slow"): 50})
    assert line(rows, "cp.mismatch_pct", "slow")[7] == "misses by 0.2 % (missed at 0.15 fF too)"
    assert line(rows, "vco.band_pos_pct", "tt")[7] == "misses by 5 %"
    assert line(rows, "vco.band_pos_pct", "fast")[7] == "misses by 6 %"
    assert line(rows, "vco.band_pos_pct", "slow")[7] == "holds"


def test_model_figures_come_from_the_lane(tmp_path):
    _, _, rows = make(tmp_path, {("lane", "lock_time_us", "tt"): 32.0},
                      {("lane", "lock_time_us", "tt"): 120.0})
    cells = line(rows, "model.lock_time_us", "tt")
    assert cells[3:6] == ["32", "120", "+88"]
    assert cells[7] == "misses by 20 us"


def test_a_failed_bench_is_a_failure_in_the_table(tmp_path):
    wide = fake_run(tmp_path / "wide", 3e-16, {})
    (wide / "spec" / "cp" / "slow" / "command.log").write_text("cp: failed: no operating point\n")
    base = wt.Run([fake_run(tmp_path / "base", 1.5e-16, {})], "b663323", set())
    rows = wt.table(ROWS, base, wt.Run([wide], "abc1234", set()))
    cells = line(rows, "cp.mismatch_pct", "slow")
    assert cells[4] == cells[7] == "cp failed: no operating point"


def test_parse_log():
    figures, reason = wt.parse_log("blocks: band 3: 4.1 GHz\nboost_db = 13.5\ncpu_s = 4\n")
    assert figures == {"boost_db": 13.5, "cpu_s": 4.0} and reason is None
    assert wt.parse_log("rx: failed: ck0 stopped\n")[1] == "ck0 stopped"
    assert wt.parse_log("")[1] == "no figures in the log"
    with pytest.raises(wt.TableError, match="garbled"):
        wt.parse_log("boost_db = 1.2.3\n")
    with pytest.raises(wt.TableError, match="twice"):
        wt.parse_log("boost_db = 1\nboost_db = 2\n")


def test_a_missing_log_fails(tmp_path):
    folder = fake_run(tmp_path / "wide", 3e-16, {})
    (folder / "spec" / "sampler" / "fast" / "command.log").unlink()
    with pytest.raises(wt.TableError, match="missing"):
        wt.Run([folder], "abc1234", set())
    (folder / "spec" / "sampler" / "fast" / "header.spice").unlink()
    (folder / "spec" / "sampler" / "fast").rmdir()
    with pytest.raises(wt.TableError, match="no log"):
        wt.Run([folder], "abc1234", {("sampler", "fast")})


def test_a_missing_figure_where_a_row_sits_fails(tmp_path):
    folder = fake_run(tmp_path / "wide", 3e-16, {})
    (folder / "spec" / "cp" / "slow" / "command.log").write_text("pfd_ua = 44\n")
    run = wt.Run([folder], "abc1234", set())
    with pytest.raises(wt.TableError, match="mismatch_pct"):
        run.value("cp.mismatch_pct", "slow")


def test_mixed_wire_loads_and_a_bad_commit_fail(tmp_path):
    folder = fake_run(tmp_path / "wide", 3e-16, {})
    (folder / "spec" / "vwin" / "tt" / "header.spice").write_text(".param cwire=1.5e-16\n")
    with pytest.raises(wt.TableError, match="wire loads"):
        wt.Run([folder], "abc1234", set())
    with pytest.raises(wt.TableError, match="commit"):
        wt.Run([folder], "HEAD", set())


def test_values_csv_must_match_the_logs(tmp_path):
    folder = fake_run(tmp_path / "wide", 3e-16, {("ctle", "boost_db", "slow"): 12.0})
    values = folder / "spec" / "values.csv"
    values.write_text("row,where,value,unit,netlist\nctle_boost,slow,12.0,dB,schematic\n")
    run = wt.Run([folder], "abc1234", set())
    run.check_values(ROWS)
    values.write_text("row,where,value,unit,netlist\nctle_boost,slow,12.5,dB,schematic\n")
    with pytest.raises(wt.TableError, match="ctle_boost"):
        run.check_values(ROWS)


def test_main_writes_the_table_and_fails_on_a_missing_folder(tmp_path):
    base = fake_run(tmp_path / "base", 1.5e-16, {})
    wide = fake_run(tmp_path / "wide", 3e-16, {}, "_cwire_3e-16")
    out = tmp_path / "table.rst"
    assert wt.main(["--base", str(base), "b663323", "--wide", "abc1234", str(wide),
                    "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(".. Generated by benches/wires_table.py (make wires).")
    assert "commit b663323" in text and "commit abc1234" in text and ".. list-table::" in text
    assert wt.main(["--base", str(tmp_path / "nothing"), "b663323", "--wide", "abc1234", str(wide),
                    "--out", str(out)]) == 1


def test_main_fails_on_a_failed_bench_after_writing_the_table(tmp_path):
    base = fake_run(tmp_path / "base", 1.5e-16, {})
    wide = fake_run(tmp_path / "wide", 3e-16, {})
    (wide / "spec" / "lane" / "slow" / "command.log").write_text("rx: failed: ck0 stopped\n")
    out = tmp_path / "table.rst"
    assert wt.main(["--base", str(base), "b663323", "--wide", "abc1234", str(wide),
                    "--out", str(out)]) == 1
    assert "lane failed: ck0 stopped" in out.read_text()
