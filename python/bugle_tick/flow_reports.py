# ---------------------------------------------------------------------------
# flow_reports.py  violations and slack from the stock flow's output
# ---------------------------------------------------------------------------

import re

from .errors import MeasurementError

__all__ = ["MeasurementError", "route_violations", "drc_report_violations",
           "antenna_violations", "slacks", "worst_slack"]

NUMBER  = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
NO_PATH = 1e20                  # OpenSTA's slack where no path is constrained
CHECKS  = ("setup", "hold")
CORNERS = ("slow", "fast")


def _last(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise MeasurementError(f"no {what} line found")
    return int(found[-1])


def route_violations(log):
    """Violations that the detailed router reports after its last iteration."""
    return _last(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log,
                 "detailed-route violation count")


def drc_report_violations(report):
    """Entries of the detailed router's DRC report; an empty report holds none."""
    return len(re.findall(r"^\s*violation type:", report, re.MULTILINE))


def antenna_violations(log):
    """Net violations of the last check_antennas in a log."""
    return _last(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", log,
                 "antenna check")


def slacks(log):
    """{(check, corner): slack in ns} from the lines that sta.tcl prints, all four required."""
    found = {}
    for check, corner, value in re.findall(r"^slack (\w+) (\w+) (\S+)\s*$", log, re.MULTILINE):
        key = (check, corner)
        if key in found:
            raise MeasurementError(f"{check} slack at {corner} printed twice")
        if not re.fullmatch(NUMBER, value) or not abs(float(value)) < NO_PATH:
            raise MeasurementError(f"{check} slack at {corner} is {value!r}, so that check "
                                   "has no constrained path")
        found[key] = float(value)
    wanted = {(check, corner) for check in CHECKS for corner in CORNERS}
    missing = sorted(wanted - set(found))
    if missing:
        raise MeasurementError(f"no slack printed for {missing}")
    extra = sorted(set(found) - wanted)
    if extra:
        raise MeasurementError(f"unexpected slack lines {extra}")
    return found


def worst_slack(found):
    """The least slack and where it is."""
    key = min(found, key=found.get)
    return found[key], key
