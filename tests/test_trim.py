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
# Refit from two measured codes
# ---------------------------------------------------------------------------

def two_point_periods(dead, gain):
    return dead + gain / CURRENTS


def test_refit_code_recovers_dead_time_and_gain():
    # a one-point prediction with a wrong dead time is off; two points are not
    periods = two_point_periods(40 * NS, 2.2e-12)
    target = periods[97] + 0.1 * (periods[98] - periods[97])
    assert trim.predict_code(CURRENTS, 64, periods[64], 70 * NS, target) != 97
    code = trim.refit_code(CURRENTS, (64, periods[64]), (90, periods[90]), target)
    assert code == 97


def test_refit_code_either_order():
    periods = two_point_periods(50 * NS, 2e-12)
    target = periods[20]
    forward = trim.refit_code(CURRENTS, (64, periods[64]), (10, periods[10]), target)
    backward = trim.refit_code(CURRENTS, (10, periods[10]), (64, periods[64]), target)
    assert forward == backward == 20


def test_refit_code_rising_period_keeps_the_guess():
    # the period rose with the current: no physical fit, the caller keeps its guess
    assert trim.refit_code(CURRENTS, (64, 250 * NS), (70, 260 * NS), 250 * NS) is None


@pytest.mark.parametrize("first, second", [
    ((64, 250 * NS), (64, 240 * NS)),
    ((64, 250 * NS), (128, 240 * NS)),
    ((64, -250 * NS), (70, 240 * NS)),
    ((64, 250 * NS), (70.5, 240 * NS)),
    ((64,), (70, 240 * NS)),
], ids=["same code", "code 128", "negative period", "fractional code", "short point"])
def test_refit_code_rejects(first, second):
    with pytest.raises(MeasurementError):
        trim.refit_code(CURRENTS, first, second, 250 * NS)


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------

def linear_oscillator(crossing, calls):
    def measure(code):
        calls.append(code)
        return TARGET + 4e3 * (code - crossing)
    return measure


def saturating_oscillator(crossing, calls, rise=800, ripple=500):
    # 0.56% per code up to code 110, then almost flat and not monotonic, as a
    # device leaving triode leaves the top codes
    def measure(code):
        calls.append(code)
        if code <= 110:
            return TARGET * (1 + 0.0056 * (code - crossing))
        knee = TARGET * (1 + 0.0056 * (110 - crossing))
        return knee + rise * (code - 110) + ripple * (-1) ** code
    return measure


def binary_oscillator(crossing, calls):
    # weights 0.35% to 29.6% with errors, 4% down at the carry into code 64
    weights = np.array([0.0035, 0.0154, 0.0190, 0.0459, 0.1000, 0.1523, 0.2961])
    codes = np.arange(128)
    relative = ((codes[:, None] >> np.arange(7)) & 1) @ weights
    offset = np.interp(crossing, codes, relative)
    def measure(code):
        calls.append(code)
        return TARGET * (1 + relative[code] - offset)
    return measure


def assert_nearer_of_bracket(result, target):
    errors = {code: frequency - target for code, frequency in result.tried}
    partner = [code for code in (result.code - 1, result.code + 1)
               if code in errors and errors[code] * errors[result.code] < 0]
    assert partner
    assert abs(errors[result.code]) <= min(abs(errors[code]) for code in partner)


def expected_code(measure):
    # nearer end of the first sign change, lower code on a tie
    errors = np.array([measure(code) - TARGET for code in range(128)])
    if np.all(errors < 0):
        return 127, False
    if np.all(errors > 0):
        return 0, False
    above = int(np.argmax(errors >= 0))
    if above == 0 or errors[above] == 0:
        return above, True
    below = above - 1
    return (below if -errors[below] <= errors[above] else above), True


@pytest.mark.parametrize("start, crossing, expected, calls_expected", [
    (45, 50.3, 50, [45, 46, 51, 50]), (56, 50.3, 50, [56, 55, 50, 51]),
    (45, 50.7, 51, [45, 46, 51, 50]), (56, 50.7, 51, [56, 55, 50, 51]),
])
def test_search_from_either_side(start, crossing, expected, calls_expected):
    calls = []
    result = trim.search_code(linear_oscillator(crossing, calls), start, TARGET)
    assert result.code == expected
    assert result["code"] == expected
    assert result.reached
    assert result.error_pct == pytest.approx(
        100 * 4e3 * (expected - crossing) / TARGET, rel=1e-9)

    # one step for the slope, then the codes either side of the predicted
    # crossing, each measured once
    assert calls == calls_expected
    assert [code for code, _ in result.tried] == calls
    assert result.frequency == dict(result.tried)[expected]


@pytest.mark.parametrize("start, crossing, calls_expected", [
    (48, 50.3, [48, 49, 51, 50]), (53, 50.3, [53, 52, 50, 51]),
    (49, 50.7, [49, 50, 51]), (52, 50.7, [52, 51, 50]),
])
def test_search_near_start(start, crossing, calls_expected):
    calls = []
    result = trim.search_code(linear_oscillator(crossing, calls), start, TARGET)
    assert calls == calls_expected
    assert result.code == round(crossing)
    assert result.reached


@pytest.mark.parametrize("start", [50, 51, 0, 127])
def test_search_tie_keeps_lower_code(start):
    # a far start reaches the tie by bisection
    def measure(code):
        return TARGET + 4e3 * (code - 50.5)
    assert trim.search_code(measure, start, TARGET).code == 50


def test_search_exact_hit():
    calls = []
    result = trim.search_code(linear_oscillator(70, calls), 70, TARGET)
    assert (result.code, result.error_pct, result.reached) == (70, 0.0, True)
    assert calls == [70]


@pytest.mark.parametrize("start, crossing, expected", [
    (120, 140.0, 127), (5, -10.0, 0), (0, 140.0, 127), (127, -10.0, 0),
    (64, 127.6, 127), (64, -0.6, 0),
])
def test_search_end_of_range(start, crossing, expected):
    calls = []
    result = trim.search_code(linear_oscillator(crossing, calls), start, TARGET)
    assert result.code == expected
    assert not result.reached
    assert result.error_pct == pytest.approx(
        100 * 4e3 * (expected - crossing) / TARGET, rel=1e-9)
    assert expected in calls
    assert len(calls) == len(set(calls)) <= 10


def test_search_first_guess_40_codes_off_on_a_flat_top():
    # the case that stopped the stepping search: start at 120, 12 steps down
    # without a sign change
    calls = []
    measure = saturating_oscillator(80.4, calls)
    result = trim.search_code(measure, 120, TARGET)
    assert (result.code, result.reached) == (80, True)
    assert result.error_pct == pytest.approx(-0.0056 * 0.4 * 100, rel=1e-9)

    # the flat top predicts no near crossing, so the third code is a midpoint
    assert calls[:3] == [120, 119, 59]
    assert len(calls) == len(set(calls)) <= 10


@pytest.mark.parametrize("start", [0, 64, 111, 120, 127])
def test_search_target_on_the_flat_top(start):
    # the crossing lies among the non-monotonic top codes
    calls = []
    measure = saturating_oscillator(100.0, calls)
    top = [measure(code) for code in range(128)]
    target = (top[118] + top[119]) / 2
    calls.clear()
    result = trim.search_code(measure, start, target)
    assert result.reached and len(calls) <= 10
    assert_nearer_of_bracket(result, target)


def test_search_exactly_flat_top():
    calls = []
    measure = saturating_oscillator(80.4, calls, rise=0, ripple=0)
    result = trim.search_code(measure, 120, TARGET)
    assert (result.code, result.reached) == (80, True)
    assert len(calls) <= 10


@pytest.mark.parametrize("crossing", [58.3, 95.5])
def test_search_misleading_steps_keep_the_limit(crossing):
    # uneven weights send the step to the crossing astray, so only the
    # reserve for a bisection keeps the count
    for start in range(128):
        calls = []
        result = trim.search_code(binary_oscillator(crossing, calls), start, TARGET)
        assert len(calls) == len(set(calls)) <= 10, (start, calls)
        assert result.reached
        assert_nearer_of_bracket(result, TARGET)


LINEAR_CROSSINGS = [-3.0, 0.2, 0.6, 12.5, 50.3, 50.7, 99.5, 126.6, 127.2, 140.0]
SATURATING_CROSSINGS = [-3.0, 0.2, 12.5, 50.5, 80.4, 99.5]


@pytest.mark.parametrize("curve, crossing",
                         [("linear", crossing) for crossing in LINEAR_CROSSINGS]
                         + [("saturating", crossing) for crossing in SATURATING_CROSSINGS])
def test_search_at_most_10_measurements(curve, crossing):
    oscillator = linear_oscillator if curve == "linear" else saturating_oscillator
    reference = expected_code(oscillator(crossing, []))
    for start in range(128):
        calls = []
        result = trim.search_code(oscillator(crossing, calls), start, TARGET)
        assert len(calls) == len(set(calls)) <= 10, (start, calls)
        assert (result.code, result.reached) == reference, (start, calls)


@pytest.mark.parametrize("bad_code", [64, 63, 31])
@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -1.0, 0.0, None, "garbled"])
def test_search_garbled_measurement_fails(bad_code, bad):
    # start, first step and first midpoint of a crossing 44 codes below
    calls = []
    good = linear_oscillator(20.3, [])
    def measure(code):
        calls.append(code)
        return bad if code == bad_code else good(code)
    with pytest.raises(MeasurementError):
        trim.search_code(measure, 64, TARGET)
    assert calls[-1] == bad_code


@pytest.mark.parametrize("limit", [7, 0])
def test_search_limit_below_a_bisection(limit):
    with pytest.raises(MeasurementError):
        trim.search_code(linear_oscillator(50.3, []), 64, TARGET, limit=limit)


# ---------------------------------------------------------------------------
# Search with codes measured before it
# ---------------------------------------------------------------------------

def hyperbolic_oscillator(crossing, calls):
    # period = dead time + ramp, ramp falling as 1/current, current from
    # CURRENTS; scaled so that the target sits at the fractional crossing
    periods = 60 * NS + 1.9e-12 / CURRENTS
    codes = np.arange(128)
    scale = np.interp(crossing, codes, periods) * TARGET
    def measure(code):
        calls.append(code)
        return scale / periods[code]
    return measure


@pytest.mark.parametrize("crossing", [8.4, 64.6, 104.2, 118.7])
@pytest.mark.parametrize("offset", [-3, 1, 2])
def test_search_known_codes_narrow_the_bracket(crossing, offset):
    # a probe at 64 and a first guess a few codes off, as the trim command
    # hands them over: the search then needs at most three more transients
    calls = []
    measure = hyperbolic_oscillator(crossing, calls)
    guess = min(max(round(crossing) + offset, 0), 127)
    known = [(64, measure(64))]
    if guess != 64:
        known.append((guess, measure(guess)))
    start = round(crossing)
    calls.clear()
    result = trim.search_code(measure, start, TARGET, known=known)
    assert result.reached
    assert len(calls) <= 3, calls
    assert not set(calls) & {code for code, _ in known}
    assert_nearer_of_bracket(result, TARGET)
    assert result.code == expected_code(hyperbolic_oscillator(crossing, []))[0]


@pytest.mark.parametrize("crossing", [58.3, 95.5])
def test_search_known_codes_count_against_the_limit(crossing):
    # uneven weights and two known codes far from the crossing
    for start in range(0, 128, 7):
        calls = []
        measure = binary_oscillator(crossing, calls)
        known = [(64, measure(64)), (127 - start, measure(127 - start))] if start != 63 else [(64, measure(64))]
        calls.clear()
        result = trim.search_code(measure, start, TARGET, known=known)
        assert len(calls) + len(known) <= 10, (start, calls)
        assert result.reached
        assert_nearer_of_bracket(result, TARGET)


@pytest.mark.parametrize("known", [
    [(64, 4e6), (64, 4.1e6)],
    [(64,)],
    [(128, 4e6)],
    [(64, -4e6)],
    [(64, float("nan"))],
], ids=["code twice", "short pair", "code 128", "negative frequency", "nan frequency"])
def test_search_known_rejects(known):
    with pytest.raises(MeasurementError):
        trim.search_code(linear_oscillator(50.3, []), 64, TARGET, known=known)


def test_search_known_raise_the_needed_limit():
    # two known codes and a whole bisection need ten
    known = [(10, 3.9e6), (20, 3.95e6)]
    with pytest.raises(MeasurementError):
        trim.search_code(linear_oscillator(50.3, []), 64, TARGET, limit=9, known=known)


# ---------------------------------------------------------------------------
# Whole trim
# ---------------------------------------------------------------------------

def oscillator(dead, gain):
    """Transients of an oscillator with period t_dead + gain / I(code)."""
    calls = []

    def oscillate(code):
        calls.append(code)
        return 1 / (2 * dead + gain / CURRENTS[code]), dead

    return oscillate, calls


@pytest.mark.parametrize("dead_ns, expected", [(30, 45), (5, 40)])
def test_trim_reaches_the_target_in_three_transients(dead_ns, expected):
    # gain set so that code 40 gives 250 ns with 5 ns dead time; more dead
    # time needs more current, so a higher code
    gain = (250 * NS - 10 * NS) * CURRENTS[40]
    oscillate, calls = oscillator(dead_ns * NS, gain)
    predicted, start, result = trim.trim(CURRENTS, oscillate, 64, TARGET)
    assert calls[0] == 64
    assert len(calls) == len(set(calls)) <= 4
    assert result.reached
    periods = 2 * dead_ns * NS + gain / CURRENTS
    assert result.code == int(np.argmin(np.abs(1 / periods - TARGET)))
    assert abs(result.error_pct) < 0.5
    if dead_ns == 5:
        assert result.code == expected == predicted


def test_trim_beyond_the_range():
    oscillate, _ = oscillator(5 * NS, 400 * NS * CURRENTS[127])
    _, _, result = trim.trim(CURRENTS, oscillate, 64, TARGET)
    assert not result.reached
    assert result.code == 127


@pytest.mark.parametrize("frequency", [0.0, float("nan"), "fast"])
def test_trim_garbled_probe_fails(frequency):
    with pytest.raises(MeasurementError):
        trim.trim(CURRENTS, lambda code: (frequency, 5 * NS), 64, TARGET)


def test_trim_rejects_a_probe_outside_the_range():
    oscillate, _ = oscillator(5 * NS, 240 * NS * CURRENTS[40])
    with pytest.raises(MeasurementError):
        trim.trim(CURRENTS, oscillate, 128, TARGET)
