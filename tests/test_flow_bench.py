"""Tests of the flow bench's report readers."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "flow_bench.py"
SPEC = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_bench)

RULE = "=" * 74
DASHES = "-" * 74


def report_section(title, body):
    return f"\n{RULE}\n{title}\n{DASHES}\n{body}\n"


def path(group, corner, slack):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: a (rising edge-triggered flip-flop clocked by clk)
Endpoint: b (rising edge-triggered flip-flop clocked by clk)
Path Group: {group}
Path Type: max
Corner: {corner}

-----------------------------------------------------------------------------
                                 20.46   data required time
                                -13.50   data arrival time
-----------------------------------------------------------------------------
{slack:38.2f}   slack ({verdict})
"""


def finish_report(worst, setup_paths, hold_paths):
    return (report_section("finish report_tns", "tns max 0.00")
            + report_section("finish report_worst_slack", f"worst slack max {worst}")
            + report_section("finish report_checks -path_delay min", "\n".join(hold_paths))
            + report_section("finish report_checks -path_delay max", "\n".join(setup_paths))
            + report_section("finish report_checks -path_delay min reg to reg", path("clk", "fast", 9.0)))


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 1 violations.
[INFO DRT-0199]   Number of violations = 1.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""


# slack reading
def test_good_report_is_read():
    report = finish_report("4.98", [path("gated clock", "slow", 6.96), path("path delay", "slow", 4.98)],
                           [path("gated clock", "fast", 0.32), path("clk", "fast", 0.16)])
    assert flow_bench.setup_slack(report) == pytest.approx(4.98)
    assert flow_bench.hold_slack(report) == pytest.approx(0.16)


@pytest.mark.parametrize("first, second", [(0.25, -0.05), (-0.05, 0.25)])
def test_worse_slack_is_picked_in_either_order(first, second):
    report = finish_report("-0.05", [path("clk", "slow", first), path("clk", "fast", second)],
                           [path("clk", "slow", first), path("clk", "fast", second)])
    assert flow_bench.setup_slack(report) == pytest.approx(-0.05)
    assert flow_bench.hold_slack(report) == pytest.approx(-0.05)
    assert flow_bench.worst_slack([first, second]) == pytest.approx(-0.05)


LATCH_PATH = """Startpoint: RANGE (input port clocked by clk)
Endpoint: LOW$_DLATCH_P_ (positive level-sensitive latch)
Path Group: path delay
Path Type: max
Corner: slow

-----------------------------------------------------------------------------
                                  5.54   data required time
                                 -4.40   data arrival time
-----------------------------------------------------------------------------
                                  1.14   slack (MET)
"""


def test_range_latch_path_is_read():
    report = finish_report("1.14", [LATCH_PATH, path("clk", "slow", 13.35)], [path("clk", "fast", 0.15)])
    assert flow_bench.setup_slack(report) == pytest.approx(1.14)


def test_summary_line_worse_than_paths_wins():
    report = finish_report("-1.50", [path("clk", "slow", 2.0)], [path("clk", "fast", 0.1)])
    assert flow_bench.setup_slack(report) == pytest.approx(-1.5)


def test_missing_summary_line_fails():
    report = finish_report("4.98", [path("clk", "slow", 4.98)], [path("clk", "fast", 0.16)])
    report = report.replace("worst slack max 4.98", "")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.setup_slack(report)


def test_garbled_summary_line_fails():
    report = finish_report("nan", [path("clk", "slow", 4.98)], [path("clk", "fast", 0.16)])
    with pytest.raises(flow_bench.ReportError):
        flow_bench.setup_slack(report)


def test_garbled_slack_line_fails():
    report = finish_report("4.98", [path("clk", "slow", 4.98)], [path("clk", "fast", 0.16)])
    report = report.replace("0.16   slack (MET)", "0.1x   slack (MET)")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.hold_slack(report)


def test_missing_hold_section_fails():
    report = finish_report("4.98", [path("clk", "slow", 4.98)], [path("clk", "fast", 0.16)])
    report = report.replace("finish report_checks -path_delay min\n", "finish report_checks -path_delay mn\n")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.hold_slack(report)


def test_section_without_paths_fails():
    report = finish_report("4.98", [path("clk", "slow", 4.98)], ["No paths found."])
    with pytest.raises(flow_bench.ReportError):
        flow_bench.hold_slack(report)


# violation counts
def test_last_counts_are_read():
    assert flow_bench.routing_violations(ROUTE_LOG, "") == 0
    assert flow_bench.antenna_violations(ROUTE_LOG) == 0


def test_listed_violations_count_too():
    listing = "violation type: Short\n\tsrcs: net1 net2\nviolation type: EOL\n\tsrcs: net3\n"
    assert flow_bench.routing_violations(ROUTE_LOG, listing) == 2


def test_antenna_takes_more_of_nets_and_pins():
    log = ROUTE_LOG + "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n"
    assert flow_bench.antenna_violations(log) == 2


@pytest.mark.parametrize("tag, reader", [
    ("DRT-0199", lambda log: flow_bench.routing_violations(log, "")),
    ("ANT-0002", flow_bench.antenna_violations),
    ("ANT-0001", flow_bench.antenna_violations),
])
def test_missing_count_fails(tag, reader):
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if tag not in line)
    with pytest.raises(flow_bench.ReportError):
        reader(log)


def test_garbled_count_fails():
    log = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = many.\n"
    with pytest.raises(flow_bench.ReportError):
        flow_bench.routing_violations(log, "")


# derate and corners
def test_derate_is_checked():
    flow_bench.check_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.check_derate("set_timing_derate -early 0.9500\n")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.check_derate("set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n")


def test_both_corners_are_needed():
    slow = "read_liberty -corner slow /pdk/sky130_fd_sc_hd__ss_n40C_1v60.lib\n"
    fast = "read_liberty -corner fast /pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib\n"
    flow_bench.check_corners(slow + fast)
    with pytest.raises(flow_bench.ReportError):
        flow_bench.check_corners(slow)
