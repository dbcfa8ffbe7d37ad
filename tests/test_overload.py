import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dilvex.errors import WaveformError
from dilvex.eye import read_wrdata, settled_indices
from dilvex.overload import overload_errors, pattern
from dilvex.prbs import prbs7
from waveforms import DELAY, EDGE, PERIOD, stepped

PREAMBLE, BURST, AFTER = pattern()

# 0.1 V about a 20 mV threshold, the burst's ones 0.5 V above the others
ONE, ZERO, THRESHOLD = 0.07, -0.03, 0.02
BURST_ONE = 0.57

ROOT = Path(__file__).resolve().parent.parent
# the pattern stepped from 7.5 ns at the levels above; the second pair of columns holds the
# first two bits after the burst, both zeros, at 45 and 30 mV
CASE = ROOT / "tests" / "cases" / "overload_stepped.txt"
OPTIONS = ["--start", "7.5e-9", "--preamble", "48", "--burst", "32", "--after", "64"]


def levels(after=None, preamble=None, burst=None):
    preamble = preamble or [ONE if bit else ZERO for bit in PREAMBLE]
    burst = burst or [BURST_ONE if bit else ZERO for bit in BURST]
    after = after or [ONE if bit else ZERO for bit in AFTER]
    return preamble + burst + after


def measure(steps, **options):
    time, voltage = stepped(steps)
    return overload_errors(time, voltage, PERIOD, DELAY, PREAMBLE, len(BURST), AFTER, **options)


def test_pattern():
    assert "".join(map(str, PREAMBLE)) == "001111101000011100010010011011010110111101100011"
    assert "".join(map(str, BURST)) == "01001011101110011001010101111111"
    assert AFTER == prbs7(0x7F, 64)
    # the burst closes on seven ones, the bits after it open on six zeros
    assert BURST[-8:] == [0] + [1] * 7
    assert AFTER[:7] == [0] * 6 + [1]
    settled = settled_indices(PREAMBLE)
    assert sum(PREAMBLE[index] for index in settled) >= 3 and sum(1 - PREAMBLE[index] for index in settled) >= 3


def test_pattern_lengths():
    preamble, burst, after = pattern(20, 10, 5)
    assert (len(preamble), len(burst), len(after)) == (20, 10, 5)
    assert burst[-7:] == [1] * 7 and after == [0] * 5


@pytest.mark.parametrize("counts", [(0, 32, 64), (48, 0, 64), (48, 32, 0), (96, 32, 64), (48.0, 32, 64), (48, True, 64), (48, "32", 64)])
def test_bad_pattern_fails(counts):
    with pytest.raises(WaveformError):
        pattern(*counts)


def test_clean_recovery():
    overload = measure(levels())
    assert overload.errors == 0 and overload.error_bits == []
    assert overload.first_error == -1 and overload.last_error == -1
    assert overload.threshold == pytest.approx(THRESHOLD, abs=1e-12)
    assert overload.level_one == pytest.approx(ONE) and overload.level_zero == pytest.approx(ZERO)
    # the first bit after the burst is a zero
    assert overload.first_margin == pytest.approx(THRESHOLD - ZERO, abs=1e-12)
    assert DELAY + EDGE <= overload.instant <= DELAY + PERIOD


@pytest.mark.parametrize("slow, errors", [((0.045, 0.03, 0.01), [0, 1]), ((0.01, 0.03, 0.045), [1, 2]), ((0.1,), [0])])
def test_zeros_held_high_after_the_burst(slow, errors):
    after = [ONE if bit else ZERO for bit in AFTER]
    after[:len(slow)] = slow
    overload = measure(levels(after))
    assert overload.errors == len(errors) and overload.error_bits == errors
    assert overload.first_error == errors[0] and overload.last_error == errors[-1]
    assert overload.first_margin == pytest.approx(THRESHOLD - slow[0], abs=1e-12)


def test_last_bit_counted():
    after = [ONE if bit else ZERO for bit in AFTER]
    after[-1] = ZERO if AFTER[-1] else ONE
    overload = measure(levels(after))
    assert overload.error_bits == [len(AFTER) - 1]


def test_burst_bits_are_not_counted():
    overload = measure(levels(burst=[BURST_ONE] * len(BURST)))
    assert overload.errors == 0


@pytest.mark.parametrize("flip", [0, 20, 47])
def test_preamble_error_fails(flip):
    preamble = [ONE if bit else ZERO for bit in PREAMBLE]
    preamble[flip] = ZERO if PREAMBLE[flip] else ONE
    with pytest.raises(WaveformError, match="1 of 48 preamble bits"):
        measure(levels(preamble=preamble))


@pytest.mark.parametrize("shift, wrong", [(0.06, 0), (-0.06, 1)])
def test_threshold_is_held_from_the_preamble(shift, wrong):
    # sliced at their own mean these bits would all be right
    after = [(ONE if bit else ZERO) + shift for bit in AFTER]
    overload = measure(levels(after))
    assert overload.threshold == pytest.approx(THRESHOLD, abs=1e-12)
    assert overload.error_bits == [index for index, bit in enumerate(AFTER) if bit == wrong]


def lone_one(bits):
    settled = set(settled_indices(bits))
    return next(index for index, bit in enumerate(bits) if bit and index not in settled and index > 5)


@pytest.mark.parametrize("dip, held, errors", [
    ((0.03, 0.03, ONE), "late", 0), ((ONE, 0.03, 0.03), "early", 0),
    ((0.03, 0.03, ONE), "early", len(AFTER)), ((ONE, 0.03, 0.03), "late", len(AFTER))])
def test_phase_is_held_from_the_preamble(dip, held, errors):
    # the preamble's widest eye is in the last third of its bits or in the first, and every
    # bit after the burst is wrong over two thirds, its right third early or late
    preamble = [ONE if bit else ZERO for bit in PREAMBLE]
    preamble[lone_one(PREAMBLE)] = dip
    right = [ONE if bit else ZERO for bit in AFTER]
    wrong = [ZERO if bit else ONE for bit in AFTER]
    after = [(bad, bad, good) if held == "late" else (good, bad, bad) for good, bad in zip(right, wrong)]
    overload = measure(levels(after, preamble=preamble))
    assert overload.errors == errors


def test_inverted_preamble_fails():
    time, voltage = stepped(levels())
    with pytest.raises(WaveformError, match="no threshold"):
        overload_errors(time, -voltage, PERIOD, DELAY, PREAMBLE, len(BURST), AFTER)


def test_burst_one_bit_short_misreads():
    time, voltage = stepped(levels())
    overload = overload_errors(time, voltage, PERIOD, DELAY, PREAMBLE, len(BURST) - 1, AFTER)
    assert overload.error_bits[0] == 0 and overload.errors >= len(AFTER) // 4


def garbled_cases():
    time, voltage = stepped(levels())
    with_nan = voltage.copy()
    with_nan[200] = math.nan
    return {
        "lengths": (time[1:], voltage, PERIOD, DELAY, PREAMBLE, len(BURST), AFTER),
        "nan": (time, with_nan, PERIOD, DELAY, PREAMBLE, len(BURST), AFTER),
        "order": (time[::-1].copy(), voltage, PERIOD, DELAY, PREAMBLE, len(BURST), AFTER),
        "text": (time, ["x"] * len(time), PERIOD, DELAY, PREAMBLE, len(BURST), AFTER),
        "short": (time[:-20], voltage[:-20], PERIOD, DELAY, PREAMBLE, len(BURST), AFTER),
        "few settled": (time, voltage, PERIOD, DELAY, PREAMBLE[:12], len(BURST), AFTER),
        "bad bits": (time, voltage, PERIOD, DELAY, PREAMBLE, len(BURST), [2] * 64),
        "no bits": (time, voltage, PERIOD, DELAY, PREAMBLE, len(BURST), []),
        "burst negative": (time, voltage, PERIOD, DELAY, PREAMBLE, -1, AFTER),
        "burst text": (time, voltage, PERIOD, DELAY, PREAMBLE, "32", AFTER),
        "period nan": (time, voltage, math.nan, DELAY, PREAMBLE, len(BURST), AFTER),
        "start text": (time, voltage, PERIOD, "7.5n", PREAMBLE, len(BURST), AFTER),
    }


@pytest.mark.parametrize("case", list(garbled_cases()))
def test_garbled_input_fails(case):
    with pytest.raises(WaveformError):
        overload_errors(*garbled_cases()[case])


def pwl_currents(text, times):
    total = np.zeros(len(times))
    for source in text.split("PWL(")[1:]:
        body = source.split(")")[0].replace("+", " ")
        numbers = [float(value) for value in body.split()]
        total += np.interp(times, numbers[0::2], numbers[1::2])
    return total


def test_stimulus_sums_to_the_pattern(tmp_path):
    location = ROOT / "benches" / "stimuli.py"
    specification = importlib.util.spec_from_file_location("stimuli", location)
    stimuli = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(stimuli)
    stimuli.write_overload(tmp_path / "overload.inc")
    text = (tmp_path / "overload.inc").read_text()
    assert text.count("PWL(") == 2
    # mid-bit, and two bits past the end, where the light holds its last bit and the burst stays dark
    bits = PREAMBLE + BURST + AFTER + [AFTER[-1]] * 2
    high = [10e-6] * len(PREAMBLE) + [1e-3] * len(BURST) + [10e-6] * (len(AFTER) + 2)
    times = stimuli.OVERLOAD_START + (np.arange(len(bits)) + 0.5) * 2.5e-9
    expected = np.array(bits) * np.array(high)
    np.testing.assert_allclose(pwl_currents(text, times), expected, rtol=1e-9, atol=1e-15)


def run(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    return subprocess.run([sys.executable, "-m", "dilvex.overload", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT, env=environment, timeout=60)


def figures(output):
    pairs = (line.split(" = ") for line in output.splitlines())
    return {name: float(value) for name, value in pairs}


def test_case_file_holds_the_stepped_pattern():
    slow = [ONE if bit else ZERO for bit in AFTER]
    slow[:2] = [0.045, 0.03]
    for column, after in ((2, None), (4, slow)):
        time, voltage = read_wrdata(CASE, column)
        expected_time, expected = stepped(levels(after))
        np.testing.assert_allclose(time, expected_time, rtol=1e-8)
        np.testing.assert_allclose(voltage, expected, atol=1e-10)


def test_overload_command():
    result = run(CASE, *OPTIONS)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"bit_errors": 0, "first_error_bit": -1, "last_error_bit": -1,
                                      "first_margin_mv": pytest.approx(50.0), "threshold_mv": pytest.approx(20.0),
                                      "swing_mv": pytest.approx(100.0)}


def test_overload_command_slow_column():
    result = run(CASE, *OPTIONS, "--column", 4)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["bit_errors"] == 2 and values["first_error_bit"] == 0 and values["last_error_bit"] == 1
    assert values["first_margin_mv"] == pytest.approx(-25.0)
    assert values["threshold_mv"] == pytest.approx(20.0)


def test_inverted_command_fails():
    result = run(CASE, *OPTIONS, "--invert")
    assert result.returncode != 0
    assert "no threshold" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("extra", [["--preamble", 100], ["--burst", 0], ["--after", 90], ["--column", 5], ["--start", -1e-8]])
def test_bad_options_fail(extra):
    result = run(CASE, *OPTIONS, *extra)
    assert result.returncode != 0
    assert result.stderr.strip() and result.stdout == ""


@pytest.mark.parametrize("text", ["", "0 0\n1e-9 nan\n2e-9 0\n", "0 0\n1e-9 x\n", "0 0 0\n1e-9 0\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    result = run(path, *OPTIONS)
    assert result.returncode != 0
    assert result.stderr.strip() and result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt", *OPTIONS)
    assert result.returncode != 0
    assert "absent.txt" in result.stderr and result.stdout == ""
