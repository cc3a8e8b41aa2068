import re

import numpy as np
import pytest

from model.mismatch import MismatchError, with_mismatch

DEVICE = ("N{name} d g s b nmos_lvt l=21n nfin={nfin}{extra} asej=9.18e-16 adej=9.18e-16 "
          "psej=1.22e-07 pdej=1.22e-07")


def device(name, nfin, extra=""):
    return DEVICE.format(name=name, nfin=nfin, extra=extra)


def offsets(text):
    return np.array([float(v) for v in re.findall(r"delvtrand=(\S+)", text)])


def test_known_seed_gives_known_first_value():
    # default_rng(1001).normal() is 0.93232; one fin at 30 mV gives 27.97 mV
    text = with_mismatch(device("one", 1) + "\n", 0.030, 1001)
    assert offsets(text)[0] == pytest.approx(0.0279697, abs=1e-7)
    other = with_mismatch(device("one", 1) + "\n", 0.030, 1002)
    assert offsets(other)[0] != offsets(text)[0]


def test_same_seed_same_copy():
    netlist = "\n".join(device(f"d{i}", 2) for i in range(5))
    assert with_mismatch(netlist, 0.03, 5) == with_mismatch(netlist, 0.03, 5)


def test_sigma_scales_as_one_over_root_fins():
    count = 4000
    small = "\n".join(device(f"a{i}", 1) for i in range(count))
    large = "\n".join(device(f"b{i}", 4, " nf=2 m=2") for i in range(count))
    sigma_small = offsets(with_mismatch(small, 0.030, 11)).std()
    sigma_large = offsets(with_mismatch(large, 0.030, 12)).std()
    assert sigma_small == pytest.approx(0.030, rel=0.04)
    # 16 fins: a quarter of the one-fin sigma, not a half or an eighth
    assert sigma_large == pytest.approx(0.030 / 4, rel=0.04)
    assert abs(offsets(with_mismatch(small, 0.030, 11)).mean()) < 0.002


def test_every_device_gets_one_offset_and_nothing_else_changes():
    netlist = "\n".join([".subckt pair a b vdd vss", "* a comment line",
                         device("p1", 2), "Rload a b {1k*rscale}", device("p2", 3),
                         ".ends pair"]) + "\n"
    text = with_mismatch(netlist, 0.03, 3)
    assert len(offsets(text)) == 2
    stripped = re.sub(r" delvtrand=\S+", "", text)
    assert stripped == netlist


def test_rename_keeps_nodes_and_renames_instances():
    netlist = "\n".join([".subckt cell in out vdd vss", device("x", 2), ".ends cell",
                         ".subckt top cell vdd vss", "Xc cell out vdd vss cell", ".ends top"])
    text = with_mismatch(netlist, 0.03, 1, suffix="_s1")
    assert ".subckt cell_s1 in out" in text
    assert ".ends cell_s1" in text
    assert ".subckt top_s1 cell vdd vss" in text
    assert "Xc cell out vdd vss cell_s1" in text


def test_continued_device_and_inline_comment():
    netlist = ("Nlong d g s b nmos_lvt l=21n\n+ nfin=4 nf=1 asej=1e-15 ; four fins for speed\n"
               + device("short", 1) + "\n")
    text = with_mismatch(netlist, 0.03, 2)
    lines = text.splitlines()
    assert re.fullmatch(r"\+ nfin=4 nf=1 asej=1e-15 delvtrand=\S+ ; four fins for speed", lines[1])
    assert len(offsets(text)) == 2


def test_device_without_nfin_fails():
    with pytest.raises(MismatchError):
        with_mismatch("Nbad d g s b nmos_lvt l=21n nf=2\n", 0.03, 1)


@pytest.mark.parametrize("line", [
    "Nbad d g nmos_lvt",
    "Nbad d g s b nmos_lvt l=21n nfin=two",
    "Nbad d g s b nmos_lvt l=21n nfin=1.5",
    "Nbad d g s b nmos_lvt l=21n nfin=0",
    "Nbad d g s=1 b nmos_lvt l=21n nfin=1",
    "Nbad d g s b nmos_lvt l=21n nfin=1 delvtrand=0.01",
])
def test_garbled_device_line_fails(line):
    with pytest.raises(MismatchError):
        with_mismatch(line + "\n", 0.03, 1)


def test_bad_sigma_or_nothing_to_rename_fails():
    with pytest.raises(MismatchError):
        with_mismatch(device("a", 1), 0.0, 1)
    with pytest.raises(MismatchError):
        with_mismatch(device("a", 1), float("nan"), 1)
    with pytest.raises(MismatchError):
        with_mismatch(device("a", 1), 0.03, 1, suffix="_s1")
