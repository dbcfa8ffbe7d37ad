import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dilvex.eye import read_wrdata
from dilvex.prbs import prbs7
from waveforms import stepped

ROOT = Path(__file__).resolve().parent.parent
# stepped PRBS7 from 0x7f, 64 bits from 7.5 ns: zeros -33 mV, ones +67 mV, dark 0 V;
# the second pair of columns has bit 40 flipped
CASE = ROOT / "tests" / "cases" / "prbs7_stepped.txt"
OPTIONS = ["--start", "7.5e-9", "--bits", "64", "--seed", "0x7f", "--period", "2.5e-9"]


def run(module, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT, env=environment, timeout=60)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines())
    return {name: float(value) for name, value in pairs}


def test_case_file_holds_the_stepped_pattern():
    bits = prbs7(0x7F, 64)
    flipped = [bit ^ (index == 40) for index, bit in enumerate(bits)]
    for column, pattern in ((2, bits), (4, flipped)):
        time, voltage = read_wrdata(CASE, column)
        expected_time, expected = stepped([0.067 if bit else -0.033 for bit in pattern])
        np.testing.assert_allclose(time, expected_time, rtol=1e-8)
        np.testing.assert_allclose(voltage, expected, atol=1e-10)


def test_eye_command():
    result = run("dilvex.eye", CASE, *OPTIONS)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values == {"opening_pct": pytest.approx(100.0), "opening_mv": pytest.approx(100.0),
                      "swing_mv": pytest.approx(100.0)}


def test_link_command():
    result = run("dilvex.link", CASE, *OPTIONS, "--column", 4, "--dark-window", 0, 7e-9)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values == {"bit_errors": 1, "dc_shift_mv": pytest.approx(17.0)}


def test_link_command_clean_column():
    result = run("dilvex.link", CASE, *OPTIONS, "--dark-window", 1e-9, 6e-9)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["bit_errors"] == 0


def test_inverted_eye_command_fails():
    result = run("dilvex.eye", CASE, *OPTIONS, "--invert")
    assert result.returncode != 0
    assert "inverted" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("text", ["", "0 0\n1e-9 nan\n2e-9 0\n", "0 0\n1e-9 x\n", "0 0 0\n1e-9 0\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    for module, extra in (("dilvex.eye", []), ("dilvex.link", ["--dark-window", 0, 1e-9])):
        result = run(module, path, *OPTIONS, *extra)
        assert result.returncode != 0
        assert result.stderr.strip() and result.stdout == ""


def test_missing_file_and_column_fail(tmp_path):
    assert run("dilvex.eye", tmp_path / "absent.txt", *OPTIONS).returncode != 0
    result = run("dilvex.eye", CASE, *OPTIONS, "--column", 5)
    assert result.returncode != 0 and "column 5" in result.stderr


def test_dark_window_outside_the_file_fails():
    result = run("dilvex.link", CASE, *OPTIONS, "--dark-window", -1e-9, 7e-9)
    assert result.returncode != 0 and "window" in result.stderr
