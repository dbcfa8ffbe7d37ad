import re
import sys
from collections import defaultdict

from dilvex.errors import DilvexError

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?f?$", re.I)

# mirrored net pairs of the drawn core, signal side first
PAIRS = {"ab": ("a", "b"), "g": ("gn", "gp"), "pad": ("pad_in", "pad_rep")}
RAILS = ("vss", "vdd")


class NetlistError(DilvexError):
    pass


def farads(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"capacitance {text!r} is not a number")
    value = float(match[1])
    suffix = (match[2] or "").lower()
    if suffix == "meg":
        return value * 1e6
    return value * SUFFIXES.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def net_capacitances(text, cell, aliases=None):
    """Total capacitance between each pair of nets of one subcircuit, in fF, keyed by the sorted pair."""
    aliases = {name.lower(): net.lower() for name, net in (aliases or {}).items()}
    inside = False
    found = False
    total = defaultdict(float)
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = found = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor line with no value: {line!r}")
        first, second = (aliases.get(word.lower(), word.lower()) for word in words[1:3])
        if first == second:
            continue
        value = words[3]
        if "=" in value:
            value = value.split("=", 1)[1]
        total[tuple(sorted((first, second)))] += farads(value) * 1e15
    if not found:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    return dict(total)


def capacitance(caps, net, other):
    return caps.get(tuple(sorted((net.lower(), other.lower()))), 0.0)


def symmetry_figures(caps, pairs=PAIRS, rails=RAILS):
    """Capacitance of each mirrored net to each rail, and the difference of the pair, in fF."""
    figures = {}
    for name, nets in pairs.items():
        for net in nets:
            if not any(net in pair for pair in caps):
                raise NetlistError(f"no extracted capacitance on net {net}")
        for rail in rails:
            values = [capacitance(caps, net, rail) for net in nets]
            for net, value in zip(nets, values):
                figures[f"cap_{net}_{rail}_ff"] = value
            figures[f"delta_{name}_{rail}_ff"] = abs(values[0] - values[1])
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python3 -m dilvex.symmetry NETLIST CELL")
    path, cell = argv
    try:
        with open(path) as netlist:
            caps = net_capacitances(netlist.read(), cell)
        figures = symmetry_figures(caps)
    except (OSError, DilvexError) as error:
        sys.exit(f"symmetry: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
