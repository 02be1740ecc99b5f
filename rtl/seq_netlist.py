#!/usr/bin/env python3
# seq_wake SPICE netlist

import argparse
import json
import re
import sys

SUPPLIES = ("VDD", "VSS")
OUTPUT_PINS = ("X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO")


def read_kit_ports(path):
    ports = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    return ports


def spice_name(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name.lstrip("\\").strip())
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    names = {}

    # Name port bits first, then public wires, then the rest
    for port, info in module["ports"].items():
        for bit in info["bits"]:
            if isinstance(bit, int):
                names.setdefault(bit, spice_name(port))
    wires = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for wire, info in wires:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int):
                label = wire if len(bits) == 1 else f"{wire}_{index}"
                names.setdefault(bit, spice_name(label))

    # Keep the names unique
    used = {}
    for bit in sorted(names):
        label = names[bit]
        if label in used and used[label] != bit:
            label = f"{label}_n{bit}"
        used[label] = bit
        names[bit] = label
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="seq_wake")
    parser.add_argument("--command", default="rtl/seq_netlist.py")
    args = parser.parse_args()

    print(f"seq_netlist: reading {args.json}")
    with open(args.json) as source:
        design = json.load(source)
    if args.top not in design["modules"]:
        sys.exit(f"seq_netlist: no module {args.top} in {args.json}")
    module = design["modules"][args.top]
    kit_ports = read_kit_ports(args.kit_spice)
    print(f"seq_netlist: {len(kit_ports)} kit subcircuits in {args.kit_spice}")

    names = net_names(module)
    errors = []
    lines = []

    # Write one instance per cell in the kit's port order
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit_ports:
            errors.append(f"{cell_name}: {kind} is not a kit subcircuit")
            continue
        connections = cell["connections"]
        unknown = set(connections) - set(kit_ports[kind])
        if unknown:
            errors.append(f"{cell_name}: {kind} has no pin {sorted(unknown)}")
        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = connections.get(pin, [])
            if len(bits) > 1:
                errors.append(f"{cell_name}: pin {pin} is {len(bits)} bits wide")
                continue
            if not bits:
                if pin in OUTPUT_PINS:
                    nodes.append(f"{spice_name(cell_name)}_{pin}_open")
                    continue
                errors.append(f"{cell_name}: input {pin} is not connected")
                continue
            bit = bits[0]
            if not isinstance(bit, int):
                errors.append(f"{cell_name}: pin {pin} is tied to '{bit}', not to a tie cell")
                continue
            nodes.append(names[bit])
        lines.append(f"X{spice_name(cell_name)} {' '.join(nodes)} {kind}")

    if errors:
        for error in errors:
            print(f"seq_netlist: error: {error}", file=sys.stderr)
        sys.exit(1)

    # Check that every port reaches a cell
    port_names = []
    for port, info in module["ports"].items():
        if len(info["bits"]) != 1 or not isinstance(info["bits"][0], int):
            sys.exit(f"seq_netlist: port {port} is not a single wire")
        port_names.append(names[info["bits"][0]])
    for port in port_names:
        if not any(f" {port} " in f" {line} " for line in lines):
            sys.exit(f"seq_netlist: port {port} reaches no cell")

    with open(args.output, "w") as netlist:
        netlist.write(f"* {args.top}, generated from rtl/{args.top}.sv by {args.command}. Do not edit.\n")
        netlist.write("* Instances are sg13g2_stdcell cells in the port order of the kit's SPICE subcircuits.\n\n")
        netlist.write(f".subckt {args.top} {' '.join(port_names)} {' '.join(SUPPLIES)}\n")
        for line in lines:
            netlist.write(line + "\n")
        netlist.write(".ends\n")
    print(f"seq_netlist: wrote {len(lines)} instances to {args.output}")


if __name__ == "__main__":
    main()
