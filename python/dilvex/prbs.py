from dilvex.errors import DilvexError


def prbs7(seed=0x7F, count=127):
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 < seed < 128:
        raise DilvexError(f"PRBS7 seed must be an integer from 1 to 127, not {seed!r}")

    # x^7 + x^6 + 1, bit k of the state is stage k + 1
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pwl_source(bits, name, node_plus, node_minus, start=0.0, high=10e-6, period=2.5e-9, edge=150e-12):
    if not 0 < edge < period:
        raise DilvexError(f"edge time {edge} must lie between 0 and the bit period {period}")
    if start < 0:
        raise DilvexError(f"start time {start} is negative")
    if any(bit not in (0, 1) for bit in bits):
        raise DilvexError("bits must be 0 or 1")

    points = [(0.0, 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        target = high if bit else 0.0
        if target == level:
            continue
        begin = start + index * period
        if begin > points[-1][0]:
            points.append((begin, level))
        points.append((begin + edge, target))
        level = target

    pairs = [f"{time:.12g} {value:.6g}" for time, value in points]
    lines = [f"{name} {node_plus} {node_minus} PWL("]
    for first in range(0, len(pairs), 6):
        lines.append("+ " + "  ".join(pairs[first:first + 6]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def write_include(path, bits, name, node_plus, node_minus, **options):
    text = pwl_source(bits, name, node_plus, node_minus, **options)
    with open(path, "w") as handle:
        handle.write(f"* {len(bits)} bits from {options.get('start', 0.0):g} s\n")
        handle.write(text)
