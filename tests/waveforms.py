import numpy as np

PERIOD = 2.5e-9
DELAY = 3 * PERIOD
EDGE = PERIOD / 10


def stepped(levels, period=PERIOD, delay=DELAY, edge=EDGE, dark=0.0, tail=2):
    # A tuple holds sub-levels that share the bit equally.
    times, values = [0.0], [dark]
    previous = dark
    for index, level in enumerate(levels):
        parts = level if isinstance(level, tuple) else (level,)
        for part, value in enumerate(parts):
            begin = delay + (index + part / len(parts)) * period
            times += [begin, begin + edge]
            values += [previous, value]
            previous = value
    times.append(delay + (len(levels) + tail) * period)
    values.append(previous)
    return np.array(times), np.array(values)


def filtered(bits, tau, period=PERIOD, delay=DELAY, tail=2, points=40):
    # one-pole response to ideal steps at the bit boundaries, on an uneven grid
    generator = np.random.default_rng(7)
    levels = list(bits) + [bits[-1]] * tail
    times, values = [0.0, delay], [0.0, 0.0]
    ends = []
    level = 0.0
    for index, bit in enumerate(levels):
        begin = delay + index * period
        fractions = np.concatenate(([0.0], np.sort(generator.uniform(0.0, 1.0, points)), [1.0]))
        steps = fractions * period
        times += list(begin + steps[1:])
        values += list(bit + (level - bit) * np.exp(-steps[1:] / tau))
        level = values[-1]
        ends.append(level)
    return np.array(times), np.array(values), np.array(ends[:len(bits)])
