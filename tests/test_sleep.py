import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dilvex.burst import read_table
from dilvex.errors import WaveformError
from dilvex.sleep import high_fraction, supply_figures, wake_current_errors
from dilvex.wake import worst

SUPPLY = 1.8
AWAKE, ASLEEP, IREF = 2.4e-3, 80e-6, 10.1e-6
EDGE = 150e-12

# a sleep from 0.2 us, then four 1 us periods from 1.7 us, each awake for 100 ns; enable's edges
# are centred on their instants and the current follows enable, so each period's mean is exact
SLEEP_AT, DUTY_AT, PERIOD, AWAKE_TIME, PERIODS = 0.2e-6, 1.7e-6, 1e-6, 100e-9, 4
ROOT = Path(__file__).resolve().parent.parent
# columns: supply current, supply voltage, reference current, enable
CASE = ROOT / "tests" / "cases" / "sleep_stepped.txt"
OPTIONS = ["--asleep", "1.2e-6", "1.69e-6", "--awake", "100e-9", "190e-9", "--duty", "2.2e-6", "5.2e-6"]


def enable_waveform(awake_time=AWAKE_TIME):
    points = [(0.0, SUPPLY), (SLEEP_AT - EDGE / 2, SUPPLY), (SLEEP_AT + EDGE / 2, 0.0)]
    for period in range(PERIODS):
        wake = DUTY_AT + period * PERIOD
        points += [(wake - EDGE / 2, 0.0), (wake + EDGE / 2, SUPPLY), (wake + awake_time - EDGE / 2, SUPPLY),
                   (wake + awake_time + EDGE / 2, 0.0)]
    points.append((DUTY_AT + PERIODS * PERIOD, 0.0))
    return np.array(points).T


def columns(awake_time=AWAKE_TIME):
    time, enable = enable_waveform(awake_time)
    current = ASLEEP + (AWAKE - ASLEEP) * enable / SUPPLY
    return time, [current, np.full(len(time), SUPPLY), np.full(len(time), IREF), enable]


def measure(asleep=(1.2e-6, 1.69e-6), awake=(100e-9, 190e-9), duty=(2.2e-6, 5.2e-6), awake_time=AWAKE_TIME, duty_pct=10.0):
    time, (current, supply, iref, enable) = columns(awake_time)
    return supply_figures(time, current, supply, iref, enable, asleep, awake, duty, duty_pct)


def write_case(path):
    time, values = columns()
    with open(path, "w") as handle:
        handle.write("time supply_current v(vdd) iref_current v(enable)\n")
        for index, moment in enumerate(time):
            handle.write(f" {moment:.10e} " + " ".join(f"{column[index]:.10e}" for column in values) + "\n")


def test_known_figures():
    figures = measure()
    assert figures.sleep == pytest.approx(ASLEEP, rel=1e-9)
    assert figures.iref == pytest.approx(IREF, rel=1e-9)
    assert figures.awake == pytest.approx(AWAKE, rel=1e-9)
    assert figures.duty_power == pytest.approx(SUPPLY * (0.1 * AWAKE + 0.9 * ASLEEP), rel=1e-9)
    assert figures.duty_pct == pytest.approx(10.0, rel=1e-9)


def test_high_fraction():
    time, enable = enable_waveform()
    assert high_fraction(time, enable, 2.7e-6, 5.7e-6) == pytest.approx(0.1)
    assert high_fraction(time, enable, 1.7e-6, 1.75e-6) == pytest.approx(1.0)
    assert high_fraction(time, enable, 1.75e-6, 1.85e-6) == pytest.approx(0.5)
    assert high_fraction(time, enable, 0.0, 0.1e-6) == pytest.approx(1.0)


@pytest.mark.parametrize("awake_time, duty_pct", [(200e-9, 10.0), (100e-9, 20.0), (110e-9, 10.0)])
def test_wrong_duty_fails(awake_time, duty_pct):
    with pytest.raises(WaveformError, match="enable is high"):
        measure(awake_time=awake_time, duty_pct=duty_pct)


def test_duty_follows_the_awake_time():
    figures = measure(awake_time=200e-9, duty_pct=20.0)
    assert figures.duty_power == pytest.approx(SUPPLY * (0.2 * AWAKE + 0.8 * ASLEEP), rel=1e-9)


@pytest.mark.parametrize("window", [(0.1e-6, 0.5e-6), (1.6e-6, 1.8e-6), (4.65e-6, 4.75e-6)])
def test_sleep_window_must_be_asleep(window):
    with pytest.raises(WaveformError, match="not low"):
        measure(asleep=window)


@pytest.mark.parametrize("window", [(0.15e-6, 0.25e-6), (1.2e-6, 1.3e-6)])
def test_awake_window_must_be_awake(window):
    with pytest.raises(WaveformError, match="not high"):
        measure(awake=window)


@pytest.mark.parametrize("window", [(2.2e-6, 6e-6), (-1e-9, 1e-6), (3e-6, 3e-6)])
def test_bad_duty_window_fails(window):
    with pytest.raises(WaveformError):
        measure(duty=window)


def test_garbled_columns_fail():
    time, (current, supply, iref, enable) = columns()
    with_nan = current.copy()
    with_nan[5] = math.nan
    for case in [(time, with_nan, supply, iref, enable), (time, current, supply[1:], iref, enable),
                 (time, current, supply, iref, SUPPLY - enable), (time[::-1].copy(), current, supply, iref, enable)]:
        with pytest.raises(WaveformError):
            supply_figures(*case, (1.2e-6, 1.69e-6), (100e-9, 190e-9), (2.2e-6, 5.2e-6))


def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "dilvex.sleep", *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT, env=environment, timeout=60)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines())
    return {name: float(value) for name, value in pairs}


def test_case_file_holds_the_columns():
    table = read_table(CASE)
    time, values = columns()
    np.testing.assert_allclose(table[:, 0], time, rtol=1e-8)
    for number, column in enumerate(values):
        np.testing.assert_allclose(table[:, number + 1], column, rtol=1e-8)


def test_sleep_command():
    result = run(CASE, *OPTIONS)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "sleep_ua": pytest.approx(80.0), "iref_ua": pytest.approx(10.1), "macro_sleep_ua": pytest.approx(69.9),
        "awake_ma": pytest.approx(2.4), "duty_power_mw": pytest.approx(1.8 * (0.24 + 0.072)), "duty_pct": pytest.approx(10.0)}


@pytest.mark.parametrize("extra", [["--current-column", 6], ["--enable-column", 2], ["--duty-pct", 20],
                                   ["--asleep", "0.1e-6", "0.3e-6"], ["--duty", "2.2e-6", "6.2e-6"]])
def test_bad_options_fail(extra):
    result = run(CASE, *OPTIONS, *extra)
    assert result.returncode != 0
    assert result.stderr.strip() and result.stdout == ""


@pytest.mark.parametrize("text", ["", "time i\n", "0 1 1.8 1e-5 1.8\n1e-9 nan 1.8 1e-5 1.8\n", "0 1 1.8 1e-5\n1e-9 1 1.8 1e-5 1.8\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "sleep.txt"
    path.write_text(text)
    result = run(path, *OPTIONS)
    assert result.returncode != 0
    assert result.stderr.strip() and result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt", *OPTIONS)
    assert result.returncode != 0
    assert "absent.txt" in result.stderr and result.stdout == ""


def current_after_wakes(errors_pct, after=20e-9):
    """A current of 1 awake, which reads 1 + error at each wake of the duty window plus after, and 0 asleep."""
    time, enable = enable_waveform()
    steps = np.sort(np.concatenate([time, np.linspace(0, time[-1], 20001)]))
    level = np.interp(steps, time, enable) / SUPPLY
    current = level.copy()
    for period, error in enumerate(errors_pct):
        at = DUTY_AT + period * PERIOD + after
        current += error / 100 * np.exp(-((steps - at) / 2e-9) ** 2)
    return steps, np.interp(steps, time, enable), current


def test_current_after_each_wake():
    time, enable, current = current_after_wakes([0.3, -1.5, 0.2, 0.1])
    errors = wake_current_errors(time, enable, current, (100e-9, 190e-9), (DUTY_AT - 10e-9, 5.7e-6))
    np.testing.assert_allclose(errors, [0.3, -1.5, 0.2, 0.1], atol=0.01)
    assert worst(errors) == pytest.approx(-1.5, abs=0.01)


@pytest.mark.parametrize("order", [[1.2, -0.4], [-0.4, 1.2]])
def test_worst_current_in_either_order(order):
    time, enable, current = current_after_wakes(order + [0, 0])
    errors = wake_current_errors(time, enable, current, (100e-9, 190e-9), (DUTY_AT - 10e-9, 5.7e-6))
    assert worst(errors) == pytest.approx(1.2, abs=0.01)


def test_current_check_needs_a_wake():
    time, enable, current = current_after_wakes([0, 0, 0, 0])
    with pytest.raises(WaveformError, match="does not rise"):
        wake_current_errors(time, enable, current, (100e-9, 190e-9), (0.3e-6, 1.6e-6))


def test_current_check_needs_a_settled_current():
    time, enable, current = current_after_wakes([0, 0, 0, 0])
    with pytest.raises(WaveformError, match="settled current"):
        wake_current_errors(time, enable, current, (0.5e-6, 0.6e-6), (DUTY_AT - 10e-9, 5.7e-6))


def test_current_column_must_exist():
    result = run(CASE, *OPTIONS, "--current", "sink", "9")
    assert result.returncode != 0
    assert "column of sink" in result.stderr and result.stdout == ""
