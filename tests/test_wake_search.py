import os
import subprocess
import sys
from pathlib import Path

import pytest

from dilvex.errors import WaveformError
from dilvex.wake_search import read_errors, shortest_delays

ROOT = Path(__file__).resolve().parent.parent
# tt clean from 8 ns, ss from 12 ns, ff clean at 4 ns but not at 8 ns, so from 12 ns
CASE = ROOT / "tests" / "cases" / "wake_search_values.csv"


def test_read_errors():
    errors = read_errors(CASE)
    assert len(errors) == 9
    assert errors[("ss", 4e-9)] == 12 and errors[("ff", 8e-9)] == 2


def test_shortest_delays():
    assert shortest_delays(read_errors(CASE)) == {"ff": 1.2e-8, "ss": 1.2e-8, "tt": 8e-9}


@pytest.mark.parametrize("errors, expected", [
    ({("tt", 1e-9): 1, ("tt", 2e-9): 0, ("ss", 1e-9): 0, ("ss", 2e-9): 0}, {"tt": 2e-9, "ss": 1e-9}),
    ({("tt", 1e-9): 0, ("tt", 2e-9): 0, ("ss", 1e-9): 1, ("ss", 2e-9): 0}, {"tt": 1e-9, "ss": 2e-9})])
def test_each_corner_its_own(errors, expected):
    assert shortest_delays(errors) == expected


def test_no_passing_delay_fails():
    with pytest.raises(WaveformError, match="every delay"):
        shortest_delays({("tt", 1e-9): 1, ("tt", 2e-9): 4})


def test_missing_delay_fails():
    with pytest.raises(WaveformError, match="no figure"):
        shortest_delays({("tt", 1e-9): 0, ("tt", 2e-9): 0, ("ss", 2e-9): 0})


@pytest.mark.parametrize("lines", [
    "row,where,value\nwake_bit_errors,tt,0\n",
    "row,where,value\nwake_bit_errors,tt wake_delay=x,0\n",
    "row,where,value\nwake_bit_errors,tt wake_delay=1e-9,\n",
    "row,where,value\nwake_bit_errors,tt wake_delay=1e-9,nan\n",
    "row,where,value\nwake_bit_errors,tt wake_delay=1e-9,-1\n",
    "row,where,value\nwake_bit_errors,tt wake_delay=1e-9,0\nwake_bit_errors,tt wake_delay=1e-09,0\n",
    "row,where,value\nwake_eye,tt wake_delay=1e-9,80\n",
    "row;where;value\n",
    ""])
def test_garbled_table_fails(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(lines)
    with pytest.raises(WaveformError):
        read_errors(path)


def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "dilvex.wake_search", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT, env=environment, timeout=60)


def test_wake_search_command():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures == {"wake_delay_ff_ns": "12", "wake_delay_ss_ns": "12", "wake_delay_tt_ns": "8", "wake_delay_ns": "12"}
    assert "ss: bit errors by delay 4 ns: 12, 8 ns: 1, 12 ns: 0" in result.stdout
    assert "a bound" not in result.stdout


def test_clean_at_the_shortest_delay_is_a_bound(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nwake_bit_errors,tt wake_delay=2e-09,0\nwake_bit_errors,tt wake_delay=4e-09,0\n")
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "tt: no error at the shortest delay tried, so 2 ns is a bound, not the edge" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.csv")
    assert result.returncode != 0
    assert "absent.csv" in result.stderr and result.stdout == ""
