# ---------------------------------------------------------------------------
# trim.py  trim code prediction and search
# ---------------------------------------------------------------------------

import math
import operator
from dataclasses import dataclass, field, fields

import numpy as np

from .errors import MeasurementError

__all__ = ["MeasurementError", "SearchResult", "predict_code", "search_code"]

CODES       = 128
LOWEST_CODE = 0
TOP_CODE    = CODES - 1


# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------

def _code(value, name):
    try:
        code = operator.index(value)
    except TypeError:
        raise MeasurementError(f"{name} must be an integer, not {value!r}") from None
    if not LOWEST_CODE <= code <= TOP_CODE:
        raise MeasurementError(f"{name} {code} is outside 0..{TOP_CODE}")
    return code


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, not {value!r}") from None
    if not (math.isfinite(number) and number > 0):
        raise MeasurementError(f"{name} must be finite and positive, not {value!r}")
    return number


# ---------------------------------------------------------------------------
# Prediction from the V-to-I table
# ---------------------------------------------------------------------------

def predict_code(currents, code_measured, period_measured, dead_time,
                 target_period):
    """Code whose predicted period is nearest target_period.

    The ramp time scales as 1/current while the dead time stays fixed.
    """
    try:
        currents = np.asarray(currents, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("currents must be numbers") from None
    if currents.shape != (CODES,):
        raise MeasurementError(
            f"currents has shape {currents.shape}, expected ({CODES},)")
    if not (np.all(np.isfinite(currents)) and np.all(currents > 0)):
        raise MeasurementError("currents must be finite and positive")

    code_measured = _code(code_measured, "code_measured")
    period_measured = _positive(period_measured, "period_measured")
    target_period = _positive(target_period, "target_period")
    try:
        dead_time = float(dead_time)
    except (TypeError, ValueError):
        raise MeasurementError(f"dead_time must be a number, not {dead_time!r}") from None
    if not (math.isfinite(dead_time) and 0 <= dead_time < period_measured):
        raise MeasurementError(
            f"dead_time {dead_time!r} must lie in [0, {period_measured!r})")

    ramp = (period_measured - dead_time) * currents[code_measured] / currents
    predicted = dead_time + ramp
    return int(np.argmin(np.abs(predicted - target_period)))


# ---------------------------------------------------------------------------
# Search on measured codes
# ---------------------------------------------------------------------------

@dataclass
class SearchResult:
    code:      int
    frequency: float
    error_pct: float
    tried:     list = field(default_factory=list)
    reached:   bool = True

    def __getitem__(self, key):
        if key not in self.keys():
            raise KeyError(key)
        return getattr(self, key)

    def keys(self):
        return [item.name for item in fields(self)]


def search_code(measure, start, target, lowest=LOWEST_CODE, highest=TOP_CODE,
                limit=12):
    """Step from start toward the sign change of the frequency error.

    Keeps the nearer of the last two codes, the lower one on a tie.
    """
    lowest = _code(lowest, "lowest")
    highest = _code(highest, "highest")
    start = _code(start, "start")
    if not lowest <= start <= highest:
        raise MeasurementError(f"start {start} is outside {lowest}..{highest}")
    target = _positive(target, "target")
    limit = operator.index(limit)
    if limit < 1:
        raise MeasurementError(f"limit must be at least 1, not {limit}")

    tried = []
    measured = {}

    def error(code):
        if code not in measured:
            if len(tried) >= limit:
                raise MeasurementError(
                    f"trim search needs more than {limit} measurements, "
                    f"tried codes {[entry[0] for entry in tried]}")
            frequency = _positive(measure(code), f"frequency at code {code}")
            measured[code] = frequency
            tried.append((code, frequency))
        return (measured[code] - target) / target

    # walk toward the sign change
    path = [start]
    sign = np.sign(error(start))
    reached = sign == 0
    while not reached:
        code = path[-1] + (1 if sign < 0 else -1)
        if not lowest <= code <= highest:
            break
        path.append(code)
        reached = np.sign(error(code)) != sign

    best = min(path[-2:], key=lambda code: (abs(error(code)), code))
    return SearchResult(
        code=best,
        frequency=measured[best],
        error_pct=100.0 * error(best),
        tried=tried,
        reached=bool(reached),
    )
