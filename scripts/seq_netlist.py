#!/usr/bin/env python3
"""Kreslo sequencer netlist writer."""

import argparse
import json
import re
import sys

POWER = ("VDD", "VSS")


def read_kit_ports(path):
    """Return the port order of every .subckt in the kit's SPICE."""
    ports = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    if not ports:
        raise SystemExit(f"error: no .subckt found in {path}")
    return ports


def node_name(name):
    """Turn a Yosys net name into a SPICE node name."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON of the mapped design")
    parser.add_argument("kit", help="the kit's standard-cell SPICE")
    parser.add_argument("--top", default="kreslo_seq")
    parser.add_argument("--name", required=True, help="name of the subcircuit")
    parser.add_argument("--ports", help="port order of the subcircuit, comma-separated, every port once")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    kit = read_kit_ports(args.kit)
    with open(args.json) as handle:
        design = json.load(handle)
    try:
        module = design["modules"][args.top]
    except KeyError:
        raise SystemExit(f"error: module {args.top} not in {args.json}")

    # Name every bit, ports first, then public nets
    names = {}
    ports = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = node_name(port if len(bits) == 1 else f"{port}[{index}]")
            names[bit] = name
            ports.append(name)
    for net, info in module["netnames"].items():
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = node_name(net if len(bits) == 1 else f"{net}[{index}]")

    # Put the ports in the asked order, since a routed netlist lists them alphabetically
    if args.ports:
        order = args.ports.split(",")
        if len(set(order)) != len(order) or set(order) != set(ports):
            raise SystemExit(f"error: --ports {','.join(order)} differs from the module's ports {','.join(ports)}")
        ports = order

    def node(bit):
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDD"
        if bit in ("x", "z"):
            raise SystemExit("error: undriven or unknown bit in the netlist")
        return names.setdefault(bit, f"n{bit}")

    # Write one instance per cell in the kit's port order
    lines = []
    counts = {}
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in kit:
            raise SystemExit(f"error: cell {kind} is not in the kit's SPICE")
        pins = kit[kind]
        connections = cell["connections"]
        missing = [pin for pin in pins if pin not in POWER and pin not in connections]
        extra = [pin for pin in connections if pin not in pins]

        # Leave an unconnected output open, as on a clock tree's dummy load
        directions = design["modules"].get(kind, {}).get("ports", {})
        open_outputs = [pin for pin in missing if directions.get(pin, {}).get("direction") == "output"]
        missing = [pin for pin in missing if pin not in open_outputs]
        if missing or extra:
            raise SystemExit(f"error: {kind} pins differ from the kit (missing {missing}, extra {extra})")
        nodes = []
        for pin in pins:
            if pin in POWER:
                nodes.append(pin)
            elif pin in open_outputs:
                nodes.append(names.setdefault(f"open{index}_{pin}", f"open{index}_{pin}"))
            else:
                bits = connections[pin]
                if len(bits) != 1:
                    raise SystemExit(f"error: {kind}.{pin} is {len(bits)} bits wide")
                nodes.append(node(bits[0]))
        counts[kind] = counts.get(kind, 0) + 1
        lines.append(f"X{index} {' '.join(nodes)} {kind}")

    # Check the node names are unique
    used = {}
    for bit, name in names.items():
        if used.setdefault(name.lower(), bit) != bit or name.upper() in POWER:
            raise SystemExit(f"error: node name {name} is used twice")

    with open(args.output, "w") as handle:
        handle.write(f"* {args.name}: {args.top} mapped onto sg13g2_stdcell\n")
        handle.write(f".subckt {args.name} {' '.join(ports)} {' '.join(POWER)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {args.name}\n")

    total = sum(counts.values())
    print(f"seq_netlist: {total} cells, {counts.get('sg13g2_dfrbpq_1', 0)} flops, written to {args.output}")


if __name__ == "__main__":
    sys.exit(main())
