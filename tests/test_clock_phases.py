import pytest

import circuit_rules
from benches import clock_phases
from test_blocks import cell_ports, instances


def test_figures_known_answer():
    spacing = [0.0, 0.3e-12, -0.1e-12, 0.0, 0.0, -0.5e-12, 0.0, 0.2e-12]
    duty = [0.5, 0.49, 0.52, 0.5, 0.5, 0.5, 0.5, 0.5]
    result = clock_phases.figures(spacing, duty)
    assert result["spacing_error_ps"] == pytest.approx(0.5)
    assert result["duty_error_pct"] == pytest.approx(2.0)


def test_figures_pick_the_worst_in_either_order():
    spacing = [0.0, 0.4e-12, -0.6e-12, 0.0, 0.0, 0.0, 0.0, 0.0]
    duty = [0.47, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.52]
    first = clock_phases.figures(spacing, duty)
    second = clock_phases.figures(spacing[::-1], duty[::-1])
    assert first == pytest.approx(second)
    assert first == pytest.approx({"spacing_error_ps": 0.6, "duty_error_pct": 3.0})


def test_figures_refuse_garbled_input():
    with pytest.raises(ValueError):
        clock_phases.figures([0.0] * 7, [0.5] * 8)
    with pytest.raises(ValueError):
        clock_phases.figures([0.0] * 7 + [float("nan")], [0.5] * 8)


def test_loads_hang_on_the_phases_as_in_the_lane():
    text = "\n".join(clock_phases.load_lines())
    lane = circuit_rules.parse((clock_phases.ROOT / "circuits" / "rx_lane.sp").read_text())[0]["rx_lane"]
    for cell in ("sampler", "demux", "bbpd", "div32"):
        here = instances(text, cell)
        there = [tokens[1:-1] for _, tokens in lane["elements"] if tokens[-1] == cell]
        assert len(here) == len(there) and all(len(nodes) == len(cell_ports(cell)) for nodes in here)
        clocks = lambda found: sorted(node for nodes in found for node in nodes if node.startswith("ck"))
        assert clocks(here) == clocks(there)
