# ---------------------------------------------------------------------------
# test_budget.py  error budget from a synthetic run folder
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from bugle_tick import MeasurementError
from bugle_tick import budget

CORNERS = ("tt", "ss_cold", "ff_hot")


# ---------------------------------------------------------------------------
# A small run folder
# ---------------------------------------------------------------------------

def square(path, frequency, stop=3.2e-6, step=0.25e-9, edge=1e-9):
    time = np.arange(0, stop, step)
    phase = (time * frequency) % 1.0
    period = 1 / frequency
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase * period - period / 2) / edge, 0, 1)
    clock = 1.8 * (rise - fall)
    lines = ["time v(clk)"] + [f"{t:.12e} {v:.6e}" for t, v in zip(time, clock)]
    path.write_text("\n".join(lines) + "\n")


def make_run(folder, trim=None, reached=None, drifts=None, probes=None, deads=None, currents=None):
    trim = trim or {"tt": -0.10, "ss_cold": 0.30, "ff_hot": -0.20}
    reached = reached or {"tt": (-0.2, 0.25), "ss_cold": (-0.1, 0.35), "ff_hot": (-0.3, 0.1)}
    drifts = drifts or {"tt": (-1.8, 0.6), "ss_cold": (-0.9, 0.4), "ff_hot": (-1.1, 1.2)}
    probes = probes or {"tt": (4.0e6, 4.2e6), "ss_cold": (3.0e6, 3.0e6 * 1.02), "ff_hot": (5.0e6, 5.05e6)}
    deads = deads or {"tt": (6.0, 8.0), "ss_cold": (7.0, 7.5), "ff_hot": (5.0, 5.2)}
    currents = currents or {"tt": (5.0e-6, 5.1e-6), "ss_cold": (4.0e-6, 4.0e-6), "ff_hot": (6.0e-6, 6.3e-6)}
    spec = folder / "spec"
    spec.mkdir()
    rows = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        rows.append(f"trim_accuracy,{corner} temp=27 vdd=1.8,{trim[corner]},%,schematic")
        for sample, value in enumerate(reached[corner], start=1):
            rows.append(f"trim_reached,{corner} temp=27 vdd=1.8 sample {sample},{value},%,schematic")
        for (temp, vdd), value in zip([(0, 1.62), (85, 1.98)], drifts[corner]):
            rows.append(f"drift,{corner} temp={temp} vdd={vdd},{value},%,schematic")
        for sample, frequency in enumerate(probes[corner], start=1):
            run = spec / "trim" / f"{corner}_temp_27.0_vdd_1.8_sample_{sample}"
            run.mkdir(parents=True)
            square(run / budget.PROBE_RECORD, frequency)
            table = np.linspace(0.5, 1.5, 128) * currents[corner][sample - 1] / np.linspace(0.5, 1.5, 128)[64]
            (run / budget.CURRENTS).write_text("v-sweep current\n" + "\n".join(f"{code} {-value:.9e}" for code, value in enumerate(table)) + "\n")
            (run / "run.log").write_text(f"code = {60 + sample}\n")
        for (temp, vdd), dead in zip([(0.0, 1.62), (85.0, 1.98)], deads[corner]):
            run = spec / "drift" / f"{corner}_temp_{temp}_vdd_{vdd}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"freq_mhz = 4.000000\ndead_ns = {dead}\n")
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return spec


@pytest.fixture
def run(tmp_path):
    return budget.Run(make_run(tmp_path), "test run")


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_where_fields():
    assert budget.parse_where("ss_cold temp=27 vdd=1.8 sample 5") == ("ss_cold", 27.0, 1.8, 5)
    assert budget.parse_where("tt sample 4") == ("tt", None, None, 4)
    assert budget.parse_where("ff_hot") == ("ff_hot", None, None, None)


def test_trim_step_keeps_sign_of_worst(run):
    term = budget.trim_step(run)
    assert term.low == pytest.approx(-0.20)
    assert term.high == pytest.approx(0.30)
    assert term.worst == pytest.approx(0.30)
    assert "trim_accuracy" in term.source and "test run" in term.source


def test_trim_step_worst_in_either_order(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    one = budget.Run(make_run(tmp_path / "a", trim={"tt": 0.1, "ss_cold": -0.4, "ff_hot": 0.2}), "a")
    two = budget.Run(make_run(tmp_path / "b", trim={"tt": 0.2, "ss_cold": 0.1, "ff_hot": -0.4}), "b")
    assert budget.trim_step(one).worst == pytest.approx(-0.4)
    assert budget.trim_step(two).worst == pytest.approx(-0.4)


def test_mismatch_after_trim_uses_samples(run):
    term = budget.mismatch_after(run)
    assert (term.low, term.high) == (pytest.approx(-0.3), pytest.approx(0.35))
    assert term.per_corner["ff_hot"] == (pytest.approx(-0.3), pytest.approx(0.1))


def test_mismatch_before_trim_is_sigma_of_probe(run):
    term = budget.mismatch_before(run)
    # two samples 4.0 and 4.2 MHz: sigma 0.1414 MHz about 4.1 MHz
    assert term.per_corner["tt"][1] == pytest.approx(0.2 / np.sqrt(2) / 4.1 * 100, rel=1e-3)
    assert term.high == pytest.approx(term.per_corner["tt"][1])
    assert term.when == "before trim"


def test_mismatch_split_into_current_and_ramp(run):
    current = budget.mismatch_current(run)
    assert current.per_corner["ss_cold"][1] == pytest.approx(0.0, abs=1e-9)
    assert current.per_corner["ff_hot"][1] == pytest.approx(0.3 / np.sqrt(2) / 6.15 * 100, rel=1e-6)
    # at ss_cold the current is equal and the frequency 2% apart, so the
    # ramp term carries the whole spread
    ramp = budget.mismatch_ramp(run)
    assert ramp.per_corner["ss_cold"][1] == pytest.approx(budget.mismatch_before(run).per_corner["ss_cold"][1], rel=1e-3)


def test_current_table_of_wrong_length(tmp_path):
    spec = make_run(tmp_path)
    (spec / "trim" / "tt_temp_27.0_vdd_1.8_sample_1" / budget.CURRENTS).write_text("v-sweep current\n0 1e-6\n")
    with pytest.raises(MeasurementError):
        budget.mismatch_current(budget.Run(spec, "x"))


def test_drift_extremes(run):
    term = budget.drift(run)
    assert (term.low, term.high) == (pytest.approx(-1.8), pytest.approx(1.2))


def test_comparator_delay_sign(run):
    term = budget.comparator_delay(run)
    # 6 and 8 ns at 4 MHz: the longer dead time is the slower clock
    assert term.per_corner["tt"] == (pytest.approx(-0.8), pytest.approx(0.8))
    assert term.per_corner["ss_cold"] == (pytest.approx(-0.2), pytest.approx(0.2))


def test_total_adds_residual_and_drift(run):
    result = budget.budget(run)
    assert result.total_low == pytest.approx(-0.3 - 1.8)
    assert result.total_high == pytest.approx(0.35 + 1.2)
    table = budget.rst_table(result)
    assert "comparator delay and reset" in table and "-2.100 to +1.550" in table


def test_table_written_between_markers(run, tmp_path):
    document = tmp_path / "sheet.rst"
    document.write_text(f"Head\n\n{budget.BEGIN}\n\nprevious table\n\n{budget.END}\n\nTail\n")
    budget.write_between_markers(document, budget.rst_table(budget.budget(run)))
    text = document.read_text()
    assert "previous table" not in text and text.startswith("Head") and text.rstrip().endswith("Tail")
    document.write_text("no markers\n")
    with pytest.raises(MeasurementError):
        budget.write_between_markers(document, "table")


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_values_file(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(MeasurementError):
        budget.Run(tmp_path / "spec", "x")


def test_garbled_value(tmp_path):
    spec = make_run(tmp_path)
    text = (spec / "values.csv").read_text().replace(",-0.1,%", ",n/a,%", 1)
    (spec / "values.csv").write_text(text)
    with pytest.raises(MeasurementError):
        budget.Run(spec, "x")


def test_unknown_where_key():
    with pytest.raises(MeasurementError):
        budget.parse_where("tt cload=1p")


def test_missing_dead_time(tmp_path):
    spec = make_run(tmp_path)
    (spec / "drift" / "tt_temp_0.0_vdd_1.62" / "run.log").write_text("freq_mhz = 4.0\n")
    with pytest.raises(MeasurementError):
        budget.comparator_delay(budget.Run(spec, "x"))


def test_missing_row(tmp_path):
    spec = make_run(tmp_path)
    lines = [line for line in (spec / "values.csv").read_text().splitlines() if not line.startswith("drift")]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        budget.drift(budget.Run(spec, "x"))


def test_missing_probe_record(tmp_path):
    spec = make_run(tmp_path)
    (spec / "trim" / "tt_temp_27.0_vdd_1.8_sample_2" / budget.PROBE_RECORD).unlink()
    with pytest.raises(MeasurementError):
        budget.mismatch_before(budget.Run(spec, "x"))


def test_figures_gathered_from_every_log(tmp_path):
    (tmp_path / "run.log").write_text("i0_ua = 3.5\nnot a figure\n")
    (tmp_path / "post.log").write_text("dead_ns_code64 = 6.25\n")
    (tmp_path / "command.log").write_text("code = 71\ncode = 72\n")
    figures = budget.folder_figures(tmp_path)
    assert figures == {"i0_ua": [3.5], "dead_ns_code64": [6.25], "code": [71.0, 72.0]}


def test_folder_without_logs_fails(tmp_path):
    with pytest.raises(MeasurementError):
        budget.folder_figures(tmp_path)
