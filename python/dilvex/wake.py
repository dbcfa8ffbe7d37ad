import argparse
import sys
from dataclasses import dataclass

import numpy as np

from dilvex.burst import add_acquisition_arguments, column, describe, load, slice_burst
from dilvex.errors import DilvexError, WaveformError
from dilvex.eye import checked_number, checked_waveform
from dilvex.link import window_mean
from dilvex.overload import checked_count
from dilvex.prbs import prbs7

WAKE_BITS = 64
AFTER = 20e-9
EDGES = 3


@dataclass
class Edges:
    rising: list
    falling: list


def crossings(time, voltage, level, rising):
    above = voltage > level
    found = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    return [float(time[index] + (level - voltage[index]) * (time[index + 1] - time[index])
                  / (voltage[index + 1] - voltage[index])) for index in found]


def enable_edges(time, enable):
    """Crossings of half the enable pin's starting level, which must be high."""
    time, enable = checked_waveform(time, enable)
    high = enable[0]
    if not high > 0.5:
        raise WaveformError(f"enable starts at {high:.6g} V, not high")
    return Edges(crossings(time, enable, high / 2, True), crossings(time, enable, high / 2, False))


def current_errors(time, current, window, instants):
    """Current at each instant against its mean over the settled window, in percent."""
    time, current = checked_waveform(time, current)
    reference = window_mean(time, current, *window)
    if not abs(reference) > 0:
        raise WaveformError(f"settled current is {reference:.6g}, so no error can be taken against it")
    instants = np.asarray([checked_number("instant", instant) for instant in instants])
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise WaveformError(f"waveform covers {time[0]:.6g} to {time[-1]:.6g} s, not every instant of {list(instants)}")
    return 100 * (np.interp(instants, time, current) / reference - 1)


def worst(errors):
    errors = list(errors)
    if not errors:
        raise WaveformError("no current to judge")
    return max(errors, key=abs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dilvex.wake",
                                     description="data, eye and currents after a wake and a glitch on enable, sliced at the threshold and phase held from an acquisition")
    add_acquisition_arguments(parser)
    parser.add_argument("--wake-burst", type=float, required=True, help="start of the first wake's first counted bit at the source, in s")
    parser.add_argument("--light-burst", type=float, required=True,
                        help="start of the first counted bit after the wake with light present, in s")
    parser.add_argument("--wake-bits", type=int, default=WAKE_BITS, help=f"bits counted after each wake (default {WAKE_BITS})")
    parser.add_argument("--enable-column", type=int, required=True, help="column of the enable pin")
    parser.add_argument("--current", nargs=2, action="append", required=True, metavar=("NAME", "COLUMN"),
                        help="a current's name and column; repeated")
    parser.add_argument("--reference", type=float, nargs=2, required=True, metavar=("FIRST", "LAST"),
                        help="window before the first sleep for the settled currents, in s")
    parser.add_argument("--after", type=float, default=AFTER, help=f"time from enable rising to the current check (default {AFTER:g} s)")
    args = parser.parse_args(argv)
    try:
        table, time, voltage, held = load(args)
        edges = enable_edges(time, column(table, args.enable_column, "enable column"))
        if len(edges.rising) != EDGES:
            raise WaveformError(f"enable rises {len(edges.rising)} times, {EDGES} expected (wake, glitch, wake with light)")
        wake, glitch, second = edges.rising
        glitch_falls = [edge for edge in edges.falling if wake < edge < glitch]
        if len(glitch_falls) != 1:
            raise WaveformError(f"enable falls {len(glitch_falls)} times between the wake and the glitch's end, once expected")

        bits = prbs7(args.burst_seed, checked_count("wake bits", args.wake_bits))
        first = slice_burst(time, voltage, args.period, held, args.wake_burst, bits)
        light = slice_burst(time, voltage, args.period, held, args.light_burst, bits)

        after = checked_number("time after the wake", args.after, positive=True)
        currents = {}
        for name, number in args.current:
            try:
                number = int(number)
            except ValueError:
                raise WaveformError(f"column of {name} is {number!r}") from None
            currents[name] = current_errors(time, column(table, number, f"column of {name}"), args.reference,
                                            [wake + after, glitch + after])
    except (DilvexError, OSError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    print(describe("wake", first))
    print(describe("wake with light", light))
    for name, (at_wake, at_glitch) in currents.items():
        print(f"{name}_wake_pct = {at_wake:.6g}")
        print(f"{name}_glitch_pct = {at_glitch:.6g}")
    print(f"bit_errors = {first.errors}")
    print(f"opening_pct = {first.percent:.6g}")
    print(f"mean_step_mv = {1e3 * first.mean_step:.6g}")
    print(f"light_bit_errors = {light.errors}")
    print(f"light_opening_pct = {light.percent:.6g}")
    print(f"light_mean_step_mv = {1e3 * light.mean_step:.6g}")
    print(f"current_error_pct = {abs(worst(errors[0] for errors in currents.values())):.6g}")
    print(f"glitch_error_pct = {abs(worst(errors[1] for errors in currents.values())):.6g}")
    print(f"wake_delay_ns = {1e9 * (args.wake_burst - wake):.6g}")
    print(f"light_delay_ns = {1e9 * (args.light_burst - second):.6g}")
    print(f"glitch_ns = {1e9 * (glitch - glitch_falls[0]):.6g}")
    print(f"threshold_mv = {1e3 * held.threshold:.6g}")
    print(f"swing_mv = {1e3 * held.swing:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
