import math

import pytest

from dilvex.errors import TrimError
from dilvex.trim import trim_offset


def linear(before, lsb):
    return lambda code: before - lsb * code


def split(before, positive_lsb, negative_lsb, sign=1):
    return lambda code: before - sign * (positive_lsb if code > 0 else negative_lsb) * code


def brute_force(offset):
    return min(range(-15, 16), key=lambda code: abs(offset(code)))


def test_linear_positive_code():
    result = trim_offset(linear(13.0, 4.0), tolerance=2.5)
    assert result.code == 3
    assert result.offset == pytest.approx(1.0)
    assert result.offset_before == pytest.approx(13.0)
    assert [code for code, _ in result.measurements] == [0, 8, 3, 2, 4, 3]
    assert result.measurements[-1] == (3, pytest.approx(1.0))


def test_linear_negative_code():
    result = trim_offset(linear(-21.0, 4.0), tolerance=2.5)
    assert result.code == -5
    assert result.offset == pytest.approx(-1.0)
    assert result.offset_before == pytest.approx(-21.0)
    assert [code for code, _ in result.measurements] == [0, -8, -5, -6, -4, -5]


def test_rounds_to_nearest_code():
    result = trim_offset(linear(15.0, 4.0), tolerance=2.5)
    assert result.code == 4
    assert [code for code, _ in result.measurements] == [0, 8, 4, 3, 5, 4]


def test_zero_offset_keeps_code_zero():
    result = trim_offset(linear(0.4, 4.0), tolerance=2.5)
    assert result.code == 0
    assert result.offset == pytest.approx(0.4)


@pytest.mark.parametrize("before, expected", [(40.0, 12), (-37.0, -8), (9.0, 3), (-9.0, -2)])
def test_unequal_halves(before, expected):
    # positive half 3.4 mV a code, negative half 4.6 mV a code
    offset = split(before, 3.4, 4.6)
    assert brute_force(offset) == expected
    result = trim_offset(offset, tolerance=2.5)
    assert result.code == expected
    assert result.offset == pytest.approx(offset(expected))
    assert len(result.measurements) <= 7


@pytest.mark.parametrize("before, expected", [(40.0, 9), (-37.0, -11)])
def test_unequal_halves_reversed(before, expected):
    # positive half 4.6 mV a code, negative half 3.4 mV a code
    offset = split(before, 4.6, 3.4)
    assert brute_force(offset) == expected
    result = trim_offset(offset, tolerance=2.5)
    assert result.code == expected
    assert result.offset == pytest.approx(offset(expected))


@pytest.mark.parametrize("before, expected", [(-40.0, 12), (37.0, -8)])
def test_inverted_dac_polarity_walks_to_the_best_code(before, expected):
    # a positive code raises the offset, so the probe lands on the wrong half
    offset = split(before, 3.4, 4.6, sign=-1)
    assert brute_force(offset) == expected
    result = trim_offset(offset, tolerance=2.5)
    assert result.code == expected
    assert result.offset == pytest.approx(offset(expected))


def test_clamped_at_range_end():
    offset = linear(61.0, 4.0)
    result = trim_offset(offset, tolerance=2.5)
    assert result.code == 15
    assert result.offset == pytest.approx(1.0)


def test_offset_beyond_dac_range_fails():
    with pytest.raises(TrimError, match="beyond the DAC range"):
        trim_offset(linear(100.0, 4.0), tolerance=2.5)
    with pytest.raises(TrimError, match="beyond the DAC range"):
        trim_offset(linear(-100.0, 4.0), tolerance=2.5)


@pytest.mark.parametrize("lsb", [3.05, 5.95])
def test_step_inside_window_trims(lsb):
    result = trim_offset(linear(13.0, lsb), tolerance=lsb / 2 + 0.1)
    assert result.code == brute_force(linear(13.0, lsb))


@pytest.mark.parametrize("lsb", [2.9, 6.1, 0.4, -2.9])
def test_step_outside_window_fails(lsb):
    with pytest.raises(TrimError, match="outside 3 to 6"):
        trim_offset(linear(13.0, lsb), tolerance=2.5)


def test_step_window_is_the_callers():
    result = trim_offset(linear(2.0, 1.0), tolerance=0.6, step_window=(0.5, 1.5))
    assert result.code == 2
    with pytest.raises(TrimError, match="outside"):
        trim_offset(linear(13.0, 4.0), tolerance=2.5, step_window=(0.5, 1.5))


def test_dead_dac_fails():
    with pytest.raises(TrimError):
        trim_offset(lambda code: 5.0, tolerance=2.5)


@pytest.mark.parametrize("at", [0, 8, 3])
def test_missing_measurement_fails(at):
    offset = linear(13.0, 4.0)
    with pytest.raises(TrimError, match=f"no offset measured at code {at}"):
        trim_offset(lambda code: None if code == at else offset(code), tolerance=2.5)


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -math.inf, "3.0", True])
@pytest.mark.parametrize("at", [0, 8, 3, 2])
def test_bad_measurement_fails(bad, at):
    offset = linear(13.0, 4.0)
    with pytest.raises(TrimError):
        trim_offset(lambda code: bad if code == at else offset(code), tolerance=2.5)


def test_bad_verification_measurement_fails():
    calls = []

    def offset(code):
        calls.append(code)
        return None if calls.count(code) == 2 else 13.0 - 4.0 * code

    with pytest.raises(TrimError, match="code 3"):
        trim_offset(offset, tolerance=2.5)


def test_unrepeatable_measurement_fails():
    calls = []

    def offset(code):
        calls.append(code)
        return 13.0 - 4.0 * code + (0.8 if calls.count(code) == 2 else 0.0)

    with pytest.raises(TrimError, match="measured"):
        trim_offset(offset, tolerance=2.5)


def test_offset_over_tolerance_fails():
    with pytest.raises(TrimError, match="tolerance"):
        trim_offset(linear(13.0, 4.0), tolerance=0.5)
