import argparse
import sys
from dataclasses import dataclass

import numpy as np

from dilvex.burst import column, read_table
from dilvex.errors import DilvexError, WaveformError
from dilvex.eye import checked_number, checked_waveform
from dilvex.link import window_mean
from dilvex.wake import AFTER, current_errors, enable_edges, worst

DUTY_PCT = 10.0
DUTY_TOLERANCE_PCT = 0.5
ASLEEP_LEVEL = 0.1


@dataclass
class Supply:
    sleep: float
    iref: float
    awake: float
    duty_power: float
    duty_pct: float


def high_fraction(time, enable, first, last):
    """Share of a window for which enable stands above half its starting level."""
    edges = enable_edges(time, enable)
    changes = sorted([(edge, True) for edge in edges.rising] + [(edge, False) for edge in edges.falling])
    high, since, total = True, time[0], 0.0
    for edge, rising in changes + [(time[-1], None)]:
        if high:
            total += max(0.0, min(edge, last) - max(since, first))
        high, since = rising, edge
    return total / (last - first)


def window_extremes(time, values, window):
    inside = values[(time > window[0]) & (time < window[1])]
    ends = np.interp(window, time, values)
    return min(ends.min(), inside.min(initial=np.inf)), max(ends.max(), inside.max(initial=-np.inf))


def supply_figures(time, current, supply, iref, enable, asleep, awake, duty, duty_pct=DUTY_PCT):
    time, current = checked_waveform(time, current)
    for name, values in (("supply voltage", supply), ("iref", iref), ("enable", enable)):
        checked_waveform(time, values)
    supply, iref, enable = (np.asarray(values, dtype=float) for values in (supply, iref, enable))
    high = enable[0]
    if not high > 0.5:
        raise WaveformError(f"enable starts at {high:.6g} V, not high")
    duty_pct = checked_number("duty", duty_pct, positive=True)

    # the windows must hold the state they claim: asleep throughout, awake throughout, and the duty asked for
    sleep = window_mean(time, current, *asleep)
    if window_extremes(time, enable, asleep)[1] > ASLEEP_LEVEL * high:
        raise WaveformError(f"enable is not low throughout {asleep[0]:.6g} to {asleep[1]:.6g} s")
    awake_current = window_mean(time, current, *awake)
    if window_extremes(time, enable, awake)[0] < (1 - ASLEEP_LEVEL) * high:
        raise WaveformError(f"enable is not high throughout {awake[0]:.6g} to {awake[1]:.6g} s")
    power = window_mean(time, current * supply, *duty)
    if not time[0] <= duty[0] < duty[1] <= time[-1]:
        raise WaveformError(f"waveform covers {time[0]:.6g} to {time[-1]:.6g} s, not the duty window {duty[0]:.6g} to {duty[1]:.6g} s")
    measured = 100 * high_fraction(time, enable, duty[0], duty[1])
    if abs(measured - duty_pct) > DUTY_TOLERANCE_PCT:
        raise WaveformError(f"enable is high {measured:.3f}% of {duty[0]:.6g} to {duty[1]:.6g} s, not {duty_pct:g}%")
    return Supply(sleep, window_mean(time, iref, *asleep), awake_current, power, measured)


def wake_current_errors(time, enable, current, reference, window, after=AFTER):
    """Current after each wake inside the window against its settled mean before the first sleep, in percent."""
    wakes = [edge for edge in enable_edges(time, enable).rising if window[0] <= edge < window[1]]
    if not wakes:
        raise WaveformError(f"enable does not rise between {window[0]:.6g} and {window[1]:.6g} s")
    return current_errors(time, current, reference, [wake + checked_number("delay", after, positive=True) for wake in wakes])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dilvex.sleep", description="supply current asleep and average power at a receive duty")
    parser.add_argument("file", help="ngspice wrdata output written with wr_singlescale, time in the first column")
    parser.add_argument("--current-column", type=int, default=2, help="column of the supply current into the macro, in A (default 2)")
    parser.add_argument("--supply-column", type=int, default=3, help="column of the supply voltage (default 3)")
    parser.add_argument("--iref-column", type=int, default=4, help="column of the reference current that the bench draws from the supply (default 4)")
    parser.add_argument("--enable-column", type=int, default=5, help="column of the enable pin (default 5)")
    parser.add_argument("--asleep", type=float, nargs=2, required=True, metavar=("FIRST", "LAST"), help="window for the sleep current, in s")
    parser.add_argument("--awake", type=float, nargs=2, required=True, metavar=("FIRST", "LAST"), help="window for the current awake, in s")
    parser.add_argument("--duty", type=float, nargs=2, required=True, metavar=("FIRST", "LAST"),
                        help="whole periods of the duty-cycled receive, in s")
    parser.add_argument("--duty-pct", type=float, default=DUTY_PCT, help=f"share of the time awake, in percent (default {DUTY_PCT:g})")
    parser.add_argument("--current", nargs=2, action="append", default=[], metavar=("NAME", "COLUMN"),
                        help="a current read after each wake of the duty window against the awake window; repeated")
    parser.add_argument("--after", type=float, default=AFTER, help=f"time from enable rising to the current check (default {AFTER:g} s)")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.file)
        time = table[:, 0]
        figures = supply_figures(time, column(table, args.current_column, "current column"),
                                 column(table, args.supply_column, "supply column"), column(table, args.iref_column, "iref column"),
                                 column(table, args.enable_column, "enable column"), args.asleep, args.awake, args.duty, args.duty_pct)
        enable = column(table, args.enable_column, "enable column")
        currents = {}
        for name, number in args.current:
            try:
                number = int(number)
            except ValueError:
                raise WaveformError(f"column of {name} is not a number: {number!r}") from None
            currents[name] = wake_current_errors(time, enable, column(table, number, f"column of {name}"), args.awake,
                                                 args.duty, args.after)
    except (DilvexError, OSError) as error:
        print(f"sleep: {error}", file=sys.stderr)
        return 1
    print(f"sleep_ua = {1e6 * figures.sleep:.6g}")
    print(f"iref_ua = {1e6 * figures.iref:.6g}")
    print(f"macro_sleep_ua = {1e6 * (figures.sleep - figures.iref):.6g}")
    print(f"awake_ma = {1e3 * figures.awake:.6g}")
    print(f"duty_power_mw = {1e3 * figures.duty_power:.6g}")
    print(f"duty_pct = {figures.duty_pct:.6g}")
    for name, errors in currents.items():
        print(f"{name}_duty_pct = {worst(errors):.6g}")
    if currents:
        print(f"duty_current_error_pct = {abs(worst(worst(errors) for errors in currents.values())):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
