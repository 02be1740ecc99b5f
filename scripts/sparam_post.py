"""Differential S-parameter figures."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
from rfmeas import MeasError  # noqa: E402

NAME = "sparam_post"


def read_runs(folder, suffix=""):
    """Frequency, the forward run and S11, S21, S12, S22 of fwd.txt and rev.txt (or fwd_SUFFIX.txt and so on)."""
    names = (f"fwd{suffix}.txt", f"rev{suffix}.txt")
    forward, reverse = (rfmeas.read_table(Path(folder) / name, "frequency") for name in names)
    frequency = forward.scale
    if len(reverse.scale) != len(frequency) or not np.allclose(reverse.scale, frequency, rtol=1e-9, atol=0):
        raise MeasError(f"{names[0]} and {names[1]} do not hold the same frequency points in {folder}")
    return frequency, forward, rfmeas.two_port((forward.complex("v1"), forward.complex("v2")),
                                               (reverse.complex("v1"), reverse.complex("v2")))


def measure(arguments):
    folder = rfmeas.folder(arguments.dir)

    # Read both runs
    frequency, forward, (s11, s21, s12, s22) = read_runs(folder)
    rfmeas.progress(NAME, f"read {len(frequency)} points, {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")

    top = forward.complex("vop")
    bottom = forward.complex("von")

    # Take the band figures
    low, high = arguments.band
    band = rfmeas.in_range(frequency, low, high, minimum=3)
    s21_db = rfmeas.db(np.abs(s21))
    s11_db = rfmeas.db(np.abs(s11))
    rfmeas.progress(NAME, f"band {low / 1e9:g} to {high / 1e9:g} GHz holds {np.count_nonzero(band)} points")

    # Check stability over the wide range
    wide = stability_range(frequency, arguments)
    k, delta = rfmeas.rollett(s11[wide], s21[wide], s12[wide], s22[wide])

    # Measure the balance at the centre
    if np.any(bottom == 0):
        raise MeasError("von is zero, so the balance of the halves is undefined")
    ratio = top / bottom
    magnitude_db = rfmeas.db(np.abs(ratio))
    phase = np.unwrap(np.angle(ratio))
    phase_deg = np.degrees(rfmeas.at_frequency(frequency, phase, arguments.f0))
    phase_error = 180 - (180 - (phase_deg - 180)) % 360

    return {
        "s21_min_db": s21_db[band].min(),
        "s11_max_db": s11_db[band].max(),
        "k_min": k.min(),
        "delta_max": delta.max(),
        "s21_db_5g25": rfmeas.at_frequency(frequency, s21_db, arguments.f0),
        "imbalance_db": rfmeas.at_frequency(frequency, magnitude_db, arguments.f0),
        "phase_error_deg": phase_error,
    }


def stability_range(frequency, arguments):
    low, high = arguments.stab
    if frequency[0] > low * 1.01 or frequency[-1] < high * 0.99:
        raise MeasError(f"the sweep ({frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz) does not cover "
                        f"{low / 1e9:g} to {high / 1e9:g} GHz")
    return rfmeas.in_range(frequency, low, high, minimum=2)


def measure_common(arguments):
    """Least K and greatest |Delta| of the common-mode runs fwd_N.txt and rev_N.txt, N from 0."""
    folder = rfmeas.folder(arguments.dir)
    figures = {}
    for run in range(arguments.runs):
        frequency, _, (s11, s21, s12, s22) = read_runs(folder, f"_{run}")
        wide = stability_range(frequency, arguments)
        k, delta = rfmeas.rollett(s11[wide], s21[wide], s12[wide], s22[wide])
        worst = np.argmin(k)
        rfmeas.progress(NAME, f"run {run}: K {k.min():.4g} at {frequency[wide][worst] / 1e9:.3g} GHz, "
                              f"|Delta| {delta.max():.4g}, |S22| {np.abs(s22[wide]).max():.4g}")
        figures[f"k_min_{run}"] = k.min()
        figures[f"delta_max_{run}"] = delta.max()
        figures[f"s22_max_{run}"] = np.abs(s22[wide]).max()
    figures["k_min"] = min(figures[f"k_min_{run}"] for run in range(arguments.runs))
    figures["delta_max"] = max(figures[f"delta_max_{run}"] for run in range(arguments.runs))
    return figures


def main():
    arguments = rfmeas.parser("S-parameter figures from the fwd.txt and rev.txt AC runs.")
    arguments.add_argument("--common", type=int, default=0, metavar="RUNS", dest="runs",
                           help="read RUNS common-mode runs, fwd_N.txt and rev_N.txt, and print only stability")
    arguments.add_argument("--band", nargs=2, type=float, default=[5.15e9, 5.35e9], metavar=("LOW", "HIGH"),
                           help="operating band in Hz")
    arguments.add_argument("--stab", nargs=2, type=float, default=[0.1e9, 20e9], metavar=("LOW", "HIGH"),
                           help="range for the stability figures in Hz")
    arguments.add_argument("--f0", type=float, default=5.25e9, help="centre frequency in Hz")
    options = arguments.parse_args()
    if options.runs < 0:
        arguments.error("--common takes a count of runs")
    rfmeas.run(NAME, lambda: measure_common(options) if options.runs else measure(options))


if __name__ == "__main__":
    main()
