# ---------------------------------------------------------------------------
# test_datasheet.py  datasheet margins and results table
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from bugle_tick import MeasurementError
from bugle_tick.budget import Value

SPEC = importlib.util.spec_from_file_location(
    "datasheet", Path(__file__).resolve().parent.parent / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def value(row, number, netlist="layout", corner="tt"):
    return Value(row, corner, 27.0, 1.8, None, number, netlist)


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

def test_margin_two_sided_takes_nearer_limit():
    row = {"name": "drift", "min": -2, "max": 2}
    assert datasheet.margin(row, -1.78, 0.67) == pytest.approx(0.22)
    assert datasheet.margin(row, -0.67, 1.78) == pytest.approx(0.22)


def test_margin_one_sided():
    assert datasheet.margin({"name": "wakeup", "max": 2}, 0.4, 1.35) == pytest.approx(0.65)
    assert datasheet.margin({"name": "saturation", "min": 50}, 57.8, 78.0) == pytest.approx(7.8)


def test_margin_negative_when_missed():
    assert datasheet.margin({"name": "jitter", "max": 0.05}, 0.07, 0.087) == pytest.approx(-0.037)


def test_margin_needs_a_limit():
    with pytest.raises(MeasurementError):
        datasheet.margin({"name": "odd"}, 1, 2)


def test_limit_text():
    assert datasheet.limit_text({"min": -0.5, "max": 0.5}) == "-0.5 to 0.5"
    assert datasheet.limit_text({"min": 55}) == "≥ 55"
    assert datasheet.limit_text({"max": 70}) == "≤ 70"


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def test_results_table_names_netlist_and_status(monkeypatch):
    monkeypatch.setattr(datasheet, "spec_rows", lambda: [
        {"name": "wakeup", "max": 2, "unit": "us"},
        {"name": "model_agreement", "min": -1, "max": 1, "unit": "%"},
        {"name": "jitter", "max": 0.05, "unit": "%", "stretch": True},
        {"name": "logic_bench", "max": 0}])
    report = {"checks": {"spec": {"items": [
        {"name": "wakeup", "status": "pass"}, {"name": "model_agreement", "status": "fail"},
        {"name": "logic_bench", "status": "open"}]}}}
    values = [value("wakeup", 1.35), value("wakeup", 0.42, corner="ff_hot"),
              value("model_agreement", -1.2, netlist="schematic"), value("jitter", 0.087)]
    text = datasheet.results_table(report, values, "run R", core_extracted=True)
    lines = text.splitlines()
    wakeup = lines[lines.index("   * - wakeup"):][:7]
    assert wakeup[2:] == ["     - 0.42 to 1.35", "     - 0.65", "     - us", "     - extracted core", "     - met"]
    agreement = lines[lines.index("   * - model_agreement"):][:7]
    assert agreement[5:] == ["     - model against extracted core", "     - missed"]
    jitter = lines[lines.index("   * - jitter"):][:7]
    assert jitter[6] == "     - stretch: missed"
    logic = lines[lines.index("   * - logic_bench"):][:7]
    assert logic[2] == "     - no figure" and logic[6] == "     - missed, pending"
    assert "Figures from run R." in text


def test_point_of_folder():
    assert datasheet.point_of(Path("tt_temp_85.0_vdd_1.98")) == (85.0, 1.98)
    with pytest.raises(ValueError):
        datasheet.point_of(Path("tt_sample_3"))
