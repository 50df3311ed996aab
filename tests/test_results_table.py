# ---------------------------------------------------------------------------
# test_results_table.py  README results table from a sign-off report
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "results_table", Path(__file__).resolve().parent.parent / "tools" / "results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)


def report(items):
    return {"checks": {"spec": {"items": items}}}


def test_met_missed_and_unbuilt_rows():
    text = results_table.table(report([
        {"name": "drift", "status": "fail", "text": "-2.5 % (at least -2) at ss_cold [open: TC bias]"},
        {"name": "wakeup", "status": "pass", "text": "1.3 us (at most 2) at ss_cold"},
        {"name": "logic_bench", "status": "fail", "text": "there is no [[bench]] named logic yet"},
    ]), "signoff run X")
    assert "| drift | missed | -2.5 % (at least -2) at ss_cold |" in text
    assert "| wakeup | met | 1.3 us (at most 2) at ss_cold |" in text
    assert "| logic_bench | not built yet | no bench yet |" in text
    assert "`signoff run X`" in text


def test_missing_spec_check_fails():
    with pytest.raises(SystemExit):
        results_table.table({"checks": {}}, "run")


def test_incomplete_item_fails():
    with pytest.raises(SystemExit):
        results_table.table(report([{"name": "drift", "status": "pass"}]), "run")


def test_stretch_rows_come_from_notes():
    data = report([{"name": "drift", "status": "pass", "text": "1 % at tt"}])
    data["checks"]["spec"]["notes"] = [
        "stretch row jitter, missed on the schematic: 0.149 % (at most 0.05) at ss_cold",
        "stretch row drift_stretch, not measured: 3 of 3 runs gave no value"]
    text = results_table.table(data, "run")
    assert "| jitter (stretch) | missed | 0.149 % (at most 0.05) at ss_cold |" in text
    assert "| drift_stretch (stretch) | not measured |" in text
