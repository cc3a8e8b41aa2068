import math

import numpy as np
import pytest

from front_ends import LinearFrontEnd
from model import adapt, channel, frontend, loop, pda
from test_pattern import flat_ctle


class EmphasisFrontEnd:
    """A first-order lag (the channel) behind a one-tap emphasis (the boost)."""

    def __init__(self, tau, emphasis, gain=0.2):
        self.lag = LinearFrontEnd(gain=gain, tau=tau)
        self.emphasis = emphasis

    def output(self, source, step):
        lagged = self.lag.output(source, step)
        shift = int(round(pda.UI / step))
        delayed = np.concatenate([np.full(shift, lagged[0]), lagged[:-shift]])
        return (1 + self.emphasis) * lagged - self.emphasis * delayed


class BrokenFrontEnd:
    def output(self, source, step):
        return np.full_like(source, np.nan)


EMPHASIS = (0.0, 0.15, 0.3, 0.45)


def choice(tau, limit=0.12):
    seen = {code: adapt.seen_top(adapt.sampled_levels(EmphasisFrontEnd(tau, EMPHASIS[code]))[0], limit)
            for code in adapt.CODES}
    return adapt.choose(seen, limit / 31)


# codes and channels

def test_boost_bits_are_in_pin_order():
    assert adapt.boost_bits(0) == (0, 0)
    assert adapt.boost_bits(1) == (1, 0)
    assert adapt.boost_bits(2) == (0, 1)
    assert adapt.boost_bits(3) == (1, 1)
    with pytest.raises(adapt.AdaptError):
        adapt.boost_bits(4)


def test_channel_length_meets_its_loss():
    assert adapt.channel_length(channel.LOSS_DB) == pytest.approx(channel.LENGTH, rel=1e-6)
    short, long = adapt.channel_length(8.0), adapt.channel_length(20.0)
    assert short < channel.LENGTH < long
    assert 20 * np.log10(abs(channel.s21(8e9, long))) == pytest.approx(-20.0, abs=1e-4)
    with pytest.raises(adapt.AdaptError):
        adapt.channel_length(float("nan"))


def test_front_end_takes_its_channel_length():
    ctle = flat_ctle((0.25, 1.2), (0.4, 0.8))
    grid = np.array([8e9])
    short = abs(frontend.FrontEnd(ctle, adapt.channel_length(8.0)).to_pads(grid)[0])
    project = abs(frontend.FrontEnd(ctle).to_pads(grid)[0])
    assert short / project == pytest.approx(10 ** (6 / 20), rel=0.1)


def test_reach_is_the_threshold_at_minus_31():
    sampler = {"codes": ["-31", "-0", "+0", "+31"], "threshold_v": [0.119, 0.002, -0.002, -0.118]}
    assert adapt.reach(sampler) == pytest.approx(0.119)
    with pytest.raises(adapt.AdaptError):
        adapt.reach({"codes": ["-0", "+0"], "threshold_v": [0.002, -0.002]})
    with pytest.raises(adapt.AdaptError):
        adapt.reach({"codes": ["-31"], "threshold_v": [-0.118]})


# the statistic

def test_ones_lost_counts_ones_below_the_threshold():
    assert adapt.ones_lost([0.05, 0.05], 0.05) == pytest.approx(adapt.WINDOW_ONES / 2)
    assert adapt.ones_lost([0.01, 0.2], 0.1) == pytest.approx(adapt.WINDOW_ONES / 2)
    assert adapt.ones_lost([0.2, 0.3], 0.1) < 1e-12
    with pytest.raises(adapt.AdaptError):
        adapt.ones_lost([], 0.1)
    with pytest.raises(adapt.AdaptError):
        adapt.ones_lost([0.1, np.nan], 0.1)


def test_seen_top_sits_below_the_lowest_ones():
    ones = [0.05] * 4 + [0.2] * 60
    # 16 of a window's 256 ones are low, so two lost is an eighth of them, 1.15 sigma below
    assert adapt.seen_top(ones, 0.12) == pytest.approx(0.05 - 1.150 * adapt.MEASURED_TOTAL_NOISE, abs=5e-5)
    assert adapt.seen_top(ones, 0.04) is None
    assert adapt.seen_top([-0.01] * 8, 0.12) == 0.0


def test_sampled_levels_of_a_known_front_end():
    ones, zeros = adapt.sampled_levels(LinearFrontEnd(gain=0.25, tau=1e-12))
    assert len(ones) + len(zeros) == 2 * len(loop.PRBS7)
    assert len(ones) == 2 * int(loop.PRBS7.sum())
    assert ones == pytest.approx(0.25 * 0.6, abs=1e-3)
    assert zeros == pytest.approx(-0.25 * 0.6, abs=1e-3)


def test_sampled_levels_refuse_a_garbled_front_end():
    with pytest.raises(adapt.AdaptError):
        adapt.sampled_levels(BrokenFrontEnd())


# the choice

def test_choose_takes_the_highest_top_in_either_order():
    step = 0.004
    assert adapt.choose({0: 0.05, 1: 0.08, 2: 0.06, 3: 0.07}, step) == (1, False)
    assert adapt.choose({0: 0.08, 1: 0.05, 2: 0.07, 3: 0.06}, step) == (0, False)
    assert adapt.choose({0: 0.05, 1: 0.06, 2: 0.07, 3: 0.08}, step) == (3, False)


def test_choose_breaks_ties_toward_less_boost():
    assert adapt.choose({0: 0.05, 1: 0.078, 2: 0.08, 3: 0.079}, 0.004) == (1, True)
    assert adapt.choose({0: 0.05, 1: 0.06, 2: None, 3: None}, 0.004) == (2, True)
    assert adapt.choose({0: None, 1: 0.06, 2: 0.07, 3: None}, 0.004) == (0, True)
    assert adapt.choose({0: 0.05, 1: 0.06, 2: 0.07, 3: None}, 0.004) == (3, False)


def test_choose_refuses_garbled_input():
    with pytest.raises(adapt.AdaptError):
        adapt.choose({0: 0.05, 1: 0.06, 2: 0.07}, 0.004)
    with pytest.raises(adapt.AdaptError):
        adapt.choose({0: 0.05, 1: math.nan, 2: 0.07, 3: 0.08}, 0.004)
    with pytest.raises(adapt.AdaptError):
        adapt.choose({0: 0.05, 1: 0.06, 2: 0.07, 3: 0.08}, 0.0)


@pytest.mark.parametrize("tau, code", [(10e-12, 1), (30e-12, 2), (60e-12, 3)])
def test_more_loss_picks_more_boost(tau, code):
    assert choice(tau)[0] == code


def test_survey_needs_every_code():
    ctle = flat_ctle((0.25, 1.2), (0.4, 0.8))
    with pytest.raises(adapt.AdaptError):
        adapt.survey({0: ctle, 1: ctle, 3: ctle}, 0.12)


def test_ac_deck_drives_the_boost_pins():
    class Corner:
        name = "tt"

    class Runner:
        corner = Corner()

        def includes(self):
            return ""

    deck, _ = frontend.ac_deck(Runner(), "ctle_ac_boost10", (0, 1))
    assert "ib_sense 0 0 vdd op on vdd 0 ctle" in deck
    deck, _ = frontend.ac_deck(Runner(), "ctle_ac")
    assert "ib_sense 0 vdd vdd op on vdd 0 ctle" in deck
