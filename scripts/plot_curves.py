#!/usr/bin/env python3
"""Plot device curves from the curves bench runs into a small PNG."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfmeas  # noqa: E402


def load(run, corner, name):
    path = os.path.join(run, corner, name)
    if not os.path.isfile(path):
        raise rfmeas.MeasError(f"{path} is missing; run make curves first")
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise rfmeas.MeasError(f"{path} is short or garbled")
    return header, data


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder holding one subfolder per corner")
    parser.add_argument("output")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    for corner in args.corners.split(","):
        print(f"plot_curves: {corner}", file=sys.stderr)
        _, lv = load(args.run, corner, "curves_lv.txt")
        _, hv = load(args.run, corner, "curves_hv.txt")
        style = styles.get(corner, "-")

        # density against gate voltage
        lv_density, hv_density = lv[:, 1] * 1e6, hv[:, 1] * 1e6
        keep_lv, keep_hv = lv_density > 0.5, hv_density > 0.5
        left.semilogx(lv_density[keep_lv], lv[keep_lv, 0], "C0" + style, label=f"lv {corner}")
        left.semilogx(hv_density[keep_hv], hv[keep_hv, 0] - 0.6, "C1" + style, label=f"hv {corner}")

        # gm/Id against density
        right.semilogx(lv_density[keep_lv], lv[keep_lv, 2], "C0" + style)
        right.semilogx(hv_density[keep_hv], hv[keep_hv, 2], "C1" + style)

    left.set_xlabel("drain current density (uA/um)")
    left.set_ylabel("Vgs (V)")
    left.legend(fontsize=6)
    left.grid(True, which="both", alpha=0.3)
    right.set_xlabel("drain current density (uA/um)")
    right.set_ylabel("gm/Id (1/V)")
    right.grid(True, which="both", alpha=0.3)
    for axis in (left, right):
        axis.set_xlim(0.5, 300)
    figure.suptitle("sg13_lv_nmos 0.13 um (Vds 0.6 V), sg13_hv_nmos 0.45 um (source at 0.6 V)", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plot_curves: wrote {args.output}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except rfmeas.MeasError as error:
        sys.exit(f"plot_curves: failed: {error}")
