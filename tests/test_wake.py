import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dilvex.burst import read_table
from dilvex.errors import WaveformError
from dilvex.prbs import prbs7
from dilvex.wake import current_errors, enable_edges, worst
from waveforms import DELAY, PERIOD, stepped

ACQUISITION = prbs7(0x7F, 64)
BURST = prbs7(0x2C, 64)
ONE, ZERO, DARK = 0.07, -0.03, -0.05
HIGH = 1.8

# the bench's events on the grid from 7.5 ns: a wake 8 bits before bit 80, a glitch rising at bit 160,
# a wake with light at bit 200, the light from bit 180 and the bits counted from bit 208
WAKE_BIT, GLITCH_BIT, LIGHT_BIT, SECOND_BIT = 80, 160, 180, 200
ROOT = Path(__file__).resolve().parent.parent
# columns: differential output, enable, a current 0.5% high 20 ns after the wake and 2% low 20 ns
# after the glitch, a second differential output with bit 5 after the wake wrong and the light's
# counted bits 1 mV high, and a current 1% low after the wake and 0.3% high after the glitch
CASE = ROOT / "tests" / "cases" / "wake_stepped.txt"


def at(bit):
    return DELAY + bit * PERIOD


def enable_waveform():
    edge = 150e-12
    points = [(0.0, HIGH), (at(20), HIGH), (at(20) + edge, 0.0)]
    for rise, fall in ((at(WAKE_BIT) - 20e-9, at(GLITCH_BIT) - 1e-9), (at(GLITCH_BIT), at(170)), (at(SECOND_BIT), None)):
        # each change is centred on its instant, so the half-level crossing falls on it
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, HIGH)]
        if fall is not None:
            points += [(fall - edge / 2, HIGH), (fall + edge / 2, 0.0)]
    points.append((at(SECOND_BIT + 80), HIGH))
    return np.array(points).T


def seed_before(seed, count):
    return next(candidate for candidate in range(1, 128)
                if int("".join(map(str, prbs7(candidate, count)[-7:])), 2) == seed)


LEAD = SECOND_BIT + 8 - LIGHT_BIT


def output(wrong=(), light_shift=0.0):
    steps = [ONE if bit else ZERO for bit in ACQUISITION]
    steps += [DARK] * (WAKE_BIT - len(steps))
    steps += [ONE if bit ^ (index in wrong) else ZERO for index, bit in enumerate(BURST)]
    light = prbs7(seed_before(0x2C, LEAD), LEAD + len(BURST))
    assert light[LEAD:] == BURST
    steps += [DARK] * (LIGHT_BIT - len(steps))
    steps += [(ONE if bit else ZERO) + (light_shift if index >= LEAD else 0.0) for index, bit in enumerate(light)]
    return stepped(steps)


def current(time, settled, after_wake, after_glitch):
    values = np.full(len(time), settled)
    values[(time > at(20)) & (time < at(WAKE_BIT) - 20e-9)] = 0.0
    values[np.abs(time - (at(WAKE_BIT))) < 1e-9] = settled * after_wake
    values[np.abs(time - (at(GLITCH_BIT) + 20e-9)) < 1e-9] = settled * after_glitch
    return values


def columns():
    # one time grid holding the bit edges and the enable edges, so neither loses a corner
    step_time, clean = output()
    _, other = output(wrong=(5,), light_shift=0.001)
    enable_time, enable = enable_waveform()
    time = np.union1d(step_time, enable_time[enable_time <= step_time[-1]])
    return time, [np.interp(time, step_time, clean), np.interp(time, enable_time, enable), current(time, 2e-3, 1.005, 0.98),
                  np.interp(time, step_time, other), current(time, 1e-5, 0.99, 1.003)]


def write_case(path):
    time, values = columns()
    with open(path, "w") as handle:
        handle.write("time diff enable sink other unit\n")
        for index, moment in enumerate(time):
            handle.write(f" {moment:.10e} " + " ".join(f"{column[index]:.10e}" for column in values) + "\n")


def test_enable_edges():
    time, enable = enable_waveform()
    edges = enable_edges(time, enable)
    np.testing.assert_allclose(edges.rising, [at(WAKE_BIT) - 20e-9, at(GLITCH_BIT), at(SECOND_BIT)], atol=1e-15)
    np.testing.assert_allclose(edges.falling, [at(20) + 75e-12, at(GLITCH_BIT) - 1e-9, at(170)], atol=1e-15)


def test_enable_starting_low_fails():
    time, enable = enable_waveform()
    with pytest.raises(WaveformError, match="not high"):
        enable_edges(time, HIGH - enable)


@pytest.mark.parametrize("scale, expected", [(1.005, 0.5), (0.995, -0.5), (2.0, 100.0), (0.5, -50.0)])
def test_current_error_sign_and_size(scale, expected):
    time = np.linspace(0.0, 100e-9, 1001)
    values = np.where(time < 50e-9, 3e-6, 3e-6 * scale)
    errors = current_errors(time, values, (10e-9, 40e-9), [70e-9, 20e-9])
    assert errors == pytest.approx([expected, 0.0], abs=1e-9)


def test_reference_is_the_window_mean():
    time = np.array([0.0, 10e-9, 20e-9, 30e-9])
    values = np.array([1.0, 1.0, 3.0, 3.0])
    # mean of 1.0 to 10 ns, then a ramp to 3.0 at 20 ns: 1.5
    assert current_errors(time, values, (0.0, 20e-9), [25e-9]) == pytest.approx([100.0])


@pytest.mark.parametrize("errors, expected", [([0.2, -0.7], -0.7), ([-0.7, 0.2], -0.7), ([0.7, -0.2], 0.7), ([-0.2, 0.7], 0.7)])
def test_worst_either_order_and_sign(errors, expected):
    assert worst(errors) == expected


@pytest.mark.parametrize("window, instants", [((10e-9, 5e-9), [20e-9]), ((-1e-9, 5e-9), [20e-9]), ((10e-9, 20e-9), [120e-9]),
                                              ((10e-9, 20e-9), [math.nan]), ((10e-9, 20e-9), ["late"])])
def test_bad_window_or_instant_fails(window, instants):
    time = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(WaveformError):
        current_errors(time, np.ones(101), window, instants)


def test_zero_reference_fails():
    time = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(WaveformError, match="settled current"):
        current_errors(time, np.zeros(101), (10e-9, 20e-9), [50e-9])


def test_no_current_fails():
    with pytest.raises(WaveformError):
        worst([])


def options(*currents):
    currents = currents or (("sink", 4),)
    listed = [argument for name, number in currents for argument in ("--current", name, number)]
    return ["--start", "7.5e-9", "--settle", "16", "--wake-burst", at(WAKE_BIT), "--light-burst", at(SECOND_BIT) + 20e-9,
            "--enable-column", 3, *listed, "--reference", at(15), at(19)]


OPTIONS = options()


def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "dilvex.wake", *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT, env=environment, timeout=60)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def test_case_file_holds_the_events():
    table = read_table(CASE)
    time, values = columns()
    np.testing.assert_allclose(table[:, 0], time, rtol=1e-8)
    for number, column in enumerate(values):
        np.testing.assert_allclose(table[:, number + 1], column, atol=1e-10, rtol=1e-8)


def test_wake_command():
    result = run(CASE, *OPTIONS)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "sink_wake_pct": pytest.approx(0.5), "sink_glitch_pct": pytest.approx(-2.0), "bit_errors": 0,
        "opening_pct": pytest.approx(100.0), "mean_step_mv": pytest.approx(0.0, abs=1e-6), "light_bit_errors": 0,
        "light_opening_pct": pytest.approx(100.0), "light_mean_step_mv": pytest.approx(0.0, abs=1e-6),
        "current_error_pct": pytest.approx(0.5), "glitch_error_pct": pytest.approx(2.0),
        "wake_delay_ns": pytest.approx(20.0), "light_delay_ns": pytest.approx(20.0), "glitch_ns": pytest.approx(1.0),
        "threshold_mv": pytest.approx(20.0), "swing_mv": pytest.approx(100.0)}


def test_wake_command_other_column():
    result = run(CASE, *OPTIONS, "--column", 5)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["bit_errors"] == 1 and values["light_bit_errors"] == 0
    assert values["opening_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["light_mean_step_mv"] == pytest.approx(1.0)
    assert "wake from" in result.stdout and "(bits 5)" in result.stdout


@pytest.mark.parametrize("currents", [(("sink", 4), ("unit", 6)), (("unit", 6), ("sink", 4))])
def test_worst_current_either_order(currents):
    result = run(CASE, *options(*currents))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["unit_wake_pct"] == pytest.approx(-1.0) and values["unit_glitch_pct"] == pytest.approx(0.3)
    assert values["current_error_pct"] == pytest.approx(1.0)
    assert values["glitch_error_pct"] == pytest.approx(2.0)


@pytest.mark.parametrize("extra", [["--enable-column", 2], ["--enable-column", 6], ["--current", "sink", "x"],
                                   ["--current", "sink", 8], ["--wake-burst", at(WAKE_BIT) + 1e-9],
                                   ["--light-burst", 1e-3], ["--reference", at(19), at(15)], ["--after", -1e-9]])
def test_bad_options_fail(extra):
    result = run(CASE, *OPTIONS, *extra)
    assert result.returncode != 0
    assert result.stderr.strip() and result.stdout == ""


def test_missing_current_fails():
    result = run(CASE, *[argument for argument in OPTIONS if argument not in ("--current", "sink", 4)])
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("text", ["", "time v\n", "0 0 1.8\n1e-9 nan 1.8\n", "0 0 1.8\n1e-9 x 1.8\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "wake.txt"
    path.write_text(text)
    result = run(path, *OPTIONS)
    assert result.returncode != 0
    assert result.stderr.strip() and result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt", *OPTIONS)
    assert result.returncode != 0
    assert "absent.txt" in result.stderr and result.stdout == ""
