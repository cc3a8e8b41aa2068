import copy
import math
from pathlib import Path

import numpy as np
import pytest

from model import pumpcharge
from model.blocks import _number
from model.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent


def parameters():
    return {"bb": {"charge_c": {"up": [150e-18, 270e-18, 330e-18, 350e-18],
                                "down": [-60e-18, -110e-18, -150e-18, -160e-18]},
                   "code": "000", "idle_charge_c": 0.0},
            "pfd": {"reset_s": 106e-12},
            "lf": {"hold_ohm": 5.9e3, "switch_ohm": 180.0, "track_c_f": 0.3e-12, "pfd_c_f": 2.7e-12}}


# vote streams

def test_every_cycle_votes_as_planned():
    cycles, starts = pumpcharge.run_cycles()
    data, edges = pumpcharge.vote_levels(cycles)
    early, late = pumpcharge.votes(data, edges)
    none = [False] * 4
    for n, (direction, pairs) in enumerate(cycles[:-1]):
        wanted = [i in pairs for i in range(4)]
        assert early[n].tolist() == (wanted if direction == "up" else none)
        assert late[n].tolist() == (wanted if direction == "down" else none)


def test_every_set_is_measured_both_ways_and_idle_last():
    cycles, starts = pumpcharge.run_cycles()
    for pairs in pumpcharge.vote_sets():
        for direction in ("up", "down"):
            start = starts[(direction, pairs)]
            assert cycles[start] == (direction, pairs)
            assert cycles[start + 1] == ("idle", ())
    assert all(cycle == ("idle", ()) for cycle in cycles[starts["idle"]:])
    assert len(cycles) - starts["idle"] >= 2 + pumpcharge.WINDOW_DELAY


def test_weights_of_each_size_add_to_one_and_each_set_runs_once():
    for count, sets in pumpcharge.VOTE_SETS.items():
        assert math.isclose(sum(sets.values()), 1.0)
    assert pumpcharge.vote_sets() == [(0,), (0, 1), (0, 1, 2), (0, 1, 2, 3)]


@pytest.mark.parametrize("cycles", [[("sideways", (0,))], [("idle", (1,))], [("up", ())], [("up", (4,))]])
def test_garbled_vote_cycles_fail(cycles):
    with pytest.raises(pumpcharge.ChargeError):
        pumpcharge.vote_levels(cycles)


def test_pwl_steps_only_where_the_level_changes():
    text = pumpcharge.pwl([(1e-10, 0), (2e-10, 1), (3e-10, 1), (4e-10, 0)], 0, 0.7)
    assert text == "pwl(0 0 2e-10 0 2.15e-10 0.7 4e-10 0.7 4.15e-10 0)"


def test_vote_deck_times_data_after_its_clock():
    body, stop = pumpcharge.vote_deck(0.35, 0.7)
    cycles, _ = pumpcharge.run_cycles()
    assert math.isclose(stop, pumpcharge.CLOCK_START + len(cycles) * pumpcharge.CYCLE)
    assert "vsck5 sck5 0 pulse(0 {vdd} 2.5625e-10 " in body
    assert "xcp 0 0 bup bdn vdd 0 0 0 0 ib_cp vc vdd 0 cp" in body
    assert "vhold vc 0 0.35" in body


# charges

def pulses(windows, step=1e-12):
    """A current wave with a rectangle of the given charge over each (start, width, charge)."""
    stop = pumpcharge.CLOCK_START + 60 * pumpcharge.CYCLE
    time = np.arange(0, stop, step)
    current = np.zeros_like(time)
    for start, width, charge in windows:
        current[(time >= start) & (time < start + width)] += charge / width
    return time, current


def test_window_charge_known_answer():
    begin = pumpcharge.CLOCK_START + (10 + pumpcharge.WINDOW_DELAY) * pumpcharge.CYCLE
    time, current = pulses([(begin + 100e-12, 125e-12, 150e-18), (begin - 50e-12, 20e-12, 1e-15),
                            (begin + 2 * pumpcharge.CYCLE + 10e-12, 20e-12, 1e-15)])
    charges = pumpcharge.window_charges(time, current, {"a": 10})
    assert charges["a"] == pytest.approx(150e-18, rel=0.02)


def test_window_beyond_the_wave_fails():
    time, current = pulses([])
    with pytest.raises(pumpcharge.ChargeError):
        pumpcharge.window_charges(time, current, {"a": 59})


def measured(up=100e-18, down=-40e-18, idle=0.0):
    """Window charges of a pump whose charge grows with the number of pairs in a set."""
    charges = {"idle": 2 * idle}
    for pairs in pumpcharge.vote_sets():
        charges[("up", pairs)] = len(pairs) * up + 2 * idle
        charges[("down", pairs)] = len(pairs) * down + 2 * idle
    return charges


def test_vote_charges_keep_sign_and_take_out_idle():
    table, idle = pumpcharge.vote_charges(measured(up=100e-18, down=-40e-18, idle=5e-18))
    assert table["up"] == pytest.approx([100e-18, 250e-18, 350e-18, 400e-18])
    assert table["down"] == pytest.approx([-40e-18, -100e-18, -140e-18, -160e-18])
    assert idle == pytest.approx(5e-18)


def test_weights_pick_between_shapes():
    charges = measured()
    charges[("up", (0, 1))] = 150e-18
    charges[("up", (0, 1, 2))] = 250e-18
    charges[("up", (0, 1, 2, 3))] = 310e-18
    table, _ = pumpcharge.vote_charges(charges)
    assert table["up"][1:] == pytest.approx([200e-18, 280e-18, 310e-18])


def test_small_idle_charge_reads_zero():
    _, idle = pumpcharge.vote_charges(measured(idle=0.1e-18))
    assert idle == 0.0


@pytest.mark.parametrize("change", ["drop", "nan", "extra"])
def test_garbled_window_charges_fail(change):
    charges = measured()
    if change == "drop":
        del charges[("down", (0,))]
    elif change == "nan":
        charges[("up", (0, 1, 2, 3))] = float("nan")
    else:
        charges[("up", (3,))] = 1e-16
    with pytest.raises(pumpcharge.ChargeError):
        pumpcharge.vote_charges(charges)


# PFD reset

def edges(rise, fall, stop=1e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return time, np.interp(time, [0, rise - 5e-12, rise + 5e-12, fall - 5e-12, fall + 5e-12, stop],
                           [0, 0, 0.7, 0.7, 0, 0])


@pytest.mark.parametrize("up, dn, width", [((100e-12, 250e-12), (120e-12, 240e-12), 120e-12),
                                           ((120e-12, 240e-12), (100e-12, 250e-12), 120e-12)])
def test_reset_width_known_answer_in_both_orders(up, dn, width):
    time, up_wave = edges(*up)
    _, dn_wave = edges(*dn)
    assert pumpcharge.reset_width(time, up_wave, dn_wave, 0.7, 0, 1e-9) == pytest.approx(width, abs=0.5e-12)


def test_reset_without_a_pulse_fails():
    time, up_wave = edges(100e-12, 250e-12)
    with pytest.raises(pumpcharge.ChargeError):
        pumpcharge.reset_width(time, up_wave, np.zeros_like(time), 0.7, 0, 1e-9)


def test_apart_pulses_fail():
    time, up_wave = edges(100e-12, 200e-12)
    _, dn_wave = edges(300e-12, 400e-12)
    with pytest.raises(pumpcharge.ChargeError):
        pumpcharge.reset_width(time, up_wave, dn_wave, 0.7, 0, 1e-9)


# filter resistances

def test_probe_copy_of_the_filter_brings_out_c2b():
    text = pumpcharge.probe_copy((ROOT / "circuits" / "lf.sp").read_text())
    head = text.splitlines()[0].split()
    assert head[:2] == [".subckt", "lf_probe"] and head[-1] == "c2b"
    assert head[2:-1] == ["vctrl", "hold_mid", "sel_bb", "vmid", "vdd", "vss"]
    assert text.rstrip().endswith(".ends lf_probe")


def test_probe_copy_needs_the_filter_and_its_c2b():
    with pytest.raises(SpiceError):
        pumpcharge.probe_copy(".subckt cp a vdd vss\n.ends cp\n")
    with pytest.raises(pumpcharge.ChargeError):
        pumpcharge.probe_copy(".subckt lf vctrl vss\nC2 vctrl vss 1p\n.ends lf\n")


def test_resistance_deck_prints_one_figure_a_point():
    deck = pumpcharge.resistance_deck((ROOT / "circuits" / "lf.sp").read_text(), 0.35)
    assert deck.count("print switch_") == pumpcharge.switch_points() == 7
    assert "xhold vh vdd vdd vmid vdd 0 lf" in deck and "print hold_ohm" in deck
    assert "xtrack vt 0 vdd fixed vdd 0 lf" in deck and "xpfdmode vp 0 0 fixed vdd 0 lf" in deck


def test_largest_resistance_and_garbled_ones():
    assert pumpcharge.largest_resistance([120.0, 180.0, 150.0], "switch") == 180.0
    assert pumpcharge.largest_resistance([180.0, 120.0], "switch") == 180.0
    for bad in ([], [100.0, float("nan")], [100.0, -5.0]):
        with pytest.raises(pumpcharge.ChargeError):
            pumpcharge.largest_resistance(bad, "switch")


# parameter file and figures

def test_check_passes_a_whole_entry():
    data = parameters()
    assert pumpcharge.check(data, _number) is data


@pytest.mark.parametrize("path", [("bb", "code"), ("bb", "charge_c"), ("bb", "idle_charge_c"),
                                  ("pfd", "reset_s"), ("lf", "hold_ohm"), ("lf", "switch_ohm"),
                                  ("lf", "track_c_f"), ("lf", "pfd_c_f")])
def test_check_refuses_a_missing_key(path):
    data = parameters()
    del data[path[0]][path[1]]
    with pytest.raises(ValueError):
        pumpcharge.check(data, _number)


@pytest.mark.parametrize("change", ["three", "nan", "code", "negative_ohm", "zero_width"])
def test_check_refuses_garbled_values(change):
    data = copy.deepcopy(parameters())
    charge = data["bb"]["charge_c"]
    if change == "three":
        charge["up"] = charge["up"][:3]
    elif change == "nan":
        charge["down"][2] = float("nan")
    elif change == "code":
        data["bb"]["code"] = "111"
    elif change == "negative_ohm":
        data["lf"]["switch_ohm"] = -1.0
    else:
        data["pfd"]["reset_s"] = 0.0
    with pytest.raises(ValueError):
        pumpcharge.check(data, _number)


def test_crossed_votes_are_kept_as_measured():
    data = copy.deepcopy(parameters())
    charge = data["bb"]["charge_c"]
    charge["up"], charge["down"] = charge["down"], charge["up"]
    pumpcharge.check(data, _number)
    assert pumpcharge.figures(data)["bb_charge_1_fc"] < 0


def test_figures_known_answer():
    out = pumpcharge.figures(parameters())
    assert out["bb_charge_1_fc"] == pytest.approx(0.105)
    assert out["bb_offset_1_fc"] == pytest.approx(0.045)
    assert out["bb_charge_4_fc"] == pytest.approx(0.255)
    assert out["pfd_reset_ps"] == pytest.approx(106.0)
    assert out["hold_ohm"] == 5.9e3 and out["switch_ohm"] == 180.0
    assert out["track_c_pf"] == pytest.approx(0.3) and out["pfd_c_pf"] == pytest.approx(2.7)
