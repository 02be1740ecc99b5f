"""Ring-down of a common-mode kick into both outputs."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
from rfmeas import MeasError  # noqa: E402

NAME = "kick_post"


def swing(time, values, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasError(f"fewer than 10 points from {start * 1e9:g} to {stop * 1e9:g} ns")
    return float(np.ptp(values[window]))


def ring(time, drains, options):
    """Peak-to-peak just after the kick and over the last window, in volts."""
    first = swing(time, drains, options.kick_ns * 1e-9 + 0.2e-9, options.kick_ns * 1e-9 + options.window_ns * 1e-9)
    last = swing(time, drains, time[-1] - options.window_ns * 1e-9, time[-1])
    if first <= 0:
        raise MeasError("the kick moved nothing")
    return first, last


def measure(options):
    folder = rfmeas.folder(options.dir)
    figures = {}
    for run in range(options.runs):
        table = rfmeas.read_table(folder / f"kick_{run}.txt", "time")
        time = rfmeas.uniform_time(table.scale)
        first, last = ring(time, table.real("drains"), options)
        rfmeas.progress(NAME, f"run {run}: drains {first * 1e3:.4g} mV peak-to-peak after the kick, "
                              f"{last * 1e3:.4g} mV at the end")
        figures[f"kick_mv_{run}"] = first * 1e3
        figures[f"ring_ratio_{run}"] = last / first

    # Take the kick out of the driven run by the same run without it
    names = (f"kick_{options.runs}.txt", f"kick_{options.runs + 1}.txt")
    kicked, still = (rfmeas.read_table(folder / name, "time") for name in names)
    if len(kicked.scale) != len(still.scale) or not np.allclose(kicked.scale, still.scale):
        raise MeasError(f"{names[0]} and {names[1]} do not share their time points")
    time = rfmeas.uniform_time(kicked.scale)
    first, last = ring(time, kicked.real("drains") - still.real("drains"), options)
    rfmeas.progress(NAME, f"driven: {first * 1e3:.4g} mV after the kick, {last * 1e3:.4g} mV at the end")
    figures["kick_mv_drive"] = first * 1e3
    figures["ring_ratio_drive"] = last / first
    figures["ring_ratio_max"] = max(value for key, value in figures.items() if key.startswith("ring_ratio"))
    return figures


def main():
    arguments = rfmeas.parser("Ring-down of the drains' common mode after a kick into both outputs.")
    arguments.add_argument("--runs", type=int, default=4,
                           help="undriven runs, kick_N.txt; the next two are the driven run and the same without the kick")
    arguments.add_argument("--kick-ns", type=float, default=20.0, help="time of the kick in ns")
    arguments.add_argument("--window-ns", type=float, default=5.0, help="length of each window in ns")
    options = arguments.parse_args()
    rfmeas.run(NAME, lambda: measure(options))


if __name__ == "__main__":
    main()
