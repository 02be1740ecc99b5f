#!/usr/bin/env python3
"""Datasheet plots."""

import argparse
import io
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
import sparam_post  # noqa: E402
from rfmeas import MeasError  # noqa: E402

NAME = "datasheet_plots"
F0 = 5.25e9
BAND = (5.15e9, 5.35e9)
RUN_NAME = re.compile(r"(?P<corner>[A-Za-z0-9]+(?:_[A-Za-z0-9]+)*?)"
                      r"(?:_vdd_(?P<vdd>\d+(?:\.\d+)?))?(?:_sample_(?P<sample>\d+))?")
RESERVED = ("vdd", "sample", "temp")
SUPPLY_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
CURVE_COLUMNS = ("pin_dbm", "pout_dbm", "gain_db", "drv_gain_db", "pa_gain_db", "phase_deg")
PIXELS = (800, 500)
DPI = 100


@dataclass
class Run:
    corner: str
    vdd: float
    path: Path

    @property
    def label(self):
        return f"{self.corner}, {self.vdd:g} V"


def parse_run_name(name):
    """Corner, supply (None for the corner's own) and mismatch sample (None for nominal) of a run folder."""
    # Refuse a corner made of a sweep's words, because another sweep (temp) would otherwise pass as a corner
    match = RUN_NAME.fullmatch(name)
    if not match or set(match["corner"].split("_")) & set(RESERVED):
        raise MeasError(f"cannot read the run folder name '{name}' (CORNER, CORNER_vdd_X, CORNER_sample_N or "
                        "CORNER_vdd_X_sample_N)")
    vdd = match["vdd"]
    sample = match["sample"]
    return match["corner"], None if vdd is None else float(vdd), None if sample is None else int(sample)


def run_supply(path):
    """Stage supply of a run at the corner's own supply, from the deck that ran."""
    deck = path / "run.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise MeasError(f"cannot read {deck} for the supply: {error.strerror}") from None
    values = set(SUPPLY_LINE.findall(text))
    if len(values) != 1:
        raise MeasError(f"{deck} sets vdd {len(values)} different ways, one was expected")
    value = values.pop()
    try:
        return float(value)
    except ValueError:
        raise MeasError(f"{deck} sets vdd to '{value}', not a number") from None


def find_runs(runs, bench):
    """Nominal runs of one bench, one for each corner and supply; mismatch samples are left out."""
    folder = Path(runs) / "spec" / bench
    if not folder.is_dir():
        raise MeasError(f"{folder} is missing, so the run holds no {bench} bench")

    # Sort the run folders
    found = {}
    samples = 0
    for path in sorted(entry for entry in folder.iterdir() if entry.is_dir()):
        # Skip the band-edge runs, because the curves are drawn at the centre frequency
        if "_ftone_" in path.name:
            continue
        corner, vdd, sample = parse_run_name(path.name)
        if sample is not None:
            samples += 1
            continue
        named = vdd is not None
        if not named:
            vdd = run_supply(path)
        key = (corner, round(vdd, 6))
        if key not in found:
            found[key] = (path, named)
            continue

        # Keep one of two runs at the same corner and supply, the one named by its supply
        earlier, earlier_named = found[key]
        if earlier_named == named:
            raise MeasError(f"{earlier.name} and {path.name} in {folder} are both {corner} at {vdd:g} V")
        kept, dropped = (earlier, path) if earlier_named else (path, earlier)
        print(f"{NAME}: {bench}: {dropped.name} runs at the same supply as {kept.name}, so only {kept.name} "
              "is drawn", flush=True)
        found[key] = (kept, True)
    if not found:
        raise MeasError(f"{folder} holds no run at any corner" + (f", only {samples} mismatch samples" if samples
                                                                   else ""))
    if samples:
        print(f"{NAME}: {bench}: left out {samples} mismatch samples", flush=True)
    return [Run(corner, vdd, path) for (corner, vdd), (path, _) in sorted(found.items())]


def read_curve(path):
    """Columns of p1db_curve.csv as arrays, checked for numbers and a rising input power."""
    table = rfmeas.read_table(path, "step", delimiter=",")
    missing = [name for name in CURVE_COLUMNS if name not in table.names]
    if missing:
        raise MeasError(f"{path} has no column {', '.join(missing)}")
    if len(table.scale) < 2:
        raise MeasError(f"{path} holds fewer than 2 steps")
    curve = {name: table.real(name) for name in CURVE_COLUMNS}
    if np.any(np.diff(curve["pin_dbm"]) <= 0):
        raise MeasError(f"{path}: pin_dbm does not rise from step to step")
    return curve


def read_sparam(path):
    """Frequency and differential S21 and S11 in dB, from the fwd.txt and rev.txt of one run."""
    frequency, _, (s11, s21, _, _) = sparam_post.read_runs(path)
    return frequency, rfmeas.db(np.abs(s21)), rfmeas.db(np.abs(s11))


def read_wake(path, f0=F0):
    """Time, en, ready and the output envelope with its cycle end times, from func.txt."""
    table = rfmeas.read_table(path / "func.txt", "time")
    time = rfmeas.uniform_time(table.scale)
    enable, ready, output = (table.real(name) for name in ("en", "ready", "vout"))
    ends, amplitudes = rfmeas.envelope(time, output, f0)
    return {"time": time, "en": enable, "ready": ready, "ends": ends, "envelope": amplitudes}


def load(runs, bench, reader):
    """Read every nominal run of a bench, naming the folders as they are read."""
    data = []
    for run in find_runs(runs, bench):
        data.append((run, reader(run.path)))
        print(f"{NAME}: read {run.path} ({run.label})", flush=True)
    return data


# Drawing

def corner_colours(*groups):
    corners = sorted({run.corner for group in groups for run, _ in group})
    return {corner: f"C{index % 10}" for index, corner in enumerate(corners)}


def supply_styles(*groups):
    supplies = sorted({run.vdd for group in groups for run, _ in group})
    styles = ("-", "--", ":", "-.")
    return {vdd: styles[index % len(styles)] for index, vdd in enumerate(supplies)}


def new_figure(plt, rows, columns, **options):
    return plt.subplots(rows, columns, figsize=(PIXELS[0] / DPI, PIXELS[1] / DPI), dpi=DPI, **options)


def save(plt, figure, path):
    from PIL import Image

    # Store the picture with a palette of 256 colours, which keeps eight curves with markers under 100 kB
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)
    print(f"{NAME}: wrote {path} ({path.stat().st_size / 1024:.0f} kB)", flush=True)


def plot_sparam(plt, data, colours, path):
    figure, (s21_axis, s11_axis) = new_figure(plt, 1, 2, sharex=True)
    for run, (frequency, s21_db, s11_db) in data:
        s21_axis.plot(frequency / 1e9, s21_db, color=colours[run.corner], label=run.label)
        s11_axis.plot(frequency / 1e9, s11_db, color=colours[run.corner], label=run.label)
    for axis, title in ((s21_axis, "S21, differential"), (s11_axis, "S11, differential")):
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.8", label="5.15 to 5.35 GHz")
        axis.set_xlim(0, 20)
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(f"{title.split(',')[0]} (dB)")
        axis.set_title(title, fontsize=10)
        axis.grid(True, alpha=0.3)
    s21_axis.set_ylim(bottom=max(s21_axis.get_ylim()[0], -40))
    s11_axis.legend(fontsize=7)
    save(plt, figure, path)


def plot_compression(plt, data, colours, styles, path):
    figure, axes = new_figure(plt, 2, 2, sharex=True)
    panels = (("pout_dbm", "output power (dBm)"), ("gain_db", "gain (dB)"),
              ("drv_gain_db", "driver gain (dB)"), ("pa_gain_db", "power stage gain (dB)"))
    for axis, (column, title) in zip(axes.flat, panels):
        for run, curve in data:
            axis.plot(curve["pin_dbm"], curve[column], styles[run.vdd], color=colours[run.corner], marker=".",
                      markersize=3, label=run.label)
        axis.set_ylabel(title)
        axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("available input power (dBm)")
    axes[0, 0].legend(fontsize=7)
    save(plt, figure, path)


def plot_am_pm(plt, data, colours, styles, path):
    figure, axis = new_figure(plt, 1, 1)
    for run, curve in data:
        axis.plot(curve["pin_dbm"], curve["phase_deg"], styles[run.vdd], color=colours[run.corner], marker=".",
                  markersize=4, label=run.label)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("output phase change (deg)")
    axis.set_title("AM-PM at 5.25 GHz, relative to the lowest input power", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(plt, figure, path)


def plot_wake(plt, data, colours, path):
    figure, (envelope_axis, logic_axis) = new_figure(plt, 2, 1, sharex=True, height_ratios=(3, 2))
    for run, wake in data:
        colour = colours[run.corner]
        envelope_axis.plot(wake["ends"] * 1e9, wake["envelope"] * 1e3, color=colour, label=run.label)
        logic_axis.plot(wake["time"] * 1e9, wake["en"], "--", color=colour, linewidth=1)
        logic_axis.plot(wake["time"] * 1e9, wake["ready"], "-", color=colour, linewidth=1)
    envelope_axis.set_ylabel("output envelope (mV)")
    envelope_axis.set_title("Wake-up with a small tone at 5.25 GHz", fontsize=10)
    envelope_axis.legend(fontsize=7)
    logic_axis.plot([], [], "--", color="0.3", label="en")
    logic_axis.plot([], [], "-", color="0.3", label="ready")
    logic_axis.set_ylabel("en, ready (V)")
    logic_axis.set_xlabel("time (ns)")
    logic_axis.legend(fontsize=7, loc="center right")
    for axis in (envelope_axis, logic_axis):
        axis.grid(True, alpha=0.3)
    save(plt, figure, path)


def main():
    arguments = argparse.ArgumentParser(description="Datasheet plots from the run folders of one sign-off run.")
    arguments.add_argument("runs", help="folder holding spec/BENCH/RUN, as make signoff leaves it")
    arguments.add_argument("--out", default="doc", help="folder for the PNG files")
    options = arguments.parse_args()
    out = Path(options.out)

    # Read every bench before drawing, so a failure leaves the old plots alone
    try:
        if not Path(options.runs).is_dir():
            raise MeasError(f"{options.runs} is not a folder; run make signoff first")
        sparam = load(options.runs, "sparam", read_sparam)
        compression = load(options.runs, "p1db", lambda path: read_curve(path / "p1db_curve.csv"))
        wake = load(options.runs, "func", read_wake)
        if not out.is_dir():
            raise MeasError(f"{out} is not a folder")
    except MeasError as error:
        print(f"{NAME}: failed: {error}", file=sys.stderr)
        sys.exit(1)

    # Draw the plots
    try:
        import matplotlib
    except ImportError:
        print(f"{NAME}: failed: matplotlib is missing (python3 -m pip install matplotlib)", file=sys.stderr)
        sys.exit(1)
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = corner_colours(sparam, compression, wake)
    styles = supply_styles(compression)
    plot_sparam(plt, sparam, colours, out / "sparam.png")
    plot_compression(plt, compression, colours, styles, out / "compression.png")
    plot_am_pm(plt, compression, colours, styles, out / "am_pm.png")
    plot_wake(plt, wake, colours, out / "wakeup.png")


if __name__ == "__main__":
    main()
