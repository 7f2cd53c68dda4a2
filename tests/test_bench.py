"""Tests of the command benches' own measurements."""

import pytest

from texora import bench, spice


def test_box_tc_known_answer():
    # 7.5 mV over 125 C at 600 mV is exactly 100 ppm/C
    assert bench.box_tc_ppm(603.75, 596.25, 600.0) == pytest.approx(100.0)


def test_box_tc_catches_a_factor_of_two_and_a_swap():
    assert bench.box_tc_ppm(601.875, 598.125, 600.0) == pytest.approx(50.0)
    assert bench.box_tc_ppm(598.125, 601.875, 600.0) == pytest.approx(-50.0)


def test_box_tc_rejects_a_dead_output():
    with pytest.raises(ValueError):
        bench.box_tc_ppm(1.0, 0.0, 0.0)


def test_figures_are_read_by_name():
    text = "noise line\nvout_mv = 600.5\nvr0_mv = 55.25\nother = 3\n"
    assert spice.parse_figures(text, ["vr0_mv", "vout_mv"]) == {"vout_mv": 600.5, "vr0_mv": 55.25}


@pytest.mark.parametrize("text", ["vout_mv = \n", "vout_mv = abc\n", "vout_mv = nan\n", "", "vout = 600\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.parse_figures(text, ["vout_mv"])


@pytest.mark.parametrize("values, expected", [((55.0, 70.0), True), ((70.0, 30.0), False), ((20.0, 55.0), False)])
def test_state_check_holds_every_point(values, expected):
    if expected:
        bench.check_state("case", values, [600.0])
    else:
        with pytest.raises(spice.SimulationError):
            bench.check_state("case", values, [600.0])


def test_state_check_rejects_resistive_state_output():
    with pytest.raises(spice.SimulationError):
        bench.check_state("case", [55.0], [200.0])
