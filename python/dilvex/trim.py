import math
import numbers
from dataclasses import dataclass, field

from dilvex.errors import TrimError

LOWEST_CODE = -15
HIGHEST_CODE = 15

# output step of one code, mV; the macro is built for 4.0 to 5.0
STEP_WINDOW = (3.0, 6.0)


@dataclass
class TrimResult:
    code: int
    offset: float
    offset_before: float
    measurements: list = field(default_factory=list)


def checked_offset(code, value):
    if value is None:
        raise TrimError(f"no offset measured at code {code}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"offset at code {code} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"offset at code {code} is {value}")
    return value


def trim_offset(measure, tolerance, probe=8, polarity=1, max_steps=5, range_margin=1.0, repeat_tolerance=None,
                step_window=STEP_WINDOW):
    if not tolerance > 0:
        raise TrimError(f"tolerance must be positive, not {tolerance!r}")
    if repeat_tolerance is None:
        repeat_tolerance = tolerance / 10
    measurements = []
    known = {}

    def offset_at(code):
        if code not in known:
            known[code] = checked_offset(code, measure(code))
            measurements.append((code, known[code]))
        return known[code]

    # two-point solve
    before = offset_at(0)
    # Probe on the side that polarity says corrects the offset, so that the
    # slope comes from the half of the DAC that the code will use.
    second = probe * polarity * (1 if before >= 0 else -1)
    slope = (offset_at(second) - before) / second
    if slope == 0:
        raise TrimError(f"offset does not move between codes 0 and {second}")
    # A dead or runaway DAC reference still moves the offset a little, so the step is held to its window.
    low, high = step_window
    if not low <= abs(slope) <= high:
        raise TrimError(f"step of {abs(slope):.3g} a code between codes 0 and {second}, outside {low:g} to {high:g}")
    solved = -before / slope
    if not LOWEST_CODE - range_margin <= solved <= HIGHEST_CODE + range_margin:
        raise TrimError(f"offset {before:g} needs code {solved:.1f}, beyond the DAC range")
    code = min(max(math.floor(solved + 0.5), LOWEST_CODE), HIGHEST_CODE)

    # neighbour walk
    rounded = code
    neighbours = [near for near in (code - 1, code + 1) if LOWEST_CODE <= near <= HIGHEST_CODE]
    better = min([code] + neighbours, key=lambda near: abs(offset_at(near)))
    while better != code:
        if abs(better - rounded) > max_steps:
            raise TrimError(f"offset still falling {max_steps} codes away from the solved code {rounded}")
        direction = better - code
        code = better
        following = code + direction
        if LOWEST_CODE <= following <= HIGHEST_CODE and abs(offset_at(following)) < abs(offset_at(code)):
            better = following

    # verification
    final = checked_offset(code, measure(code))
    measurements.append((code, final))
    if abs(final - known[code]) > repeat_tolerance:
        raise TrimError(f"offset at code {code} measured {known[code]:g} and then {final:g}")
    if abs(final) > tolerance:
        raise TrimError(f"offset {final:g} at code {code} exceeds the tolerance {tolerance:g}")
    return TrimResult(code, final, before, measurements)
