import math

import numpy as np
import pytest

from dilvex.errors import WaveformError
from dilvex.link import slice_bits, window_mean
from dilvex.prbs import prbs7
from waveforms import DELAY, EDGE, PERIOD, filtered, stepped

BITS = prbs7(0x7F, 64)


def levels(bits, one=0.05, zero=-0.05, flipped=()):
    return [zero if (bit ^ (index in flipped)) == 0 else one for index, bit in enumerate(bits)]


def test_clean_waveform():
    time, voltage = stepped(levels(BITS))
    link = slice_bits(time, voltage, PERIOD, DELAY, BITS, dark_level=0.0)
    assert link.errors == 0 and link.error_bits == []
    assert link.threshold == pytest.approx(0.0, abs=1e-12)
    assert link.level_one == pytest.approx(0.05) and link.level_zero == pytest.approx(-0.05)
    assert DELAY + EDGE <= link.instant <= DELAY + PERIOD


@pytest.mark.parametrize("flip", [0, 6, 13, 40, 63])
def test_one_flipped_bit(flip):
    time, voltage = stepped(levels(BITS, flipped={flip}))
    link = slice_bits(time, voltage, PERIOD, DELAY, BITS, dark_level=0.0)
    assert link.errors == 1
    assert link.error_bits == [flip]


@pytest.mark.parametrize("flip", [6, 7, 20, 41])
def test_one_flipped_bit_after_one_pole(flip):
    received = [bit ^ (index == flip) for index, bit in enumerate(BITS)]
    time, voltage, _ = filtered(received, PERIOD / 2)
    link = slice_bits(time, voltage, PERIOD, DELAY, BITS, dark_level=0.0)
    assert link.errors == 1
    assert link.error_bits == [flip]


@pytest.mark.parametrize("shift", [0.017, -0.011])
def test_threshold_follows_dc_offset(shift):
    time, voltage = stepped(levels(BITS, one=0.05 + shift, zero=-0.05 + shift))
    dark = window_mean(time, voltage, 0.0, DELAY)
    assert dark == pytest.approx(0.0, abs=1e-15)
    link = slice_bits(time, voltage, PERIOD, DELAY, BITS, dark_level=dark)
    assert link.errors == 0
    assert link.threshold == pytest.approx(shift, abs=1e-12)
    assert link.dc_shift == pytest.approx(shift, abs=1e-12)


def test_dc_shift_is_threshold_less_dark_level():
    time, voltage = stepped(levels(BITS, one=0.08, zero=0.02))
    link = slice_bits(time, voltage, PERIOD, DELAY, BITS, dark_level=0.03)
    assert link.threshold == pytest.approx(0.05)
    assert link.dc_shift == pytest.approx(0.02)


def test_inverted_data_fails_the_link():
    time, voltage = stepped(levels(BITS))
    link = slice_bits(time, -voltage, PERIOD, DELAY, BITS, dark_level=0.0)
    assert link.errors >= len(BITS) // 4


def test_given_instant():
    time, voltage = stepped(levels(BITS))
    good = slice_bits(time, voltage, PERIOD, DELAY, BITS, 0.0, instant=DELAY + PERIOD / 2)
    assert good.errors == 0 and good.instant == DELAY + PERIOD / 2
    late = slice_bits(time, voltage, PERIOD, DELAY, BITS, 0.0, instant=DELAY + 1.5 * PERIOD)
    assert late.errors >= len(BITS) // 4


@pytest.mark.parametrize("early, late, lowest, highest", [(0.02, 0.03, 2 / 3, 1.0), (0.03, 0.02, 0.0, 1 / 3 + EDGE / PERIOD)])
def test_widest_phase_in_either_order(early, late, lowest, highest):
    steps = levels(BITS)
    steps[6] = (early, early, 0.05)
    steps[20] = (0.05, late, late)
    link = slice_bits(*stepped(steps), PERIOD, DELAY, BITS, 0.0)
    assert link.errors == 0
    assert lowest <= (link.instant - DELAY) / PERIOD <= highest


def test_window_mean():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    voltage = np.array([0.0, 1.0, 1.0, -1.5])
    assert window_mean(time, voltage, 0.0, 1.0) == pytest.approx(0.5)
    assert window_mean(time, voltage, 0.5, 1.5) == pytest.approx((0.75 * 0.5 + 1.0 * 0.5) / 1.0)
    assert window_mean(time, voltage, 1.5, 4.0) == pytest.approx(-0.25)


@pytest.mark.parametrize("first, last", [(1.0, 1.0), (2.0, 1.0), (-0.5, 1.0), (3.0, 4.5), (math.nan, 1.0)])
def test_bad_window_fails(first, last):
    with pytest.raises(WaveformError):
        window_mean([0.0, 1.0, 4.0], [0.0, 1.0, 2.0], first, last)


def garbled_cases():
    time, voltage = stepped(levels(BITS))
    with_nan = voltage.copy()
    with_nan[30] = math.nan
    backwards = time[::-1].copy()
    return {
        "lengths": (time[1:], voltage, PERIOD, DELAY, BITS, 0.0),
        "nan": (time, with_nan, PERIOD, DELAY, BITS, 0.0),
        "order": (backwards, voltage, PERIOD, DELAY, BITS, 0.0),
        "text": (time, ["x"] * len(time), PERIOD, DELAY, BITS, 0.0),
        "dark none": (time, voltage, PERIOD, DELAY, BITS, None),
        "dark nan": (time, voltage, PERIOD, DELAY, BITS, math.nan),
        "dark text": (time, voltage, PERIOD, DELAY, BITS, "0"),
        "short": (time[:-20], voltage[:-20], PERIOD, DELAY, BITS, 0.0),
        "few settled": (time, voltage, PERIOD, DELAY, BITS[:12], 0.0),
        "bad bits": (time, voltage, PERIOD, DELAY, [None] * 64, 0.0),
    }


@pytest.mark.parametrize("case", list(garbled_cases()))
def test_garbled_input_fails(case):
    with pytest.raises(WaveformError):
        slice_bits(*garbled_cases()[case])


@pytest.mark.parametrize("instant", [math.nan, "late", DELAY + 10 * PERIOD])
def test_bad_instant_fails(instant):
    with pytest.raises(WaveformError):
        slice_bits(*stepped(levels(BITS)), PERIOD, DELAY, BITS, 0.0, instant=instant)
