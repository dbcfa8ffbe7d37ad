import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dilvex.burst import grid_bits, hold, read_table, slice_burst, worst_eye, worst_step
from dilvex.errors import WaveformError
from dilvex.eye import read_wrdata
from dilvex.prbs import prbs7
from waveforms import DELAY, EDGE, PERIOD, stepped

ACQUISITION = prbs7(0x7F, 64)
SETTLE = 16
BURST = prbs7(0x2C, 32)

# 0.1 V about a 20 mV threshold; the dark level sits below the zeros, as the output does asleep
ONE, ZERO, DARK = 0.07, -0.03, -0.05
THRESHOLD, SWING = 0.02, 0.1

# bursts every 40 bits from bit 80 of the grid
GAP = 16
EVERY = 40

ROOT = Path(__file__).resolve().parent.parent
# acquisition and three bursts stepped from 7.5 ns at the levels above; column 3 has the second
# burst 1.5 mV high and the third 0.5 mV low, column 4 the third burst at half the swing, column 5
# one wrong bit in the second burst and two in the third
CASE = ROOT / "tests" / "cases" / "burst_stepped.txt"
OPTIONS = ["--start", "7.5e-9", "--bits", "64", "--settle", "16", "--bursts", "2.075e-7", "3", "1e-7"]


def levels(bits, one=ONE, zero=ZERO):
    return [one if bit else zero for bit in bits]


def waveform(bursts, acquisition=None):
    """Acquisition from bit 0, then each burst's levels at bit 80, 120, ..., dark between them."""
    steps = list(acquisition or levels(ACQUISITION))
    for number, burst in enumerate(bursts):
        first = len(ACQUISITION) + GAP + number * EVERY
        steps += [DARK] * (first - len(steps)) + list(burst)
    return stepped(steps)


def start(number):
    return DELAY + (len(ACQUISITION) + GAP + number * EVERY) * PERIOD


def measure(bursts, bits=BURST, acquisition=None, settle=SETTLE):
    time, voltage = waveform(bursts, acquisition)
    held = hold(time, voltage, PERIOD, DELAY, ACQUISITION, settle)
    return held, [slice_burst(time, voltage, PERIOD, held, start(number), bits) for number in range(len(bursts))]


def test_held_threshold_and_phase():
    held, (burst,) = measure([levels(BURST)])
    assert held.threshold == pytest.approx(THRESHOLD, abs=1e-12)
    assert held.swing == pytest.approx(SWING, abs=1e-12)
    assert held.start == pytest.approx(DELAY + SETTLE * PERIOD)
    assert held.start + EDGE <= held.instant <= held.start + PERIOD
    assert burst.errors == 0 and burst.error_bits == []
    assert burst.percent == pytest.approx(100.0)
    assert burst.mean_step == pytest.approx(0.0, abs=1e-12)
    assert burst.margin == pytest.approx(SWING / 2)


@pytest.mark.parametrize("shift", [0.0015, -0.0007])
def test_mean_step_keeps_its_sign(shift):
    _, (burst,) = measure([levels(BURST, ONE + shift, ZERO + shift)])
    assert burst.errors == 0
    assert burst.mean_step == pytest.approx(shift, abs=1e-12)
    assert burst.percent == pytest.approx(100.0)
    assert burst.margin == pytest.approx(SWING / 2 - abs(shift), abs=1e-12)


@pytest.mark.parametrize("shift, wrong", [(0.06, 0), (-0.06, 1)])
def test_threshold_is_held_not_the_burst_mean(shift, wrong):
    # sliced at their own mean these bits would all be right
    _, (burst,) = measure([levels(BURST, ONE + shift, ZERO + shift)])
    assert burst.error_bits == [index for index, bit in enumerate(BURST) if bit == wrong]
    assert burst.mean_step == pytest.approx(shift, abs=1e-12)


def test_half_swing_is_half_the_eye():
    _, (burst,) = measure([levels(BURST, THRESHOLD + SWING / 4, THRESHOLD - SWING / 4)])
    assert burst.errors == 0
    assert burst.percent == pytest.approx(50.0)
    assert burst.opening == pytest.approx(SWING / 2)
    assert burst.mean_step == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("flip", [0, 3, 19, 31])
def test_one_wrong_bit(flip):
    steps = levels(BURST)
    steps[flip] = ZERO if BURST[flip] else ONE
    _, (burst,) = measure([steps])
    assert burst.errors == 1 and burst.error_bits == [flip]
    # the wrong bit sits on the other level, so the eye is shut and the threshold's margin is half the swing short
    assert burst.percent == pytest.approx(0.0, abs=1e-9)
    assert burst.margin == pytest.approx(-SWING / 2)


def test_first_bits_after_the_wake_counted():
    # the burst opens on three ones; the first two still low from the sleep
    steps = levels(BURST)
    steps[:2] = [0.0, 0.015]
    _, (burst,) = measure([steps])
    assert burst.error_bits == [0, 1]


def test_burst_one_bit_late_misreads():
    time, voltage = waveform([levels(BURST)])
    held = hold(time, voltage, PERIOD, DELAY, ACQUISITION, SETTLE)
    late = slice_burst(time, voltage, PERIOD, held, start(0) + PERIOD, BURST)
    assert late.errors >= len(BURST) // 4


@pytest.mark.parametrize("held, errors", [("late", 0), ("early", len(BURST))])
def test_phase_is_held_from_the_acquisition(held, errors):
    # a lone one in the held part of the acquisition dips in its first two thirds, so the widest
    # eye is late in the bit; every burst bit is right only in its last third
    acquisition = levels(ACQUISITION)
    lone = next(index for index in range(SETTLE + 3, len(ACQUISITION) - 1)
                if ACQUISITION[index] and not ACQUISITION[index - 1] and not ACQUISITION[index + 1])
    acquisition[lone] = (0.03, 0.03, ONE) if held == "late" else (ONE, 0.03, 0.03)
    right = levels(BURST)
    wrong = levels([1 - bit for bit in BURST])
    burst = [(bad, bad, good) for good, bad in zip(right, wrong)]
    _, (result,) = measure([burst], acquisition=acquisition)
    assert result.errors == errors


def test_settling_bits_are_not_held():
    acquisition = levels(ACQUISITION)
    acquisition[:SETTLE] = [0.3] * SETTLE
    held, (burst,) = measure([levels(BURST)], acquisition=acquisition)
    assert held.threshold == pytest.approx(THRESHOLD, abs=1e-12)
    assert burst.errors == 0
    with pytest.raises(WaveformError, match="no threshold is held"):
        measure([levels(BURST)], acquisition=acquisition, settle=0)


def test_inverted_acquisition_fails():
    time, voltage = waveform([levels(BURST)])
    with pytest.raises(WaveformError, match="no threshold is held"):
        hold(time, -voltage, PERIOD, DELAY, ACQUISITION, SETTLE)


@pytest.mark.parametrize("steps", [(0.0005, -0.0015), (-0.0015, 0.0005), (0.0015, -0.0005), (-0.0005, 0.0015)])
def test_worst_step_either_order_and_sign(steps):
    _, bursts = measure([levels(BURST, ONE + shift, ZERO + shift) for shift in steps])
    assert worst_step(bursts).mean_step == pytest.approx(max(steps, key=abs), abs=1e-12)


@pytest.mark.parametrize("swings", [(SWING, SWING * 0.6), (SWING * 0.6, SWING)])
def test_worst_eye_either_order(swings):
    _, bursts = measure([levels(BURST, THRESHOLD + swing / 2, THRESHOLD - swing / 2) for swing in swings])
    assert worst_eye(bursts).percent == pytest.approx(60.0)


def test_no_burst_fails():
    with pytest.raises(WaveformError):
        worst_step([])
    with pytest.raises(WaveformError):
        worst_eye([])


@pytest.mark.parametrize("offset", [0.5 * PERIOD, -64 * PERIOD, -70 * PERIOD])
def test_burst_off_the_grid_fails(offset):
    time, voltage = waveform([levels(BURST)])
    held = hold(time, voltage, PERIOD, DELAY, ACQUISITION, SETTLE)
    with pytest.raises(WaveformError):
        slice_burst(time, voltage, PERIOD, held, start(0) + offset, BURST)


def test_grid_bits():
    held = hold(*waveform([levels(BURST)]), PERIOD, DELAY, ACQUISITION, SETTLE)
    assert grid_bits(held, PERIOD, start(0)) == len(ACQUISITION) - SETTLE + GAP


def garbled_cases():
    time, voltage = waveform([levels(BURST)])
    held = hold(time, voltage, PERIOD, DELAY, ACQUISITION, SETTLE)
    with_nan = voltage.copy()
    with_nan[-40] = math.nan
    return {
        "lengths": (time[1:], voltage, PERIOD, held, start(0), BURST),
        "nan": (time, with_nan, PERIOD, held, start(0), BURST),
        "order": (time[::-1].copy(), voltage, PERIOD, held, start(0), BURST),
        "text": (time, ["x"] * len(time), PERIOD, held, start(0), BURST),
        "short": (time[:-30], voltage[:-30], PERIOD, held, start(0), BURST),
        "few settled": (time, voltage, PERIOD, held, start(0), BURST[:12]),
        "bad bits": (time, voltage, PERIOD, held, start(0), [2] * 32),
        "no bits": (time, voltage, PERIOD, held, start(0), []),
        "period nan": (time, voltage, math.nan, held, start(0), BURST),
        "start text": (time, voltage, PERIOD, held, "2e-7", BURST),
    }


@pytest.mark.parametrize("case", list(garbled_cases()))
def test_garbled_input_fails(case):
    with pytest.raises(WaveformError):
        slice_burst(*garbled_cases()[case])


@pytest.mark.parametrize("settle", [64, 80, -1, 1.5])
def test_bad_settle_fails(settle):
    with pytest.raises(WaveformError):
        hold(*waveform([levels(BURST)]), PERIOD, DELAY, ACQUISITION, settle)


def case_columns():
    high = levels(BURST, ONE + 0.0015, ZERO + 0.0015)
    low = levels(BURST, ONE - 0.0005, ZERO - 0.0005)
    half = levels(BURST, THRESHOLD + SWING / 4, THRESHOLD - SWING / 4)
    clean = levels(BURST)
    one = levels([bit ^ (index == 4) for index, bit in enumerate(BURST)])
    two = levels([bit ^ (index in (0, 31)) for index, bit in enumerate(BURST)])
    return [waveform([clean, clean, clean]), waveform([clean, high, low]), waveform([clean, clean, half]),
            waveform([clean, one, two])]


def write_case(path):
    columns = case_columns()
    time = columns[0][0]
    with open(path, "w") as handle:
        handle.write("time clean stepped halved flipped\n")
        for index, moment in enumerate(time):
            handle.write(f" {moment:.10e} " + " ".join(f"{voltage[index]:.10e}" for _, voltage in columns) + "\n")


def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "dilvex.burst", *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT, env=environment, timeout=60)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def test_case_file_holds_the_bursts():
    table = read_table(CASE)
    for number, (time, voltage) in enumerate(case_columns()):
        np.testing.assert_allclose(table[:, 0], time, rtol=1e-8)
        np.testing.assert_allclose(table[:, number + 1], voltage, atol=1e-10)
        assert read_wrdata(CASE, number + 2)[1] == pytest.approx(voltage, abs=1e-10)


def test_burst_command():
    result = run(CASE, *OPTIONS)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "burst_1_mean_step_mv": pytest.approx(0.0, abs=1e-6), "burst_2_mean_step_mv": pytest.approx(0.0, abs=1e-6),
        "burst_3_mean_step_mv": pytest.approx(0.0, abs=1e-6), "bit_errors": 0, "mean_step_mv": pytest.approx(0.0, abs=1e-6),
        "opening_pct": pytest.approx(100.0), "threshold_mv": pytest.approx(20.0), "swing_mv": pytest.approx(100.0)}
    assert result.stdout.count("0 bit errors") == 3


def test_burst_command_stepped_column():
    result = run(CASE, *OPTIONS, "--column", 3)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["burst_2_mean_step_mv"] == pytest.approx(1.5)
    assert values["burst_3_mean_step_mv"] == pytest.approx(-0.5)
    assert values["mean_step_mv"] == pytest.approx(1.5)
    assert values["bit_errors"] == 0


def test_burst_command_halved_column():
    result = run(CASE, *OPTIONS, "--column", 4)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["opening_pct"] == pytest.approx(50.0)
    assert values["mean_step_mv"] == pytest.approx(0.0, abs=1e-6)


def test_burst_command_sums_errors():
    result = run(CASE, *OPTIONS, "--column", 5)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["bit_errors"] == 3
    assert "burst 2 from 3.075e-07 s: 1 bit errors (bits 4)" in result.stdout
    assert "burst 3 from 4.075e-07 s: 2 bit errors (bits 0, 31)" in result.stdout


@pytest.mark.parametrize("extra", [["--bursts", "2.076e-7", "3", "1e-7"], ["--bursts", "2.075e-7", "3.5", "1e-7"],
                                   ["--bursts", "2.075e-7", "4", "1e-7"], ["--settle", 64],
                                   ["--burst-bits", 0], ["--invert"], ["--column", 6]])
def test_bad_options_fail(extra):
    result = run(CASE, *OPTIONS, *extra)
    assert result.returncode != 0
    assert result.stderr.strip() and result.stdout == ""


@pytest.mark.parametrize("text", ["", "time v\n", "0 0\n1e-9 nan\n2e-9 0\n", "0 0\n1e-9 x\n", "0 0 0\n1e-9 0\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "burst.txt"
    path.write_text(text)
    result = run(path, *OPTIONS)
    assert result.returncode != 0
    assert result.stderr.strip() and result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt", *OPTIONS)
    assert result.returncode != 0
    assert "absent.txt" in result.stderr and result.stdout == ""

