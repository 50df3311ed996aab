# ---------------------------------------------------------------------------
# test_trim.py  trim prediction and search checks
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from bugle_tick import MeasurementError
from bugle_tick import trim

NS = 1e-9
TARGET = 4e6

# 10 uA at code 0, 0.5% more per code
CURRENTS = 10e-6 * (1 + 0.005 * np.arange(128))


# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------

def test_predict_code_keeps_dead_time():
    # 260 ns at code 64 with 60 ns dead time, so 250 ns needs a 190 ns ramp
    # (code 77.9). Scaling the whole period would give code 74.6 instead.
    code = trim.predict_code(CURRENTS, 64, 260 * NS, 60 * NS, 250 * NS)
    assert code == 78


@pytest.mark.parametrize("weight, expected", [(0.7, 40), (0.3, 41)])
def test_predict_code_nearer_side(weight, expected):
    predicted = 60 * NS + 200 * NS * CURRENTS[64] / CURRENTS
    target = weight * predicted[40] + (1 - weight) * predicted[41]
    assert trim.predict_code(CURRENTS, 64, 260 * NS, 60 * NS, target) == expected


@pytest.mark.parametrize("currents, code, period, dead", [
    (CURRENTS[:127], 64, 260 * NS, 60 * NS),
    (np.where(np.arange(128) == 5, 0.0, CURRENTS), 64, 260 * NS, 60 * NS),
    (np.where(np.arange(128) == 5, np.nan, CURRENTS), 64, 260 * NS, 60 * NS),
    (CURRENTS, 128, 260 * NS, 60 * NS),
    (CURRENTS, 64, -260 * NS, 60 * NS),
    (CURRENTS, 64, 260 * NS, 260 * NS),
], ids=["short table", "zero current", "nan current", "code 128",
        "negative period", "dead time equals period"])
def test_predict_code_rejects(currents, code, period, dead):
    with pytest.raises(MeasurementError):
        trim.predict_code(currents, code, period, dead, 250 * NS)


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def linear_oscillator(crossing, calls):
    def measure(code):
        calls.append(code)
        return TARGET + 4e3 * (code - crossing)
    return measure


@pytest.mark.parametrize("start, crossing, expected", [
    (45, 50.3, 50), (56, 50.3, 50), (45, 50.7, 51), (56, 50.7, 51),
])
def test_search_from_either_side(start, crossing, expected):
    calls = []
    result = trim.search_code(linear_oscillator(crossing, calls), start, TARGET)
    assert result.code == expected
    assert result["code"] == expected
    assert result.reached
    assert result.error_pct == pytest.approx(
        100 * 4e3 * (expected - crossing) / TARGET, rel=1e-9)

    # one step at a time toward the crossing, each code measured once
    stop = 51 if start < crossing else 50
    step = 1 if start < stop else -1
    assert calls == list(range(start, stop + step, step))
    assert [code for code, _ in result.tried] == calls
    assert result.frequency == dict(result.tried)[expected]


@pytest.mark.parametrize("start", [50, 51])
def test_search_tie_keeps_lower_code(start):
    table = {50: TARGET - 4e3, 51: TARGET + 4e3}
    assert trim.search_code(table.__getitem__, start, TARGET).code == 50


def test_search_exact_hit():
    calls = []
    result = trim.search_code(linear_oscillator(70, calls), 70, TARGET)
    assert (result.code, result.error_pct, result.reached) == (70, 0.0, True)
    assert calls == [70]


@pytest.mark.parametrize("start, crossing, expected", [
    (120, 140.0, 127), (5, -10.0, 0),
])
def test_search_end_of_range(start, crossing, expected):
    calls = []
    result = trim.search_code(linear_oscillator(crossing, calls), start, TARGET)
    assert result.code == expected
    assert not result.reached
    assert len(calls) == abs(expected - start) + 1


def test_search_limit_and_bad_frequency():
    # 40 to 51 is exactly 12 measurements
    with pytest.raises(MeasurementError):
        trim.search_code(linear_oscillator(50.3, []), 39, TARGET)
    calls = []
    result = trim.search_code(linear_oscillator(50.3, calls), 40, TARGET)
    assert result.code == 50 and len(calls) == 12

    with pytest.raises(MeasurementError):
        trim.search_code(lambda code: float("nan"), 64, TARGET)
