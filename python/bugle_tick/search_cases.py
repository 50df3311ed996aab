# ---------------------------------------------------------------------------
# search_cases.py  oscillator models derived for trim search cases
# ---------------------------------------------------------------------------

import dataclasses

from .errors import MeasurementError

__all__ = ["MeasurementError", "resistance_for", "step_model", "fast_end_model",
           "slow_end_model"]

TARGET_HZ   = 4.000e6
STEP_PCT    = 0.75
STEP_CODE   = 119
OUTSIDE_PCT = 2.0


def resistance_for(parameters, frequency):
    """R that gives frequency with this model's C_EFF, thresholds and dead time."""
    scale = parameters.c_eff * parameters.v_th / parameters.vref
    resistance = (0.5 / frequency - parameters.t_dead) / scale
    if not resistance > 0:
        raise MeasurementError(f"{frequency} Hz is out of reach of the dead time alone")
    return resistance


def step_model(parameters, upper_share, step_pct=STEP_PCT, code=STEP_CODE, target_hz=TARGET_HZ):
    """Model with a step_pct step from code to code + 1, the target upper_share
    of that step (in log frequency) below code + 1.

    Two values change: W_3 sets the step (119 to 120 clears bits 0 to 2 and
    sets bit 3) and R_0 places the target.
    """
    if code != STEP_CODE:
        raise MeasurementError(f"the step is set through W_3, which fits code {STEP_CODE} only")
    if not 0.0 < upper_share < 1.0:
        raise MeasurementError(f"upper_share {upper_share} is outside 0..1")
    ratio = 1.0 + step_pct / 100.0
    upper = resistance_for(parameters, target_hz * ratio ** upper_share)
    lower = resistance_for(parameters, target_hz / ratio ** (1.0 - upper_share))
    weights = list(parameters.weights)
    weights[3] = (lower - upper) + weights[0] + weights[1] + weights[2]
    r0 = lower + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
    return dataclasses.replace(parameters, r0=r0, weights=tuple(weights))


def fast_end_model(parameters, outside_pct=OUTSIDE_PCT, target_hz=TARGET_HZ):
    """R_0 alone moved so that code 0 runs outside_pct above target."""
    return dataclasses.replace(
        parameters, r0=resistance_for(parameters, target_hz * (1 + outside_pct / 100.0)))


def slow_end_model(parameters, outside_pct=OUTSIDE_PCT, target_hz=TARGET_HZ):
    """R_0 alone moved so that code 127 runs outside_pct below target."""
    r127 = resistance_for(parameters, target_hz / (1 + outside_pct / 100.0))
    return dataclasses.replace(parameters, r0=r127 + sum(parameters.weights))
