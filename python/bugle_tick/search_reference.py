# ---------------------------------------------------------------------------
# search_reference.py  expected trim search outcome from model frequencies
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from fractions import Fraction

from .errors import MeasurementError

__all__ = ["MeasurementError", "Outcome", "edge_counts", "expected_outcomes",
           "simple_fraction"]

CODES      = 128
TOP_CODE   = CODES - 1
TARGET_HZ  = 4.000e6
WINDOW_S   = 256e-6             # 256 cycles of the 1 MHz reference
QUANTUM    = 1.0                # counts that two codes may differ by and still tie


@dataclass(frozen=True)
class Outcome:
    code: int
    fail: bool


def edge_counts(frequencies, window_s=WINDOW_S):
    """Both-edge counts over the window, as real numbers, one per code."""
    counts = []
    for code, frequency in enumerate(frequencies):
        value = float(frequency)
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"frequency {frequency!r} at code {code} is not positive")
        counts.append(2.0 * value * window_s)
    if len(counts) != CODES:
        raise MeasurementError(f"{len(counts)} frequencies, expected {CODES}")
    return counts


def expected_outcomes(frequencies, target_hz=TARGET_HZ, window_s=WINDOW_S, quantum=QUANTUM):
    """Set of (code, fail) outcomes that a correct search may end on.

    A pass ends on the code nearest target_hz, or on any code whose count
    is within quantum of the nearest one. fail with code 0 is due when code
    0 already counts above target, and fail with code 127 when code 127
    still counts below it; within quantum of target either ending is allowed.
    """
    counts = edge_counts(frequencies, window_s)
    target = 2.0 * target_hz * window_s
    distances = [abs(count - target) for count in counts]
    best = min(distances)

    too_fast = counts[0] > target + quantum
    too_slow = counts[TOP_CODE] < target - quantum
    outcomes = set()
    if not (too_fast or too_slow):
        outcomes |= {Outcome(code, False) for code, distance in enumerate(distances)
                     if distance <= best + quantum}
    if counts[0] > target - quantum:
        outcomes.add(Outcome(0, True))
    if counts[TOP_CODE] < target + quantum:
        outcomes.add(Outcome(TOP_CODE, True))
    return outcomes


def simple_fraction(ratio, largest_denominator=64, tolerance=1e-6):
    """The fraction p/q (q at most largest_denominator) within tolerance of ratio, or None."""
    value = float(ratio)
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"ratio {ratio!r} is not positive")
    fraction = Fraction(value).limit_denominator(largest_denominator)
    if abs(float(fraction) - value) <= tolerance * value:
        return fraction
    return None

