import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from dilvex.errors import DilvexError, WaveformError
from dilvex.prbs import prbs7


@dataclass
class Eye:
    opening: float
    swing: float
    percent: float
    instant: float
    level_one: float
    level_zero: float
    lowest_one: float
    highest_zero: float


def checked_waveform(time, voltage):
    try:
        time = np.asarray(time, dtype=float)
        voltage = np.asarray(voltage, dtype=float)
    except (TypeError, ValueError) as error:
        raise WaveformError(f"waveform is not numeric: {error}") from None
    if time.ndim != 1 or voltage.ndim != 1:
        raise WaveformError("time and voltage must be one-dimensional")
    if len(time) != len(voltage):
        raise WaveformError(f"{len(time)} time points but {len(voltage)} values")
    if len(time) < 2:
        raise WaveformError("waveform has fewer than two points")
    if not (np.isfinite(time).all() and np.isfinite(voltage).all()):
        raise WaveformError("waveform holds nan or inf")
    if (np.diff(time) < 0).any() or time[-1] <= time[0]:
        raise WaveformError("time is not monotonic")
    return time, voltage


def checked_number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise WaveformError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value) or (positive and value <= 0):
        raise WaveformError(f"{name} is {value}")
    return float(value)


def checked_bits(bits):
    try:
        bits = list(bits)
    except TypeError:
        raise WaveformError(f"bits are not a sequence: {bits!r}") from None
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise WaveformError("bits must be a non-empty sequence of 0 and 1")
    return np.array(bits, dtype=int)


def settled_indices(bits):
    # last bit of each run of at least three equal bits
    found = []
    run = 0
    for index, bit in enumerate(bits):
        run = run + 1 if index and bit == bits[index - 1] else 1
        if run >= 3 and (index == len(bits) - 1 or bits[index + 1] != bit):
            found.append(index)
    return np.array(found, dtype=int)


def settled_groups(bits, min_settled):
    settled = settled_indices(bits)
    ones = settled[bits[settled] == 1]
    zeros = settled[bits[settled] == 0]
    if len(ones) < min_settled or len(zeros) < min_settled:
        raise WaveformError(f"{len(ones)} settled ones and {len(zeros)} settled zeros, at least {min_settled} of each needed")
    return ones, zeros


def search_instants(period, start, search=None, step=None):
    search = period if search is None else checked_number("search", search)
    if search < 0:
        raise WaveformError(f"search {search} is negative")
    step = period / 200 if step is None else checked_number("step", step, positive=True)
    count = int(round(2 * search / step)) + 1
    return start + period / 2 + np.linspace(-search, search, count)


def sample_bits(time, voltage, instants, period, count):
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    first = instants.min()
    last = instants.max() + (count - 1) * period
    if first < time[0] or last > time[-1]:
        raise WaveformError(f"waveform covers {time[0]:.6g} to {time[-1]:.6g} s, sampling needs {first:.6g} to {last:.6g} s")
    return np.interp(instants[:, None] + period * np.arange(count), time, voltage)


def eye_opening(time, voltage, period, start, bits, search=None, step=None, min_settled=3):
    time, voltage = checked_waveform(time, voltage)
    period = checked_number("bit period", period, positive=True)
    start = checked_number("start time", start)
    bits = checked_bits(bits)
    settled_ones, settled_zeros = settled_groups(bits, min_settled)

    instants = search_instants(period, start, search, step)
    samples = sample_bits(time, voltage, instants, period, len(bits))
    ones = bits == 1
    lowest = samples[:, ones].min(axis=1)
    highest = samples[:, ~ones].max(axis=1)
    best = int(np.argmax(lowest - highest))

    level_one = samples[best, settled_ones].mean()
    level_zero = samples[best, settled_zeros].mean()
    swing = level_one - level_zero
    if swing <= 0:
        raise WaveformError(f"settled swing is {swing:.6g}, so the data is inverted or misaligned")
    opening = lowest[best] - highest[best]
    return Eye(float(opening), float(swing), float(100 * opening / swing), float(instants[best]),
               float(level_one), float(level_zero), float(lowest[best]), float(highest[best]))


def read_wrdata(path, column=2):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                # wr_vecnames puts the vector names on the first line
                if rows or number > 1:
                    raise WaveformError(f"{path}:{number}: not a row of numbers") from None
                continue
            if len(rows[-1]) != len(rows[0]):
                raise WaveformError(f"{path}:{number}: {len(rows[-1])} columns, {len(rows[0])} expected")
    if not rows:
        raise WaveformError(f"{path}: no data")
    if not 2 <= column <= len(rows[0]):
        raise WaveformError(f"{path}: no column {column} among {len(rows[0])}")
    table = np.array(rows)
    return table[:, 0], table[:, column - 1]


def add_waveform_arguments(parser, start="approximate start of the first bit at the output, in s"):
    parser.add_argument("file", help="ngspice wrdata output, time in the first column")
    parser.add_argument("--column", type=int, default=2, help="column of the differential output, counted from 1 (default 2)")
    parser.add_argument("--period", type=float, default=2.5e-9, help="bit period in s (default 2.5e-9)")
    parser.add_argument("--start", type=float, required=True, help=start)
    parser.add_argument("--search", type=float, help="latency search either side of mid-bit, in s (default one bit period)")
    parser.add_argument("--invert", action="store_true", help="negate the waveform")


def add_arguments(parser):
    add_waveform_arguments(parser)
    parser.add_argument("--bits", type=int, default=127, help="number of bits (default 127)")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=0x7F, help="PRBS7 seed (default 0x7f)")


def load_waveform(args):
    time, voltage = read_wrdata(args.file, args.column)
    if args.invert:
        voltage = -voltage
    return time, voltage


def load(args):
    return (*load_waveform(args), prbs7(args.seed, args.bits))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dilvex.eye", description="vertical eye opening of a PRBS7 waveform")
    add_arguments(parser)
    args = parser.parse_args(argv)
    try:
        time, voltage, bits = load(args)
        eye = eye_opening(time, voltage, args.period, args.start, bits, search=args.search)
    except (DilvexError, OSError) as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(f"opening_pct = {eye.percent:.6g}")
    print(f"opening_mv = {1e3 * eye.opening:.6g}")
    print(f"swing_mv = {1e3 * eye.swing:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
