"""Tests of the tester trim procedure."""

import math

import pytest

from texora import trim
from texora.trim import DESIGN, Law, TrimError, TrimRangeError


def reading_for(code, law=DESIGN):
    """Reading at code 16 of a part whose law puts exactly 600 mV at the given code."""
    return law.ctat + (trim.TARGET - law.ctat) * (law.r16 + 16 - code) / law.r16


@pytest.mark.parametrize("code", range(1, 31))
def test_known_answer_sweep(code):
    assert trim.trim_code(reading_for(code)) == code


@pytest.mark.parametrize("code, end", [(0, 0), (31, 31), (0.5, 0), (30.5, 31)])
def test_guard_band_at_each_end_rejects(code, end):
    with pytest.raises(TrimRangeError) as caught:
        trim.trim_code(reading_for(code))
    assert caught.value.end == end
    assert f"code {end}" in str(caught.value)


def test_known_answer_between_codes_picks_nearer_prediction():
    # halfway in code is not halfway in volts: the step grows with the code
    v16 = reading_for(20.5)
    chosen = trim.trim_code(v16)
    errors = {c: abs(DESIGN.predict(v16, c) - trim.TARGET) for c in (20, 21)}
    assert chosen == min(errors, key=errors.get)


@pytest.mark.parametrize("order", [(7, 8), (8, 7)])
def test_tie_goes_to_lower_code_in_either_order(order):
    predicted = {7: 0.600 - 1.25e-3, 8: 0.600 + 1.25e-3 + 3e-7}
    assert trim.nearest(order, predicted.get) == 7


@pytest.mark.parametrize("order", [(3, 4), (4, 3)])
def test_unequal_distances_pick_nearer_in_either_order(order):
    predicted = {3: 0.600 - 1.0e-3, 4: 0.600 + 0.9e-3}
    assert trim.nearest(order, predicted.get) == 4


def test_ptat_part_sixteen_percent_off_lands_within_1mv():
    # the part's true law: same CTAT part, PTAT part 16% larger
    v16_design = 0.595
    ptat = v16_design - DESIGN.ctat
    true_v16 = DESIGN.ctat + 1.16 * ptat
    code = trim.trim_code(true_v16)
    true_output = DESIGN.ctat + 1.16 * ptat * DESIGN.r16 / (DESIGN.r16 + 16 - code)
    assert abs(true_output - DESIGN.predict(true_v16, code)) < 1e-3
    best = min(range(32), key=lambda c: abs(DESIGN.ctat + 1.16 * ptat * DESIGN.r16 / (DESIGN.r16 + 16 - c) - 0.6))
    assert code == best


@pytest.mark.parametrize("reading", [0.80, 0.824, 0.85, 0.9])
def test_high_readings_name_code_zero(reading):
    with pytest.raises(TrimRangeError) as caught:
        trim.trim_code(reading)
    assert caught.value.end == 0
    assert "code 0" in str(caught.value)


def test_low_reading_names_code_31():
    with pytest.raises(TrimRangeError) as caught:
        trim.trim_code(0.45)
    assert caught.value.end == 31


@pytest.mark.parametrize("exact", [1.0, 30.0])
def test_margin_of_exactly_one(exact):
    assert trim.margin(reading_for(exact)) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("exact", [1.0 - 1e-4, 30.0 + 1e-4])
def test_margin_just_under_one(exact):
    assert trim.margin(reading_for(exact)) < 1.0
    with pytest.raises(TrimRangeError):
        trim.trim_code(reading_for(exact))


@pytest.mark.parametrize("exact, code", [(1.0, 1), (30.0, 30)])
def test_margin_of_exactly_one_is_trimmed(exact, code):
    assert trim.trim_code(reading_for(exact)) == code


def test_margin_at_mid_code():
    assert trim.margin(reading_for(16)) == pytest.approx(15.0)


@pytest.mark.parametrize("reading", [None, "", "0.6x", "volts", float("nan"), float("inf"), -float("inf"),
                                     True, [0.6], 0.2, 0.95, -0.6, 600, 596.4, 300])
def test_missing_or_garbled_reading_fails(reading):
    with pytest.raises(TrimError):
        trim.trim_code(reading)


def test_numeric_text_reading_is_read():
    assert trim.trim_code("0.6") == trim.trim_code(0.6)


def test_law_has_no_pole_over_the_reading_range():
    law = Law(ctat=0.35, r16=90.0)
    for millivolts in range(300, 901):
        assert math.isfinite(law.exact_code(millivolts / 1000))
