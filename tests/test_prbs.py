import pytest

from dilvex.errors import DilvexError
from dilvex.prbs import prbs7, pwl_source, write_include


def shift_register(seed, count):
    stages = [(seed >> index) & 1 for index in range(7)]
    bits = []
    for _ in range(count):
        bit = stages[5] ^ stages[6]
        stages = [bit] + stages[:6]
        bits.append(bit)
    return bits


def test_first_bits_from_all_ones():
    # all ones: six zeros, then the taps at stages 6 and 7 differ
    assert "".join(map(str, prbs7(0x7F, 16))) == "0000001000001100"


@pytest.mark.parametrize("seed", [1, 0x40, 0x55, 0x7F])
def test_matches_shift_register(seed):
    assert prbs7(seed, 300) == shift_register(seed, 300)


def test_period_is_127():
    bits = prbs7(0x2B, 127 * 3)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))


@pytest.mark.parametrize("seed", [0, 128, -1, 1.0, "7f", None])
def test_bad_seed_fails(seed):
    with pytest.raises(DilvexError):
        prbs7(seed, 10)


def pwl_points(text):
    body = " ".join(line.lstrip("+") for line in text.splitlines())
    head, values = body.split("PWL(")
    numbers = [float(value) for value in values.replace(")", " ").split()]
    return head.split(), numbers[0::2], numbers[1::2]


def test_pwl_levels_and_edges():
    bits = [1, 1, 0, 1, 0, 0]
    head, times, currents = pwl_points(pwl_source(bits, "Iphoto", "vpd", "pad_in", start=5e-9))
    assert head == ["Iphoto", "vpd", "pad_in"]
    assert times == pytest.approx([0.0, 5e-9, 5.15e-9, 10e-9, 10.15e-9, 12.5e-9, 12.65e-9, 15e-9, 15.15e-9], abs=1e-18)
    assert currents == pytest.approx([0.0, 0.0, 10e-6, 10e-6, 0.0, 0.0, 10e-6, 10e-6, 0.0], abs=1e-18)


def test_pwl_options_and_start_at_zero():
    _, times, currents = pwl_points(pwl_source([1, 0], "I1", "a", "b", start=0.0, high=20e-6, period=1e-9, edge=100e-12))
    assert times == pytest.approx([0.0, 1e-10, 1e-9, 1.1e-9], abs=1e-18)
    assert currents == pytest.approx([0.0, 20e-6, 20e-6, 0.0], abs=1e-18)


@pytest.mark.parametrize("options", [{"edge": 0.0}, {"edge": 3e-9}, {"start": -1e-9}])
def test_pwl_bad_options_fail(options):
    with pytest.raises(DilvexError):
        pwl_source([1, 0], "I1", "a", "b", **options)


def test_pwl_bad_bits_fail():
    with pytest.raises(DilvexError):
        pwl_source([1, 2], "I1", "a", "b")


def test_include_file(tmp_path):
    path = tmp_path / "pattern.inc"
    write_include(path, prbs7(0x7F, 20), "Iphoto", "vpd", "pad_in", start=1e-9)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == "Iphoto vpd pad_in PWL("
    assert lines[-1] == "+ )"
