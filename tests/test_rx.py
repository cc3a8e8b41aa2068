import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import rx

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "rx.py"


def run_bench(env, *args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def clean_environment():
    return {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}


@pytest.mark.parametrize("stage", ["model", "lane"])
def test_fails_outside_signoff_without_a_corner(stage):
    result = run_bench(clean_environment(), stage)
    assert result.returncode == 1
    assert "failed" in result.stderr and "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout


def test_fails_on_a_missing_netlist(tmp_path):
    env = clean_environment()
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    env.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="0.7",
               SIGNOFF_TEMP="25", SIGNOFF_TX_PPM="300")
    result = run_bench(env, "lane")
    assert result.returncode == 1
    assert "missing" in result.stderr and "cells.spice" in result.stderr


def test_fails_on_an_unknown_corner():
    result = run_bench(clean_environment(), "model", "--corner", "nokit")
    assert result.returncode == 1
    assert "no corner nokit" in result.stderr


def test_transmitter_rests_at_a_zero_then_follows_the_bits():
    text = rx.transmitter(0.5, 62.5e-12, [1, 1, 0], 100e-12)
    positive = text.splitlines()[1]
    assert positive.startswith("vtxp txsp 0 pwl(0 0.2 1e-10 0.2 1.25e-10 0.8 ")
    # one edge up at bit 0, one down at bit 2
    assert positive.count(" 0.8") == 2 and positive.count(" 0.2") == 3


def test_lane_instance_drives_the_logic_codes():
    codes = {"band": 6, "trim": ["+3", "-0", "+0", "-31"], "boost": (1, 1)}
    line = rx.lane_instance(codes, 0.35).splitlines()[0].split()
    ports = line[1:-1]
    # band0..3 follow inp inn ref; trim0_0.. follow the band
    assert ports[3:7] == ["0", "vdd", "vdd", "0"]
    assert ports[7:13] == ["vdd", "vdd", "0", "0", "0", "0"]
    assert ports[13:19] == ["0", "0", "0", "0", "0", "vdd"]
    assert ports[25:31] == ["vdd"] * 6


def test_start_frequency_reads_the_start_cycles():
    edges = [k * 250e-12 for k in range(12)]
    assert rx.start_frequency(edges) == pytest.approx(4.0e9)
    assert rx.start_frequency([2 * t for t in edges]) == pytest.approx(2.0e9)
    # only cycles 4 to 11 count: a slow first cycle moves nothing
    late = [0.0] + [100e-12 + k * 250e-12 for k in range(1, 12)]
    assert rx.start_frequency(late) == pytest.approx(4.0e9)


def test_start_frequency_needs_its_cycles():
    with pytest.raises(rx.LaneError):
        rx.start_frequency([k * 250e-12 for k in range(11)])
