# ---------------------------------------------------------------------------
# test_model.py  model parameters and their fit
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

from bugle_tick import MeasurementError
from bugle_tick import model

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_blocks  # noqa: E402

NS = 1e-9
PF = 1e-12
VREF = 0.5

# bit k bypasses 2^k units of 550 ohm, with a 2% error on bit 3
R0 = 150e3
UNIT = 550.0
WEIGHTS = tuple(UNIT * 2 ** bit * (1.02 if bit == 3 else 1.0) for bit in range(7))
C_EFF = 1.2 * PF
T_DEAD = 7 * NS


def currents_from(weights=WEIGHTS, r0=R0):
    table = {0: VREF / r0}
    for bit, weight in enumerate(weights):
        table[1 << bit] = VREF / (r0 - weight)
    table[127] = VREF / (r0 - sum(weights))
    return table


def ramp_from(currents, c_eff=C_EFF, t_dead=T_DEAD, v_th=VREF):
    return [(current, 2 * (c_eff * v_th / current + t_dead)) for current in currents]


RAMP_CURRENTS = (3e-6, 4.5e-6, 6e-6, 7.5e-6)


def fitted():
    return model.fit(currents_from(), ramp_from(RAMP_CURRENTS), VREF, VREF)


# ---------------------------------------------------------------------------
# Period equation
# ---------------------------------------------------------------------------

def test_period_at_known_codes():
    parameters = model.Parameters(R0, WEIGHTS, C_EFF, VREF, VREF, T_DEAD)
    assert parameters.resistance(0) == pytest.approx(R0)
    assert parameters.resistance(8) == pytest.approx(R0 - WEIGHTS[3])
    assert parameters.resistance(127) == pytest.approx(R0 - sum(WEIGHTS))
    # 150 kohm and 1.2 pF: 180 ns of ramp and 7 ns of dead time, twice
    assert parameters.period(0) == pytest.approx(374 * NS, rel=1e-12)
    assert parameters.frequency(0) == pytest.approx(1 / (374 * NS), rel=1e-12)


def test_threshold_over_reference_scales_ramp_only():
    parameters = model.Parameters(R0, WEIGHTS, C_EFF, 0.25, VREF, T_DEAD)
    assert parameters.period(0) == pytest.approx(2 * (90 * NS + T_DEAD), rel=1e-12)


def test_faster_at_higher_code():
    parameters = fitted()
    assert parameters.period(127) < parameters.period(64) < parameters.period(0)


@pytest.mark.parametrize("code", [-1, 128, 3.0, "5"])
def test_period_rejects_bad_code(code):
    with pytest.raises(MeasurementError):
        fitted().period(code)


def test_iverilog_overrides():
    overrides = model.Parameters(R0, WEIGHTS, C_EFF, VREF, VREF, T_DEAD).iverilog_overrides("tb")
    names = [item.split("=")[0] for item in overrides]
    assert names == ["-Ptb.R_0"] + [f"-Ptb.W_{bit}" for bit in range(7)] + [
        "-Ptb.C_EFF", "-Ptb.V_TH", "-Ptb.V_REF", "-Ptb.T_DEAD"]
    values = {item.split("=")[0]: float(item.split("=")[1]) for item in overrides}
    assert values["-Ptb.W_3"] == pytest.approx(WEIGHTS[3], rel=1e-11)
    assert values["-Ptb.C_EFF"] == pytest.approx(C_EFF, rel=1e-11)
    assert values["-Ptb.T_DEAD"] == pytest.approx(T_DEAD, rel=1e-11)


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

def test_fit_recovers_parameters():
    parameters = fitted()
    assert parameters.r0 == pytest.approx(R0, rel=1e-9)
    assert parameters.weights == pytest.approx(WEIGHTS, rel=1e-9)
    assert parameters.c_eff == pytest.approx(C_EFF, rel=1e-9)
    assert parameters.t_dead == pytest.approx(T_DEAD, rel=1e-6)
    assert parameters.vref == VREF and parameters.v_th == VREF


def test_fit_ignores_ramp_order():
    forward = model.fit(currents_from(), ramp_from(RAMP_CURRENTS), VREF, VREF)
    backward = model.fit(currents_from(), ramp_from(RAMP_CURRENTS[::-1]), VREF, VREF)
    assert forward.c_eff == pytest.approx(backward.c_eff, rel=1e-12)
    assert forward.t_dead == pytest.approx(backward.t_dead, rel=1e-9)


def test_fit_signs_of_weights():
    # a bit that slows the oscillator gets a negative weight, not a positive one
    weights = list(WEIGHTS)
    weights[2] = -weights[2]
    parameters = model.fit(currents_from(weights), ramp_from(RAMP_CURRENTS), VREF, VREF)
    assert parameters.weights[2] == pytest.approx(-WEIGHTS[2], rel=1e-9)
    assert parameters.weights[1] == pytest.approx(WEIGHTS[1], rel=1e-9)


def test_fit_scales_with_reference():
    # the same currents from a reference twice as high mean twice the resistance
    parameters = model.fit(currents_from(), ramp_from(RAMP_CURRENTS), 2 * VREF, VREF)
    assert parameters.r0 == pytest.approx(2 * R0, rel=1e-9)


@pytest.mark.parametrize("change", ["missing bit", "zero current", "nan current", "bad code"])
def test_fit_rejects_bad_currents(change):
    currents = currents_from()
    if change == "missing bit":
        del currents[16]
    elif change == "zero current":
        currents[4] = 0.0
    elif change == "nan current":
        currents[0] = float("nan")
    else:
        currents[128] = 1e-6
    with pytest.raises(MeasurementError):
        model.fit(currents, ramp_from(RAMP_CURRENTS), VREF, VREF)


@pytest.mark.parametrize("ramp", [
    [],
    [(4e-6, 300 * NS)],
    [(4e-6, 300 * NS), (4e-6, 301 * NS)],
    [(4e-6, 300 * NS), (-5e-6, 250 * NS)],
    [(4e-6, 300 * NS), (5e-6, "x")],
    [(4e-6, 300 * NS), (5e-6,)],
    [(4e-6, 300 * NS), (5e-6, 320 * NS)],
], ids=["empty", "one point", "one current", "negative current", "garbled period",
        "short point", "rising with current"])
def test_fit_rejects_bad_ramp(ramp):
    with pytest.raises(MeasurementError):
        model.fit(currents_from(), ramp, VREF, VREF)


@pytest.mark.parametrize("weights", [WEIGHTS[:6], WEIGHTS + (1.0,), WEIGHTS[:6] + (float("inf"),)])
def test_parameters_reject_bad_weights(weights):
    with pytest.raises(MeasurementError):
        model.Parameters(R0, weights, C_EFF, VREF, VREF, T_DEAD)


# ---------------------------------------------------------------------------
# Worst error and the search testbench's line
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [{0: 0.2, 64: -0.7, 127: 0.5}, {0: 0.5, 64: -0.7, 127: 0.2}])
def test_worst_keeps_sign_in_either_order(errors):
    assert model.worst(errors) == -0.7


def test_worst_positive_beats_smaller_negative():
    assert model.worst({0: -0.3, 127: 0.31}) == 0.31


@pytest.mark.parametrize("errors", [{}, {0: float("nan")}, {0: "x"}])
def test_worst_rejects(errors):
    with pytest.raises(MeasurementError):
        model.worst(errors)


SEARCH_LINE = "search_end code=71 done=1 fail=0 period_s=2.502196626119e-07 cycles=2403\n"


def test_search_end_reads_line():
    text = "VCD info: nothing\n" + SEARCH_LINE + "$finish called\n"
    assert model.search_end(text) == (71, False, pytest.approx(250.2196626119 * NS, rel=1e-12))
    assert model.search_end(SEARCH_LINE.replace("fail=0", "fail=1"))[1] is True


@pytest.mark.parametrize("text", [
    "",
    SEARCH_LINE + SEARCH_LINE,
    SEARCH_LINE.replace("done=1", "done=0"),
    SEARCH_LINE.replace("code=71", "code=x"),
    SEARCH_LINE.replace("code=71", "code=128"),
    SEARCH_LINE.replace("2.502196626119e-07", "nan"),
], ids=["missing", "twice", "not done", "garbled code", "code 128", "nan period"])
def test_search_end_rejects(text):
    with pytest.raises(MeasurementError):
        model.search_end(text)


# ---------------------------------------------------------------------------
# Block bench measurements
# ---------------------------------------------------------------------------

PRINTOUT = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
current_code1 = 3.557218033590e-06
bias_code1 = 1.168507855400e+00
current_code16 = 3.805953381954e-06
"""


def test_printed_reads_exact_name():
    assert model_blocks.printed(PRINTOUT, "current_code1") == 3.557218033590e-06
    assert model_blocks.printed(PRINTOUT, "current_code16") == 3.805953381954e-06


@pytest.mark.parametrize("text, name", [
    (PRINTOUT, "current_code2"),
    (PRINTOUT + "current_code1 = 3.6e-06\n", "current_code1"),
    (PRINTOUT.replace("3.557218033590e-06", "nan"), "current_code1"),
], ids=["missing", "twice", "garbled"])
def test_printed_rejects(text, name):
    with pytest.raises(MeasurementError):
        model_blocks.printed(text, name)


def test_ramp_currents_even_in_inverse_and_highest_first():
    currents = model_blocks.ramp_currents(3e-6, 6e-6, 4)
    assert currents[0] == pytest.approx(6e-6) and currents[-1] == pytest.approx(3e-6)
    assert np.diff(1 / np.array(currents)) == pytest.approx([1 / 18e-6] * 3)


def square(period, first, count, current, stop=None):
    # CLK_OUT rising at first + k period, high for 45% of it
    step = 0.5 * NS
    stop = stop or first + (count + 0.5) * period
    time = np.arange(0.0, stop, step)
    phase = (time - first) / period
    clock = np.where((time >= first) & (phase % 1 < 0.45), 1.8, 0.0)
    return time, clock, np.full_like(time, current)


def test_ramp_point_known_period_and_current():
    # the first two periods differ, as after enable, and are skipped
    time, clock, current = square(250 * NS, 300 * NS, 8, 4e-6)
    clock = np.where(time < 800 * NS, np.where((time % (300 * NS)) < 100 * NS, 1.8, 0.0), clock)
    mean, period = model_blocks.ramp_point(time, clock, current, 0.9)
    assert period == pytest.approx(250 * NS, rel=2e-3)
    assert mean == pytest.approx(4e-6, rel=1e-9)


def test_ramp_point_mean_current_over_whole_periods():
    time, clock, current = square(200 * NS, 100 * NS, 7, 5e-6)
    current = np.where(time < 500 * NS, 10e-6, current)
    mean, _ = model_blocks.ramp_point(time, clock, current, 0.9)
    assert mean == pytest.approx(5e-6, rel=1e-3)


def test_ramp_point_rejects_short_record():
    time, clock, current = square(250 * NS, 300 * NS, model_blocks.SKIP + model_blocks.PERIODS - 1, 4e-6)
    with pytest.raises(MeasurementError):
        model_blocks.ramp_point(time, clock, current, 0.9)
