# ---------------------------------------------------------------------------
# test_search_cases.py  derived trim search model checks
# ---------------------------------------------------------------------------

import pytest

from bugle_tick import MeasurementError
from bugle_tick import search_cases
from bugle_tick.model import Parameters

TARGET = 4.0e6

# about 100 kohm at code 74, 0.57 kohm a unit, 1.15 pF and 3 ns
TYPICAL = Parameters(r0=142e3, weights=tuple(570.0 * 2 ** bit for bit in range(7)),
                     c_eff=1.15e-12, v_th=0.5, vref=0.5, t_dead=3e-9)


def test_resistance_for_round_trip():
    resistance = search_cases.resistance_for(TYPICAL, TYPICAL.frequency(74))
    assert resistance == pytest.approx(TYPICAL.resistance(74), rel=1e-12)


def test_resistance_out_of_reach():
    with pytest.raises(MeasurementError):
        search_cases.resistance_for(TYPICAL, 1.0 / (2 * TYPICAL.t_dead))


@pytest.mark.parametrize("share, nearer", [(1 / 3, 120), (2 / 3, 119)])
def test_step_model(share, nearer):
    model = search_cases.step_model(TYPICAL, share)
    step = model.frequency(120) / model.frequency(119)
    assert step == pytest.approx(1.0075, rel=1e-9)
    assert model.frequency(119) < TARGET < model.frequency(120)
    errors = {code: abs(model.frequency(code) / TARGET - 1) for code in (119, 120)}
    assert min(errors, key=errors.get) == nearer
    # upper neighbour a third of the step away, lower two thirds, or the reverse
    assert max(errors.values()) == pytest.approx(2 * min(errors.values()), rel=0.01)


def test_step_model_changes_only_w3_and_r0():
    model = search_cases.step_model(TYPICAL, 1 / 3)
    changed = [bit for bit in range(7) if model.weights[bit] != TYPICAL.weights[bit]]
    assert changed == [3]
    assert (model.c_eff, model.t_dead) == (TYPICAL.c_eff, TYPICAL.t_dead)
    assert all(model.frequency(code + 1) > model.frequency(code) for code in range(127))


@pytest.mark.parametrize("share", [0.0, 1.0, -0.5])
def test_step_model_rejects_share(share):
    with pytest.raises(MeasurementError):
        search_cases.step_model(TYPICAL, share)


def test_fast_end_model():
    model = search_cases.fast_end_model(TYPICAL)
    assert model.frequency(0) == pytest.approx(1.02 * TARGET, rel=1e-12)
    assert model.weights == TYPICAL.weights


def test_slow_end_model():
    model = search_cases.slow_end_model(TYPICAL)
    assert model.frequency(127) == pytest.approx(TARGET / 1.02, rel=1e-12)
    assert model.weights == TYPICAL.weights
