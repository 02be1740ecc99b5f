#!/usr/bin/env python3
# seq_wake through the kit's OpenROAD flow

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow_reports  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "seq_wake.sdc"
TIMING_TCL = ROOT / "flow" / "timing.tcl"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
PLATFORM = "ihp-sg13g2"


def fail(message):
    print(f"seq_flow: error: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name, "")
    if not value or not Path(value).is_dir():
        fail(f"${name} is not set to a folder")
    return Path(value)


def run(command, log, cwd, extra=None):
    env = dict(os.environ, **(extra or {}))
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description="Run seq_wake through ORFS and print its figures.")
    parser.add_argument("--out", help="work folder when $SIGNOFF_DIR is not set")
    args = parser.parse_args()

    # Check the tools and the work folder
    flow_home = environment("FLOW_HOME")
    pdk_root = environment("PDK_ROOT")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found on PATH")
    out = os.environ.get("SIGNOFF_DIR") or args.out
    if not out:
        fail("no work folder: set $SIGNOFF_DIR or give --out")
    work = Path(out).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run the flow from RTL to the routed design
    print(f"seq_flow: ORFS from rtl/seq_wake.sv to routing in {work}", flush=True)
    start = time.monotonic()
    before = os.times()
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}", "FLOW_VARIANT=base", "NUM_CORES=2", "route"],
        work / "flow.log", cwd=work)
    after = os.times()
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    print(f"seq_flow: flow done, {time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU", flush=True)

    # Time each corner with its library alone
    platform = flow_home / "platforms" / PLATFORM
    results = work / "results" / PLATFORM / "seq_wake" / "base"
    slacks = {}
    for corner, library in CORNERS.items():
        print(f"seq_flow: timing the routed design at the {corner} corner", flush=True)
        report = work / f"timing_{corner}.rpt"
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(TIMING_TCL)],
            work / f"timing_{corner}.log", cwd=work, extra={
                "TECH_LEF": str(platform / "lef" / "sg13g2_tech.lef"),
                "SC_LEF": str(platform / "lef" / "sg13g2_stdcell.lef"),
                "CORNER_LIB": str(pdk_root / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / library),
                "ROUTED_ODB": str(results / "5_route.odb"),
                "SEQ_SDC": str(SDC),
                "RCX_RULES": str(platform / "rcx_patterns.rules"),
                "SPEF_FILE": str(work / f"seq_wake_{corner}.spef"),
                "TIMING_REPORT": str(report),
            })
        slacks[corner] = flow_reports.worst_slack(report)

    # Count the routing violations
    reports = work / "reports" / PLATFORM / "seq_wake" / "base"
    logs = work / "logs" / PLATFORM / "seq_wake" / "base"
    violations = flow_reports.route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")

    # Print the figures
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except flow_reports.ReportError as error:
        fail(str(error))
