import math
from dataclasses import dataclass

import numpy as np

from dilvex.errors import NoiseSourceError

# relative slack when a bin falls on the edge of a table
EDGE_TOLERANCE = 1e-9


@dataclass
class NoiseTable:
    frequency: np.ndarray
    output_density: np.ndarray
    transimpedance: np.ndarray

    @property
    def input_density(self):
        """Input-referred current density in A^2/Hz, S_out/|Z|^2 at each frequency."""
        return (self.output_density / np.abs(self.transimpedance)) ** 2

    def transimpedance_at(self, frequency):
        frequency = covered(self.frequency, frequency)
        real = np.interp(frequency, self.frequency, self.transimpedance.real)
        imag = np.interp(frequency, self.frequency, self.transimpedance.imag)
        return real + 1j * imag


@dataclass
class Tones:
    """A periodic series as a sum of cosines: amplitude (peak) and phase at each frequency."""

    frequency: np.ndarray
    amplitude: np.ndarray
    phase: np.ndarray

    @property
    def rms(self):
        return float(math.sqrt(np.sum(self.amplitude ** 2) / 2))

    def through(self, gain):
        gain = np.asarray(gain, dtype=complex)
        if gain.shape != self.frequency.shape:
            raise NoiseSourceError(f"{gain.size} gains for {self.frequency.size} tones")
        return Tones(self.frequency, self.amplitude * np.abs(gain), self.phase + np.angle(gain))

    def at(self, time, chunk=4096):
        time = np.atleast_1d(np.asarray(time, dtype=float))
        value = np.empty(time.shape)
        omega = 2 * math.pi * self.frequency
        for first in range(0, time.size, chunk):
            part = time[first:first + chunk]
            value[first:first + chunk] = np.cos(np.outer(part, omega) + self.phase) @ self.amplitude
        return value

    def series(self, record, step):
        """One record on an even grid, both ends included, by an inverse FFT."""
        count = round(record / step)
        if count < 2 or abs(count * step - record) > EDGE_TOLERANCE * record:
            raise NoiseSourceError(f"step {step:g} s does not divide the record {record:g} s")
        index = np.rint(self.frequency * record).astype(int)
        if np.any(np.abs(index - self.frequency * record) > 1e-6) or np.any(index < 1):
            raise NoiseSourceError(f"tones are not on the bins of a {record:g} s record")
        if index.max() >= count // 2:
            raise NoiseSourceError(f"step {step:g} s is too coarse for a tone at {self.frequency.max():g} Hz")
        spectrum = np.zeros(count // 2 + 1, dtype=complex)
        np.add.at(spectrum, index, count / 2 * self.amplitude * np.exp(1j * self.phase))
        value = np.fft.irfft(spectrum, count)
        return np.arange(count + 1) * step, np.append(value, value[0])


def checked_table(frequency, output_density, transimpedance):
    try:
        frequency = np.asarray(frequency, dtype=float)
        output_density = np.asarray(output_density, dtype=float)
        transimpedance = np.asarray(transimpedance, dtype=complex)
    except (TypeError, ValueError) as error:
        raise NoiseSourceError(f"noise table is not numeric: {error}") from None
    if not frequency.ndim == output_density.ndim == transimpedance.ndim == 1:
        raise NoiseSourceError("noise table columns must be one-dimensional")
    if not frequency.size == output_density.size == transimpedance.size:
        raise NoiseSourceError(f"noise table columns of {frequency.size}, {output_density.size} and "
                               f"{transimpedance.size} rows")
    if frequency.size < 2:
        raise NoiseSourceError("noise table has fewer than two rows")
    if not (np.isfinite(frequency).all() and np.isfinite(output_density).all() and np.isfinite(transimpedance).all()):
        raise NoiseSourceError("noise table holds nan or inf")
    if frequency[0] <= 0 or (np.diff(frequency) <= 0).any():
        raise NoiseSourceError("noise table frequencies are not positive and rising")
    if (output_density <= 0).any():
        raise NoiseSourceError("noise table has a density that is not positive")
    if (np.abs(transimpedance) == 0).any():
        raise NoiseSourceError("noise table has a zero transimpedance")
    return NoiseTable(frequency, output_density, transimpedance)


def read_noise_table(path):
    """Columns: frequency in Hz, output density in V/rtHz, real and imaginary transimpedance in Ohm."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise NoiseSourceError(f"cannot read the noise table: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            # wr_vecnames puts the vector names on the first line
            if rows or number > 1:
                raise NoiseSourceError(f"{path}:{number}: not a row of numbers") from None
            continue
        if len(row) != 4:
            raise NoiseSourceError(f"{path}:{number}: {len(row)} columns, 4 expected")
        rows.append(row)
    if not rows:
        raise NoiseSourceError(f"{path}: no data")
    table = np.array(rows)
    return checked_table(table[:, 0], table[:, 1], table[:, 2] + 1j * table[:, 3])


def covered(table_frequency, frequency):
    frequency = np.asarray(frequency, dtype=float)
    low, high = table_frequency[0], table_frequency[-1]
    if frequency.min() < low * (1 - EDGE_TOLERANCE) or frequency.max() > high * (1 + EDGE_TOLERANCE):
        raise NoiseSourceError(f"table covers {low:g} to {high:g} Hz, the band needs "
                               f"{frequency.min():g} to {frequency.max():g} Hz")
    return np.clip(frequency, low, high)


def band_frequencies(record, low, high):
    """The bins of a periodic record from low to high, both included."""
    if not record > 0:
        raise NoiseSourceError(f"record {record} s is not positive")
    if low * record < 1 - EDGE_TOLERANCE:
        raise NoiseSourceError(f"a {record:g} s record holds no bin below {1 / record:g} Hz, not {low:g} Hz")
    first = math.ceil(low * record - EDGE_TOLERANCE)
    last = math.floor(high * record + EDGE_TOLERANCE)
    if last < first:
        raise NoiseSourceError(f"no bin of a {record:g} s record lies from {low:g} to {high:g} Hz")
    return np.arange(first, last + 1) / record


def shaped_tones(frequency, density, record, low, high, seed):
    """Tones on the record's bins from low to high with the one-sided density (unit^2/Hz), phases seeded."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise NoiseSourceError(f"seed must be a non-negative integer, not {seed!r}")
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise NoiseSourceError("density and frequency must be columns of equal length, at least two")
    if not (np.isfinite(density).all() and (density > 0).all()):
        raise NoiseSourceError("density must be positive and finite")
    if (np.diff(frequency) <= 0).any() or frequency[0] <= 0:
        raise NoiseSourceError("density frequencies are not positive and rising")
    bins = band_frequencies(record, low, high)
    at_bins = np.exp(np.interp(np.log(covered(frequency, bins)), np.log(frequency), np.log(density)))
    # fixed amplitudes hold every bin at its density; many tones of random phase sum to a Gaussian
    # each bin carries the density times the bin width, half the square of its amplitude
    amplitude = np.sqrt(2 * at_bins / record)
    phase = np.random.default_rng(seed).uniform(0, 2 * math.pi, bins.size)
    return Tones(bins, amplitude, phase)


def write_source(path, time, value):
    """Two columns for ngspice's filesource: time in s and value."""
    with open(path, "w") as handle:
        for moment, level in zip(time, value):
            handle.write(f"{moment:.10e} {level:.9e}\n")
