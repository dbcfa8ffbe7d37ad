import argparse
import sys
from dataclasses import dataclass

import numpy as np

from dilvex.errors import DilvexError, WaveformError
from dilvex.eye import (add_arguments, checked_bits, checked_number, checked_waveform, load, sample_bits,
                        search_instants, settled_groups)


@dataclass
class Link:
    errors: int
    error_bits: list
    threshold: float
    dc_shift: float
    instant: float
    level_one: float
    level_zero: float


def window_mean(time, voltage, first, last):
    time, voltage = checked_waveform(time, voltage)
    first = checked_number("window start", first)
    last = checked_number("window end", last)
    if not first < last:
        raise WaveformError(f"window {first:.6g} to {last:.6g} s is empty")
    if first < time[0] or last > time[-1]:
        raise WaveformError(f"waveform covers {time[0]:.6g} to {time[-1]:.6g} s, not the window {first:.6g} to {last:.6g} s")
    inside = (time > first) & (time < last)
    points = np.concatenate(([first], time[inside], [last]))
    values = np.interp(points, time, voltage)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (last - first))


def slice_bits(time, voltage, period, start, bits, dark_level, instant=None, search=None, step=None, min_settled=3):
    time, voltage = checked_waveform(time, voltage)
    period = checked_number("bit period", period, positive=True)
    start = checked_number("start time", start)
    dark_level = checked_number("dark level", dark_level)
    bits = checked_bits(bits)
    settled_ones, settled_zeros = settled_groups(bits, min_settled)

    if instant is None:
        instants = search_instants(period, start, search, step)
    else:
        instants = np.array([checked_number("sampling instant", instant)])
    samples = sample_bits(time, voltage, instants, period, len(bits))
    level_one = samples[:, settled_ones].mean(axis=1)
    level_zero = samples[:, settled_zeros].mean(axis=1)
    threshold = (level_one + level_zero) / 2
    ones = bits == 1
    wrong = (samples > threshold[:, None]) != ones

    # Fewest errors first, then the widest eye over the bits decided right, so
    # that a bit in error does not drag the instant onto an edge.
    lowest = np.where(ones & ~wrong, samples, np.inf).min(axis=1)
    highest = np.where(~ones & ~wrong, samples, -np.inf).max(axis=1)
    best = int(np.lexsort((highest - lowest, wrong.sum(axis=1)))[0])

    error_bits = [int(index) for index in np.flatnonzero(wrong[best])]
    return Link(len(error_bits), error_bits, float(threshold[best]), float(threshold[best] - dark_level),
                float(instants[best]), float(level_one[best]), float(level_zero[best]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dilvex.link", description="bit errors of a PRBS7 waveform sliced at the mean of the settled levels")
    add_arguments(parser)
    parser.add_argument("--dark-window", type=float, nargs=2, required=True, metavar=("FIRST", "LAST"),
                        help="time window before light for the dark level, in s")
    parser.add_argument("--instant", type=float, help="sampling instant of the first bit, in s (default: searched)")
    args = parser.parse_args(argv)
    try:
        time, voltage, bits = load(args)
        dark_level = window_mean(time, voltage, *args.dark_window)
        link = slice_bits(time, voltage, args.period, args.start, bits, dark_level, instant=args.instant, search=args.search)
    except (DilvexError, OSError) as error:
        print(f"link: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {link.errors}")
    print(f"dc_shift_mv = {1e3 * link.dc_shift:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
