"""Tests of the flicker shares of the noise bench."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_groups  # noqa: E402

LISTING = """frequency = 1.0000000000e+00
onoise_n.xdut.xref.xcore.x99.nsg13_lv_nmos = 3.0e-06
onoise_n.xdut.xref.xcore.x99.nsg13_lv_nmos_flicker = 0.0e+00
onoise_n.xdut.xref.xcore.x99.nsg13_lv_nmos_flicker = 3.0e-06
onoise_n.xdut.xref.xcore.x99.nsg13_lv_nmos_idid = 1.0e-08
onoise_n.xdut.xref.xota.xml1.nsg13_lv_pmos_flicker = 4.0e-06
onoise_n.xdut.xref.xcore.x12.nr1_body 1/f noise = 0.0e+00
onoise_n.xdut.xref.xcore.x12.nr1_body thermal noise = 5.0e-06
onoise_r.xcl.r1_1overf = 0.0e+00
onoise_spectrum = 5.0e-06
"""


def test_shares_of_a_known_listing():
    power = noise_groups.flicker_power(LISTING)
    total = sum(power.values())
    assert power["pair"] / total == pytest.approx(9 / 25)
    assert power["loads"] / total == pytest.approx(16 / 25)
    assert power["core_resistors"] == 0.0


def test_thermal_lines_are_left_out():
    power = noise_groups.flicker_power(LISTING.replace("x12.nr1_body 1/f noise = 0.0e+00", "x12.nr1_body 1/f noise = 4.0e-06"))
    total = sum(power.values())
    assert power["core_resistors"] / total == pytest.approx(16 / 41)


@pytest.mark.parametrize("name, group", [
    ("onoise_n.xdut.xref.xcore.x5.nsg13_lv_pmos_flicker", "trim_switches"),
    ("onoise_q.xdut.xref.xcore.x7.qnpn13g2_1overfbe", "npn"),
    ("onoise_n.xdut.xref.xota.xml2.nsg13_lv_pmos_flicker", "loads"),
    ("onoise_n.xdut.xref.xota.xmp2.nsg13_lv_pmos_flicker", "second_stage"),
    ("onoise_n.xdut.xref.xmirror.xm3.nsg13_lv_pmos_flicker", "mirror"),
    ("onoise_n.xdut.xref.xstart.xqs.qnpn13g2_1overfbe", "startup_trim"),
    ("onoise_r.rsup_1overf", "bench"),
])
def test_groups_by_block_and_device(name, group):
    assert noise_groups.group_of(name) == group


def test_a_garbled_value_fails():
    with pytest.raises(noise_groups.NoiseError):
        noise_groups.flicker_power(LISTING.replace("= 4.0e-06", "= 4.0e-0x"))


def test_a_listing_without_flicker_fails():
    with pytest.raises(noise_groups.NoiseError):
        noise_groups.flicker_power("onoise_spectrum = 1e-6\n")


def test_a_missing_listing_fails(tmp_path):
    result = subprocess.run([sys.executable, str(Path(noise_groups.__file__))], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "noise_1hz.txt" in result.stderr


def test_shares_add_up_to_one_hundred(tmp_path):
    (tmp_path / "noise_1hz.txt").write_text(LISTING)
    result = subprocess.run([sys.executable, str(Path(noise_groups.__file__))], cwd=tmp_path,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    shares = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("flicker_")]
    assert math.isclose(sum(shares), 100.0, abs_tol=0.01)
