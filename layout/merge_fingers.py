"""Merge the parallel fingers of an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(sg13_(lv|hv)_(nmos|pmos))$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    try:
        return float(match.group(1)) * SCALE[match.group(2)]
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a number") from None


def parse_device(fields, where):
    """Nets, model and parameters of one MOS line; drain and source ordered by name."""
    if len(fields) < 6:
        raise NetlistError(f"{where}: a MOS line needs four nets, a model and its sizes")
    drain, gate, source, bulk, model = fields[1:6]
    parameters = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"{where}: '{field}' is not a name=value parameter")
        parameters[name.lower()] = value
    for name in ("w", "l"):
        if name not in parameters:
            raise NetlistError(f"{where}: the device has no {name}")
    values = {name: number(parameters.get(name, "0"), where) for name in SUMMED}
    fingers = int(number(parameters.get("ng", "1"), where))
    if source < drain:
        drain, source = source, drain
        values = {SWAPPED.get(name, name): value for name, value in values.items()}
    kept = tuple(sorted((name, value) for name, value in parameters.items()
                        if name not in SUMMED + ("l", "ng", "pre_layout")))
    key = (model, drain, gate, source, bulk, parameters["l"], kept)
    return key, values, fingers


def merge(lines):
    """Return the netlist with each set of parallel MOS fingers as one device."""
    merged, order, others = {}, [], []
    inside = False
    for index, line in enumerate(lines, 1):
        where = f"line {index}"
        fields = line.split()
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not expected in an extracted netlist")
        if fields and fields[0].lower() == ".subckt":
            inside = True
        elif fields and fields[0].lower() == ".ends":
            inside = False
            # Write each device with pre_layout=1. Magic adds none of the gate overlap
            # that pre_layout=0 takes out of the kit's model, so the model must keep it.
            for key in order:
                model, drain, gate, source, bulk, length, kept = key
                values, fingers, name = merged[key]
                sizes = " ".join(f"{name_}={values[name_]:.6g}" for name_ in SUMMED)
                extra = "".join(f" {name_}={value}" for name_, value in kept)
                others.append(f"{name} {drain} {gate} {source} {bulk} {model} l={length} ng={fingers} "
                              f"{sizes}{extra} pre_layout=1")
            merged, order = {}, []
        elif inside and fields and fields[0][0] in "Xx" and len(fields) > 5 and MOS.match(fields[5]):
            key, values, fingers = parse_device(fields, where)
            if len({key[1], key[2], key[3], key[4]}) == 1:
                continue
            if key in merged:
                total, count, name = merged[key]
                merged[key] = ({n: total[n] + values[n] for n in SUMMED}, count + fingers, name)
            else:
                merged[key] = (values, fingers, fields[0])
                order.append(key)
            continue
        others.append(line)
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    return others


def main():
    arguments = argparse.ArgumentParser(description="Merge parallel MOS fingers of an extracted netlist.")
    arguments.add_argument("netlist", type=Path)
    arguments.add_argument("output", type=Path)
    options = arguments.parse_args()
    try:
        lines = options.netlist.read_text().splitlines()
    except OSError as error:
        print(f"merge_fingers: cannot read {options.netlist}: {error.strerror}", file=sys.stderr)
        sys.exit(1)
    try:
        result = merge(lines)
    except NetlistError as error:
        print(f"merge_fingers: {options.netlist}: {error}", file=sys.stderr)
        sys.exit(1)
    before = sum(1 for line in lines if line[:1] in "Xx")
    after = sum(1 for line in result if line[:1] in "Xx")
    if after == 0:
        print(f"merge_fingers: {options.netlist} holds no device", file=sys.stderr)
        sys.exit(1)
    options.output.write_text("* merged by layout/merge_fingers.py from " + options.netlist.name + "\n"
                              + "\n".join(result) + "\n")
    print(f"merge_fingers: {before} devices into {after}, written to {options.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
