import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from dilvex.errors import DilvexError  # noqa: E402
from dilvex.overload import pattern  # noqa: E402
from dilvex.prbs import prbs7, pwl_source, write_include  # noqa: E402

# eye: one PRBS7 period to settle, two measured
EYE_START = 20e-9
EYE_BITS = 3 * 127

# link: supply ramp, start-up, dark window, then 64 bits
LINK_START = 3.5e-6
LINK_BITS = 64

# overload: 10 uA preamble, 1 mA burst, 10 uA after it, one PRBS7 pattern
OVERLOAD_START = 20e-9
OVERLOAD_PERIOD = 2.5e-9
OVERLOAD_HIGH = 10e-6
OVERLOAD_BURST_HIGH = 1e-3


# receive mode: every burst on the bit grid of an acquisition from 20 ns, enable with 150 ps edges
MODE_START = 20e-9
MODE_PERIOD = 2.5e-9
MODE_HIGH = 10e-6
ENABLE_EDGE = 150e-12
ACQUISITION_BITS = 64
SLEEP_AT = 200e-9
WAKE_DELAY = 20e-9

# bits 40 on of the PRBS7 from 0x7f: 32 of them hold three settled ones and two settled zeros
BURST_SEED = 0x2C

# wake: a wake with data 20 ns after it, a 1 ns glitch, then light 100 ns before a second wake
WAKE_AT = 1.1e-6
WAKE_BITS = 64
GLITCH_AT = 1.4e-6
GLITCH_WIDTH = 1e-9
SECOND_SLEEP_AT = 1.5e-6
SECOND_WAKE_AT = 2.4e-6
LIGHT_LEAD = 100e-9

# burst: wakes at 10% duty from the first wake on, 32 bits each
BURST_PERIOD = 1e-6
BURST_AWAKE = 100e-9
BURST_BITS = 32
BURST_COUNT = 4

# sleep: one long sleep, then wakes at 10% duty, dark
SLEEP_STOP_AT = 1.7e-6
DUTY_PERIODS = 4


def grid_index(time):
    index = round((time - MODE_START) / MODE_PERIOD)
    if index < 0 or abs(MODE_START + index * MODE_PERIOD - time) > 1e-15:
        raise DilvexError(f"{time:g} s is not on the bit grid from {MODE_START:g} s")
    return index


def seed_before(seed, count):
    """The PRBS7 seed whose first count bits lead into the pattern of seed."""
    if count < 7:
        raise DilvexError(f"a lead of {count} bits does not fill the register")
    for candidate in range(1, 128):
        if int("".join(map(str, prbs7(candidate, count)[-7:])), 2) == seed:
            return candidate
    raise DilvexError(f"no PRBS7 stream of {count} bits leads into seed {seed:#x}")


def placed(segments):
    """One bit list on the grid from (start, bits) segments, dark between them."""
    bits = []
    for start, segment in segments:
        index = grid_index(start)
        if index < len(bits):
            raise DilvexError(f"segment at {start:g} s overlaps the one before")
        bits += [0] * (index - len(bits)) + list(segment)
    return bits


def enable_source(changes, name="venable", node="enable_drive", edge=ENABLE_EDGE):
    """PWL between vdd (high) and 0 V (low); a change given as (time, parameter) comes at time less the parameter."""
    points = ["0 {vdd}"]
    level, last = 1, 0.0
    for when, high in changes:
        time, shift = when if isinstance(when, tuple) else (when, None)
        if high == level or not time > last:
            raise DilvexError(f"enable changes must alternate and advance, not {high} at {time:g} s")
        value = "{vdd}" if high else "0"
        before = "{vdd}" if level else "0"
        if shift:
            points += [f"{{{time:.12g}-{shift}}} {before}", f"{{{time + edge:.12g}-{shift}}} {value}"]
        else:
            points += [f"{time:.12g} {before}", f"{time + edge:.12g} {value}"]
        level, last = high, time + edge
    lines = [f"{name} {node} 0 PWL("]
    for first in range(0, len(points), 4):
        lines.append("+ " + "  ".join(points[first:first + 4]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def wake_events():
    light_start = SECOND_WAKE_AT - LIGHT_LEAD
    lead = grid_index(SECOND_WAKE_AT + WAKE_DELAY) - grid_index(light_start)
    data = placed([(MODE_START, prbs7(0x7F, ACQUISITION_BITS)),
                   (WAKE_AT + WAKE_DELAY, prbs7(BURST_SEED, WAKE_BITS)),
                   (light_start, prbs7(seed_before(BURST_SEED, lead), lead + WAKE_BITS))])
    # the first wake moves with the deck's wake_delay, which the wake search sets
    enable = [(SLEEP_AT, 0), ((WAKE_AT + WAKE_DELAY, "wake_delay"), 1), (GLITCH_AT, 0),
              (GLITCH_AT + GLITCH_WIDTH, 1), (SECOND_SLEEP_AT, 0), (SECOND_WAKE_AT, 1)]
    return data, enable


def burst_events():
    segments = [(MODE_START, prbs7(0x7F, ACQUISITION_BITS))]
    enable = [(SLEEP_AT, 0)]
    for burst in range(BURST_COUNT):
        wake = WAKE_AT + burst * BURST_PERIOD
        segments.append((wake + WAKE_DELAY, prbs7(BURST_SEED, BURST_BITS)))
        enable += [(wake, 1), (wake + BURST_AWAKE, 0)]
    return placed(segments), enable


def sleep_events():
    enable = [(SLEEP_AT, 0)]
    for period in range(DUTY_PERIODS):
        wake = SLEEP_STOP_AT + period * BURST_PERIOD
        enable += [(wake, 1), (wake + BURST_AWAKE, 0)]
    return enable


def write_mode(path, title, data, enable):
    with open(path, "w") as handle:
        handle.write(f"* {title}\n")
        if data is not None:
            handle.write(pwl_source(data, "iph", "vpd", "pd", start=MODE_START, high=MODE_HIGH, period=MODE_PERIOD))
        handle.write(enable_source(enable))


def write_overload(path):
    preamble, burst, after = pattern()
    # the burst has its own source, dark outside the burst, so the two sum to one pattern;
    # the dark bit after the burst ends its closing run of ones
    light = pwl_source(preamble + [0] * len(burst) + after, "iph", "vpd", "pd", start=OVERLOAD_START,
                       high=OVERLOAD_HIGH, period=OVERLOAD_PERIOD)
    overload = pwl_source(burst + [0], "iburst", "vpd", "pd", start=OVERLOAD_START + len(preamble) * OVERLOAD_PERIOD,
                          high=OVERLOAD_BURST_HIGH, period=OVERLOAD_PERIOD)
    with open(path, "w") as handle:
        handle.write(f"* {len(preamble)} bits at {OVERLOAD_HIGH * 1e6:g} uA, {len(burst)} at {OVERLOAD_BURST_HIGH * 1e3:g} mA, "
                     f"{len(after)} at {OVERLOAD_HIGH * 1e6:g} uA from {OVERLOAD_START:g} s\n")
        handle.write(light + overload)


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_include(folder / "eye.inc", prbs7(count=EYE_BITS), "iph", "vpd", "pd", start=EYE_START)
    write_include(folder / "link.inc", prbs7(count=LINK_BITS), "iph", "vpd", "pd", start=LINK_START)
    write_overload(folder / "overload.inc")
    write_mode(folder / "wake.inc", "wake: acquisition, sleep, wake, glitch, light before a second wake", *wake_events())
    write_mode(folder / "burst.inc", f"burst: acquisition, then {BURST_COUNT} wakes at 10% duty", *burst_events())
    write_mode(folder / "sleep.inc", "sleep: one long sleep, then wakes at 10% duty, dark", None, sleep_events())


if __name__ == "__main__":
    main(sys.argv[1])
