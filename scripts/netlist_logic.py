#!/usr/bin/env python3
"""usage: netlist_logic.py DESIGN.json TOP KIT.spice OUT.spice"""

import json
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


def kit_ports(kit_path):
    ports = {}
    current = None
    with open(kit_path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                current = fields[1]
                ports[current] = fields[2:]
            elif current and fields and fields[0] == "+":
                ports[current] += fields[1:]
            else:
                current = None
    if not ports:
        raise NetlistError(f"no subcircuits in {kit_path}")
    return ports


def single_bit(bits, where):
    if len(bits) != 1 or not isinstance(bits[0], int):
        raise NetlistError(f"{where}: expected one net, got {bits}")
    return bits[0]


# vdd, vss, then ports in declaration order, buses from the top bit down, named as xschem names bus bits
def port_nets(module):
    names = {}
    order = []
    for name, port in module["ports"].items():
        if port.get("upto"):
            raise NetlistError(f"port {name}: ascending bus ranges are not handled")
        if port["direction"] not in ("input", "output"):
            raise NetlistError(f"port {name}: direction {port['direction']} is not handled")
        bits = port["bits"]
        offset = port.get("offset", 0)
        for index in reversed(range(len(bits))):
            label = f"{name}[{index + offset}]" if len(bits) > 1 else name
            net = single_bit([bits[index]], f"port {label}")
            if net in names:
                raise NetlistError(f"port {label} is the same net as {names[net]}; insert a buffer")
            names[net] = label
            order.append((label, net, port["direction"]))
    return names, order


def convert(design, top, kit):
    modules = design["modules"]
    if top not in modules:
        raise NetlistError(f"module {top} not in the design")
    module = modules[top]
    names, order = port_nets(module)

    def net_name(bit):
        return names.get(bit, f"net{bit}")

    lines = []
    driven = {net for _, net, direction in order if direction == "input"}
    loads = set()
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        cell_type = cell["type"]
        if not cell_type.startswith(PREFIX) or cell_type not in kit:
            raise NetlistError(f"cell {cell_name}: {cell_type} is not a kit cell")
        connections = dict(cell["connections"])
        pins = []
        for pin in kit[cell_type]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"cell {cell_name}: pin {pin} of {cell_type} is unconnected")
            net = single_bit(connections.pop(pin), f"cell {cell_name} pin {pin}")
            if cell["port_directions"][pin] == "output":
                if net in driven:
                    raise NetlistError(f"net {net_name(net)} has two drivers")
                driven.add(net)
            else:
                loads.add(net)
            pins.append(net_name(net))
        if connections:
            raise NetlistError(f"cell {cell_name}: pins {sorted(connections)} not in the kit's {cell_type}")
        lines.append(f"x{index} {' '.join(pins)} {cell_type}")

    undriven = sorted(net_name(net) for net in loads - driven)
    undriven += [label for label, net, direction in order if direction == "output" and net not in driven]
    if undriven:
        raise NetlistError(f"undriven nets: {' '.join(undriven)}")

    ports = ["vdd", "vss"] + [label for label, _, _ in order]
    return "\n".join([f".subckt {top} {' '.join(ports)}"] + lines + [f".ends {top}", ""])


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    json_path, top, kit_path, out_path = argv[1:]
    with open(json_path) as handle:
        design = json.load(handle)
    try:
        text = convert(design, top, kit_ports(kit_path))
    except (NetlistError, KeyError) as error:
        sys.exit(f"netlist_logic: {error}")
    with open(out_path, "w") as out:
        out.write(text)


if __name__ == "__main__":
    main(sys.argv)
