"""Merge the parallel fingers of an extracted netlist into its drawn units."""

import argparse
import json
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


def base(key, where):
    """The part of a device key that a schematic line shares: model, nets and length in nm."""
    model, drain, gate, source, bulk, length, _ = key
    return model, drain, gate, source, bulk, round(number(length, where) * 1e9, 3)


def read_units(lines):
    """Finger counts of the drawn units of each device, one schematic instance a unit."""
    units = {}
    for index, line in enumerate(lines, 1):
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or not MOS.match(fields[5]):
            continue
        where = f"schematic line {index}"
        key, _, fingers = parse_device(fields, where)
        units.setdefault(base(key, where), []).append(fingers)
    if not units:
        raise NetlistError("the schematic holds no MOS device")
    return units


def split(fingers, pool, where):
    """Deal the finger lines of one device into whole units taken from the front of pool."""
    groups, group, room = [], [], 0
    for finger in fingers:
        if room == 0:
            if not pool:
                raise NetlistError(f"{where}: more fingers than the schematic's units hold")
            room = pool.pop(0)
            group = []
            groups.append(group)
        if finger[1] > room:
            raise NetlistError(f"{where}: a line of {finger[1]} fingers does not fit a unit")
        group.append(finger)
        room -= finger[1]
    if room:
        raise NetlistError(f"{where}: the fingers end {room} short of a whole unit")
    return groups


def write_units(key, groups):
    model, drain, gate, source, bulk, length, kept = key
    lines = []
    for group in groups:
        values = {name: sum(finger[0][name] for finger in group) for name in SUMMED}
        sizes = " ".join(f"{name}={values[name]:.6g}" for name in SUMMED)
        extra = "".join(f" {name}={value}" for name, value in kept)
        # Magic adds none of the gate overlap that pre_layout=0 takes out of the
        # kit's model, so each unit keeps it with pre_layout=1.
        lines.append(f"{group[0][2]} {drain} {gate} {source} {bulk} {model} l={length} "
                     f"ng={sum(finger[1] for finger in group)} {sizes}{extra} pre_layout=1")
    return lines


def merge(lines, schematic):
    """Return the netlist with the fingers of each drawn unit as one device."""
    units = read_units(schematic)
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
            pools = {key: list(counts) for key, counts in units.items()}
            for key in order:
                name = merged[key][0][2]
                pool = pools.get(base(key, name))
                if pool is None:
                    raise NetlistError(f"{name}: no schematic device has the nets {' '.join(key[1:5])} and l={key[5]}")
                others += write_units(key, split(merged[key], pool, name))
            left = [f"{' '.join(key[1:5])} ({len(pool)} units)" for key, pool in pools.items() if pool]
            if left:
                raise NetlistError(f"schematic units with no fingers drawn: {', '.join(left)}")
            merged, order = {}, []
        elif inside and fields and fields[0][0] in "Xx" and len(fields) > 5 and MOS.match(fields[5]):
            key, values, fingers = parse_device(fields, where)
            if len({key[1], key[2], key[3], key[4]}) == 1:
                continue
            if key not in merged:
                merged[key] = []
                order.append(key)
            merged[key].append((values, fingers, fields[0]))
            continue
        others.append(line)
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    return others


def read_strap(path):
    try:
        strap = json.loads(path.read_text())
        figures = {part: (float(strap[part]["r_ohm"]), float(strap[part]["l_h"])) for part in ("side", "cap")}
        return figures, strap["generator"]
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{path} is not a strap estimate: {error}") from None


def add_strap(lines, net, figures, scale, inductance):
    """Feed the gates on net through the lumped strap: one branch a side from a meeting node to the cap."""
    header = lines[0].split() if lines else []
    ports = set(header[2:]) if header[:1] == [".subckt"] else set()
    if not ports:
        raise NetlistError("the strap goes into a netlist that starts with its .subckt line")
    out, sides = [], []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and MOS.match(fields[5]) and fields[2] == net:
            side = [node for node in (fields[1], fields[3]) if node in ports]
            if len(side) != 1:
                raise NetlistError(f"{fields[0]}: a gate on {net} needs one channel terminal on a port")
            fields[2] = f"{net}_{side[0]}"
            sides.append(side[0])
            line = " ".join(fields)
        out.append(line)
    if not sides:
        raise NetlistError(f"no device has its gate on {net}")
    meet = f"{net}_meet"
    branches = [("cap", net, meet, figures["cap"])]
    branches += [(side, meet, f"{net}_{side}", figures["side"]) for side in sorted(set(sides))]
    strap = []
    for name, a, b, (ohms, henries) in branches:
        if inductance and henries > 0:
            strap += [f"Rstrap_{name} {a} strap_{name} {ohms * scale:.6g}",
                      f"Lstrap_{name} strap_{name} {b} {henries * scale:.6g}"]
        else:
            strap.append(f"Rstrap_{name} {a} {b} {ohms * scale:.6g}")
    end = max(index for index, line in enumerate(out) if line.split()[:1] == [".ends"])
    return out[:end] + strap + out[end:]


def main():
    arguments = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted netlist "
                                                    "into the units that the schematic lists.")
    arguments.add_argument("netlist", type=Path)
    arguments.add_argument("output", type=Path)
    arguments.add_argument("--schematic", type=Path, required=True, help="one instance a drawn unit")
    arguments.add_argument("--strap", type=Path, help="lumped strap estimate written by the layout script")
    arguments.add_argument("--strap-net", default="casc_gate")
    arguments.add_argument("--strap-scale", type=float, default=1.0, help="times the estimate; 0 leaves it out")
    arguments.add_argument("--inductance", action="store_true", help="put the strap's inductance in too")
    options = arguments.parse_args()
    texts = {}
    for role in ("netlist", "schematic"):
        path = getattr(options, role)
        try:
            texts[role] = path.read_text().splitlines()
        except OSError as error:
            print(f"merge_fingers: cannot read {path}: {error.strerror}", file=sys.stderr)
            sys.exit(1)
    lines = texts["netlist"]
    try:
        result = merge(lines, texts["schematic"])
        note = ""
        if options.strap and options.strap_scale > 0:
            figures, generator = read_strap(options.strap)
            body = [line for line in result if not line.startswith("*")]
            result = add_strap(body, options.strap_net, figures, options.strap_scale, options.inductance)
            parts = "resistance and inductance" if options.inductance else "resistance"
            note = (f"* {options.strap_net} strap, {parts} at {options.strap_scale:g} times the estimate in "
                    f"{options.strap.name}, written by {generator}\n")
    except NetlistError as error:
        print(f"merge_fingers: {options.netlist}: {error}", file=sys.stderr)
        sys.exit(1)
    before = sum(1 for line in lines if line[:1] in "Xx")
    after = sum(1 for line in result if line[:1] in "Xx")
    if after == 0:
        print(f"merge_fingers: {options.netlist} holds no device", file=sys.stderr)
        sys.exit(1)
    options.output.write_text(f"* merged by layout/merge_fingers.py from {options.netlist.name} into the units of "
                              f"{options.schematic.name}\n{note}" + "\n".join(result) + "\n")
    print(f"merge_fingers: {before} devices into {after}, written to {options.output}", file=sys.stderr)


if __name__ == "__main__":
    main()
