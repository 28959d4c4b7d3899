#!/usr/bin/env python3
"""Write a Yosys JSON netlist of standard cells as a SPICE subcircuit in the kit's pin order."""
import argparse
import json
import re
import sys


def read_cell_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    return ports


def net_names(module):
    names = {}

    # ports first, then named wires, then generated wires
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, name if len(port["bits"]) == 1 else f"{name}[{index}]")
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, name if len(net["bits"]) == 1 else f"{name}[{index}]")
    return names


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("cells")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--power", default="VDD")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args()

    with open(args.netlist) as handle:
        design = json.load(handle)
    module = design["modules"][args.top]
    cell_ports = read_cell_ports(args.cells)
    names = net_names(module)
    supplies = {"VDD": args.power, "VSS": args.ground}
    errors = []

    def net(bit):
        if not isinstance(bit, int):
            errors.append(f"constant {bit!r} on a cell pin, map it to a tie cell")
            return "?"
        return spice_name(names.get(bit, f"net{bit}"))

    top_ports = []
    for name, port in module["ports"].items():
        top_ports.extend(net(bit) for bit in port["bits"])
    top_ports += [args.power, args.ground]

    lines = [f".subckt {args.top} {' '.join(top_ports)}"]
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cell_ports:
            errors.append(f"{instance}: {kind} has no subcircuit in {args.cells}")
            continue
        pins = []
        for pin in cell_ports[kind]:
            if pin in cell["connections"]:
                pins.append(net(cell["connections"][pin][0]))
            elif pin in supplies:
                pins.append(supplies[pin])
            elif cell["port_directions"].get(pin) == "input":
                errors.append(f"{instance}: input {pin} of {kind} is unconnected")
            else:
                pins.append(f"{spice_name(instance)}_{pin}_open")
        unknown = set(cell["connections"]) - set(cell_ports[kind])
        if unknown:
            errors.append(f"{instance}: {kind} has no pin {', '.join(sorted(unknown))} in the SPICE model")
        lines.append(f"X{spice_name(instance)} {' '.join(pins)} {kind}")
    lines.append(f".ends {args.top}")

    if errors:
        for error in errors:
            print(f"json2spice: {error}", file=sys.stderr)
        sys.exit(1)

    with open(args.output, "w") as handle:
        handle.write(f"* {args.top} from {args.netlist}\n")
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
