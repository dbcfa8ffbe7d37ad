import math
from itertools import groupby

import numpy as np
import pytest

from dilvex.errors import WaveformError
from dilvex.eye import eye_opening, settled_indices
from dilvex.prbs import prbs7
from waveforms import DELAY, EDGE, PERIOD, filtered, stepped

BITS = prbs7(0x7F, 127)


def settled_by_runs(bits):
    ends, position = [], 0
    for _, run in groupby(bits):
        length = len(list(run))
        position += length
        if length >= 3:
            ends.append(position - 1)
    return ends


def test_settled_bits():
    assert list(settled_indices([1, 1, 1, 0, 0, 0, 0, 1, 1, 0, 1, 1, 1])) == [2, 6, 12]
    assert list(settled_indices(BITS)) == settled_by_runs(BITS)


def test_stepped_levels_give_full_opening():
    time, voltage = stepped([0.05 if bit else -0.05 for bit in BITS])
    eye = eye_opening(time, voltage, PERIOD, DELAY, BITS)
    assert eye.opening == pytest.approx(0.1, abs=1e-12)
    assert eye.swing == pytest.approx(0.1, abs=1e-12)
    assert eye.percent == pytest.approx(100.0)
    assert eye.level_one == pytest.approx(0.05) and eye.level_zero == pytest.approx(-0.05)
    # sampled in the first bit at the output, not one bit early or late
    assert DELAY + EDGE <= eye.instant <= DELAY + PERIOD


@pytest.mark.parametrize("guess", [-0.8, -0.3, 0.4, 0.8])
def test_latency_search(guess):
    time, voltage = stepped([1.0 if bit else 0.0 for bit in BITS])
    eye = eye_opening(time, voltage, PERIOD, DELAY + guess * PERIOD, BITS)
    assert eye.percent == pytest.approx(100.0)
    assert DELAY + EDGE <= eye.instant <= DELAY + PERIOD


def test_narrow_search_centres_on_mid_bit():
    time, voltage = stepped([1.0 if bit else 0.0 for bit in BITS])
    eye = eye_opening(time, voltage, PERIOD, DELAY, BITS, search=0.1 * PERIOD)
    assert eye.percent == pytest.approx(100.0)
    assert eye.instant == pytest.approx(DELAY + PERIOD / 2, abs=0.101 * PERIOD)


def test_one_pole_response():
    tau = PERIOD / 3
    time, voltage, ends = filtered(BITS, tau)
    ones = np.array(BITS) == 1
    expected = ends[ones].min() - ends[~ones].max()
    settled = settled_by_runs(BITS)
    swing = np.mean([ends[k] for k in settled if BITS[k]]) - np.mean([ends[k] for k in settled if not BITS[k]])
    # by hand: a lone one after a long run of zeros reaches 1 - exp(-3), a lone zero falls to exp(-3)
    assert expected == pytest.approx(1 - 2 * math.exp(-3), abs=1e-3)

    eye = eye_opening(time, voltage, PERIOD, DELAY, BITS)
    assert eye.opening == pytest.approx(expected, abs=1e-6)
    assert eye.swing == pytest.approx(swing, abs=1e-6)
    assert eye.percent == pytest.approx(100 * expected / swing, abs=1e-4)
    assert eye.instant == pytest.approx(DELAY + PERIOD, abs=1e-15)


def test_inverted_data_is_refused():
    time, voltage = stepped([1.0 if bit else 0.0 for bit in BITS])
    with pytest.raises(WaveformError, match="inverted"):
        eye_opening(time, -voltage, PERIOD, DELAY, BITS)
    with pytest.raises(WaveformError, match="inverted"):
        eye_opening(time, voltage, PERIOD, DELAY, [1 - bit for bit in BITS])


@pytest.mark.parametrize("seed", [0x15, 0x3C, 0x55])
def test_wrong_pattern_is_refused_or_closed(seed):
    time, voltage = stepped([1.0 if bit else 0.0 for bit in BITS])
    try:
        eye = eye_opening(time, voltage, PERIOD, DELAY, prbs7(seed, 127))
    except WaveformError:
        return
    assert eye.opening < 0 and eye.percent < 0


def lone_bits(value):
    settled = set(settled_by_runs(BITS))
    return [k for k, bit in enumerate(BITS) if bit == value and k not in settled]


@pytest.mark.parametrize("first, second", [(0.6, 0.8), (0.8, 0.6)])
def test_lowest_one_in_either_order(first, second):
    levels = [1.0 if bit else 0.0 for bit in BITS]
    low, high = lone_bits(1)[2], lone_bits(1)[-3]
    levels[low], levels[high] = first, second
    eye = eye_opening(*stepped(levels), PERIOD, DELAY, BITS)
    assert eye.opening == pytest.approx(0.6)
    assert eye.lowest_one == pytest.approx(0.6)
    assert eye.swing == pytest.approx(1.0)
    assert eye.percent == pytest.approx(60.0)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_highest_zero_in_either_order(first, second):
    levels = [1.0 if bit else 0.0 for bit in BITS]
    low, high = lone_bits(0)[1], lone_bits(0)[-2]
    levels[low], levels[high] = first, second
    eye = eye_opening(*stepped(levels), PERIOD, DELAY, BITS)
    assert eye.opening == pytest.approx(0.7)
    assert eye.highest_zero == pytest.approx(0.3)


@pytest.mark.parametrize("early, late, lowest, highest", [(0.7, 0.8, 2 / 3, 1.0), (0.8, 0.7, 0.0, 1 / 3 + EDGE / PERIOD)])
def test_best_phase_in_either_order(early, late, lowest, highest):
    # one bit dips over its first two thirds, another over its last two
    levels = [1.0 if bit else 0.0 for bit in BITS]
    levels[lone_bits(1)[3]] = (early, early, 1.0)
    levels[lone_bits(1)[-4]] = (1.0, late, late)
    eye = eye_opening(*stepped(levels), PERIOD, DELAY, BITS)
    assert eye.opening == pytest.approx(0.8)
    assert lowest <= (eye.instant - DELAY) / PERIOD <= highest


def garbled_cases():
    time, voltage = stepped([1.0 if bit else 0.0 for bit in BITS])
    swapped = time.copy()
    swapped[[40, 41]] = swapped[[41, 40]]
    with_nan = voltage.copy()
    with_nan[100] = math.nan
    with_inf = time.copy()
    with_inf[-1] = math.inf
    text = voltage.astype(object)
    text[50] = "0.5"
    return {
        "lengths": (time, voltage[:-1], PERIOD, DELAY, BITS),
        "order": (swapped, voltage, PERIOD, DELAY, BITS),
        "nan": (time, with_nan, PERIOD, DELAY, BITS),
        "inf": (with_inf, voltage, PERIOD, DELAY, BITS),
        "text": (time, list(voltage[:49]) + ["high"] + list(voltage[50:]), PERIOD, DELAY, BITS),
        "none": (None, voltage, PERIOD, DELAY, BITS),
        "early": (time, voltage, PERIOD, 0.0, BITS),
        "short": (time[:-10], voltage[:-10], PERIOD, DELAY, BITS),
        "alternating": (time, voltage, PERIOD, DELAY, [1, 0] * 60),
        "bit two": (time, voltage, PERIOD, DELAY, BITS[:-1] + [2]),
        "bit text": (time, voltage, PERIOD, DELAY, "".join(map(str, BITS))),
        "no bits": (time, voltage, PERIOD, DELAY, []),
        "zero period": (time, voltage, 0.0, DELAY, BITS),
        "nan period": (time, voltage, math.nan, DELAY, BITS),
        "text period": (time, voltage, "2.5n", DELAY, BITS),
        "nan start": (time, voltage, PERIOD, math.nan, BITS),
    }


@pytest.mark.parametrize("case", list(garbled_cases()))
def test_garbled_input_fails(case):
    with pytest.raises(WaveformError):
        eye_opening(*garbled_cases()[case])
