"""Tests of the tester's trim command on the readings in tests/cases/trim."""

import csv
import subprocess
import sys
from pathlib import Path

import pytest

from texora import trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/trim"
EXPECTED = list(csv.DictReader((CASES / "expected.csv").open()))


def run(*args):
    return subprocess.run([sys.executable, "-m", "texora.trim", *args], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("case", EXPECTED, ids=[case["file"] for case in EXPECTED])
def test_reading_file(case):
    result = run("--file", str(CASES / case["file"]))
    assert result.returncode == int(case["exit"]), result.stderr
    if case["code"]:
        lines = result.stdout.splitlines()
        assert lines[0] == f"code {case['code']}"
        reading = float((CASES / case["file"]).read_text().split()[0])
        assert lines[1] == f"margin {trim.margin(reading):.2f} LSB"
        assert result.stderr == ""
    else:
        assert result.stdout == ""
        assert case["message"] in result.stderr


@pytest.mark.parametrize("case", [case for case in EXPECTED if case["code"]], ids=lambda case: case["file"])
def test_reading_on_the_command_line(case):
    reading = (CASES / case["file"]).read_text().split()[0]
    result = run(reading)
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == f"code {case['code']}"


@pytest.mark.parametrize("reading, message", [("nan", "not finite"), ("596.4", "millivolts"), ("0.6x", "not a number")])
def test_bad_reading_on_the_command_line(reading, message):
    result = run(reading)
    assert result.returncode == 2
    assert message in result.stderr


def test_no_reading_fails():
    assert run().returncode != 0
