import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("flow_bench", BENCHES / "flow.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)

DRC = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.2, 4.1 ) - ( 10.3, 4.2 ) on Layer M2
violation type: EOL
\tsrcs: net7
\tbbox = ( 3.0, 8.6 ) - ( 3.1, 8.7 ) on Layer M3
"""
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 31.
[INFO DRT-0199]   Number of violations = 2.
"""
STA_LOG = """Warning: something harmless
corner = {corner}
unclocked_registers = 0
clocks = 5
setup_slack_ps = {setup}
hold_slack_ps = {hold}
"""
CELL_LOG = """Cell type report:                       Count       Area
  Fill cell                              5489     451.89
  Tap cell                                298       8.69
  Tie cell                                680      29.74
  Sequential cell                         674     255.50
  Total                                 10145    1035.81
Report metrics stage 6, finish...
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_route_violations_counts_markers(tmp_path):
    assert flow_bench.route_violations(write(tmp_path, "drc.rpt", DRC), write(tmp_path, "route.log", ROUTE_LOG)) == 2


def test_clean_route_reads_zero(tmp_path):
    log = write(tmp_path, "route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow_bench.route_violations(write(tmp_path, "drc.rpt", ""), log) == 0


def test_route_report_and_log_that_disagree_fail(tmp_path):
    log = write(tmp_path, "route.log", "[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(write(tmp_path, "drc.rpt", DRC), log)


def test_missing_route_report_or_count_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(tmp_path / "none.rpt", write(tmp_path, "route.log", ROUTE_LOG))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(write(tmp_path, "drc.rpt", ""), write(tmp_path, "route.log", "done\n"))


def test_corner_slacks_in_ns_with_sign(tmp_path):
    log = write(tmp_path, "sta.log", STA_LOG.format(corner="slow", setup="-12.50", hold="31.00"))
    assert flow_bench.corner_slacks(log, "slow") == pytest.approx((-0.0125, 0.031))


def test_wrong_corner_garbled_or_unclocked_log_fails(tmp_path):
    log = write(tmp_path, "sta.log", STA_LOG.format(corner="fast", setup="10", hold="10"))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_slacks(log, "slow")
    for setup in ("nan?", "nan", "-"):
        log = write(tmp_path, "garbled.log", STA_LOG.format(corner="slow", setup=setup, hold="10"))
        with pytest.raises(flow_bench.FlowError):
            flow_bench.corner_slacks(log, "slow")
    text = STA_LOG.format(corner="slow", setup="10", hold="10").replace("registers = 0", "registers = 3")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_slacks(write(tmp_path, "unclocked.log", text), "slow")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_slacks(tmp_path / "none.log", "slow")


def test_worst_takes_each_minimum_in_either_order():
    assert flow_bench.worst({"slow": (-0.02, 0.05), "fast": (0.10, 0.01)}) == (-0.02, 0.01)
    assert flow_bench.worst({"fast": (0.10, 0.01), "slow": (-0.02, 0.05)}) == (-0.02, 0.01)
    assert flow_bench.worst({"slow": (0.10, 0.01), "fast": (-0.02, 0.05)}) == (-0.02, 0.01)


def test_missing_corner_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst({"slow": (0.1, 0.1)})


def test_cell_count_leaves_out_fill_and_taps(tmp_path):
    assert flow_bench.cell_count(write(tmp_path, "report.log", CELL_LOG)) == 10145 - 5489 - 298
    with pytest.raises(flow_bench.FlowError):
        flow_bench.cell_count(write(tmp_path, "empty.log", "no usage here\n"))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.cell_count(write(tmp_path, "cut.log", CELL_LOG.replace("  Total", "  Sum")))
