"""Tests of the model bench's own measurements."""

import pytest

from benches.commands import model as bench
from benches.commands import spice


def test_r0_known_answer():
    # 55 mV pulls 1.05 uA away from Q8's source
    assert bench.r0_from_currents(0.055, 0.8e-6, -0.25e-6) == pytest.approx(0.055 / 1.05e-6)


def test_r0_catches_a_swapped_reading():
    with pytest.raises(spice.SimulationError):
        bench.r0_from_currents(0.055, -0.25e-6, 0.8e-6)
    with pytest.raises(spice.SimulationError):
        bench.r0_from_currents(-0.055, 0.8e-6, -0.25e-6)


def test_worst_difference_known_answer():
    temps = [-40, 27, 85]
    error, where = bench.worst_difference(temps, [600.0, 601.0, 598.0], {-40: 600.5, 27: 601.0, 85: 599.2})
    assert error == pytest.approx(1.2)
    assert where == 85


def test_worst_difference_in_both_orders():
    temps = [-40, 85]
    low_first = bench.worst_difference(temps, [600.0, 600.0], {-40: 598.0, 85: 601.0})
    high_first = bench.worst_difference(temps, [600.0, 600.0], {-40: 601.0, 85: 598.0})
    assert low_first == (pytest.approx(2.0), -40)
    assert high_first == (pytest.approx(2.0), 85)


def test_worst_difference_of_a_short_curve_fails():
    with pytest.raises(spice.SimulationError):
        bench.worst_difference([-40, 27, 85], [600.0, 601.0], {-40: 600.0, 27: 601.0, 85: 600.0})
    with pytest.raises(spice.SimulationError):
        bench.worst_difference([-40, 27], [600.0, 601.0], {-40: 600.0})
