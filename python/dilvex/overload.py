import argparse
import sys
from dataclasses import dataclass

import numpy as np

from dilvex.errors import DilvexError, WaveformError
from dilvex.eye import add_waveform_arguments, checked_bits, checked_number, checked_waveform, load_waveform, sample_bits
from dilvex.link import slice_bits
from dilvex.prbs import prbs7

PREAMBLE_BITS = 48
BURST_BITS = 32
AFTER_BITS = 64


@dataclass
class Overload:
    errors: int
    error_bits: list
    threshold: float
    instant: float
    first_margin: float
    level_one: float
    level_zero: float

    @property
    def first_error(self):
        return self.error_bits[0] if self.error_bits else -1

    @property
    def last_error(self):
        return self.error_bits[-1] if self.error_bits else -1


def checked_count(name, count, least=1):
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < least:
        raise WaveformError(f"{name} must be a whole number of bits, at least {least}, not {count!r}")
    return int(count)


def pattern(preamble=PREAMBLE_BITS, burst=BURST_BITS, after=AFTER_BITS):
    preamble = checked_count("preamble", preamble)
    burst = checked_count("burst", burst)
    after = checked_count("after", after)
    lead = preamble + burst
    if lead > 127:
        raise WaveformError(f"preamble and burst hold {lead} bits, at most one PRBS7 period of 127")
    # the burst ends on the run of seven ones that closes a PRBS7 period, so the
    # bits after it open on the run of six zeros, a hard case after an overload.
    bits = prbs7(0x7F, 127 + after)[127 - lead:]
    return bits[:preamble], bits[preamble:lead], bits[lead:]


def overload_errors(time, voltage, period, start, preamble, burst, after, search=None):
    time, voltage = checked_waveform(time, voltage)
    period = checked_number("bit period", period, positive=True)
    preamble = checked_bits(preamble)
    burst = checked_count("burst", burst, least=0)
    after = checked_bits(after)

    held = slice_bits(time, voltage, period, start, preamble, 0.0, search=search)
    if held.errors:
        raise WaveformError(f"{held.errors} of {len(preamble)} preamble bits read wrong at their best phase, so no threshold is held")

    first = held.instant + (len(preamble) + burst) * period
    samples = sample_bits(time, voltage, [first], period, len(after))[0]
    ones = after == 1
    wrong = (samples > held.threshold) != ones
    margin = np.where(ones, samples - held.threshold, held.threshold - samples)

    error_bits = [int(index) for index in np.flatnonzero(wrong)]
    return Overload(len(error_bits), error_bits, held.threshold, held.instant, float(margin[0]), held.level_one,
                    held.level_zero)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dilvex.overload",
                                     description="bit errors after an overload burst, sliced at the threshold and phase held from the preamble")
    add_waveform_arguments(parser, start="approximate start of the first preamble bit at the output, in s")
    parser.add_argument("--preamble", type=int, default=PREAMBLE_BITS, help=f"bits before the burst (default {PREAMBLE_BITS})")
    parser.add_argument("--burst", type=int, default=BURST_BITS, help=f"bits of the burst (default {BURST_BITS})")
    parser.add_argument("--after", type=int, default=AFTER_BITS, help=f"bits after the burst, all counted (default {AFTER_BITS})")
    args = parser.parse_args(argv)
    try:
        time, voltage = load_waveform(args)
        preamble, burst, after = pattern(args.preamble, args.burst, args.after)
        overload = overload_errors(time, voltage, args.period, args.start, preamble, len(burst), after, search=args.search)
    except (DilvexError, OSError) as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    # bits after the burst are counted from 0, the first bit after it
    print(f"bit_errors = {overload.errors}")
    print(f"first_error_bit = {overload.first_error}")
    print(f"last_error_bit = {overload.last_error}")
    print(f"first_margin_mv = {1e3 * overload.first_margin:.6g}")
    print(f"threshold_mv = {1e3 * overload.threshold:.6g}")
    print(f"swing_mv = {1e3 * (overload.level_one - overload.level_zero):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
