import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sampler  # noqa: E402
from model import blocks  # noqa: E402
from model.spice import SpiceError  # noqa: E402

GROWTH = np.exp(blocks.PROBE_TIMES / 6e-12)


def imbalance_of(levels, threshold):
    """Latch imbalance as the StrongARM gives it: negative for a one, growing with the distance."""
    return np.array([-(level - threshold) * 0.1 * GROWTH for level in levels])


def linear_row(offset, step):
    """Thresholds at CODES for a sampler of this offset and trim step (a positive code lowers it)."""
    return [offset - (-1 if code.startswith("-") else 1) * abs(int(code)) * step for code in sampler.CODES]


# netlist text

def test_subckt_text_takes_only_the_named_block():
    netlist = ".subckt ctle a b\nR1 a b 1\n.ends ctle\n.subckt sampler x y\nR2 x y 2\n.ends sampler\n"
    text = sampler.subckt_text(netlist, "sampler")
    assert text.startswith(".subckt sampler") and "R2" in text and "R1" not in text


def test_missing_subckt_fails():
    with pytest.raises(SpiceError):
        sampler.mismatch_copies(".subckt ctle a b\n.ends ctle\n", 0.01)


# thresholds from the latch imbalance

def test_window_gives_both_thresholds():
    levels = blocks.window_levels(0.010, 4e-3, both=True)[1:]
    ones = np.array([False, False, True, True, False])
    after_zero, after_one = blocks.window_thresholds(np.array(levels), ones, imbalance_of(levels, 0.011))
    assert after_zero == pytest.approx(0.011, abs=1e-6)
    assert after_one == pytest.approx(0.011, abs=1e-6)


def test_window_reads_each_threshold_from_its_own_cycles():
    levels = np.array(blocks.window_levels(0.0, 4e-3, both=True)[1:])
    imbalance = imbalance_of(levels, -1e-3)
    imbalance[3:] = imbalance_of(levels[3:], 2e-3)
    ones = np.array([False, False, True, True, False])
    after_zero, after_one = blocks.window_thresholds(levels, ones, imbalance)
    assert after_zero == pytest.approx(-1e-3, abs=1e-6)
    assert after_one == pytest.approx(2e-3, abs=1e-6)


def test_window_missed_points_the_right_way():
    levels = np.array(blocks.window_levels(0.0, 4e-3, both=False)[1:])
    imbalance = np.zeros((3, len(blocks.PROBE_TIMES)))
    assert blocks.window_thresholds(levels, np.array([False, True, True]), imbalance)[0] == "low"
    assert blocks.window_thresholds(levels, np.array([False, False, False]), imbalance)[0] == "high"
    assert blocks.window_thresholds(levels, np.array([True, True, True]), imbalance)[0] == "low"


def test_memory_wider_than_the_window_widens_it():
    levels = np.array(blocks.window_levels(0.0, 4e-3, both=True)[1:])
    ones = np.array([False, False, True, True, True])
    assert blocks.window_thresholds(levels, ones, imbalance_of(levels, 0.0))[0] == "wide"


# transfer and counts

def test_threshold_at_interpolates_within_the_sign():
    row = linear_row(0.010, 2e-3)
    assert sampler.threshold_at(row, 8) == pytest.approx(0.010 - 16e-3)
    assert sampler.threshold_at(row, 0x20 | 8) == pytest.approx(0.010 + 16e-3)
    assert sampler.threshold_at(row, 31) == pytest.approx(0.010 - 62e-3)


def test_ones_count_follows_the_threshold():
    assert sampler.ones_count(0.0, 0.0, 512) == 256
    assert sampler.ones_count(5e-3, 0.0, 512, noise=1e-3) == 0
    assert sampler.ones_count(-5e-3, 0.0, 512, noise=1e-3) == 512
    assert sampler.ones_count(1e-3, 0.0, 512, noise=1e-3) == 81
    assert sampler.ones_count(sampler.NOISE, 0.0, 512) == 81
    with pytest.raises(sampler.BenchError):
        sampler.ones_count(0.0, 0.0, 512, noise=0.0)


def test_count_tables_use_the_ctle_offset():
    tables = sampler.count_tables([linear_row(0.0, 6e-3)], [0.030], 512)
    assert tables[0][0] == 512 and tables[0][0x20] == 512
    assert tables[0][0x20 | 8] == 0 and tables[0][4] == 512


def test_search_setup_matches_rx_logic():
    parameters, samples = sampler.search_setup()
    assert samples == 512 and parameters == {"CountWidth": 10, "Half": 256}


def test_rtl_search_lands_within_a_step(tmp_path):
    step = 2.3e-3
    offsets = [0.020, -0.050, 0.2]
    rows = [linear_row(offset, step) for offset in offsets]
    parameters, samples = sampler.search_setup()
    codes, fails = sampler.rtl_search(tmp_path, sampler.count_tables(rows, [0.0] * 3, samples), parameters)
    assert [sampler.code_name(code) for code in codes] == ["+8", "-21", "+31"]
    assert fails == [False, False, True]


# figures

def test_summary_known_answer():
    table = [linear_row(0.012, 2e-3), linear_row(-0.008, 3e-3)]
    figures = sampler.summary(table, [0.002, -0.004], [1e-3, -4e-3])
    assert figures["offset_mv"] == pytest.approx(4.0)
    assert figures["raw_worst_mv"] == pytest.approx(10.0)
    assert figures["raw_sigma_mv"] == pytest.approx(np.std([10.0, -4.0], ddof=1))
    assert figures["ctle_sigma_mv"] == pytest.approx(np.std([2.0, -4.0], ddof=1))
    assert figures["lsb_mv"] == pytest.approx(2.5)
    assert figures["range_mv"] == pytest.approx(62.0)


def test_summary_picks_the_worst_in_either_order():
    table = [linear_row(0.0, 2e-3), linear_row(0.0, 2e-3)]
    first = sampler.summary(table, [0.0, 0.0], [9e-3, -2e-3])
    second = sampler.summary(table, [0.0, 0.0], [-2e-3, 9e-3])
    assert first["offset_mv"] == second["offset_mv"] == pytest.approx(9.0)
    first = sampler.summary([linear_row(0.0, 2e-3), linear_row(0.0, 3e-3)], [0.0, 0.0], [0.0, 0.0])
    second = sampler.summary([linear_row(0.0, 3e-3), linear_row(0.0, 2e-3)], [0.0, 0.0], [0.0, 0.0])
    assert first["range_mv"] == second["range_mv"] == pytest.approx(62.0)


def test_summary_rejects_garbled_input():
    table = [linear_row(0.0, 2e-3), linear_row(0.0, 2e-3)]
    with pytest.raises(sampler.BenchError):
        sampler.summary(table, [0.0], [0.0, 0.0])
    with pytest.raises(sampler.BenchError):
        sampler.summary(table, [0.0, float("nan")], [0.0, 0.0])
    with pytest.raises(sampler.BenchError):
        sampler.summary([row[:-1] for row in table], [0.0, 0.0], [0.0, 0.0])


def test_window_with_missing_decisions_fails():
    levels = np.array(blocks.window_levels(0.0, 4e-3, both=True)[1:])
    with pytest.raises(SpiceError):
        blocks.window_thresholds(levels, np.array([False, False, True]), imbalance_of(levels, 0.0))


def one_sided(offset, step, sign):
    """A transfer measured on one sign only, as the bench keeps it."""
    return [value if code == "+0" or code.startswith(sign) else float("nan")
            for code, value in zip(sampler.CODES, linear_row(offset, step))]


def test_unmeasured_sign_is_never_counted():
    row = one_sided(0.030, 6e-3, "+")
    tables = sampler.count_tables([row], [0.0], 512)
    assert tables[0][0x20 | 3] == -1 and tables[0][8] == 512 and tables[0][0] == 0 and tables[0][0x20] == -1
    with pytest.raises(sampler.BenchError):
        sampler.threshold_at(row, 0x20 | 3)


def test_reach_is_taken_on_the_searched_sign():
    table = [one_sided(0.0, 2e-3, "+"), one_sided(0.0, 3e-3, "-")]
    first = sampler.summary(table, [0.0, 0.0], [0.0, 0.0])
    second = sampler.summary(table[::-1], [0.0, 0.0], [0.0, 0.0])
    assert first["range_mv"] == second["range_mv"] == pytest.approx(62.0)
    assert first["lsb_mv"] == pytest.approx(2.5)
    with pytest.raises(sampler.BenchError):
        sampler.summary([[0.0, 0.0] + [float("nan")] * 4] * 2, [0.0, 0.0], [0.0, 0.0])


# supply step after the trim

def test_step_guesses_scale_the_trim_share():
    rows = [linear_row(0.010, 2e-3), one_sided(-0.020, 3e-3, "-")]
    codes = [8, 0x20 | 4]
    trimmed = [sampler.threshold_at(row, bits) for row, bits in zip(rows, codes)]
    low = sampler.step_guesses(rows, codes, trimmed, 0.95)
    high = sampler.step_guesses(rows, codes, trimmed, 1.05)
    assert low[0] == pytest.approx(0.010 - 16e-3 * 0.95)
    assert high[0] == pytest.approx(0.010 - 16e-3 * 1.05)
    assert low[1] == pytest.approx(-0.020 + 12e-3 * 0.95)
    assert high[1] == pytest.approx(-0.020 + 12e-3 * 1.05)
    with pytest.raises(sampler.BenchError):
        sampler.step_guesses(rows, codes[:1], trimmed, 0.95)


def test_supply_figures_known_answer():
    figures = sampler.supply_figures([1e-3, -2e-3], {0.95: [3e-3, -2.5e-3], 1.05: [-1e-3, -6e-3]})
    assert figures["supply_offset_mv"] == pytest.approx(6.0)
    assert figures["supply_shift_mv"] == pytest.approx(4.0)


def test_supply_figures_pick_the_worst_in_either_order():
    residual = [0.0, 0.0]
    first = sampler.supply_figures(residual, {0.95: [7e-3, 1e-3], 1.05: [0.0, -2e-3]})
    second = sampler.supply_figures(residual, {1.05: [-2e-3, 0.0], 0.95: [1e-3, 7e-3]})
    assert first == pytest.approx(second)
    assert first["supply_offset_mv"] == pytest.approx(7.0)


def test_supply_figures_refuse_garbled_input():
    with pytest.raises(sampler.BenchError):
        sampler.supply_figures([0.0, 0.0], {})
    with pytest.raises(sampler.BenchError):
        sampler.supply_figures([0.0, 0.0], {0.95: [0.0]})
    with pytest.raises(sampler.BenchError):
        sampler.supply_figures([0.0, 0.0], {0.95: [0.0, float("nan")]})


class MovedCorner:
    def __init__(self):
        self.vdd, self.moves = 0.7, []

    def varied(self, name, vdd=None):
        self.moves.append((name, vdd))
        return ("moved", vdd)


class CountingRunner:
    def __init__(self, corner):
        self.corner, self.cpu = corner, 2.5


def test_stepped_residuals_read_after_a_zero_with_half_the_memory(monkeypatch, tmp_path):
    keys = [("+3", "sampler_s1"), ("-7", "sampler_s2")]
    seen = {}

    def windowed(setup, name, requests, both):
        seen.update(requests=requests, both=both, cm=setup.cm, vdd=setup.runner.corner[1])
        return {keys[0]: (0.004, None), keys[1]: (-0.002, None)}

    monkeypatch.setattr(sampler, "Runner", CountingRunner)
    monkeypatch.setattr(sampler.blocks, "operating_point", lambda runner, name: {"sampler_cm_v": 0.48})
    monkeypatch.setattr(sampler, "ctle_offsets", lambda runner, copies, name: np.array([0.001, -0.003]))
    monkeypatch.setattr(sampler.Setup, "windowed", windowed)
    corner, runner = MovedCorner(), CountingRunner(None)
    copies = tmp_path / "sampler_seeds.sp"
    residual = sampler.stepped_residuals(corner, runner, copies, keys, [0.005, -0.001], [2e-4, -4e-4], 0.95)
    assert residual == pytest.approx([0.004 + 1e-4 - 0.001, -0.002 - 2e-4 + 0.003])
    assert corner.moves == [("vdd95", pytest.approx(0.665))]
    assert seen["both"] is False and seen["cm"] == 0.48 and seen["vdd"] == pytest.approx(0.665)
    assert seen["requests"] == {keys[0]: (0.005, sampler.WINDOW), keys[1]: (-0.001, sampler.WINDOW)}
    assert runner.cpu == pytest.approx(5.0)


def test_ctle_deck_uses_the_two_output_bias():
    class Capture:
        corner = type("Corner", (), {"name": "tt"})()

        def includes(self):
            return "* includes"

        def figures(self, name, deck):
            self.name, self.deck = name, deck
            return {f"ctle_offset_{seed}": 1e-3 for seed in sampler.SEEDS}

    runner = Capture()
    offsets = sampler.ctle_offsets(runner, Path("sampler_seeds.sp"), "sampler_vdd95_ctle")
    assert runner.name == "sampler_vdd95_ctle" and offsets == pytest.approx([1e-3] * len(sampler.SEEDS))
    bias = [line for line in runner.deck.splitlines() if line.startswith("xbias")]
    assert len(bias) == len(sampler.SEEDS) and all(len(line.split()) == 7 for line in bias)
