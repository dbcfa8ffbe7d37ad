import math

import numpy as np
import pytest

from dilvex.errors import DilvexError, NoiseSourceError
from dilvex.noise_source import (Tones, band_frequencies, checked_table, read_noise_table, shaped_tones,
                                 write_source)

RECORD = 1e-6
STEP = 10e-12
BAND = (1e6, 400e6)
SEED = 20240

# flat 10 pA/rtHz over 400 bins of 1 MHz: 200 nA rms
FLAT = 1e-22


def flat(low=1e5, high=1e9):
    frequency = np.array([low, high])
    return frequency, np.full(2, FLAT)


def periodogram(value, record):
    """One-sided density at each bin of a whole record, in unit^2/Hz."""
    spectrum = np.fft.rfft(value)
    return 2 * np.abs(spectrum) ** 2 / value.size ** 2 * record


def write_table(path, rows, header=True):
    with open(path, "w") as handle:
        if header:
            handle.write(" frequency       onoise_spectrum zre             zim\n")
        for row in rows:
            handle.write(" ".join(f"{field:.8e}" if isinstance(field, float) else str(field) for field in row) + "\n")
    return path


def test_flat_density_known_rms():
    tones = shaped_tones(*flat(), RECORD, *BAND, SEED)
    assert tones.frequency.size == 400
    assert tones.frequency[0] == pytest.approx(1e6) and tones.frequency[-1] == pytest.approx(400e6)
    assert tones.rms == pytest.approx(200e-9, rel=1e-12, abs=0)
    time, value = tones.series(RECORD, STEP)
    assert time[-1] == pytest.approx(RECORD) and value[-1] == value[0]
    assert np.sqrt(np.mean(value[:-1] ** 2)) == pytest.approx(200e-9, rel=1e-9, abs=0)
    assert abs(np.mean(value[:-1])) < 1e-20


def test_density_shape_on_every_bin():
    # rising as f^2 from a coarse table; log-log interpolation holds a power law exactly
    frequency = np.logspace(5, 9, 9)
    density = FLAT * (frequency / 1e8) ** 2
    tones = shaped_tones(frequency, density, RECORD, *BAND, SEED)
    _, value = tones.series(RECORD, STEP)
    measured = periodogram(value[:-1], RECORD)
    bins = np.arange(1, 401)
    assert measured[bins] == pytest.approx(FLAT * (bins / 100) ** 2, rel=1e-6, abs=0)
    assert measured[0] < 1e-40 and measured[401:].max() < 1e-12 * measured[bins].max()


def test_band_edges():
    assert band_frequencies(RECORD, 1e6, 400e6) == pytest.approx(np.arange(1, 401) * 1e6)
    assert band_frequencies(RECORD, 2.5e6, 10e6) == pytest.approx(np.arange(3, 11) * 1e6)
    with pytest.raises(NoiseSourceError, match="no bin below"):
        band_frequencies(RECORD, 0.5e6, 400e6)
    with pytest.raises(NoiseSourceError, match="no bin"):
        band_frequencies(RECORD, 2.2e6, 2.8e6)


def test_series_matches_tones():
    tones = shaped_tones(*flat(), RECORD, 1e6, 50e6, SEED)
    time, value = tones.series(RECORD, 1e-10)
    assert value == pytest.approx(tones.at(time), abs=1e-12 * tones.rms)


def test_same_seed_same_series():
    first = shaped_tones(*flat(), RECORD, *BAND, SEED).series(RECORD, STEP)[1]
    again = shaped_tones(*flat(), RECORD, *BAND, SEED).series(RECORD, STEP)[1]
    other = shaped_tones(*flat(), RECORD, *BAND, SEED + 1).series(RECORD, STEP)[1]
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
    assert np.sqrt(np.mean(other[:-1] ** 2)) == pytest.approx(200e-9, rel=1e-9, abs=0)


def test_amplitudes_are_gaussian():
    _, value = shaped_tones(*flat(), RECORD, *BAND, SEED).series(RECORD, STEP)
    value = value[:-1] / np.std(value[:-1])
    assert np.mean(np.abs(value) < 1) == pytest.approx(0.6827, abs=0.02)
    assert np.mean(value ** 4) == pytest.approx(3.0, abs=0.3)


def test_input_density_and_output_reproduced(tmp_path):
    # 50 nV/rtHz at the output through 5 kOhm, falling to 2.5 kOhm at 400 MHz with phase
    frequency = np.arange(1, 401) * 1e6
    gain = 5000 / (1 + 1j * frequency / 230e6)
    density = np.full(frequency.size, 50e-9)
    rows = [(f, d, z.real, z.imag) for f, d, z in zip(frequency, density, gain)]
    table = read_noise_table(write_table(tmp_path / "table.txt", rows))
    assert table.input_density == pytest.approx((50e-9 / np.abs(gain)) ** 2, rel=1e-7, abs=0)
    assert table.input_density[9] == pytest.approx((50e-9 / abs(gain[9])) ** 2, rel=1e-7, abs=0)
    tones = shaped_tones(table.frequency, table.input_density, RECORD, *BAND, SEED)
    output = tones.through(table.transimpedance_at(tones.frequency))
    assert output.rms == pytest.approx(50e-9 * math.sqrt(400e6), rel=1e-6, abs=0)
    expected_input = math.sqrt(np.sum((50e-9 / np.abs(gain)) ** 2) * 1e6)
    assert tones.rms == pytest.approx(expected_input, rel=1e-6, abs=0)
    # phase: a tone through the gain lags as the gain does
    one = Tones(np.array([230e6]), np.array([1.0]), np.array([0.0])).through([gain[229]])
    assert one.phase[0] == pytest.approx(-math.pi / 4, rel=1e-6)
    assert one.amplitude[0] == pytest.approx(5000 / math.sqrt(2), rel=1e-6)


def test_written_source_reads_back(tmp_path):
    time, value = shaped_tones(*flat(), RECORD, 1e6, 10e6, SEED).series(RECORD, 1e-9)
    path = tmp_path / "source.txt"
    write_source(path, time, value)
    table = np.loadtxt(path)
    assert table.shape == (1001, 2)
    assert table[:, 0] == pytest.approx(time, abs=1e-18)
    assert table[:, 1] == pytest.approx(value, rel=1e-8, abs=1e-20)


GOOD = [(1e6, 5e-8, 4000.0, -10.0), (2e6, 5e-8, 4000.0, -20.0)]


@pytest.mark.parametrize("text", [
    "",
    " frequency onoise_spectrum zre zim\n",
    "1e6 5e-8 4000 -10\n2e6 5e-8 4000\n",
    "1e6 5e-8 4000 -10 3\n2e6 5e-8 4000 -20 3\n",
    "1e6 5e-8 4000 -10\n2e6 five 4000 -20\n",
    "1e6 5e-8 4000 -10\n",
    "1e6 nan 4000 -10\n2e6 5e-8 4000 -20\n",
    "2e6 5e-8 4000 -10\n1e6 5e-8 4000 -20\n",
    "1e6 -5e-8 4000 -10\n2e6 5e-8 4000 -20\n",
    "1e6 5e-8 0 0\n2e6 5e-8 4000 -20\n",
    "1e6 5e-8 4000 -10\nError: RHS invalid\n2e6 5e-8 4000 -20\n",
], ids=["empty", "names only", "short row", "long rows", "word", "one row", "nan", "falling",
        "negative", "zero gain", "error text"])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(NoiseSourceError):
        read_noise_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DilvexError, match="cannot read"):
        read_noise_table(tmp_path / "absent.txt")
    assert issubclass(NoiseSourceError, DilvexError)


def test_good_table_without_names(tmp_path):
    table = read_noise_table(write_table(tmp_path / "table.txt", GOOD, header=False))
    assert table.frequency == pytest.approx([1e6, 2e6])
    assert table.transimpedance == pytest.approx([4000 - 10j, 4000 - 20j])


def test_band_outside_table_fails():
    frequency, density = flat(2e6, 1e9)
    with pytest.raises(NoiseSourceError, match="table covers"):
        shaped_tones(frequency, density, RECORD, *BAND, SEED)
    table = checked_table([1e6, 2e8], [5e-8, 5e-8], [4000, 4000])
    with pytest.raises(NoiseSourceError, match="table covers"):
        table.transimpedance_at([4e8])


@pytest.mark.parametrize("seed", [-1, 1.5, "7", True, None])
def test_bad_seed_fails(seed):
    with pytest.raises(NoiseSourceError, match="seed"):
        shaped_tones(*flat(), RECORD, *BAND, seed)


def test_coarse_step_fails():
    tones = shaped_tones(*flat(), RECORD, *BAND, SEED)
    with pytest.raises(NoiseSourceError, match="too coarse"):
        tones.series(RECORD, 1.25e-9)
    with pytest.raises(NoiseSourceError, match="does not divide"):
        tones.series(RECORD, 3e-12)
