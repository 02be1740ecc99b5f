"""Measurement script tests."""

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import rfmeas  # noqa: E402
from rfmeas import MeasError  # noqa: E402

F0 = 5.25e9


# Data files in wrdata's format

def write_table(path, scale, columns):
    names, values = [scale[0]], [scale[1]]
    for name, data in columns:
        if np.iscomplexobj(data):
            names += [name, name]
            values += [data.real, data.imag]
        else:
            names.append(name)
            values.append(data)
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in np.column_stack(values)]
    Path(path).write_text("\n".join(lines) + "\n")


def run_command(script, folder, *options, environment=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), **(environment or {}))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / script), *map(str, options)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def expect_failure(script, folder, text, *options, environment=None):
    code, figures, errors = run_command(script, folder, *options, environment=environment)
    assert code != 0, f"{script} passed with {figures}"
    assert not figures
    assert text in errors, errors


# S-parameter benches

def frequency_grid(low=0.1e9, high=20.02e9, step=0.04e9):
    # Run past 20 GHz by default and keep 5.25 GHz between two points
    return low + step * np.arange(round((high - low) / step) + 1)


def write_two_port(folder, frequency, s11, s21, s12, s22, ratio=-1.0):
    """Write fwd.txt and rev.txt for a 2-port between 100 ohm ports; ratio is vop/von."""
    ones = np.ones_like(frequency, dtype=complex)
    s11, s21, s12, s22 = (value * ones for value in (s11, s21, s12, s22))
    top = s21 / 2 * np.exp(0.3j)
    write_table(folder / "fwd.txt", ("frequency", frequency),
                [("v1", (s11 + 1) / 2), ("v2", s21 / 2), ("vop", top), ("von", top / ratio)])
    write_table(folder / "rev.txt", ("frequency", frequency), [("v1", s12 / 2), ("v2", (s22 + 1) / 2)])


def balance(imbalance_db, phase_error_deg):
    return 10 ** (imbalance_db / 20) * np.exp(1j * np.radians(180 + phase_error_deg))


def test_series_resistor(tmp_path):
    resistance = 100.0
    s11 = resistance / (resistance + 200)
    s21 = 200 / (resistance + 200)
    write_two_port(tmp_path, frequency_grid(), s11, s21, s21, s11)
    code, figures, errors = run_command("sparam_post.py", tmp_path)
    assert code == 0, errors
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-5)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-5)
    assert figures["s21_db_5g25"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-5)
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-5)
    assert figures["delta_max"] == pytest.approx(1 / 3, abs=1e-5)
    assert figures["imbalance_db"] == pytest.approx(0, abs=1e-5)
    assert figures["phase_error_deg"] == pytest.approx(0, abs=1e-4)


def test_matched_attenuator(tmp_path):
    # A matched 6 dB pad has K = (1 + a^4) / (2 a^2) and |Delta| = a^2
    write_two_port(tmp_path, frequency_grid(), 1e-9, 0.5, 0.5, 1e-9)
    code, figures, errors = run_command("sparam_post.py", tmp_path)
    assert code == 0, errors
    assert figures["k_min"] == pytest.approx(2.125, abs=1e-5)
    assert figures["delta_max"] == pytest.approx(0.25, abs=1e-5)
    assert figures["s11_max_db"] < -100


@pytest.mark.parametrize("slope, imbalance_db, phase_error_deg", [
    (1, 0.3, 7.0), (-1, -0.4, -12.0), (1, 0.0, 179.0), (-1, 0.0, -179.0)])
def test_sparam_worst_ends(tmp_path, slope, imbalance_db, phase_error_deg):
    frequency = frequency_grid()
    ghz = frequency / 1e9
    s21 = 10 ** ((-6 + slope * 0.2 * (ghz - 5.25)) / 20)
    s11 = 0.1 * 10 ** (-slope * 0.2 * (ghz - 5.25) / 20) * np.exp(1j * ghz)
    write_two_port(tmp_path, frequency, s11, s21, s21, s11, balance(imbalance_db, phase_error_deg))

    # Work out the expected figures independently
    band = (ghz > 5.15) & (ghz < 5.35)
    wide = ghz <= 20
    delta = np.abs(s11 * s11 - s21 * s21)[wide]
    k = (1 - 2 * np.abs(s11[wide]) ** 2 + delta ** 2) / (2 * s21[wide] ** 2)
    edge = 0 if slope > 0 else -1
    worst = len(k) - 1 if slope > 0 else 0
    assert np.argmin(k) == worst and np.argmax(delta) == worst

    code, figures, errors = run_command("sparam_post.py", tmp_path)
    assert code == 0, errors
    assert figures["s21_min_db"] == pytest.approx(-6 + slope * 0.2 * (ghz[band][edge] - 5.25), abs=1e-5)
    assert figures["s11_max_db"] == pytest.approx(-20 - slope * 0.2 * (ghz[band][edge] - 5.25), abs=1e-5)
    assert figures["s21_db_5g25"] == pytest.approx(-6, abs=1e-5)
    assert figures["k_min"] == pytest.approx(k.min(), rel=1e-5)
    assert figures["delta_max"] == pytest.approx(delta.max(), rel=1e-5)
    assert figures["imbalance_db"] == pytest.approx(imbalance_db, abs=1e-5)
    assert figures["phase_error_deg"] == pytest.approx(phase_error_deg, abs=1e-4)


def test_sparam_band_edges_inclusive(tmp_path):
    # Place the lowest S21 exactly on the upper band edge
    frequency = frequency_grid(step=0.05e9)
    s21 = np.where(np.isclose(frequency, 5.35e9), 0.25, 0.5)
    write_two_port(tmp_path, frequency, 0.1, s21, 0.01, 0.1)
    code, figures, errors = run_command("sparam_post.py", tmp_path)
    assert code == 0, errors
    assert figures["s21_min_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-5)


def break_file(name, action):
    def apply(folder):
        path = folder / name
        lines = path.read_text().splitlines()
        if action == "delete":
            path.unlink()
        elif action == "empty":
            path.write_text("")
        elif action == "header":
            path.write_text(lines[0] + "\n")
        elif action == "garble":
            lines[50] = lines[50].replace("e-", "x-", 1).replace("e+", "x+", 1)
            path.write_text("\n".join(lines))
        elif action == "nan":
            fields = lines[50].split()
            fields[2] = "nan"
            lines[50] = " ".join(fields)
            path.write_text("\n".join(lines))
        elif action == "short":
            lines[50] = " ".join(lines[50].split()[:-1])
            path.write_text("\n".join(lines))
        elif action == "rename":
            path.write_text(lines[0].replace("vop", "vxx") + "\n" + "\n".join(lines[1:]))
    return apply


@pytest.mark.parametrize("damage, message", [
    (break_file("rev.txt", "delete"), "cannot read"),
    (break_file("fwd.txt", "empty"), "is empty"),
    (break_file("rev.txt", "header"), "no data"),
    (break_file("fwd.txt", "garble"), "not a number"),
    (break_file("rev.txt", "nan"), "not finite"),
    (break_file("fwd.txt", "short"), "numbers, the header names"),
    (break_file("fwd.txt", "rename"), "no vector 'vop'"),
])
def test_sparam_bad_files(tmp_path, damage, message):
    write_two_port(tmp_path, frequency_grid(), 0.1, 0.5, 0.01, 0.1)
    damage(tmp_path)
    expect_failure("sparam_post.py", tmp_path, message)


@pytest.mark.parametrize("low, high, step, message", [
    (0.1e9, 5.0e9, 0.05e9, "only 0 frequency points"),
    (0.1e9, 20e9, 0.1e9, "at least 3"),
    (1e9, 20e9, 0.05e9, "does not cover"),
    (0.1e9, 19e9, 0.05e9, "does not cover"),
])
def test_sparam_ranges_not_covered(tmp_path, low, high, step, message):
    # A 0.1 GHz grid puts only 5.2 and 5.3 GHz inside the band
    write_two_port(tmp_path, frequency_grid(low, high, step), 0.1, 0.5, 0.01, 0.1)
    expect_failure("sparam_post.py", tmp_path, message)


def test_sparam_mismatched_runs(tmp_path):
    write_two_port(tmp_path, frequency_grid(), 0.1, 0.5, 0.01, 0.1)
    forward = (tmp_path / "fwd.txt").read_text()
    write_two_port(tmp_path, frequency_grid(step=0.05e9), 0.1, 0.5, 0.01, 0.1)
    (tmp_path / "fwd.txt").write_text(forward)
    expect_failure("sparam_post.py", tmp_path, "same frequency points")


def test_sparam_real_where_complex(tmp_path):
    frequency = frequency_grid()
    write_two_port(tmp_path, frequency, 0.1, 0.5, 0.01, 0.1)
    flat = np.ones_like(frequency)
    write_table(tmp_path / "rev.txt", ("frequency", frequency), [("v1", 0.1 * flat), ("v2", 0.5 * flat)])
    expect_failure("sparam_post.py", tmp_path, "is real")


def test_missing_folder(tmp_path):
    expect_failure("sparam_post.py", tmp_path / "nothing", "is not a folder")


# Stepped-tone compression

STEP_NS = 4.0
CYCLES = 10
CURRENT_CTL = 1e-4
HV_REST = 2.5
HV_SWING = 1.0


def write_p1db(folder, gain_db, driver_db, stage_db, idd, pin0_dbm=-20.0, pin_step_db=1.0, step=5e-12, jitter=0.0,
               hv_order=(0, 1, 2, 3), phase_deg=None, source_phase_deg=None, f0=F0, extra=()):
    """Write p1db.txt with a known gain, output phase and source phase per step.

    The first half of each step carries wrong amplitudes, currents and phases, so only the last cycles may be used.
    """
    count = len(gain_db)
    time = step * np.arange(round(count * STEP_NS * 1e-9 / step) + 1)
    index = np.minimum((time / (STEP_NS * 1e-9)).astype(int), count - 1)
    settling = (time - index * STEP_NS * 1e-9) < STEP_NS * 1e-9 / 2
    omega = 2 * np.pi * f0

    pin = 1e-3 * 10 ** ((pin0_dbm + pin_step_db * np.arange(count)) / 10)
    source = np.sqrt(8 * 100 * pin)
    output = np.sqrt(2 * 100 * pin * 10 ** (np.asarray(gain_db) / 10))
    stage = output / 10 ** (np.asarray(stage_db) / 20)
    driver = stage / 10 ** (np.asarray(driver_db) / 20)
    wrong = np.where(settling, 1.5, 1.0)
    source_phase = np.radians(np.zeros(count) if source_phase_deg is None else np.asarray(source_phase_deg))
    phase = source_phase + np.radians(np.zeros(count) if phase_deg is None else np.asarray(phase_deg))
    source_angle = omega * time + source_phase[index]
    output_angle = omega * time + 2.0 + phase[index] + np.where(settling, 0.7, 0.0)

    columns = [
        ("vs", source[index] * np.cos(source_angle)),
        ("vdrv", 0.3 + wrong * driver[index] * np.cos(omega * time + 0.4)),
        ("vpa", stage[index] * np.cos(omega * time - 1.1)),
        ("vout", wrong * output[index] * (np.cos(output_angle) + 0.2 * np.cos(3 * omega * time))),
        ("idd", wrong * np.asarray(idd)[index] + 0.01 * np.cos(2 * omega * time)),
        ("ictl", CURRENT_CTL + 0 * time),
    ]
    columns += [(name, HV_REST + (HV_SWING + 0.1 * side) * (output[index] / output.max()) * np.cos(omega * time))
                for side, name in zip(hv_order, ("hv_drv_p", "hv_drv_n", "hv_pa_p", "hv_pa_n"))]
    columns += [(name, wave(omega * time)) for name, wave in extra]
    time = time + jitter * step * np.sin(np.arange(len(time)))
    write_table(folder / "p1db.txt", ("time", time), columns)
    return pin0_dbm + pin_step_db * np.arange(count)


def p1db_options(steps, *extra):
    return ["--step-ns", STEP_NS, "--steps", steps, "--measure-cycles", CYCLES, "--vdd", 2.5, "--vctl", 1.2, *extra]


def interpolate(x, x0, x1, y0, y1):
    return y0 + (x - x0) * (y1 - y0) / (x1 - x0)


@pytest.mark.parametrize("gain_db, crossing", [
    ([15.0, 15.3, 15.6, 15.2, 14.5, 13.8, 13.0, 12.0], 5),
    ([15.0, 14.8, 13.6, 14.2, 13.0, 12.0, 11.0, 10.0], 2),
])
def test_p1db_known_law(tmp_path, gain_db, crossing):
    steps = len(gain_db)
    driver_db = [8 + 0.2 * k for k in range(steps)]
    stage_db = [9 - 0.5 * k for k in range(steps)]
    idd = [0.02 + 0.002 * k for k in range(steps)]
    pin_dbm = write_p1db(tmp_path, gain_db, driver_db, stage_db, idd)

    # Work out the expected figures by hand
    before, after = crossing - 1, crossing
    ip1db = interpolate(gain_db[0] - 1, gain_db[before], gain_db[after], pin_dbm[before], pin_dbm[after])
    op1db = ip1db + gain_db[0] - 1
    pdc = interpolate(ip1db, pin_dbm[before], pin_dbm[after], 2.5 * idd[before], 2.5 * idd[after]) + 1.2 * CURRENT_CTL
    pae = 100 * (10 ** (op1db / 10) - 10 ** (ip1db / 10)) * 1e-3 / pdc

    code, figures, errors = run_command("p1db_post.py", tmp_path, *p1db_options(steps))
    assert code == 0, errors
    assert figures["ip1db_dbm"] == pytest.approx(ip1db, abs=1e-3)
    assert figures["op1db_dbm"] == pytest.approx(op1db, abs=1e-3)
    assert figures["gain_ss_db"] == pytest.approx(gain_db[0], abs=1e-3)
    assert figures["gain_max_db"] == pytest.approx(max(gain_db), abs=1e-3)
    change = interpolate(ip1db, pin_dbm[before], pin_dbm[after], 0.2 * before, 0.2 * after)
    assert figures["drv_gain_change_db"] == pytest.approx(change, abs=1e-3)
    assert figures["pa_gain_change_db"] == pytest.approx(-2.5 * change, abs=1e-3)
    assert figures["pdc_mw"] == pytest.approx(pdc * 1e3, rel=1e-4)
    assert figures["pae_pct"] == pytest.approx(pae, rel=1e-3)
    assert figures["steps_used"] == steps

    # Check the curve file
    with open(tmp_path / "p1db_curve.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["step"]) for row in rows] == list(range(steps))
    assert [float(row["gain_db"]) for row in rows] == pytest.approx(gain_db, abs=1e-3)
    assert [float(row["pin_dbm"]) for row in rows] == pytest.approx(pin_dbm, abs=1e-3)


@pytest.mark.parametrize("phase_deg", [
    -25.0 * np.arange(12),
    [0.0, 0.4, 1.1, 2.0, -3.5, -12.0, -30.0, -55.0, -80.0, -110.0, -140.0, -170.0],
])
def test_p1db_am_pm(tmp_path, phase_deg):
    # The first law runs past -180 degrees, so the column must be unwrapped, and the source turns from step to step
    gain_db = [15.0, 15.0, 14.9, 14.8, 14.6, 14.3, 14.0, 13.6, 13.0, 12.4, 11.6, 10.8]
    steps = len(gain_db)
    write_p1db(tmp_path, gain_db, [8] * steps, [9] * steps, [0.02] * steps, phase_deg=np.asarray(phase_deg) + 170,
               source_phase_deg=40.0 * np.arange(steps))

    code, figures, errors = run_command("p1db_post.py", tmp_path, *p1db_options(steps))
    assert code == 0, errors
    with open(tmp_path / "p1db_curve.csv") as handle:
        rows = list(csv.DictReader(handle))
    expected = np.asarray(phase_deg) - phase_deg[0]
    assert [float(row["phase_deg"]) for row in rows] == pytest.approx(expected, abs=0.01)
    assert [float(row["gain_db"]) for row in rows] == pytest.approx(gain_db, abs=1e-3)


@pytest.mark.parametrize("hv_order", [(0, 1, 2, 3), (3, 2, 1, 0), (1, 3, 0, 2)])
def test_p1db_hv_peak(tmp_path, hv_order):
    # The side with the largest swing carries the peak, wherever it stands
    gain_db = [15.0, 15.3, 15.6, 15.2, 14.5, 13.8, 13.0, 12.0]
    steps = len(gain_db)
    pin_dbm = write_p1db(tmp_path, gain_db, [8] * steps, [9] * steps, [0.02] * steps, hv_order=hv_order)
    output = np.sqrt(10 ** ((pin_dbm + np.array(gain_db)) / 10))
    peak = HV_REST + (HV_SWING + 0.3) * output / output.max()
    ip1db = interpolate(gain_db[0] - 1, gain_db[4], gain_db[5], pin_dbm[4], pin_dbm[5])
    expected = interpolate(ip1db, pin_dbm[4], pin_dbm[5], peak[4], peak[5])

    code, figures, errors = run_command("p1db_post.py", tmp_path, *p1db_options(steps))
    assert code == 0, errors
    assert figures["hv_vds_p1db_v"] == pytest.approx(expected, abs=6e-3)


def test_p1db_missing_hv_vector(tmp_path):
    write_p1db(tmp_path, [15.0, 14.5, 13.5, 12.0], [8] * 4, [9] * 4, [0.02] * 4)
    path = tmp_path / "p1db.txt"
    path.write_text(path.read_text().replace("hv_pa_n", "hv_pa_x", 1))
    expect_failure("p1db_post.py", tmp_path, "no vector 'hv_pa_n'", *p1db_options(4))


def test_p1db_smooth_law(tmp_path):
    # A soft limiter |Vout| = g |Vs| / sqrt(1 + (|Vs| / Vsat)^2) reaches 1 dB at a closed-form input
    steps = 41
    pin_dbm = -25 + 0.5 * np.arange(steps)
    source = np.sqrt(8 * 100 * 1e-3 * 10 ** (pin_dbm / 10))
    saturation = 0.5
    gain_db = 16 - 10 * np.log10(1 + (source / saturation) ** 2)
    write_p1db(tmp_path, gain_db, [8] * steps, [8] * steps, [0.02] * steps, pin0_dbm=-25, pin_step_db=0.5)

    target = 10 ** (0.1) * (1 + (source[0] / saturation) ** 2) - 1
    ip1db = 10 * np.log10(saturation ** 2 * target / (8 * 100 * 1e-3))
    code, figures, errors = run_command("p1db_post.py", tmp_path, *p1db_options(steps))
    assert code == 0, errors
    assert figures["ip1db_dbm"] == pytest.approx(ip1db, abs=0.02)
    assert figures["op1db_dbm"] == pytest.approx(ip1db + gain_db[0] - 1, abs=0.02)


def test_p1db_supplies_from_environment(tmp_path):
    gain_db = [15.0, 14.0, 13.0]
    write_p1db(tmp_path, gain_db, [8] * 3, [9] * 3, [0.02] * 3)
    options = ["--step-ns", STEP_NS, "--steps", 3, "--measure-cycles", CYCLES]
    code, figures, errors = run_command("p1db_post.py", tmp_path, *options,
                                        environment={"SIGNOFF_VDD": "2.5", "SIGNOFF_VCTL": "1.2"})
    assert code == 0, errors
    assert figures["pdc_mw"] == pytest.approx((2.5 * 0.02 + 1.2 * CURRENT_CTL) * 1e3, rel=1e-4)


def test_p1db_no_compression(tmp_path):
    gain_db = [15.0, 15.2, 14.6, 14.2, 14.1]
    write_p1db(tmp_path, gain_db, [8] * 5, [9] * 5, [0.02] * 5)
    expect_failure("p1db_post.py", tmp_path, "never falls 1 dB", *p1db_options(5))
    assert (tmp_path / "p1db_curve.csv").exists()


def test_p1db_small_signal_alone(tmp_path):
    gain_db = [15.0, 15.2, 14.6, 14.2, 14.1]
    write_p1db(tmp_path, gain_db, [8] * 5, [9] * 5, [0.02] * 5)
    code, figures, errors = run_command("p1db_post.py", tmp_path, *p1db_options(5, "--small-signal-alone"))
    assert code == 0, errors
    assert "never falls 1 dB" in errors
    assert set(figures) == {"gain_ss_db", "gain_max_db", "steps_used"}
    assert figures["gain_ss_db"] == pytest.approx(15.0, abs=0.02)
    assert figures["gain_max_db"] == pytest.approx(15.2, abs=0.02)


@pytest.mark.parametrize("options, jitter, message", [
    (p1db_options(5), 0.0, "outside the record"),
    (p1db_options(4, "--measure-cycles", 30), 0.0, "cannot hold 30 cycles"),
    (p1db_options(4, "--f0", 30e9), 0.0, "samples a cycle"),
    (p1db_options(4), 0.01, "not uniform"),
    (["--step-ns", STEP_NS, "--steps", 4, "--measure-cycles", CYCLES, "--vdd", 2.5], 0.0, "--vctl"),
])
def test_p1db_bad_records(tmp_path, options, jitter, message):
    write_p1db(tmp_path, [15.0, 14.5, 14.0, 13.0], [8] * 4, [9] * 4, [0.02] * 4, jitter=jitter)
    expect_failure("p1db_post.py", tmp_path, message, *options, environment={"SIGNOFF_VCTL": ""})


def test_p1db_missing_current(tmp_path):
    write_p1db(tmp_path, [15.0, 14.5, 14.0, 13.0], [8] * 4, [9] * 4, [0.02] * 4)
    path = tmp_path / "p1db.txt"
    path.write_text(path.read_text().replace("ictl", "ixxx", 1))
    expect_failure("p1db_post.py", tmp_path, "no vector 'ictl'", *p1db_options(4))


# Power split at P1dB

def split_waves(sign=1.0):
    """Port and coil waves whose powers have a closed form, the same in every step."""
    def side(dc, amplitude, phase, polarity):
        return lambda angle: dc + polarity * amplitude * np.cos(angle + phase)

    waves = []
    for suffix, polarity in (("p", 1), ("n", -1)):
        waves += [
            (f"drv_d_{suffix}", side(2.4, 0.9, 0.0, polarity)),
            (f"i_tank_{suffix}", side(-0.002, 0.004, -0.3, polarity)),
            (f"i_cpl_{suffix}", side(0.0, 0.006, 0.2, polarity)),
            (f"pa_g_{suffix}", side(0.8, 0.7, 0.1, polarity)),
            (f"pa_d_{suffix}", side(2.0, 1.5, 0.0, polarity)),
            (f"i_pri_{suffix}", side(-0.02, sign * 0.01, 0.5, polarity)),
        ]
    waves += [
        ("i_feed", lambda angle: 0.04 + 0.002 * np.cos(2 * angle)),
        ("p_feed", lambda angle: 6.6 * (0.04 + 0.002 * np.cos(2 * angle)) ** 2),
        ("p_pri", lambda angle: 7.26 * 2 * (-0.02 + 0.01 * np.cos(angle + 0.5)) ** 2),
        ("p_tank", lambda angle: 0.003 + 0 * angle),
        ("p_sec", lambda angle: 0.002 + 0 * angle),
        ("p_match", lambda angle: 0.0001 + 0 * angle),
    ]
    return waves


def test_power_split_known_answer(tmp_path):
    gain_db = [15.0, 15.1, 15.2, 14.8, 14.1, 13.5]
    write_p1db(tmp_path, gain_db, [8] * 6, [9] * 6, [0.06] * 6, extra=split_waves())
    code, p1db, errors = run_command("p1db_post.py", tmp_path, *p1db_options(6))
    assert code == 0, errors

    code, figures, errors = run_command("power_split.py", tmp_path, *p1db_options(6))
    assert code == 0, errors
    assert figures["pin_mw"] == pytest.approx(10 ** (p1db["ip1db_dbm"] / 10), rel=1e-4)
    assert figures["pout_mw"] == pytest.approx(10 ** (p1db["op1db_dbm"] / 10), rel=1e-4)
    assert figures["supply_mw"] == pytest.approx(2.5 * 60 + 1.2 * CURRENT_CTL * 1e3, rel=1e-4)
    assert figures["dc_pa_mw"] == pytest.approx(100, rel=1e-4)
    assert figures["dc_drv_mw"] == pytest.approx(10, rel=1e-4)
    assert figures["dc_bias_mw"] == pytest.approx(40, rel=1e-3)
    assert figures["dc_ctl_mw"] == pytest.approx(0.12, rel=1e-3)

    # Each side gives half of V I cos(phase) at the tone
    assert figures["drv_out_mw"] == pytest.approx(0.9 * abs(0.004 * np.exp(-0.3j) + 0.006 * np.exp(0.2j))
                                                  * np.cos(np.angle(0.004 * np.exp(-0.3j) + 0.006 * np.exp(0.2j)))
                                                  * 1e3, rel=1e-3)
    assert figures["pa_in_mw"] == pytest.approx(0.7 * 0.006 * np.cos(0.1) * 1e3, rel=1e-3)
    assert figures["pa_out_mw"] == pytest.approx(1.5 * 0.01 * np.cos(0.5) * 1e3, rel=1e-3)
    assert figures["tank_loss_mw"] == pytest.approx(3, rel=1e-4)
    assert figures["sec_loss_mw"] == pytest.approx(2, rel=1e-4)
    assert figures["match_loss_mw"] == pytest.approx(0.1, rel=1e-4)

    # Coil losses part into the DC current's share and the rest
    assert figures["pri_dc_loss_mw"] == pytest.approx(7.26 * 2 * 0.02 ** 2 * 1e3, rel=1e-3)
    assert figures["pri_rf_loss_mw"] == pytest.approx(7.26 * 0.01 ** 2 * 1e3, rel=1e-3)
    assert figures["feed_dc_loss_mw"] == pytest.approx(6.6 * 0.04 ** 2 * 1e3, rel=1e-3)
    assert figures["feed_rf_loss_mw"] == pytest.approx(6.6 * 0.002 ** 2 / 2 * 1e3, rel=1e-3)

    # What the primary takes less the load's share and the named coils is the rest of the transformer
    output = np.sqrt(2 * 100 * 1e-3 * 10 ** (p1db["op1db_dbm"] / 10))
    into_primary = 2 * (-0.02 * 2.0) + 1.5 * 0.01 * np.cos(0.5) + 0.1
    load = output ** 2 / 2 * 1.04 / 100
    named = 7.26 * (2 * 0.02 ** 2 + 0.01 ** 2) + 6.6 * (0.04 ** 2 + 0.002 ** 2 / 2) + 0.002
    assert figures["xfmr_other_loss_mw"] == pytest.approx((into_primary - load - named) * 1e3, abs=0.05)
    assert figures["pae_pct"] == pytest.approx(p1db["pae_pct"], rel=1e-3)
    assert figures["pa_drain_eff_pct"] == pytest.approx(
        100 * figures["pa_out_mw"] / (100 - figures["pri_dc_loss_mw"] - figures["feed_dc_loss_mw"]), rel=1e-4)
    assert (tmp_path / "power_split.md").read_text().count("|") > 60


def test_power_split_reversed_current(tmp_path):
    # A primary current taken the other way round gives the drains' power a wrong sign
    write_p1db(tmp_path, [15.0, 15.1, 14.5, 13.5], [8] * 4, [9] * 4, [0.06] * 4, extra=split_waves(sign=-1.0))
    expect_failure("power_split.py", tmp_path, "the wrong way", *p1db_options(4))


def test_power_split_missing_vector(tmp_path):
    write_p1db(tmp_path, [15.0, 15.1, 14.5, 13.5], [8] * 4, [9] * 4, [0.06] * 4, extra=split_waves())
    path = tmp_path / "p1db.txt"
    path.write_text(path.read_text().replace("i_feed", "i_fxxx", 1))
    expect_failure("power_split.py", tmp_path, "no vector 'i_feed'", *p1db_options(4))


# Wake-up

ENABLE_NS = 20.05
CASC_NS = 40.05
READY_NS = 55.05
SOURCE = 0.2
FINAL = 0.5


def boundary(time_ns):
    return math.ceil(time_ns * 1e-9 * F0) / F0


def write_func(folder, levels, step=5e-12, length_ns=80.0, ready=True, enable=True, cascode=True):
    """Write func.txt; levels lists (start in ns, share of the final amplitude), changing on cycle boundaries."""
    time = step * np.arange(round(length_ns * 1e-9 / step) + 1)
    omega = 2 * np.pi * F0

    def ramp(centre_ns):
        return 1.2 * np.clip((time - centre_ns * 1e-9) / 0.1e-9 + 0.5, 0, 1)

    envelope = np.zeros_like(time)
    for start_ns, share in levels:
        envelope[time >= boundary(start_ns) - 1e-15] = share * FINAL
    glitch = ramp(5.0) - ramp(6.0)
    columns = [
        ("en", ramp(ENABLE_NS) if enable else 0 * time),
        ("casc", ramp(CASC_NS) if cascode else 0 * time),
        ("ready", glitch + (ramp(READY_NS) if ready else 0)),
        ("vs", SOURCE * np.cos(omega * time)),
        ("vout", envelope * (np.cos(omega * time + 1.0) + 0.1 * np.cos(2 * omega * time))),
    ]
    write_table(folder / "func.txt", ("time", time), columns)


@pytest.mark.parametrize("levels", [
    [(ENABLE_NS, 0.5), (30, 1.12), (45, 1.0), (50, 1.04), (55, 1.0)],
    [(ENABLE_NS, 1.12), (30, 0.9), (45, 1.0), (50, 0.96), (55, 1.0)],
])
def test_func_wake(tmp_path, levels):
    write_func(tmp_path, levels)
    code, figures, errors = run_command("func_post.py", tmp_path, "--vctl", 1.2)
    assert code == 0, errors
    wake_ns = boundary(45) * 1e9 - ENABLE_NS
    assert figures["en_ns"] == pytest.approx(ENABLE_NS, abs=1e-4)
    assert figures["ready_ns"] == pytest.approx(READY_NS - ENABLE_NS, abs=1e-4)
    assert figures["wake_ns"] == pytest.approx(wake_ns, abs=1e-4)
    assert figures["settle_ns"] == pytest.approx(boundary(45) * 1e9 - CASC_NS, abs=1e-4)
    assert figures["ready_margin_ns"] == pytest.approx(READY_NS - ENABLE_NS - wake_ns, abs=1e-4)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * FINAL / SOURCE), abs=1e-4)
    assert figures["final_vout_v"] == pytest.approx(FINAL, rel=1e-4)


@pytest.mark.parametrize("levels, options, message", [
    ([(0, 1.0)], [], "never off"),
    ([(ENABLE_NS, 0.5), (72, 1.1)], [], "within the final 10 ns"),
    ([(0, 0.5), (10, 1.0)], [], "before en rises"),
    ([(ENABLE_NS, 1.0)], ["--final-ns", 0.1], "no whole cycle"),
])
def test_func_bad_envelopes(tmp_path, levels, options, message):
    write_func(tmp_path, levels)
    expect_failure("func_post.py", tmp_path, message, "--vctl", 1.2, *options)


def test_func_bad_edges(tmp_path):
    write_func(tmp_path, [(ENABLE_NS, 1.0)], ready=False)
    expect_failure("func_post.py", tmp_path, "ready never rises", "--vctl", 1.2)
    write_func(tmp_path, [(ENABLE_NS, 1.0)], enable=False)
    expect_failure("func_post.py", tmp_path, "en never rises", "--vctl", 1.2)
    write_func(tmp_path, [(ENABLE_NS, 1.0)], cascode=False)
    expect_failure("func_post.py", tmp_path, "casc_en never rises", "--vctl", 1.2)


def test_func_settles_before_cascode(tmp_path):
    write_func(tmp_path, [(ENABLE_NS, 0.5), (30, 1.0)])
    expect_failure("func_post.py", tmp_path, "before casc_en rises", "--vctl", 1.2)


# Library details

def test_phasor_off_grid_window():
    step = 7e-12
    time = step * np.arange(2000)
    wave = 0.7 * np.cos(2 * np.pi * F0 * time + 0.5) + 0.3 + 0.2 * np.cos(6 * np.pi * F0 * time)
    value = rfmeas.phasor(time, wave, F0, 1.234e-9, 1.234e-9 + 20 / F0)
    assert abs(value) == pytest.approx(0.7, rel=1e-4)
    assert np.angle(value) == pytest.approx(0.5, abs=1e-4)


def test_rising_edges_ignore_falling():
    time = np.arange(6.0)
    values = np.array([0, 1, 0, 0.2, 0.8, 1.0])
    assert list(rfmeas.rising_edges(time, values, 0.5)) == pytest.approx([0.5, 3.5])


def test_compression_point_first_crossing():
    pin = np.arange(6.0)
    gain = np.array([10.0, 9.5, 8.5, 9.5, 8.0, 7.0])
    assert rfmeas.compression_point(pin, gain) == (pytest.approx(1.5), 2)
    with pytest.raises(MeasError, match="never falls"):
        rfmeas.compression_point(pin, np.array([10.0, 9.5, 9.2, 9.1, 9.3, 9.4]))


def test_table_header_checks(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v1\n 0 1\n")
    with pytest.raises(MeasError, match="not the scale"):
        rfmeas.read_table(path, "frequency")
    path.write_text(" frequency v1 v2 v1\n 1 2 3 4\n")
    with pytest.raises(MeasError, match="unexpected header"):
        rfmeas.read_table(path, "frequency")


def test_p1db_at_a_band_edge(tmp_path):
    gain_db = [15.0, 15.3, 15.6, 15.2, 14.5, 13.8, 13.0, 12.0]
    steps = len(gain_db)
    pin_dbm = write_p1db(tmp_path, gain_db, [8.0] * steps, [9.0] * steps, [0.02] * steps, f0=5.35e9)
    ip1db = interpolate(gain_db[0] - 1, gain_db[4], gain_db[5], pin_dbm[4], pin_dbm[5])

    # The row's tone frequency comes from the run's parameter
    code, figures, errors = run_command("p1db_post.py", tmp_path, *p1db_options(steps),
                                        environment={"SIGNOFF_FTONE": "5.35e9"})
    assert code == 0, errors
    assert figures["ip1db_dbm"] == pytest.approx(ip1db, abs=1e-3)
    assert figures["gain_ss_db"] == pytest.approx(gain_db[0], abs=1e-3)

    # Read at the centre frequency, the same waveform gives other figures
    code, figures, errors = run_command("p1db_post.py", tmp_path, *p1db_options(steps))
    assert code != 0 or abs(figures["gain_ss_db"] - gain_db[0]) > 0.01
    expect_failure("p1db_post.py", tmp_path, "is not a number", *p1db_options(steps),
                   environment={"SIGNOFF_FTONE": "fast"})
