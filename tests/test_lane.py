import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import lane

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "lane.py"


def run_lane(env, *args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def clean_environment():
    return {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}


def test_fails_outside_signoff_without_a_corner():
    result = run_lane(clean_environment())
    assert result.returncode == 1
    assert "failed" in result.stderr and "SIGNOFF_HEADER" in result.stderr
    assert " = " not in result.stdout


def test_fails_on_a_missing_netlist(tmp_path):
    env = clean_environment()
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    env.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="0.7",
               SIGNOFF_TX_PPM="300")
    result = run_lane(env)
    assert result.returncode == 1
    assert "missing" in result.stderr and "cells.spice" in result.stderr


class FakeSetup:
    def __init__(self, folder):
        self.folder = folder
        self.cpu = 0.0


def test_a_failing_deck_raises(tmp_path):
    deck = "* broken\nr1 a 0 1k\nxmissing a b nothing\n.control\ntran 1p 10p\n.endc\n.end\n"
    with pytest.raises(lane.LaneError, match="ngspice"):
        lane.ngspice(FakeSetup(tmp_path), "broken", deck, {"a": "v(a)"}, 10e-12)


def test_a_short_waveform_raises(tmp_path):
    deck = ("* short\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1p 10p\nwrdata short.txt v(a)\n"
            ".endc\n.end\n")
    with pytest.raises(lane.LaneError, match="ends at"):
        lane.ngspice(FakeSetup(tmp_path), "short", deck, {"a": "v(a)"}, 1e-9)


def test_a_good_deck_returns_its_waveforms(tmp_path):
    deck = ("* good\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1p 10p\nwrdata good.txt v(a)\n"
            ".endc\n.end\n")
    data = lane.ngspice(FakeSetup(tmp_path), "good", deck, {"a": "v(a)"}, 10e-12)
    assert data["a"][-1] == pytest.approx(1.0)
