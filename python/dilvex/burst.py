import argparse
import sys
from dataclasses import dataclass

import numpy as np

from dilvex.errors import DilvexError, WaveformError
from dilvex.eye import add_waveform_arguments, checked_bits, checked_number, checked_waveform, sample_bits, settled_groups
from dilvex.link import slice_bits
from dilvex.overload import checked_count
from dilvex.prbs import prbs7

SETTLE_BITS = 16
ACQUISITION_BITS = 64
BURST_SEED = 0x2C
BURST_BITS = 32
BURST_SETTLED = 2


@dataclass
class Held:
    threshold: float
    instant: float
    start: float
    swing: float
    level_one: float
    level_zero: float


@dataclass
class Burst:
    start: float
    errors: int
    error_bits: list
    opening: float
    percent: float
    mean_step: float
    margin: float


def read_table(path):
    """Every column of an ngspice wrdata file written with wr_singlescale, time first."""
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
    return np.array(rows)


def column(table, number, name="column"):
    if isinstance(number, bool) or not isinstance(number, (int, np.integer)) or not 2 <= number <= table.shape[1]:
        raise WaveformError(f"no {name} {number!r} among {table.shape[1]} columns")
    return table[:, number - 1]


def hold(time, voltage, period, start, bits, settle=SETTLE_BITS, search=None):
    """Threshold and sampling phase held from the bits of an acquisition after its first settle bits."""
    bits = checked_bits(bits)
    settle = checked_count("settle", settle, least=0)
    if settle >= len(bits):
        raise WaveformError(f"{settle} settling bits leave none of the {len(bits)} acquisition bits to hold")
    start = checked_number("acquisition start", start) + settle * checked_number("bit period", period, positive=True)
    held = slice_bits(time, voltage, period, start, bits[settle:], 0.0, search=search)
    if held.errors:
        raise WaveformError(f"{held.errors} of {len(bits) - settle} acquisition bits read wrong at their best phase, "
                            "so no threshold is held")
    return Held(held.threshold, held.instant, start, held.level_one - held.level_zero, held.level_one, held.level_zero)


def grid_bits(held, period, start):
    """Whole bits from the held acquisition's first bit to a burst's first bit."""
    count = (start - held.start) / period
    whole = int(round(count))
    if whole <= 0 or abs(count - whole) > 1e-3:
        raise WaveformError(f"burst at {start:.6g} s is not a whole number of bits after the acquisition at {held.start:.6g} s")
    return whole


def slice_burst(time, voltage, period, held, start, bits, min_settled=BURST_SETTLED):
    """A burst sliced at the held threshold and phase, never at its own mean."""
    time, voltage = checked_waveform(time, voltage)
    period = checked_number("bit period", period, positive=True)
    start = checked_number("burst start", start)
    bits = checked_bits(bits)
    settled_ones, settled_zeros = settled_groups(bits, min_settled)

    instant = held.instant + grid_bits(held, period, start) * period
    samples = sample_bits(time, voltage, [instant], period, len(bits))[0]
    ones = bits == 1
    wrong = (samples > held.threshold) != ones
    lowest = samples[ones].min()
    highest = samples[~ones].max()
    mean = (samples[settled_ones].mean() + samples[settled_zeros].mean()) / 2

    error_bits = [int(index) for index in np.flatnonzero(wrong)]
    return Burst(start, len(error_bits), error_bits, float(lowest - highest), float(100 * (lowest - highest) / held.swing),
                 float(mean - held.threshold), float(min(lowest - held.threshold, held.threshold - highest)))


def worst_step(bursts):
    if not bursts:
        raise WaveformError("no burst to judge")
    return max(bursts, key=lambda burst: abs(burst.mean_step))


def worst_eye(bursts):
    if not bursts:
        raise WaveformError("no burst to judge")
    return min(bursts, key=lambda burst: burst.percent)


def burst_starts(first, count, every):
    first = checked_number("first burst", first)
    count = checked_count("bursts", count)
    every = checked_number("burst period", every, positive=True)
    return [first + index * every for index in range(count)]


def add_acquisition_arguments(parser):
    add_waveform_arguments(parser, start="start of the acquisition's first bit at the source, in s")
    parser.add_argument("--bits", type=int, default=ACQUISITION_BITS, help=f"acquisition bits (default {ACQUISITION_BITS})")
    parser.add_argument("--settle", type=int, default=SETTLE_BITS,
                        help=f"acquisition bits left to settle before the threshold is held (default {SETTLE_BITS})")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=0x7F, help="acquisition PRBS7 seed (default 0x7f)")
    parser.add_argument("--burst-seed", type=lambda text: int(text, 0), default=BURST_SEED,
                        help=f"PRBS7 seed of every burst (default {BURST_SEED:#x})")


def load(args):
    table = read_table(args.file)
    time = table[:, 0]
    voltage = column(table, args.column)
    if args.invert:
        voltage = -voltage
    held = hold(time, voltage, args.period, args.start, prbs7(args.seed, args.bits), args.settle, search=args.search)
    return table, time, voltage, held


def describe(name, burst):
    errors = f" (bits {', '.join(map(str, burst.error_bits))})" if burst.errors else ""
    return (f"{name} from {burst.start:.6g} s: {burst.errors} bit errors{errors}, eye {burst.percent:.2f}%, "
            f"mean step {1e3 * burst.mean_step:+.3f} mV, margin {1e3 * burst.margin:.3f} mV")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dilvex.burst",
                                     description="bit errors and mean step of bursts sliced at the threshold and phase held from an acquisition")
    add_acquisition_arguments(parser)
    parser.add_argument("--bursts", type=float, nargs=3, required=True, metavar=("FIRST", "COUNT", "EVERY"),
                        help="start of the first burst's first bit at the source, number of bursts and their period, in s")
    parser.add_argument("--burst-bits", type=int, default=BURST_BITS, help=f"bits a burst, all counted (default {BURST_BITS})")
    args = parser.parse_args(argv)
    try:
        first, count, every = args.bursts
        if not float(count).is_integer():
            raise WaveformError(f"burst count {count} is not whole")
        _, time, voltage, held = load(args)
        bits = prbs7(args.burst_seed, checked_count("burst bits", args.burst_bits))
        bursts = [slice_burst(time, voltage, args.period, held, start, bits)
                  for start in burst_starts(first, int(count), every)]
        step = worst_step(bursts)
        eye = worst_eye(bursts)
    except (DilvexError, OSError) as error:
        print(f"burst: {error}", file=sys.stderr)
        return 1
    for number, burst in enumerate(bursts, 1):
        print(describe(f"burst {number}", burst))
    for number, burst in enumerate(bursts, 1):
        print(f"burst_{number}_mean_step_mv = {1e3 * burst.mean_step:.6g}")
    print(f"bit_errors = {sum(burst.errors for burst in bursts)}")
    print(f"mean_step_mv = {1e3 * abs(step.mean_step):.6g}")
    print(f"opening_pct = {eye.percent:.6g}")
    print(f"threshold_mv = {1e3 * held.threshold:.6g}")
    print(f"swing_mv = {1e3 * held.swing:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
