#!/usr/bin/env python3
"""Sequencer reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from rfmeas import progress  # noqa: E402

NAME = "seq_reset"
ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "seq_reset.sv"
NETLIST = ROOT / "build" / "seq_wake.v"
RTL = ROOT / "rtl" / "seq_wake.sv"
CELL_SPICE = ROOT / "build" / "seq_wake.sp"
KIT = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
KIT_FILES = ("sg13g2_stdcell.v", "sg13g2_udp.v")
PORTS = ["clk", "rst_n", "en", "bias_en", "casc_en", "ready"]
SUPPLIES = {"VDD", "VSS"}
SPECIFY_WARNING = "ifnone with an edge-sensitive path"
RESULT = re.compile(r"^seq_reset: result (\d+) unknown outputs in (\d+) samples", re.MULTILINE)
TIMEOUT_S = 600


class TestError(Exception):
    pass


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def output_folder(out):
    out = out or os.environ.get("SIGNOFF_DIR")
    if not out:
        raise TestError("give --out or set SIGNOFF_DIR")
    folder = Path(out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise TestError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    paths = [Path(pdk) / KIT / name for name in KIT_FILES]
    for path in paths:
        if not path.is_file():
            raise TestError(f"the kit's cell model {path} is missing")
    return paths


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise TestError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise TestError(f"{command[0]} did not finish in {TIMEOUT_S} s")
    Path(log).write_text(result.stdout + result.stderr)
    return result


def compile_bench(name, top, sources, program, log, options=()):
    """Compile with Icarus, reading the kit's cell models as libraries."""
    for source in sources:
        if not Path(source).is_file():
            hint = ", run make synth first" if Path(source) == NETLIST else ""
            raise TestError(f"{shown(source)} is missing{hint}")
    program.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(program), *options, *map(str, sources)]
    for model in kit_models():
        command += ["-l", str(model)]
    progress(name, f"iverilog on {', '.join(str(shown(source)) for source in sources)}, log in {log}")
    result = run(command, log)

    # Drop the warnings about the kit's specify blocks, which are not simulated
    for line in (result.stdout + result.stderr).splitlines():
        if SPECIFY_WARNING not in line:
            print(line, file=sys.stderr)
    if result.returncode != 0 or not program.is_file():
        raise TestError(f"iverilog failed (exit {result.returncode}), see {log}")


def simulate(name, program, log, label, options=()):
    """Run a compiled bench and pass on its own progress lines."""
    result = run(["vvp", "-n", str(program), *options], log)
    prefix = f"{name}: "
    for line in result.stdout.splitlines():
        if line.startswith(prefix):
            progress(name, f"{label}{line[len(prefix):]}")
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise TestError(f"vvp failed (exit {result.returncode}), see {log}")
    return result.stdout


def cell_netlist():
    """The seq_wake subcircuit that signoff hands over, as its ports and instances."""
    path = Path(os.environ.get("SIGNOFF_NETLIST") or CELL_SPICE)
    if not path.is_file():
        raise TestError(f"the cell netlist {path} is missing")
    ports, instances, inside = None, {}, False
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == "seq_wake":
            ports, inside = fields[2:], True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            instances[fields[0][1:]] = fields[-1]
    if ports is None:
        raise TestError(f"{path} holds no subcircuit seq_wake")
    if [port for port in ports if port not in SUPPLIES] != PORTS:
        raise TestError(f"seq_wake in {path} has the ports {' '.join(ports)}, not those the benches drive")
    return path, instances


def spice_name(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name.lstrip("\\").strip())
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def check_same_cell(path, instances):
    """Check that the netlist simulated here is the cell that signoff judges."""
    simulated = {spice_name(name): kind for kind, name in
                 re.findall(r"(?m)^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(", NETLIST.read_text())}
    if simulated != instances:
        differing = sorted(set(simulated.items()) ^ set(instances.items()))
        raise TestError(f"{shown(NETLIST)} and seq_wake in {path} differ in {len(differing)} instances "
                        f"(first {differing[0][0]}), run make synth")
    progress(NAME, f"{shown(NETLIST)} holds the same {len(instances)} kit cells as seq_wake in {path}")


def main():
    arguments = argparse.ArgumentParser(description="Counts the sequencer outputs left unknown by reset, "
                                                    "on the synthesised netlist and on the RTL, in Icarus.")
    arguments.add_argument("--out", help="folder for the compiled benches and logs (default: $SIGNOFF_DIR)")
    options = arguments.parse_args()

    try:
        folder = output_folder(options.out)

        # Check the netlist against the cell
        if not NETLIST.is_file():
            raise TestError(f"{shown(NETLIST)} is missing, run make synth first")
        check_same_cell(*cell_netlist())

        # Run the netlist and then the RTL
        total = 0
        for design, source in (("netlist", NETLIST), ("rtl", RTL)):
            program = folder / f"{NAME}_{design}.vvp"
            compile_bench(NAME, NAME, [BENCH, source], program, folder / f"{NAME}_{design}.iverilog.log")
            log = folder / f"{NAME}_{design}.log"
            found = RESULT.findall(simulate(NAME, program, log, f"{design}: "))
            if len(found) != 1:
                raise TestError(f"the {design} run printed {len(found)} result lines instead of one, see {log}")
            unknowns, samples = (int(value) for value in found[0])
            if samples == 0:
                raise TestError(f"the {design} run took no samples, see {log}")
            progress(NAME, f"{design}: {unknowns} unknown outputs")
            total += unknowns
    except TestError as error:
        print(f"{NAME}: error: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"unknowns = {total}")


if __name__ == "__main__":
    main()
