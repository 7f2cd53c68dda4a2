"""Tests of the tester command benches' own measurements."""

import pytest

from benches.commands import spice
from benches.commands import tester


def test_box_tc_known_answer():
    # 7.5 mV over 125 C at 600 mV is exactly 100 ppm/C
    assert tester.box_tc_ppm(603.75, 596.25, 600.0) == pytest.approx(100.0)


def test_box_tc_catches_a_factor_of_two_and_a_swap():
    assert tester.box_tc_ppm(601.875, 598.125, 600.0) == pytest.approx(50.0)
    assert tester.box_tc_ppm(598.125, 601.875, 600.0) == pytest.approx(-50.0)


def test_box_tc_rejects_a_dead_output():
    with pytest.raises(ValueError):
        tester.box_tc_ppm(1.0, 0.0, 0.0)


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
        tester.check_state("case", values, [600.0])
    else:
        with pytest.raises(spice.SimulationError):
            tester.check_state("case", values, [600.0])


def test_state_check_rejects_resistive_state_output():
    with pytest.raises(spice.SimulationError):
        tester.check_state("case", [55.0], [200.0])


def smooth_curve():
    # a settled sweep from 85 C down: a parabola of 2 mV bow around 600 mV
    return [600.0 - 2.0 * ((t - 22.5) / 62.5) ** 2 for t in tester.SWEEP_TEMPS]


def test_sweep_check_passes_a_settled_curve():
    curve = smooth_curve()
    v27 = 600.0 - 2.0 * ((27 - 22.5) / 62.5) ** 2
    tester.check_sweep(v27, curve, [55.0] * len(curve))


def test_sweep_check_catches_a_jump():
    curve = smooth_curve()
    curve[20:] = [value - 10.0 for value in curve[20:]]
    with pytest.raises(spice.SimulationError, match="jumps"):
        tester.check_sweep(curve[11] + 0.0, curve, [55.0] * len(curve))


def test_sweep_check_catches_a_branch_away_from_the_operating_point():
    curve = [value - 2.0 for value in smooth_curve()]
    with pytest.raises(spice.SimulationError, match="27 C"):
        tester.check_sweep(600.0, curve, [55.0] * len(curve))


def test_sweep_has_26_points_from_85_to_minus_40():
    assert len(tester.SWEEP_TEMPS) == 26
    assert tester.SWEEP_TEMPS[0] == 85 and tester.SWEEP_TEMPS[-1] == -40


def test_first_guess_follows_vbe():
    cold, hot = tester.nodesets(-40)[0], tester.nodesets(85)[0]
    assert float(cold["va"]) > 0.7 > 0.6 > float(hot["va"])
    assert float(cold["va"]) - float(cold["vq8"]) < float(hot["va"]) - float(hot["vq8"])


RAW = """Title: * case
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(n.xdut.xm1.nsg13_lv_nmos#gp)\tvoltage
\t2\tv(xdut.vg)\tvoltage
\t3\ti(vdd)\tcurrent
Values:
 0\t0.000000e+00
\t1.0e-01
\t2.0e-01
\t-1.0e-06
 1\t1.2e-04
\t3.0e-01
\t6.5e-01
\t-4.0e-05
"""


def test_settled_guess_reads_the_last_point_of_circuit_nodes(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text(RAW)
    assert spice.final_node_voltages(path) == {"xdut.vg": 0.65}


@pytest.mark.parametrize("cut", [RAW[:-10], RAW.replace("Values:\n", ""), RAW.replace("No. Points: 2", "")])
def test_settled_guess_rejects_a_cut_or_garbled_raw_file(tmp_path, cut):
    path = tmp_path / "case.raw"
    path.write_text(cut)
    with pytest.raises(spice.SimulationError):
        spice.final_node_voltages(path)


def test_settled_guess_rejects_a_missing_raw_file(tmp_path):
    with pytest.raises(OSError):
        spice.final_node_voltages(tmp_path / "none.raw")


# trimmed slope of one mismatch term

def sweep(offset=0.0, ptat=0.0):
    """A settled sweep's figures: 600 mV flat, plus a constant and a PTAT part, in mV."""
    figures = {f"vout_t{k}": 600.0 + offset + ptat * (temp + 273.15) for k, temp in enumerate(tester.SWEEP_TEMPS)}
    figures["vout_mv"] = 600.0 + offset + ptat * 300.15
    return tester.curve_of(figures)


def test_offset_term_leaves_the_known_slope():
    # a constant 1 mV, trimmed out at 27 C by a PTAT step, leaves -1 mV / 300.15 K
    share = tester.trimmed_slope_ppm(sweep(offset=1.0), sweep(), sweep(ptat=0.01))
    assert share == pytest.approx(-1e-3 / 300.15 / 0.6 * 1e6, rel=1e-3)


def test_offset_term_of_the_other_sign_and_twice_the_size():
    share = tester.trimmed_slope_ppm(sweep(offset=-2.0), sweep(), sweep(ptat=0.01))
    assert share == pytest.approx(2e-3 / 300.15 / 0.6 * 1e6, rel=1e-3)


def test_ptat_term_is_trimmed_out():
    assert tester.trimmed_slope_ppm(sweep(ptat=0.003), sweep(), sweep(ptat=0.01)) == pytest.approx(0.0, abs=1e-9)


def test_a_missing_sweep_point_fails():
    figures = {"vout_mv": 600.0, "vout_t0": 600.0}
    with pytest.raises(KeyError):
        tester.curve_of(figures)


def test_chain_sigma_falls_with_the_root_of_the_units():
    one = tester.chain_sigma((1, 0))
    assert one == pytest.approx(0.015 / 40 ** 0.5)
    assert tester.chain_sigma((4, 0)) == pytest.approx(one / 2)
