"""Tests of the model's parameter extraction."""

import math

import pytest

from texora import model


def core_figures(vbe0=0.647, vg=1.17, eta=3.2, n=1.02):
    """Figures that a nominal core would print, built from the model's own laws."""
    figures = {}
    for celsius in model.CORE_TEMPS:
        name = model.label(celsius)
        for device, offset in (("q1", 0.0), ("q8", -0.055)):
            single = model.vbe_law(celsius, vbe0 + offset, vg, eta)
            figures[f"{device}_vbe_{name}_mv"] = single * 1000
            figures[f"{device}_vbe2_{name}_mv"] = (single + n * model.thermal_voltage(celsius) * math.log(2)) * 1000
        scale = 1 + 1e-4 * (celsius - 27)
        figures[f"r1a_{name}_kohm"] = 367.0 * scale
        figures[f"r1b_{name}_kohm"] = 367.0 * scale
        figures[f"r3_{name}_kohm"] = 212.0 * scale
        for code in model.CODES:
            figures[f"r0_c{code}_{name}_kohm"] = (52.0 + 0.58 * (16 - code)) * scale
    for key in [model.label(t) for t in model.LOOP_TEMPS] + [model.supply_label(v) for v in model.SUPPLIES]:
        figures.update({f"m2_{key}": 1.0, f"m3_{key}": 0.9988, f"vos_{key}_mv": 0.12, f"vbuf_{key}_mv": 0.0})
    return figures


def test_vbe_fit_known_answer():
    temps = list(model.CORE_TEMPS)
    values = [model.vbe_law(t, 0.647, 1.17, 3.2) for t in temps]
    vbe0, vg, eta, residual = model.fit_vbe(temps, values)
    assert vbe0 == pytest.approx(0.647, abs=1e-12)
    assert vg == pytest.approx(1.17, abs=1e-9)
    assert eta == pytest.approx(3.2, abs=1e-6)
    assert residual < 1e-9


def test_vbe_fit_catches_a_factor_of_two_and_a_swap():
    temps = list(model.CORE_TEMPS)
    values = [model.vbe_law(t, 0.647, 1.17, 6.4) for t in temps]
    assert model.fit_vbe(temps, values)[2] == pytest.approx(6.4, abs=1e-6)
    swapped = list(reversed(values))
    assert model.fit_vbe(temps, swapped)[3] > 1e-3


def test_ideality_known_answer_and_order():
    temps = [-40, 27, 85]
    single = [0.74, 0.65, 0.56]
    doubled = [v + 1.03 * model.thermal_voltage(t) * math.log(2) for t, v in zip(temps, single)]
    n, slope = model.ideality(temps, single, doubled)
    assert n == pytest.approx(1.03, abs=1e-9)
    assert slope == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(model.ModelError):
        model.ideality(temps, doubled, single)


def test_relative_tc_known_answer():
    temps = [-40, 27, 85]
    values = [100.0 * (1 + 2e-4 * (t - 27) + 1e-6 * (t - 27) ** 2) for t in temps]
    value, tc1, tc2 = model.relative_tc(temps, values)
    assert value == pytest.approx(100.0)
    assert tc1 == pytest.approx(2e-4)
    assert tc2 == pytest.approx(1e-6)
    assert model.relative_tc(temps, list(reversed(values)))[1] == pytest.approx(-2e-4, rel=0.2)


def test_trim_law_known_answer_and_sign():
    r16, step, miss = model.trim_law(61.0, 52.0 - 0.5 * 0.58, 43.0 - 0.0)
    assert step == pytest.approx(18.0 / 31)
    assert r16 == pytest.approx(52.0 - 0.29)
    with pytest.raises(model.ModelError):
        model.trim_law(43.0, 52.0, 61.0)


def test_parameters_from_figures():
    params = model.parameters(core_figures(), 1.2)
    assert params["q1_vbe0"] == pytest.approx(0.647, abs=1e-9)
    assert params["q8_vbe0"] == pytest.approx(0.592, abs=1e-9)
    assert params["q1_vg"] == pytest.approx(1.17, abs=1e-6)
    assert params["q1_n"] == pytest.approx(1.02, abs=1e-6)
    assert params["r0"] == pytest.approx(52e3)
    assert params["r0_lsb"] == pytest.approx(580.0)
    assert params["r0_tc1"] == pytest.approx(1e-4)
    assert params["vos"] == pytest.approx(1.2e-4)
    assert params["r1a_over_r3"] == pytest.approx(367.0 / 212.0)
    assert model.model_card(params).startswith(".model texora_model texora vdd0=1.2 ")


@pytest.mark.parametrize("value", [float("nan"), "abc", None, True])
def test_garbled_figure_fails(value):
    figures = core_figures()
    figures["q8_vbe_27_mv"] = value
    with pytest.raises(model.ModelError):
        model.parameters(figures, 1.2)


def test_missing_figure_fails():
    figures = core_figures()
    del figures["vos_85_mv"]
    with pytest.raises(model.ModelError):
        model.parameters(figures, 1.2)


def test_card_without_a_parameter_fails():
    params = model.parameters(core_figures(), 1.2)
    del params["m3"]
    with pytest.raises(model.ModelError):
        model.model_card(params)
