import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 3.
Viol/Layer        met1
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
"""
ROUTE_REPORT = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3 PIN/VPWR
\tbbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2
"""
LIBERTY_LOG = """read_liberty -corner slow /kit/lib/slow.lib
read_liberty -corner fast /kit/lib/fast.lib
read_liberty -corner slow /kit/lib/slow.lib
"""


# router and antenna counts

def test_last_route_count_is_taken():
    assert flow.route_violations(ROUTE_LOG, ROUTE_REPORT) == 2


def test_antenna_count_is_the_last_check():
    assert flow.last_count(ROUTE_LOG, flow._ANTENNA, "antenna") == 1


def test_router_log_and_report_must_agree():
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_LOG, ROUTE_REPORT.split("violation type: Metal")[0])


def test_clean_route_has_an_empty_report():
    assert flow.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "") == 0


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0195] Start 2nd optimization iteration.\n", "")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_text(tmp_path / "5_route_drc.rpt")


# corners and slack

def test_corners_as_the_flow_read_them():
    assert flow.read_corners(LIBERTY_LOG) == {"slow": "/kit/lib/slow.lib", "fast": "/kit/lib/fast.lib"}


def test_missing_fast_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.read_corners("read_liberty -corner slow /kit/lib/slow.lib\n")


def test_corner_with_two_views_fails():
    with pytest.raises(flow.FlowError):
        flow.read_corners(LIBERTY_LOG + "read_liberty -corner fast /kit/lib/other.lib\n")


def test_slack_of_the_named_corner():
    text = "flow_sta fast setup_ns=9.2034 hold_ns=0.1593\nflow_sta slow setup_ns=7.2071 hold_ns=-0.2496\n"
    assert flow.read_slack(text, "slow") == (7.2071, -0.2496)
    assert flow.read_slack(text, "fast") == (9.2034, 0.1593)


@pytest.mark.parametrize("line", [
    "flow_sta slow setup_ns=INF hold_ns=0.2",
    "flow_sta slow setup_ns=1e+30 hold_ns=0.2",
    "flow_sta slow setup_ns=7.2 hold_ns=nan",
    "flow_sta slow setup_ns=7.2 hold_ns=",
    "flow_sta fast setup_ns=7.2 hold_ns=0.2",
])
def test_garbled_or_untimed_slack_fails(line):
    with pytest.raises(flow.FlowError):
        flow.read_slack(line + "\n", "slow")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_in_either_order(order):
    values = {"slow": (7.2, 0.4), "fast": (9.2, -0.15)}
    slacks = {corner: values[corner] for corner in order}
    assert flow.worst_slack(slacks) == (7.2, -0.15)


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


# layout DRC

def test_drc_count():
    assert flow.read_drc("flow_drc why {licon.8a} {}\nflow_drc cells=41 errors=6\n") == 6


@pytest.mark.parametrize("text", ["flow_drc cells=0 errors=0\n", "flow_drc no sar_logic in 6_final.gds\n", ""])
def test_empty_or_missing_layout_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_drc(text)
