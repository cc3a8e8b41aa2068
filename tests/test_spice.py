import pytest

from model import spice
from model.spice import SpiceError


class FakeCorner:
    def __init__(self, folder):
        self.folder = folder
        self.name = "tt"


def runner(folder):
    return spice.Runner(FakeCorner(folder))


def test_a_failing_deck_raises(tmp_path):
    deck = "* broken\nr1 a 0 1k\nxmissing a b nothing\n.control\ntran 1p 10p\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="ngspice"):
        runner(tmp_path).run("broken", deck, {"a": "v(a)"}, 10e-12)


def test_a_short_waveform_raises(tmp_path):
    deck = ("* short\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1p 10p\nwrdata short.txt v(a)\n"
            ".endc\n.end\n")
    with pytest.raises(SpiceError, match="ends at"):
        runner(tmp_path).run("short", deck, {"a": "v(a)"}, 1e-9)


def test_a_good_deck_returns_its_waveforms_and_cpu(tmp_path):
    deck = ("* good\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1p 10p\nwrdata good.txt v(a)\n"
            ".endc\n.end\n")
    bench = runner(tmp_path)
    data = bench.run("good", deck, {"a": "v(a)"}, 10e-12)
    assert data["a"][-1] == pytest.approx(1.0)
    assert bench.cpu >= 0


def test_figures_read_prints_and_measures():
    text = "vcm_v = 0.49\ntdelay = 1.5e-11 targ= 2e-09 trig= 1e-09\nnot a figure\nbad = x\n"
    assert spice.parse_figures(text) == {"vcm_v": 0.49, "tdelay": 1.5e-11}


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(SpiceError):
        spice.read_wrdata(tmp_path / "none.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-12 x\n")
    with pytest.raises(SpiceError):
        spice.read_wrdata(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1e-12 1\n")
    with pytest.raises(SpiceError):
        spice.read_wrdata(short, ["a", "b"])


def test_wrdata_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 5\n1e-12 2 1e-12 6\n")
    data = spice.read_wrdata(good, ["a", "b"])
    assert list(data["a"]) == [1, 2] and list(data["b"]) == [5, 6]


def test_rising_edges_interpolate():
    import numpy as np
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert list(spice.rising_edges(time, value, 0.5)) == [0.5, 3.0]


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SpiceError, match="nokit"):
        spice.Corner.by_hand("nokit", tmp_path)


def test_corner_needs_its_settings(tmp_path):
    header = tmp_path / "h"
    header.write_text("*")
    netlist = tmp_path / "n"
    netlist.write_text("*")
    with pytest.raises(SpiceError, match="SIGNOFF_TX_PPM"):
        spice.Corner(tmp_path, header, netlist, {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7",
                                                 "SIGNOFF_TEMP": "25"})


def test_report_prints_figures_and_fails_on_a_listed_error(capsys):
    from model.spice import SpiceError, report
    assert report("bench", lambda: {"gain_db": 13.29281, "seeds": 30}, (SpiceError,)) == 0
    assert capsys.readouterr().out == "gain_db = 13.2928\nseeds = 30\n"

    def broken():
        raise SpiceError("no operating point")

    assert report("bench", broken, (SpiceError,)) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "bench: failed: no operating point" in captured.err
    with pytest.raises(KeyError):
        report("bench", lambda: {}["missing"], (SpiceError,))


def test_results_come_back_in_order():
    assert spice.side_by_side([lambda value=value: value * value for value in range(8)]) == [v * v for v in range(8)]
    assert spice.side_by_side([]) == []


def test_the_first_failure_in_order_is_raised_after_all_ran():
    ran = []

    def fails(message):
        ran.append(message)
        raise ValueError(message)

    with pytest.raises(ValueError, match="first"):
        spice.side_by_side([lambda: ran.append("ok"), lambda: fails("first"), lambda: fails("second")])
    assert sorted(ran) == ["first", "ok", "second"]
