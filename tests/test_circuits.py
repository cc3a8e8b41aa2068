from pathlib import Path

import pytest

from circuit_rules import check_file

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = sorted((ROOT / "circuits").glob("*.sp"))
BAD = ROOT / "tests" / "cases" / "bad_circuits"

# expected complaint for each broken file
BROKEN = {
    "ideal_source": "not a kit device",
    "no_junctions": "lacks asej",
    "wrong_junctions": "asej is not",
    "no_wire_load": "carries 0 wire loads",
    "fixed_resistor": "not scaled by rscale",
    "fixed_capacitor": "not scaled by cscale",
    "switch": "not a kit device",
    "xspice_gate": "not a kit device",
    "supplies_last": "do not end in vdd vss",
    "includes_leaf": "outside a subcircuit",
    "duplicate_name": "used twice",
}


def test_circuits_exist():
    assert CIRCUITS, "circuits/ holds no .sp file"


@pytest.mark.parametrize("path", CIRCUITS, ids=[p.stem for p in CIRCUITS])
def test_circuit_follows_house_rules(path):
    assert check_file(path) == []


def test_rule_abiding_case_passes():
    assert check_file(BAD / "good.sp") == []


@pytest.mark.parametrize("stem", sorted(BROKEN))
def test_broken_case_is_caught(stem):
    errors = check_file(BAD / f"{stem}.sp")
    assert any(BROKEN[stem] in error for error in errors), errors


def test_every_broken_case_is_listed():
    files = {p.stem for p in BAD.glob("*.sp")} - {"good"}
    assert files == set(BROKEN)
