# ---------------------------------------------------------------------------
# trim.py  trim code prediction and search
# ---------------------------------------------------------------------------

import math
import operator
from dataclasses import dataclass, field, fields

import numpy as np

from .errors import MeasurementError

__all__ = ["MeasurementError", "SearchResult", "predict_code", "refit_code", "search_code", "trim"]

CODES        = 128
LOWEST_CODE  = 0
TOP_CODE     = CODES - 1
MEASUREMENTS = 10               # oscillator transients in one search
NEAR_CODES   = 8                # predicted crossing close enough to step to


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


def _currents(values):
    try:
        currents = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("currents must be numbers") from None
    if currents.shape != (CODES,):
        raise MeasurementError(
            f"currents has shape {currents.shape}, expected ({CODES},)")
    if not (np.all(np.isfinite(currents)) and np.all(currents > 0)):
        raise MeasurementError("currents must be finite and positive")
    return currents


# ---------------------------------------------------------------------------
# Prediction from the V-to-I table
# ---------------------------------------------------------------------------

def predict_code(currents, code_measured, period_measured, dead_time,
                 target_period):
    """Code whose predicted period is nearest target_period.

    The ramp time scales as 1/current while the dead time stays fixed.
    """
    currents = _currents(currents)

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


def refit_code(currents, first, second, target_period):
    """Code nearest target_period from two measured (code, period) points.

    The period is T(code) = t_dead + K / I(code): the ramp time scales as
    1/current and the dead time stays fixed. Two points fix t_dead and K,
    which corrects the dead time that predict_code took from one waveform.
    Returns None when the two points do not give a period that falls as the
    current rises (K not positive), so that the caller keeps its guess.
    """
    currents = _currents(currents)
    points = []
    for name, point in (("first", first), ("second", second)):
        try:
            code, period = point
        except (TypeError, ValueError):
            raise MeasurementError(f"{name} must be a (code, period) pair, not {point!r}") from None
        points.append((_code(code, f"{name} code"), _positive(period, f"{name} period")))
    (code_a, period_a), (code_b, period_b) = points
    if currents[code_a] == currents[code_b]:
        raise MeasurementError(
            f"codes {code_a} and {code_b} have the same current, so they fix no slope")
    target_period = _positive(target_period, "target_period")

    gain = (period_a - period_b) / (1 / currents[code_a] - 1 / currents[code_b])
    if not gain > 0:
        return None
    dead_time = period_a - gain / currents[code_a]
    predicted = dead_time + gain / currents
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


def _bisections(width):
    # midpoints that close a bracket this wide down to adjacent codes
    return math.ceil(math.log2(width)) if width > 1 else 0


def search_code(measure, start, target, lowest=LOWEST_CODE, highest=TOP_CODE,
                limit=MEASUREMENTS, known=()):
    """Trim code for target, searched from a predicted start.

    Frequency must rise with code. The search keeps a bracket around the
    target, steps next to the crossing that the last two codes predict when
    it is near, bisects otherwise, and ends on the nearer of two adjacent
    codes, the lower one on a tie. A target beyond the range ends on the
    range end with reached False. known holds (code, frequency) pairs
    measured before the search, in the order taken; they narrow the first
    bracket and count against limit.
    """
    lowest = _code(lowest, "lowest")
    highest = _code(highest, "highest")
    start = _code(start, "start")
    if not lowest <= start <= highest:
        raise MeasurementError(f"start {start} is outside {lowest}..{highest}")
    target = _positive(target, "target")
    limit = operator.index(limit)
    try:
        known = [(_code(code, "known code"), _positive(frequency, f"known frequency at code {code}"))
                 for code, frequency in known]
    except (TypeError, ValueError):
        raise MeasurementError("known must hold (code, frequency) pairs") from None
    if len({code for code, _ in known}) != len(known):
        raise MeasurementError("known names a code twice")
    needed = len(known) + 1 + _bisections(highest - lowest + 1)
    if limit < needed:
        raise MeasurementError(
            f"limit {limit} is below the {needed} measurements that "
            f"{len(known)} known codes and a bisection of {lowest}..{highest} can need")

    tried = list(known)
    measured = dict(known)

    def error(code):
        if code not in measured:
            frequency = _positive(measure(code), f"frequency at code {code}")
            measured[code] = frequency
            tried.append((code, frequency))
        return (measured[code] - target) / target

    def result(code, reached):
        return SearchResult(
            code=code,
            frequency=measured[code],
            error_pct=100.0 * error(code),
            tried=tried,
            reached=reached,
        )

    def near_crossing():
        # code just past the crossing predicted by the last two codes
        if len(tried) == 1:
            return start + (1 if error(start) < 0 else -1)
        (first, _), (last, _) = tried[-2:]
        slope = (error(last) - error(first)) / (last - first)
        if not slope > 0:
            return None
        crossing = last - error(last) / slope
        if abs(crossing - last) > NEAR_CODES:
            return None
        return math.ceil(crossing) if error(last) < 0 else math.floor(crossing)

    # The bracket (below, above) is under the target at below and over it at
    # above. A bound one code outside the range is never measured and stands
    # for a target beyond that end.
    if error(start) == 0:
        return result(start, True)
    below, above = (start, highest + 1) if error(start) < 0 else (lowest - 1, start)
    # Known codes inside the range narrow the bracket where they agree with it.
    for code, _ in known:
        if not lowest <= code <= highest:
            continue
        if error(code) == 0:
            return result(code, True)
        if below < code < above:
            if error(code) < 0:
                below = code
            else:
                above = code

    # A step toward the crossing is taken only while the measurements left
    # still bisect the wider side it may leave, so the limit always holds.
    while above - below > 1:
        probe = (below + above) // 2
        guess = near_crossing()
        if guess is not None:
            guess = min(max(guess, below + 1), above - 1)
            wider = max(guess - below, above - guess)
            if len(tried) + 1 + _bisections(wider) <= limit:
                probe = guess
        if error(probe) == 0:
            return result(probe, True)
        if error(probe) < 0:
            below = probe
        else:
            above = probe

    if below < lowest:
        return result(above, False)
    if above > highest:
        return result(below, False)
    best = min((below, above), key=lambda code: (abs(error(code)), code))
    return result(best, True)


# ---------------------------------------------------------------------------
# Whole trim: prediction, refit and search
# ---------------------------------------------------------------------------

def trim(currents, oscillate, probe_code, target):
    """(predicted, start, SearchResult) of a trim to target.

    oscillate(code) returns the (frequency, dead time) of one transient. The
    probe transient and the V-to-I table predict a code; a second transient
    there fixes the dead time and the ramp gain together, and the search
    starts from the refitted code with both transients as known points that
    count against its limit.
    """
    probe_code = _code(probe_code, "probe_code")
    target = _positive(target, "target")
    frequency, dead = oscillate(probe_code)
    frequency = _positive(frequency, f"frequency at code {probe_code}")
    predicted = predict_code(currents, probe_code, 1 / frequency, 2 * dead, 1 / target)
    measured = {probe_code: frequency}

    def measure(code):
        if code not in measured:
            measured[code] = oscillate(code)[0]
        return measured[code]

    start = predicted
    if predicted != probe_code:
        refit = refit_code(currents, (probe_code, 1 / frequency),
                           (predicted, 1 / measure(predicted)), 1 / target)
        if refit is not None:
            start = refit
    result = search_code(measure, start, target, known=list(measured.items()))
    return predicted, start, result
