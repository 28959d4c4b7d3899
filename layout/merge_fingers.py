"""Merge the fingers that Magic extracts one by one into one device per set of parallel fingers.

Wiring capacitances and resistors are kept as extracted. A net that only
capacitances reach (a resistor body) gets 1e15 ohm to ground, as in signoff's
own netlists, so that ngspice finds an operating point.
"""

import argparse
import re

SIZES = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def parse_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * SCALE[match.group(2)]


def split_device(fields):
    position = next(i for i, field in enumerate(fields) if "=" in field) - 1
    params = dict(field.split("=", 1) for field in fields[position + 1:])
    return fields[1:position], fields[position], params


def merge(lines):
    kept, order, groups, connected = [], [], {}, set()
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            kept.append(line)
            continue
        nodes, model, params = split_device(fields)
        connected.update(nodes)
        if model.startswith("sg13_"):
            drain, gate, source, bulk = nodes
            if source < drain:
                drain, source = source, drain
                params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
                params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
            key = (model, drain, gate, source, bulk, params["l"])
        elif model == "cap_cmim":
            key = (model, *nodes, params["w"], params["l"])
        else:
            kept.append(line)
            continue
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(params)

    devices = []
    for index, key in enumerate(order):
        members = groups[key]
        if key[0] == "cap_cmim":
            model, top, bottom, width, length = key
            devices.append(f"XM{index} {top} {bottom} cap_cmim w={width} l={length} m={len(members)}")
            continue
        model, drain, gate, source, bulk, length = key
        sums = {name: sum(parse_value(p.get(name, "0")) for p in members) for name in SIZES}
        sizes = " ".join(f"{name}={sums[name]:.6g}" for name in SIZES)
        devices.append(f"XM{index} {drain} {gate} {source} {bulk} {model} l={length} ng={len(members)} {sizes} pre_layout=0")
    return kept, devices, connected


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ports", required=True, help="schematic netlist whose .subckt line gives the name and port order")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()

    with open(args.ports) as handle:
        header = next(line for line in handle if line.lower().startswith(".subckt"))
    with open(args.source) as handle:
        kept, devices, connected = merge(handle.read().splitlines())

    start = next(i for i, line in enumerate(kept) if line.lower().startswith(".subckt"))
    end = next(i for i, line in enumerate(kept) if line.lower().startswith(".ends"))
    body = kept[start + 1:end]
    while body and body[0].startswith("+"):
        body.pop(0)
    ports = set(header.split()[2:])
    floating = sorted({node for line in body if line.split() and line.split()[0].upper().startswith("C")
                       for node in line.split()[1:3]} - connected - ports - {"0"})
    bleed = [f"Rfloat{index} {node} 0 1e15" for index, node in enumerate(floating)]

    # inner nets labelled x<instance>_<net> take the schematic's hierarchical name, so probes reach them
    text = "\n".join(kept[:start] + [header.strip()] + devices + body + bleed + kept[end:]) + "\n"
    text = re.sub(r"(?<=\s)(x[a-z0-9]+)_([a-z0-9_]+)(?=\s)", r"\1.\2", text)
    with open(args.target, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
