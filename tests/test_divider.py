import numpy as np
import pytest

from benches import divider
from benches.divider import DividerError
from model import loop
from test_loop import make_loop

PERIOD = 250e-12
VDD = 0.7


def square(time, edges, start_high=False):
    """A rail-to-rail wave that toggles at the given times, with 10 ps ramps."""
    points, values, level = [0.0], [VDD if start_high else 0.0], start_high
    for edge in edges:
        points += [edge - 5e-12, edge + 5e-12]
        values += [VDD if level else 0.0, 0.0 if level else VDD]
        level = not level
    return np.interp(time, points, values)


def divider_waves(release, cycles, delay, div2_delay=55e-12, stop=12e-9):
    """ck0 at 4 GHz, div_rst falling at release, div2 toggling from the third ck0 rise after it,
    and fb rising once, `delay` after the ck0 rise `cycles` after the release edge."""
    time = np.arange(0.0, stop, 1e-12)
    rises = 215e-12 + PERIOD * np.arange(int(stop / PERIOD))
    ck0 = square(time, sorted(np.concatenate([rises, rises + PERIOD / 2])))
    div_rst = square(time, [release], start_high=True)
    first = rises[rises > release][0]
    div2 = square(time, [first + k * PERIOD + div2_delay for k in range(2, int((stop - first) / PERIOD) - 1)])
    fb_fall = first + 16 * PERIOD + delay
    fb_rise = first + cycles * PERIOD + delay
    fb = square(time, [fb_fall, fb_rise], start_high=True)
    return time, ck0, div_rst, div2, fb


# first fb rise
def test_first_rise_counts_32_cycles():
    found = divider.first_rise(*divider_waves(1.09e-9, 32, 180e-12), VDD)
    assert found["cycles"] == 32
    assert found["fall_cycles"] == 16
    assert found["fb_delay_ps"] == pytest.approx(180, abs=1)


def test_first_rise_one_cycle_early_reads_31():
    assert divider.first_rise(*divider_waves(1.09e-9, 31, 180e-12), VDD)["cycles"] == 31


def test_ripple_longer_than_a_cycle_is_traced_to_its_own_edge():
    # fb comes 290 ps after its ck0 rise, past the next ck0 rise
    found = divider.first_rise(*divider_waves(1.09e-9, 32, 290e-12, div2_delay=60e-12), VDD)
    assert found["cycles"] == 32
    assert found["fb_delay_ps"] == pytest.approx(290, abs=1)


def test_no_fb_rise_fails():
    time, ck0, div_rst, div2, fb = divider_waves(1.09e-9, 32, 180e-12)
    with pytest.raises(DividerError, match="no fb rise"):
        divider.first_rise(time, ck0, div_rst, div2, np.full_like(time, VDD), VDD)


def test_second_release_fails():
    time, ck0, div_rst, div2, fb = divider_waves(1.09e-9, 32, 180e-12)
    twice = square(time, [1.09e-9, 2e-9, 2.1e-9], start_high=True)
    with pytest.raises(DividerError, match="falls 2 times"):
        divider.first_rise(time, ck0, twice, div2, fb, VDD)


def test_worst_count_in_both_orders():
    assert divider.worst_count([32, 31]) == 31
    assert divider.worst_count([31, 32]) == 31
    assert divider.worst_count([32, 34]) == 34
    assert divider.worst_count([32, 32]) == 32


# window around clk2g
def test_window_takes_the_worst_side_of_each():
    clock = np.array([1.0, 2.0, 3.0])
    setup, hold = divider.window(clock, np.array([0.90, 1.30, 1.75, 2.30, 2.75, 3.10]))
    assert (setup, hold) == (pytest.approx(0.10), pytest.approx(0.10))
    setup, hold = divider.window(clock, np.array([0.75, 1.10, 1.75, 2.30, 2.80, 3.30]))
    assert (setup, hold) == (pytest.approx(0.20), pytest.approx(0.10))
    setup, hold = divider.window(clock, np.array([0.70, 1.30, 1.75, 2.40, 2.90, 3.35]))
    assert (setup, hold) == (pytest.approx(0.10), pytest.approx(0.30))


def test_window_needs_changes_on_both_sides():
    with pytest.raises(DividerError):
        divider.window(np.array([1.0]), np.array([1.5, 2.0]))


# SDC
SDC_TEXT = """
set clk2g_period 500
create_clock -name clk2g -period $clk2g_period [get_ports clk2g_i]
set_input_delay -clock clk2g -max 350 [get_ports {d_i[*]}]
set_input_delay -clock clk2g -min 238 [get_ports {d_i[*]}]
"""


def test_sdc_window_reads_the_period_and_both_delays():
    assert divider.sdc_window(SDC_TEXT) == {"period": 500.0, "max": 350.0, "min": 238.0}


def test_sdc_margins_each_side():
    found = divider.margins(249.0, 248.0, divider.sdc_window(SDC_TEXT))
    assert found["setup_margin_ps"] == pytest.approx(99.0)
    assert found["hold_margin_ps"] == pytest.approx(10.0)
    found = divider.margins(140.0, 230.0, divider.sdc_window(SDC_TEXT))
    assert found["setup_margin_ps"] == pytest.approx(-10.0)
    assert found["hold_margin_ps"] == pytest.approx(-8.0)


@pytest.mark.parametrize("spoil, message", [
    (lambda t: t.replace("-min 238", "-min"), "-min"),
    (lambda t: t.replace("-max 350", "-max 3x0"), "not a number"),
    (lambda t: t.replace("set_input_delay -clock clk2g -min", "# set_input_delay -clock clk2g -min"), "0 -min"),
    (lambda t: t.replace("$clk2g_period", "$word_period"), "not a number"),
    (lambda t: t.replace("create_clock -name clk2g", "create_clock -name other"), "0 clk2g"),
    (lambda t: t.replace("-min 238", "-min 400"), "do not fit"),
    (lambda t: "", "0 clk2g"),
])
def test_garbled_sdc_fails(spoil, message):
    with pytest.raises(DividerError, match=message):
        divider.sdc_window(spoil(SDC_TEXT))


# bit order
def stream_words(bits, first, count):
    words = []
    for n in range(count):
        chunk = bits[first + 8 * n:first + 8 * n + 8]
        word = [0] * 8
        for position, index in enumerate((0, 2, 4, 6, 1, 3, 5, 7)):
            word[index] = chunk[position]
        words.append(word)
    return words


def test_word_order_passes_a_true_stream_and_catches_slips():
    bits = [int(b) for b in divider.measure.prbs7(200)]
    assert divider.word_order(stream_words(bits, 24, 4), bits) == (0, 24)
    swapped = [[w[1], w[0]] + w[2:] for w in stream_words(bits, 24, 4)]
    assert divider.word_order(swapped, bits)[0] > 0
    # d0 carrying a lane 2 bit: the lanes are half a word apart
    assert divider.word_order(stream_words(bits, 26, 4), bits)[0] == 4


def test_undecided_word_fails_the_order():
    bits = [int(b) for b in divider.measure.prbs7(200)]
    words = stream_words(bits, 24, 3)
    words[1][3] = None
    assert divider.word_order(words, bits)[0] == 3


# decks
def test_flop_states_set_masters_only_behind_a_high_clock():
    low = divider.flop_states(0, VDD)
    high = divider.flop_states(1, VDD)
    assert "xdiv.div32)=0 " in low and ".m)" not in low
    assert "v(xdiv.div8)=0.7" in high and "v(xdiv.xdiv8.m)=0.7" in high
    assert "xsync1.m" not in high and "xstate.m" not in high


# loop model
def test_model_fb_first_rises_32_cycles_after_the_next_phi0_rise():
    model = make_loop()
    model.step(loop.Controls(band=5, hold_mid=True, div_rst=True))
    model.phase = 1000.4
    frequency = model.frequency(5)
    seen = []
    pfd = model.pfd_on_times

    def record(start, stop, ref_edge, fb_edge):
        if fb_edge is not None:
            seen.append(model.phase)
        return pfd(start, stop, ref_edge, fb_edge)

    model.pfd_on_times = record
    for _ in range(2):
        model.step(loop.Controls(band=5, hold_mid=False, div_rst=False))
    first = 1001 + loop.DIVIDER_DELAY * frequency
    assert model.divider_start == pytest.approx(first)
    # one substep is about one VCO cycle
    assert first + loop.DIVIDE - 1.2 < seen[0] < first + loop.DIVIDE
