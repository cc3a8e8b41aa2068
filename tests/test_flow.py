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
CHECKS_LOG = """[WARNING STA-1111] something harmless
begin report_parasitic_annotation
Found {unannotated} unannotated drivers.
{unannotated_names}Found {partial} partially unannotated drivers.
{partial_names}end report_parasitic_annotation
begin driver_loads
{loads}end driver_loads
begin check_setup
{unconstrained}end check_setup
begin clock_sources
ref_clk_i
clk2g_i
_4432_/Y
word_clk_o
end clock_sources
corner = slow
crossing_endpoints = 81
crossing_slack_ps = 1342.50
synchronous_crossings = {synchronous}
"""
UNCONSTRAINED = """Warning: There are 3 unconstrained endpoints.
  word_clk_o
  word_o[3]
  u_sig_sync.stage_q[0]$_DFF_PN0_/D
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


def checks_log(unannotated=(), partial=(), unconstrained="", synchronous=0):
    """A corner's log with (driver, loads) pairs left unannotated, whole or in part."""
    def listing(drivers):
        return "".join(f" {name}\n" for name in drivers)

    loads = "".join(f"{name} {count}\n" for name, count in {**dict(unannotated), **dict(partial)}.items())
    return CHECKS_LOG.format(unannotated=len(unannotated), unannotated_names=listing(dict(unannotated)),
                             partial=len(partial), partial_names=listing(dict(partial)), loads=loads,
                             unconstrained=unconstrained, synchronous=synchronous)


UNUSED = (("pwdata_i[31]", 0), ("_6098_/SN", 0), ("clkload3/Y", 0))


def test_clean_corner_reads_zero_counts(tmp_path):
    found = flow_bench.corner_checks(write(tmp_path, "sta.log", checks_log()))
    assert found == {"unannotated_nets": 0, "unloaded_drivers": 0, "unconstrained_endpoints": 0,
                     "unconstrained_clock_outputs": 0, "synchronous_crossings": 0,
                     "crossing_endpoints": 81, "crossing_slack_ns": pytest.approx(1.3425)}


def test_unannotated_counts_loaded_drivers_only():
    assert flow_bench.unannotated_nets(checks_log(unannotated=UNUSED)) == (0, 3)
    assert flow_bench.unannotated_nets(checks_log(unannotated=UNUSED + (("_5120_/Y", 4),))) == (1, 3)
    assert flow_bench.unannotated_nets(checks_log(partial=(("_5120_/Y", 2),))) == (1, 0)
    assert flow_bench.unannotated_nets(checks_log(unannotated=(("a/Y", 1),), partial=(("b/Y", 3), ("c/Y", 0)))) == (2, 1)


def test_garbled_or_missing_annotation_report_fails():
    clean = checks_log(unannotated=UNUSED)
    broken = [
        clean.replace("Found 0 partially unannotated drivers.\n", ""),
        clean.replace("Found 3 unannotated drivers.", "Found some unannotated drivers."),
        clean.replace("Found 3 unannotated drivers.", "Found 4 unannotated drivers."),
        clean.replace("Found 3 unannotated drivers.", "Found 2 unannotated drivers."),
        clean.replace("Found 0 partially", "Found 0 unannotated drivers.\nFound 0 partially"),
        clean.replace("Found 3 unannotated drivers.", "Found 3 unannotated drivers.\nsegmentation fault"),
        clean.replace("_6098_/SN 0\n", ""),
        clean.replace("_6098_/SN 0\n", "_6098_/SN none\n"),
        clean.replace("end driver_loads\n", ""),
        clean.replace("end report_parasitic_annotation\n", ""),
        clean.replace("begin report_parasitic_annotation\n", ""),
        clean + "begin report_parasitic_annotation\nend report_parasitic_annotation\n",
        "corner = slow\n",
    ]
    for text in broken:
        with pytest.raises(flow_bench.FlowError):
            flow_bench.unannotated_nets(text)


def test_unconstrained_endpoints_leave_clock_sources_apart():
    assert flow_bench.unconstrained_endpoints(checks_log()) == (0, 0)
    assert flow_bench.unconstrained_endpoints(checks_log(unconstrained=UNCONSTRAINED)) == (2, 1)
    single = "Warning: There is 1 unconstrained endpoint.\n  word_clk_o\n"
    assert flow_bench.unconstrained_endpoints(checks_log(unconstrained=single)) == (0, 1)
    single = "Warning: There is 1 unconstrained endpoint.\n  word_o[0]\n"
    assert flow_bench.unconstrained_endpoints(checks_log(unconstrained=single)) == (1, 0)


def test_garbled_or_missing_check_setup_report_fails():
    broken = [
        checks_log(unconstrained=UNCONSTRAINED.replace("are 3", "are 4")),
        checks_log(unconstrained=UNCONSTRAINED.replace("are 3", "are 2")),
        checks_log(unconstrained=UNCONSTRAINED.replace("There are", "There were")),
        checks_log(unconstrained="Warning: There are 2 unconstrained endpoints.\n"),
        checks_log(unconstrained="Error: check_setup failed\n"),
        checks_log().replace("begin check_setup\n", ""),
        checks_log().replace("end check_setup\n", ""),
        checks_log() + "begin check_setup\nend check_setup\n",
        checks_log().replace("end clock_sources\n", ""),
        checks_log(unconstrained=UNCONSTRAINED).split("begin clock_sources")[0] + "begin clock_sources\nend clock_sources\n",
    ]
    for text in broken:
        with pytest.raises(flow_bench.FlowError):
            flow_bench.unconstrained_endpoints(text)


def test_corner_checks_pass_counts_on_and_fail_without_crossings(tmp_path):
    found = flow_bench.corner_checks(write(tmp_path, "open.log", checks_log(
        unannotated=UNUSED + (("_5120_/Y", 4),), unconstrained=UNCONSTRAINED, synchronous=12)))
    assert (found["unannotated_nets"], found["unconstrained_endpoints"], found["synchronous_crossings"]) == (1, 2, 12)
    for old, new in (("crossing_endpoints = 81", "crossing_endpoints = 0"),
                     ("crossing_slack_ps = 1342.50", "crossing_slack_ps = inf"),
                     ("synchronous_crossings = 0\n", "")):
        with pytest.raises(flow_bench.FlowError):
            flow_bench.corner_checks(write(tmp_path, "broken.log", checks_log().replace(old, new)))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.corner_checks(tmp_path / "none.log")


def test_worst_checks_take_each_worst_in_either_order():
    slow = {"unannotated_nets": 2, "unloaded_drivers": 111, "unconstrained_endpoints": 0,
            "unconstrained_clock_outputs": 1, "synchronous_crossings": 0,
            "crossing_endpoints": 78, "crossing_slack_ns": 1.53}
    fast = {"unannotated_nets": 0, "unloaded_drivers": 115, "unconstrained_endpoints": 1,
            "unconstrained_clock_outputs": 0, "synchronous_crossings": 3,
            "crossing_endpoints": 77, "crossing_slack_ns": 1.78}
    expected = {"unannotated_nets": 2, "unloaded_drivers": 115, "unconstrained_endpoints": 1,
                "unconstrained_clock_outputs": 1, "synchronous_crossings": 3,
                "crossing_endpoints": 77, "crossing_slack_ns": 1.53}
    assert flow_bench.worst_checks({"slow": slow, "fast": fast}) == expected
    assert flow_bench.worst_checks({"fast": fast, "slow": slow}) == expected
    assert flow_bench.worst_checks({"slow": fast, "fast": slow}) == expected
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst_checks({"slow": slow})
