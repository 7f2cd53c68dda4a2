"""Tests of the trim yield script's own measurements."""

import math

import pytest

from benches.commands import trim_yield
from benches.commands.trim_yield import Outcome, YieldError
from texora import model, trim


def bench_log(params, drop=None, extra=""):
    lines = ["running ngspice on model_core.sp", "r1a_27_kohm = 367.4", "m2_vdd132 = 1"]
    lines += [f"{name} = {value:.6g}" for name, value in params.items() if name != drop]
    return "\n".join(lines) + "\n" + extra


def nominal():
    params = {name: 1.0 + index for index, name in enumerate(trim_yield.VARIED)}
    params.update({"vdd0": 1.2, "ib0": 1e-6})
    return params


def samples():
    """Thirty samples, sample k holding k in every parameter."""
    return [{name: float(k) for name in trim_yield.VARIED} for k in range(1, 31)]


# draw of parts

def test_unit_weight_gives_that_sample_over_sqrt_29():
    spread = trim_yield.deviations(samples())
    weights = [0.0] * 30
    weights[29] = 1.0
    part = trim_yield.part_parameters(nominal(), spread, weights)

    # sample 30 lies 14.5 above the mean of 1..30
    for name in trim_yield.VARIED:
        assert part[name] == pytest.approx(nominal()[name] + 14.5 / math.sqrt(29))
    assert part["vdd0"] == 1.2
    assert part["ib0"] == 1e-6


def test_unit_weight_below_the_mean_keeps_its_sign():
    spread = trim_yield.deviations(samples())
    weights = [0.0] * 30
    weights[0] = 1.0
    part = trim_yield.part_parameters(nominal(), spread, weights)
    assert part["q1_vbe0"] - nominal()["q1_vbe0"] == pytest.approx(-14.5 / math.sqrt(29))


def test_group_alone_moves_only_its_parameters():
    spread = trim_yield.deviations(samples())
    weights = [0.0] * 30
    weights[29] = 2.0
    part = trim_yield.part_parameters(nominal(), spread, weights, trim_yield.group_keys("r1a"))
    for name in trim_yield.VARIED:
        step = part[name] - nominal()[name]
        assert step == pytest.approx(29 / math.sqrt(29) if name.startswith("r1a") else 0.0)


def test_every_parameter_falls_in_one_group():
    trim_yield.check_groups()


def test_weights_repeat_with_the_seed():
    first = trim_yield.draw_weights(trim_yield.SEED, 3, 30)
    assert first == trim_yield.draw_weights(trim_yield.SEED, 3, 30)
    assert len(first) == 3 and all(len(row) == 30 for row in first)


# pass and fail of a part

def outcome(values, margin=5.0, code=17, part=0):
    return Outcome(part, "tt", 0.598, margin, code, dict(zip((1.08, 1.2, 1.32), values)))


@pytest.mark.parametrize("value, passed", [(0.603999, True), (0.604001, False), (0.596001, True), (0.595999, False)])
def test_window_edges(value, passed):
    assert outcome((0.600, value, 0.600)).passed is passed


@pytest.mark.parametrize("exact, rejected", [(1.0, False), (1.0 - 1e-4, True), (30.0, False), (30.0 + 1e-4, True)])
def test_procedure_rejects_under_one_lsb_of_margin(exact, rejected):
    law = trim.DESIGN
    reading = law.ctat + (trim.TARGET - law.ctat) * (law.r16 + 16 - exact) / law.r16
    assert trim_yield.tester_outcome(3, "tt", reading).rejected is rejected


def test_range_reject_fails_and_is_not_trimmed():
    result = trim_yield.tester_outcome(3, "tt", 0.85)
    assert result.rejected
    assert result.margin < 0
    assert not result.passed


def test_reading_the_tester_cannot_use_stops_the_run():
    with pytest.raises(YieldError):
        trim_yield.tester_outcome(3, "tt", 0.1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_vref_in_either_order(order):
    parts = [outcome((0.6035, 0.600, 0.600), part=0), outcome((0.600, 0.600, 0.5962), part=1)]
    worst, supply = trim_yield.worst_vref([parts[index] for index in order])
    assert (worst.part, supply) == (1, 1.32)


def test_worst_vref_skips_rejects():
    rejected = Outcome(0, "tt", 0.85, -3.0)
    trimmed = outcome((0.600, 0.601, 0.600), part=1)
    assert trim_yield.worst_vref([rejected, trimmed])[0].part == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smallest_margin_in_either_order(order):
    parts = [outcome((0.6,) * 3, margin=2.5, part=0), outcome((0.6,) * 3, margin=1.5, part=1)]
    assert trim_yield.worst_margin([parts[index] for index in order]).part == 1


# reading of the model bench logs

def test_log_is_read_by_name():
    params = trim_yield.parse_parameters(bench_log(nominal()), "log")
    assert params == {name: pytest.approx(nominal()[name]) for name in trim_yield.VARIED}


def test_missing_parameter_fails():
    with pytest.raises(YieldError, match="q8_eta"):
        trim_yield.parse_parameters(bench_log(nominal(), drop="q8_eta"), "log")


@pytest.mark.parametrize("line", ["q1_vbe0 = \n", "q1_vbe0 = 0.64x\n", "q1_vbe0 = nan\n", "q1_vbe0 = inf\n"])
def test_garbled_parameter_fails(line):
    with pytest.raises(YieldError, match="q1_vbe0"):
        trim_yield.parse_parameters(bench_log(nominal(), drop="q1_vbe0", extra=line), "log")


def test_parameter_given_twice_fails():
    with pytest.raises(YieldError, match="twice"):
        trim_yield.parse_parameters(bench_log(nominal(), extra="r3 = 2e5\n"), "log")


def test_missing_sample_fails(tmp_path):
    text = bench_log(nominal())
    nominal_path = trim_yield.nominal_log(tmp_path, "tt")
    nominal_path.parent.mkdir(parents=True)
    nominal_path.write_text(text)
    for sample in [k for k in range(1, 31) if k != 17]:
        path = trim_yield.sample_log(tmp_path, "tt", sample)
        path.parent.mkdir(parents=True)
        path.write_text(text)
    with pytest.raises(YieldError, match="tt_sample_17"):
        trim_yield.load_corner(tmp_path, "tt", 1.2, 30)


def test_bench_prints_every_varied_parameter():
    assert trim_yield.VARIED == tuple(name for name in model.MODEL_KEYS if name not in ("vdd0", "ib0"))
