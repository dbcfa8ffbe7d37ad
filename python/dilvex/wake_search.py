import argparse
import csv
import math
import re
import sys

from dilvex.errors import DilvexError, WaveformError

ROW = "wake_bit_errors"
WHERE = re.compile(r"^(?P<corner>\w+) wake_delay=(?P<delay>\S+)$")


def read_errors(path, row=ROW):
    """Bit errors by corner and wake delay from a sign-off run's values table."""
    errors = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise WaveformError(f"{path}: no row, where and value columns")
        for number, line in enumerate(reader, 2):
            if line["row"] != row:
                continue
            match = WHERE.match(line["where"] or "")
            try:
                delay = float(match["delay"]) if match else math.nan
                value = float(line["value"])
            except (TypeError, ValueError):
                raise WaveformError(f"{path}:{number}: {line['where']!r} has no wake delay or {line['value']!r} no value") from None
            if not (match and math.isfinite(delay) and delay > 0 and math.isfinite(value) and value >= 0):
                raise WaveformError(f"{path}:{number}: {line['where']!r}, {line['value']!r} is not a wake delay and a count of errors")
            key = (match["corner"], delay)
            if key in errors:
                raise WaveformError(f"{path}:{number}: {key[0]} at {delay:g} s given twice")
            errors[key] = value
    if not errors:
        raise WaveformError(f"{path}: no {row} figure")
    return errors


def shortest_delays(errors):
    """For each corner, the shortest delay from which every longer delay tried also has no bit error."""
    corners = sorted({corner for corner, _ in errors})
    delays = sorted({delay for _, delay in errors})
    result = {}
    for corner in corners:
        missing = [delay for delay in delays if (corner, delay) not in errors]
        if missing:
            raise WaveformError(f"{corner} has no figure at {', '.join(f'{delay:g}' for delay in missing)} s")
        passing = None
        for delay in reversed(delays):
            if errors[(corner, delay)] > 0:
                break
            passing = delay
        if passing is None:
            raise WaveformError(f"{corner} has bit errors at every delay tried, the longest {delays[-1]:g} s")
        result[corner] = passing
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dilvex.wake_search",
                                     description="shortest delay from enable rising to the first data bit with no bit error")
    parser.add_argument("values", help="values.csv of a run of the wake bench swept over wake_delay")
    args = parser.parse_args(argv)
    try:
        errors = read_errors(args.values)
        shortest = shortest_delays(errors)
    except (DilvexError, OSError) as error:
        print(f"wake_search: {error}", file=sys.stderr)
        return 1
    first = min(delay for _, delay in errors)
    for corner, delay in shortest.items():
        tried = ", ".join(f"{1e9 * each:g} ns: {errors[(corner, each)]:g}" for corner_each, each in sorted(errors) if corner_each == corner)
        print(f"{corner}: bit errors by delay {tried}")
        if delay == first:
            print(f"{corner}: no error at the shortest delay tried, so {1e9 * delay:g} ns is a bound, not the edge")
    for corner, delay in shortest.items():
        print(f"wake_delay_{corner}_ns = {1e9 * delay:.6g}")
    print(f"wake_delay_ns = {1e9 * max(shortest.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
