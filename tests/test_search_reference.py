# ---------------------------------------------------------------------------
# test_search_reference.py  expected search outcome checks
# ---------------------------------------------------------------------------

from fractions import Fraction

import pytest

from bugle_tick import MeasurementError
from bugle_tick import search_reference as reference
from bugle_tick.search_reference import Outcome

TARGET = 4.0e6
COUNT  = 2.0 * 256e-6             # counts per hertz


def from_counts(counts):
    return [count / COUNT for count in counts]


def linear(first, step):
    """Frequencies whose counts rise by step per code from first at code 0."""
    return from_counts([first + step * code for code in range(128)])


# ---------------------------------------------------------------------------
# Counts
# ---------------------------------------------------------------------------

def test_target_counts_2048():
    counts = reference.edge_counts([TARGET] * 128)
    assert counts[0] == pytest.approx(2048.0, abs=1e-9)


@pytest.mark.parametrize("frequencies", [[TARGET] * 127, [TARGET] * 127 + [0.0],
                                         [TARGET] * 127 + [float("nan")]],
                         ids=["short", "zero", "nan"])
def test_counts_reject(frequencies):
    with pytest.raises(MeasurementError):
        reference.edge_counts(frequencies)


# ---------------------------------------------------------------------------
# Expected outcome
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset, code", [(7.0, 70), (3.0, 71)],
                         ids=["lower nearer", "upper nearer"])
def test_nearer_code_either_side(offset, code):
    # code 70 counts 2038 + offset, code 71 ten counts more
    frequencies = linear(2048 - 710 + offset, 10.0)
    assert reference.expected_outcomes(frequencies) == {Outcome(code, False)}


def test_tie_within_one_count_allows_both():
    frequencies = linear(2048 - 710 + 4.6, 10.0)
    assert reference.expected_outcomes(frequencies) == {Outcome(70, False), Outcome(71, False)}


def test_code_zero_too_fast_fails():
    frequencies = linear(2060.0, 8.0)
    assert reference.expected_outcomes(frequencies) == {Outcome(0, True)}


def test_code_127_too_slow_fails():
    frequencies = linear(2048 - 127 * 8 - 12.0, 8.0)
    assert reference.expected_outcomes(frequencies) == {Outcome(127, True)}


def test_range_end_within_one_count_allows_either():
    frequencies = linear(2048.4, 8.0)
    assert reference.expected_outcomes(frequencies) == {Outcome(0, False), Outcome(0, True)}


def test_nearest_is_not_a_factor_of_two_off():
    # a search on one edge only would count 1024 at 4 MHz and land far away
    frequencies = linear(1024.0, 16.0)
    assert reference.expected_outcomes(frequencies) == {Outcome(64, False)}


# ---------------------------------------------------------------------------
# Period ratio
# ---------------------------------------------------------------------------

def test_simple_fraction_found():
    assert reference.simple_fraction(0.25) == Fraction(1, 4)
    assert reference.simple_fraction(1.0 / 3.0) == Fraction(1, 3)


def test_no_simple_fraction():
    assert reference.simple_fraction(0.2471231) is None


def test_fraction_rejects_negative():
    with pytest.raises(MeasurementError):
        reference.simple_fraction(-0.25)

