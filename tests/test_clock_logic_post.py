# ---------------------------------------------------------------------------
# test_clock_logic_post.py  last pulse figure of the clock logic bench
# ---------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import clock_logic_post  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "clock_logic"
VDD = 1.8


def run(case, tmp_path, monkeypatch):
    shutil.copy(CASES / f"{case}.dat", tmp_path / "clock_logic")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    clock_logic_post.main()


def figures(printed):
    pairs = (line.split(" = ") for line in printed.splitlines())
    return {name: float(value) for name, value in pairs}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

# cut_0.1_0.3: pulses end 5 ns after falls at 25 and 75 ns, 30 and 80 of 125 ns
# cut_0.3_less: 85 ns at phase 0.1, then 80 ns at phase 0.3
# duty_40_cut: high 100 ns, 80 ns left after the fall at 75 ns
@pytest.mark.parametrize("case, high_ns, last_pulse_pct", [
    ("whole",        125, 100),
    ("cut_0.1_0.3",  125, 24),
    ("cut_0.3_less", 125, 64),
    ("duty_40_cut",  100, 80),
])
def test_figures(case, high_ns, last_pulse_pct, tmp_path, monkeypatch, capsys):
    run(case, tmp_path, monkeypatch)
    printed = figures(capsys.readouterr().out)
    assert printed["high_ns"] == pytest.approx(high_ns, abs=1e-3)
    assert printed["last_pulse_pct"] == pytest.approx(last_pulse_pct, abs=1e-3)
    assert [printed[f"fall_phase_{number}"] for number in range(1, 6)] == \
        pytest.approx(clock_logic_post.PHASES, abs=1e-3)


def test_fall_within_tolerance(tmp_path, monkeypatch, capsys):
    run("near_phase", tmp_path, monkeypatch)
    printed = figures(capsys.readouterr().out)
    assert printed["fall_phase_3"] == pytest.approx(0.54, abs=1e-3)
    assert printed["last_pulse_pct"] == pytest.approx(100, abs=1e-3)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("off_phase",    "enable fall 3 at phase 0.580, planned 0.5"),
    ("missing_fall", "4 enable falls, expected 5"),
    ("few_pulses",   "only 8 CLK_OUT pulses"),
    ("garbled",      "non-numeric field"),
])
def test_bad_record_fails(case, message, tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as error:
        run(case, tmp_path, monkeypatch)
    assert message in str(error.value.code)
    assert "last_pulse_pct" not in capsys.readouterr().out


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as error:
        clock_logic_post.main()
    assert "cannot read" in str(error.value.code)
