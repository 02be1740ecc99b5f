#!/usr/bin/env python3
"""Sequencer bench around the chain model."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from seq_reset import ROOT, RTL, TestError, cell_netlist, compile_bench, output_folder, progress, simulate  # noqa: E402

NAME = "seq_tb"
BENCH = ROOT / "benches" / "seq_tb.sv"
RESULT = re.compile(r"^seq_tb: result (\d+) failures in (\d+) cases", re.MULTILINE)


def model_sources(folder, tables):
    top = folder / "trillium_model.sv"
    if not top.is_file():
        raise TestError(f"the chain model {top} is missing")
    if not tables.is_dir():
        raise TestError(f"the chain model's tables {tables} are missing")
    return sorted(folder.glob("*.sv"))


def main():
    arguments = argparse.ArgumentParser(description="Runs the self-checking sequencer bench on the RTL "
                                                    "and the chain model in Icarus, and counts its failures.")
    arguments.add_argument("--out", help="folder for the compiled bench and logs (default: $SIGNOFF_DIR)")
    arguments.add_argument("--model", default=str(ROOT / "model"), help="folder of the chain model's modules")
    arguments.add_argument("--tables", help="folder of the model's tables (default: MODEL/tables/tt)")
    options = arguments.parse_args()

    try:
        folder = output_folder(options.out)
        path, _ = cell_netlist()
        progress(NAME, f"seq_wake in {path} has the ports that the bench drives")

        # Compile the RTL from source, so a patched rtl/seq_wake.sv is what runs
        model = Path(options.model).resolve()
        tables = Path(options.tables).resolve() if options.tables else model / "tables" / "tt"
        sources = [BENCH, RTL, *model_sources(model, tables)]
        program = folder / f"{NAME}.vvp"
        compile_bench(NAME, NAME, sources, program, folder / f"{NAME}.iverilog.log",
                      [f'-DMODEL_TABLES="{tables}"'])

        # Run every case
        log = folder / f"{NAME}.log"
        found = RESULT.findall(simulate(NAME, program, log, ""))
        if len(found) != 1:
            raise TestError(f"the bench printed {len(found)} result lines instead of one, see {log}")
        failures, cases = (int(value) for value in found[0])
        if cases == 0:
            raise TestError(f"the bench ran no case, see {log}")
        progress(NAME, f"{failures} failures in {cases} cases")
    except TestError as error:
        print(f"{NAME}: error: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
