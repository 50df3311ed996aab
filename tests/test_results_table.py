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
    ]), "signoff run X", {"drift": {"extracted core"}, "wakeup": {"schematic", "extracted core"}})
    assert "| drift | missed | extracted core | -2.5 % (at least -2) at ss_cold |" in text
    assert "| wakeup | met | schematic and extracted core | 1.3 us (at most 2) at ss_cold |" in text
    assert "| logic_bench | not built yet | none | no bench yet |" in text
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
    text = results_table.table(data, "run", {"jitter": {"schematic"}})
    assert "| jitter (stretch) | missed | schematic | 0.149 % (at most 0.05) at ss_cold |" in text
    assert "| drift_stretch (stretch) | not measured | none |" in text


def test_netlists_from_values_csv(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "drift,tt temp=0 vdd=1.62,-1.2,%,layout\n"
                      "drift,tt temp=85 vdd=1.62,-1.8,%,layout\n"
                      "jitter,tt,0.07,%,schematic\n")
    assert results_table.netlists(values) == {"drift": {"extracted core"}, "jitter": {"schematic"}}


@pytest.mark.parametrize("text", [
    "row,where,value,unit\ndrift,tt,1,%\n",
    "row,where,value,unit,netlist\ndrift,tt,1,%,guessed\n",
], ids=["no netlist column", "unknown netlist"])
def test_netlists_bad_values_csv_fails(tmp_path, text):
    values = tmp_path / "values.csv"
    values.write_text(text)
    with pytest.raises(SystemExit):
        results_table.netlists(values)


def test_core_extracted_from_the_notes(tmp_path):
    data = report([])
    data["checks"]["spec"]["notes"] = [
        "bt_mirror, bt_comparator: simulated from the SPICE netlist, with no layout extracted",
        "sky130_fd_sc_hd__buf_4, bt_clock_logic: simulated from the SPICE netlist, with no layout extracted"]
    assert results_table.core_extracted(data)
    data["checks"]["spec"]["notes"].append(
        "bt_core: simulated from the SPICE netlist, with no layout extracted")
    assert not results_table.core_extracted(data)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ndrift,tt,1,%,schematic\n")
    assert results_table.netlists(values, True) == {"drift": {"extracted core"}}
    assert results_table.netlists(values, False) == {"drift": {"schematic"}}


def test_no_notes_means_schematic():
    assert not results_table.core_extracted(report([]))


def test_model_and_logic_rows_name_their_source():
    text = results_table.table(report([
        {"name": "model_agreement", "status": "pass", "text": "-0.15 % (at least -1, at most 1) at ss_cold"},
        {"name": "flow_slack", "status": "pass", "text": "0.098 ns (at least 0) at tt"},
    ]), "run", {"model_agreement": {"schematic"}, "flow_slack": {"no netlist"}})
    assert "| model_agreement | met | model against extracted core |" in text
    assert "| flow_slack | met | routed logic |" in text


def test_configured_netlist_is_read(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nlogic_reset,tt,0,,configured\n")
    assert results_table.netlists(values) == {"logic_reset": {"no netlist"}}
