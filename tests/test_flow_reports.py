# ---------------------------------------------------------------------------
# test_flow_reports.py  flow violation and slack reading checks
# ---------------------------------------------------------------------------

import pytest

from bugle_tick import MeasurementError
from bugle_tick import flow_reports

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 149.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """violation type: Short
	srcs: net12 net40
	bbox = ( 10.1, 4.2 ) - ( 10.3, 4.4) on Layer met1
violation type: Metal Spacing
	srcs: net7 PIN/VPWR
	bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1) on Layer met2
"""

ANTENNA_LOG = """[INFO GRT-0012] Found 4 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""


def sta_log(setup_slow="44.8", hold_slow="0.72", setup_fast="48.2", hold_fast="0.099"):
    return (f"slack setup slow {setup_slow}\nslack hold slow {hold_slow}\n"
            f"slack setup fast {setup_fast}\nslack hold fast {hold_fast}\n")


def test_route_violations_takes_the_last_count():
    assert flow_reports.route_violations(ROUTE_LOG) == 3


def test_drc_report_counts_entries():
    assert flow_reports.drc_report_violations(DRC_REPORT) == 2
    assert flow_reports.drc_report_violations("") == 0


def test_antenna_counts_nets():
    assert flow_reports.antenna_violations(ANTENNA_LOG) == 2


@pytest.mark.parametrize("reader, text", [
    (flow_reports.route_violations, "[INFO DRT-0198] Complete detail routing.\n"),
    (flow_reports.antenna_violations, "[INFO GRT-0012] Found 0 antenna violations.\n"),
    (flow_reports.route_violations, "[INFO DRT-0199]   Number of violations = many.\n"),
], ids=["no route count", "no antenna check", "garbled count"])
def test_missing_counts_fail(reader, text):
    with pytest.raises(MeasurementError):
        reader(text)


def test_slacks_read():
    found = flow_reports.slacks(sta_log())
    assert found[("hold", "fast")] == pytest.approx(0.099)
    assert found[("setup", "slow")] == pytest.approx(44.8)


@pytest.mark.parametrize("log, where", [
    (sta_log(hold_fast="-0.02"), ("hold", "fast")),
    (sta_log(hold_slow="-0.02"), ("hold", "slow")),
    (sta_log(setup_slow="-1.5", hold_fast="-0.5"), ("setup", "slow")),
    (sta_log(setup_slow="-0.5", hold_fast="-1.5"), ("hold", "fast")),
], ids=["hold fast", "hold slow", "setup worse", "hold worse"])
def test_worst_slack_either_order(log, where):
    value, key = flow_reports.worst_slack(flow_reports.slacks(log))
    assert key == where
    assert value < 0


@pytest.mark.parametrize("log", [
    "slack setup slow 44.8\nslack hold slow 0.72\nslack setup fast 48.2\n",
    sta_log(hold_fast="INF"),
    sta_log(hold_fast="1e+30"),
    sta_log(hold_fast="1e30 ns"),
    sta_log() + "slack hold fast 0.5\n",
    sta_log() + "slack setup typical 1.0\n",
], ids=["missing", "infinite", "no path", "garbled", "twice", "extra corner"])
def test_slacks_reject(log):
    with pytest.raises(MeasurementError):
        flow_reports.slacks(log)
