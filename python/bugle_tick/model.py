# ---------------------------------------------------------------------------
# model.py  oscillator model parameters and their fit
# ---------------------------------------------------------------------------

import math
import operator
import re
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

__all__ = ["MeasurementError", "Parameters", "BITS", "fit", "worst", "search_end"]

BITS     = 7
TOP_CODE = 2 ** BITS - 1


def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number) or (positive and not number > 0):
        kind = "finite and positive" if positive else "finite"
        raise MeasurementError(f"{name} must be {kind}, not {value!r}")
    return number


def _code(value):
    try:
        code = operator.index(value)
    except TypeError:
        raise MeasurementError(f"code must be an integer, not {value!r}") from None
    if not 0 <= code <= TOP_CODE:
        raise MeasurementError(f"code {code} is outside 0..{TOP_CODE}")
    return code


# ---------------------------------------------------------------------------
# Model parameters
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    r0: float            # ohm
    weights: tuple       # 7 floats, ohm, bit 0 first
    c_eff: float         # F
    v_th: float          # V
    vref: float          # V
    t_dead: float        # s

    def __post_init__(self):
        if len(self.weights) != BITS:
            raise MeasurementError(f"{len(self.weights)} weights, expected {BITS}")
        object.__setattr__(self, "weights", tuple(
            _number(weight, f"weight {bit}") for bit, weight in enumerate(self.weights)))
        _number(self.r0, "r0", positive=True)
        _number(self.c_eff, "c_eff", positive=True)
        _number(self.v_th, "v_th", positive=True)
        _number(self.vref, "vref", positive=True)
        _number(self.t_dead, "t_dead")

    def resistance(self, code) -> float:
        code = _code(code)
        return self.r0 - sum(weight for bit, weight in enumerate(self.weights) if code >> bit & 1)

    def period(self, code) -> float:
        period = 2.0 * (self.resistance(code) * self.c_eff * self.v_th / self.vref + self.t_dead)
        if not period > 0:
            raise MeasurementError(f"period {period!r} s at code {code} is not positive")
        return period

    def frequency(self, code) -> float:
        return 1.0 / self.period(code)

    def iverilog_overrides(self, top) -> list:
        values = [("R_0", self.r0)]
        values += [(f"W_{bit}", weight) for bit, weight in enumerate(self.weights)]
        values += [("C_EFF", self.c_eff), ("V_TH", self.v_th), ("V_REF", self.vref),
                   ("T_DEAD", self.t_dead)]
        return [f"-P{top}.{name}={value:.12e}" for name, value in values]


# ---------------------------------------------------------------------------
# Fit from the block simulations
# ---------------------------------------------------------------------------

def fit(currents, ramp, vref, v_th) -> Parameters:
    """Model parameters from the V-to-I currents and the ramp periods.

    currents maps trim code to the V-to-I output current (A) and must hold
    code 0 and each single bit; other codes are ignored. ramp lists
    (bench current in A, output period T_out in s) pairs, and its half
    periods are fitted by least squares to C_EFF V_TH / I + T_DEAD.
    """
    vref = _number(vref, "vref", positive=True)
    v_th = _number(v_th, "v_th", positive=True)

    # resistance and weights
    try:
        table = {_code(code): _number(current, f"current at code {code}", positive=True)
                 for code, current in dict(currents).items()}
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"currents must map codes to currents ({error})") from None
    needed = [0] + [1 << bit for bit in range(BITS)]
    missing = [code for code in needed if code not in table]
    if missing:
        raise MeasurementError(f"currents lack codes {missing}")
    r0 = vref / table[0]
    weights = tuple(r0 - vref / table[1 << bit] for bit in range(BITS))

    # ramp gain and dead time
    try:
        points = [(_number(current, "ramp current", positive=True),
                   _number(period, "ramp period", positive=True)) for current, period in ramp]
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"ramp must list (current, period) pairs ({error})") from None
    if len({current for current, _ in points}) < 2:
        raise MeasurementError(f"ramp holds {len(points)} points, need two or more currents")
    inverse = np.array([1.0 / current for current, _ in points])
    half = np.array([period / 2.0 for _, period in points])
    design = np.column_stack([inverse, np.ones_like(inverse)])
    (slope, t_dead), *_ = np.linalg.lstsq(design, half, rcond=None)
    if not slope > 0:
        raise MeasurementError(f"ramp half period falls with 1/I (slope {slope!r} s A)")

    return Parameters(r0=r0, weights=weights, c_eff=float(slope) / v_th, v_th=v_th, vref=vref,
                      t_dead=float(t_dead))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def worst(errors):
    """Signed error of largest magnitude from a dict of code: error."""
    values = [_number(value, f"error at code {code}") for code, value in dict(errors).items()]
    if not values:
        raise MeasurementError("no errors to choose from")
    return max(values, key=abs)


SEARCH_END = re.compile(r"^search_end code=(\d+) done=([01]) fail=([01]) period_s=(\S+)", re.MULTILINE)


def search_end(text):
    """(code, fail, period_s) from the one search_end line of the testbench."""
    found = SEARCH_END.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} search_end lines, expected one")
    code, done, fail, period = found[0]
    if done != "1":
        raise MeasurementError("search_end printed with done low")
    return _code(int(code)), fail == "1", _number(period, "search period", positive=True)
