"""RF measurement helpers."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

MIN_SAMPLES_PER_CYCLE = 8
UNIFORM_TOLERANCE = 1e-3


class MeasError(Exception):
    pass


class Table:
    """Columns of one wrdata file, looked up by vector name."""

    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = names
        self.data = data
        self.scale = data[:, 0]

    def _columns(self, name):
        found = [index for index, column in enumerate(self.names) if column == name.lower()]
        if not found or found == [0]:
            known = ", ".join(sorted(set(self.names[1:])))
            raise MeasError(f"{self.path.name} has no vector '{name}' (it has {known})")
        return found

    def real(self, name):
        columns = self._columns(name)
        if len(columns) != 1:
            raise MeasError(f"vector '{name}' in {self.path.name} is complex, a real one was expected")
        return self.data[:, columns[0]]

    def complex(self, name):
        columns = self._columns(name)
        if len(columns) != 2:
            raise MeasError(f"vector '{name}' in {self.path.name} is real, a complex one was expected")
        return self.data[:, columns[0]] + 1j * self.data[:, columns[1]]


def read_table(path, scale, delimiter=None):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasError(f"cannot read {path}: {error.strerror}") from None
    lines = [(number, [field.strip() for field in line.split(delimiter)])
             for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise MeasError(f"{path} is empty")

    # Check the header
    _, names = lines[0]
    names = [name.lower() for name in names]
    if names[0] != scale:
        raise MeasError(f"{path} starts with '{names[0]}', not the scale '{scale}'")
    for name in set(names[1:]):
        columns = [index for index, column in enumerate(names) if column == name]
        if name == scale or len(columns) > 2 or columns[-1] - columns[0] != len(columns) - 1:
            raise MeasError(f"{path} has an unexpected header: vector '{name}' in columns {columns}")
    if len(lines) < 2:
        raise MeasError(f"{path} holds a header and no data")

    # Parse the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasError(f"{path} line {number}: {len(fields)} numbers, the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasError(f"{path} line {number}: not a number in '{' '.join(fields)}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise MeasError(f"{path}: {names[column]} is not finite at {scale} {data[row, 0]:g}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasError(f"{path}: the {scale} does not rise strictly")
    return Table(path, names, data)


def uniform_time(time):
    """Return the time points rebuilt on an exact grid, after checking that the step is uniform."""
    if len(time) < 3:
        raise MeasError(f"the record holds only {len(time)} time points")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(steps - step)) > UNIFORM_TOLERANCE * step:
        raise MeasError("the time step is not uniform; the bench must linearize before wrdata")
    return time[0] + step * np.arange(len(time))


def _segment(time, values, start, stop):
    low = np.searchsorted(time, start, side="right")
    high = np.searchsorted(time, stop, side="left")
    points = np.concatenate(([start], time[low:high], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[low:high], [np.interp(stop, time, values)]))
    return points, samples


def check_window(time, start, stop, f0):
    """Return the window, nudged inside the record by at most 1% of a step, or fail."""
    step = time[1] - time[0]
    slack = 0.01 * step
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasError(f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns lies outside the record "
                        f"({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")
    if step * f0 * MIN_SAMPLES_PER_CYCLE > 1 + 1e-9:
        raise MeasError(f"time step {step * 1e12:.3g} ps gives fewer than {MIN_SAMPLES_PER_CYCLE} samples a cycle")
    shift = min(0.0, time[-1] - stop) + max(0.0, time[0] - start)
    return start + shift, stop + shift


def phasor(time, values, f0, start, stop):
    """Complex amplitude at f0 over [start, stop], which must span whole cycles.

    The trapezoid rule runs over the samples inside the window plus interpolated end points,
    so the window need not fall on samples.
    """
    points, samples = _segment(time, values, start, stop)
    return 2 * np.trapezoid(samples * np.exp(-2j * np.pi * f0 * points), points) / (stop - start)


def mean(time, values, start, stop):
    points, samples = _segment(time, values, start, stop)
    return np.trapezoid(samples, points) / (stop - start)


def rising_edges(time, values, level):
    below = values < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def envelope(time, values, f0):
    """Amplitude at f0 over each whole cycle from the start of the record, with each cycle's end time."""
    period = 1 / f0
    count = int(math.floor((time[-1] - time[0]) * f0 + 1e-6))
    check_window(time, time[0], time[0] + period, f0)
    ends = time[0] + period * np.arange(1, count + 1)
    amplitudes = np.array([abs(phasor(time, values, f0, end - period, end)) for end in ends])
    return ends, amplitudes


def settling(ends, amplitudes, final, window_db):
    """Index of the last cycle whose amplitude lies outside final +- window_db."""
    if final <= 0:
        raise MeasError("the final amplitude is zero")
    with np.errstate(divide="ignore"):
        error = 20 * np.log10(amplitudes / final)
    outside = np.nonzero(np.abs(error) > window_db)[0]
    if not len(outside):
        raise MeasError(f"the envelope lies within {window_db:g} dB of its final level from the first cycle, "
                        "so the output was never off")
    return int(outside[-1])


def db(ratio):
    ratio = np.asarray(ratio, dtype=float)
    if np.any(ratio <= 0):
        raise MeasError("a zero amplitude or power cannot be expressed in dB")
    return 20 * np.log10(ratio)


# S-parameters

def two_port(forward, reverse):
    """S11, S21, S12, S22 from the port voltages of the two AC runs (1 V EMF behind each port's own impedance)."""
    return 2 * forward[0] - 1, 2 * forward[1], 2 * reverse[0], 2 * reverse[1] - 1


def rollett(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasError("S12*S21 is zero, so the Rollett factor is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    return k, np.abs(delta)


def in_range(frequency, low, high, minimum=1):
    """Mask of the points from low to high inclusive (to a float's rounding of the printed numbers)."""
    mask = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.count_nonzero(mask) < minimum:
        raise MeasError(f"only {np.count_nonzero(mask)} frequency points from {low / 1e9:g} to {high / 1e9:g} GHz, "
                        f"at least {minimum} are needed")
    return mask


def at_frequency(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasError(f"{target / 1e9:g} GHz lies outside the sweep "
                        f"({frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz)")
    return float(np.interp(target, frequency, values))


# Compression

def compression_point(pin_dbm, gain, drop=1.0):
    """Input power where the gain first falls `drop` dB below the first step's, and the step after it.

    The crossing is interpolated linearly in input power (dBm) between the two steps around it.
    """
    target = gain[0] - drop
    below = np.nonzero(gain <= target)[0]
    if not len(below):
        raise MeasError(f"the gain never falls {drop:g} dB below its first step ({gain[0]:.2f} dB, "
                        f"lowest {gain.min():.2f} dB at {pin_dbm[np.argmin(gain)]:.2f} dBm in)")
    index = int(below[0])
    before = index - 1
    slope = (pin_dbm[index] - pin_dbm[before]) / (gain[index] - gain[before])
    return pin_dbm[before] + (target - gain[before]) * slope, index


def interpolate_step(pin_dbm, index, target, values):
    """Linear interpolation in input power between step index-1 and step index."""
    before, after = index - 1, index
    fraction = (target - pin_dbm[before]) / (pin_dbm[after] - pin_dbm[before])
    return values[before] + fraction * (values[after] - values[before])


def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if np.any(watts <= 0):
        raise MeasError("a zero power cannot be expressed in dBm")
    return 10 * np.log10(watts / 1e-3)


# Command plumbing

def parser(description):
    arguments = argparse.ArgumentParser(description=description)
    arguments.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                           help="folder with the data files (default: $SIGNOFF_DIR)")
    return arguments


def terminations(arguments):
    """The source and load resistances that turn voltages into powers."""
    arguments.add_argument("--rs", type=float, default=100.0, help="source differential resistance in ohms")
    arguments.add_argument("--rl", type=float, default=100.0, help="load differential resistance in ohms")


def option_from_env(value, option, variable):
    if value is not None:
        return value
    try:
        return float(os.environ[variable])
    except (KeyError, ValueError):
        pass
    raise MeasError(f"give {option}, or set {variable} to a number")


def run(name, main):
    """Call main(), print its figures and turn a MeasError into a message and a non-zero exit."""
    try:
        figures = main()
    except MeasError as error:
        print(f"{name}: failed: {error}", file=sys.stderr)
        sys.exit(1)
    for key, value in figures.items():
        if isinstance(value, int):
            print(f"{key} = {value}")
        else:
            print(f"{key} = {round(float(value), 6) + 0.0:.6g}")


def folder(path):
    if not path:
        raise MeasError("give --dir or set SIGNOFF_DIR")
    path = Path(path)
    if not path.is_dir():
        raise MeasError(f"{path} is not a folder")
    return path


def progress(name, text):
    print(f"{name}: {text}", file=sys.stderr, flush=True)
