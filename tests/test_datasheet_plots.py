"""Datasheet plot input tests."""

import csv
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402
from rfmeas import MeasError  # noqa: E402
from test_rfmeas import write_table  # noqa: E402

F0 = 5.25e9
CURVE_HEADER = ["step", "pin_dbm", "pout_dbm", "gain_db", "drv_gain_db", "pa_gain_db", "pdc_mw", "hv_vds_v",
                "phase_deg"]


# Run folders in the sign-off layout

def write_sparam(folder, s11=0.2, s21=5.0):
    frequency = np.linspace(0.1e9, 20e9, 200)
    ones = np.ones_like(frequency, dtype=complex)
    write_table(folder / "fwd.txt", ("frequency", frequency),
                [("v1", ((s11 + 1) / 2 + 0.1j) * ones), ("v2", (s21 / 2 + 0.2j) * ones)])
    write_table(folder / "rev.txt", ("frequency", frequency), [("v1", 0.01 * ones), ("v2", 0.6 * ones)])


def write_curve(folder, steps=5):
    pin = -20.0 + np.arange(steps)
    with open(folder / "p1db_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CURVE_HEADER)
        for index in range(steps):
            writer.writerow([index, pin[index], pin[index] + 15, 15, 8, 7, 60, 2.0, -0.5 * index])


def write_func(folder, length_ns=4.0, step=5e-12):
    # The output steps from 10 to 100 mV at 2 ns, on a cycle boundary
    time = step * np.arange(round(length_ns * 1e-9 / step) + 1)
    omega = 2 * np.pi * F0
    amplitude = np.where(time < np.ceil(2e-9 * F0) / F0, 0.01, 0.1)
    write_table(folder / "func.txt", ("time", time),
                [("en", 1.2 * (time > 1e-9)), ("casc", 1.2 * (time > 1.5e-9)), ("ready", 1.2 * (time > 3e-9)),
                 ("vs", 0.2 * np.sin(omega * time)), ("vout", amplitude * np.cos(omega * time + 0.3))])


def make_run(runs, bench, name, vdd=2.5):
    folder = runs / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt\n.param vdd={vdd}\n.param vctl=1.2\n")
    if bench == "sparam":
        write_sparam(folder)
    elif bench == "p1db":
        write_curve(folder)
    else:
        write_func(folder)
    return folder


def whole_run(runs):
    for bench in ("sparam", "func"):
        make_run(runs, bench, "tt")
        make_run(runs, bench, "tt_sample_1")
    for name in ("tt_vdd_2.3", "tt_vdd_2.7", "ff_hot_vdd_2.3_sample_3"):
        make_run(runs, "p1db", name)


def run_script(runs, out):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet_plots.py"), str(runs), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


# Run folder names

@pytest.mark.parametrize("name, expected", [
    ("tt", ("tt", None, None)),
    ("ss_hot", ("ss_hot", None, None)),
    ("ss_hot_vdd_2.3", ("ss_hot", 2.3, None)),
    ("ff_hot_sample_4", ("ff_hot", None, 4)),
    ("ff_hot_vdd_2.7_sample_12", ("ff_hot", 2.7, 12)),
])
def test_run_names(name, expected):
    assert datasheet_plots.parse_run_name(name) == expected


@pytest.mark.parametrize("name", ["", "_tt", "tt_", "tt__hot", "tt_vdd_", "tt_vdd_x", "tt_sample_",
                                  "ff_hot_temp_-40_vdd_2.7", "ff_hot_temp_85", "tt vdd 2.3"])
def test_bad_run_names(name):
    with pytest.raises(MeasError, match="cannot read the run folder name"):
        datasheet_plots.parse_run_name(name)


# Choice of runs

def test_samples_left_out(tmp_path):
    for name in ("tt", "tt_sample_1", "tt_vdd_2.3", "tt_vdd_2.3_sample_2", "ss_hot_vdd_2.7", "ss_hot_sample_5",
                 "ss_hot_ftone_5150000000.0_vdd_2.3"):
        make_run(tmp_path, "p1db", name)
    (tmp_path / "spec" / "p1db" / "notes.txt").write_text("not a run\n")
    runs = datasheet_plots.find_runs(tmp_path, "p1db")
    assert [(run.corner, run.vdd, run.path.name) for run in runs] == [
        ("ss_hot", 2.7, "ss_hot_vdd_2.7"), ("tt", 2.3, "tt_vdd_2.3"), ("tt", 2.5, "tt")]
    assert runs[2].label == "tt, 2.5 V"


def test_repeated_supply_keeps_named_run(tmp_path, capsys):
    make_run(tmp_path, "p1db", "ss_hot", vdd=2.3)
    make_run(tmp_path, "p1db", "ss_hot_vdd_2.3")
    make_run(tmp_path, "p1db", "ss_hot_vdd_2.7")
    runs = datasheet_plots.find_runs(tmp_path, "p1db")
    assert [run.path.name for run in runs] == ["ss_hot_vdd_2.3", "ss_hot_vdd_2.7"]
    assert "only ss_hot_vdd_2.3 is drawn" in capsys.readouterr().out


def test_only_samples(tmp_path):
    make_run(tmp_path, "sparam", "tt_sample_1")
    make_run(tmp_path, "sparam", "tt_sample_2")
    with pytest.raises(MeasError, match="no run at any corner, only 2 mismatch samples"):
        datasheet_plots.find_runs(tmp_path, "sparam")


def test_empty_bench(tmp_path):
    (tmp_path / "spec" / "func").mkdir(parents=True)
    with pytest.raises(MeasError, match="no run at any corner"):
        datasheet_plots.find_runs(tmp_path, "func")


def test_missing_bench(tmp_path):
    make_run(tmp_path, "sparam", "tt")
    with pytest.raises(MeasError, match="p1db is missing"):
        datasheet_plots.find_runs(tmp_path, "p1db")


def test_bad_run_folder(tmp_path):
    make_run(tmp_path, "sparam", "tt")
    make_run(tmp_path, "sparam", "tt_temp_85")
    with pytest.raises(MeasError, match="'tt_temp_85'"):
        datasheet_plots.find_runs(tmp_path, "sparam")


@pytest.mark.parametrize("deck, message", [
    (None, "cannot read"),
    ("* no supply\n", "sets vdd 0 different ways"),
    (".param vdd=2.5\n.param vdd=2.7\n", "sets vdd 2 different ways"),
    (".param vdd={supply}\n", "not a number"),
])
def test_supply_of_nominal_run(tmp_path, deck, message):
    folder = make_run(tmp_path, "sparam", "tt")
    if deck is None:
        (folder / "run.sp").unlink()
    else:
        (folder / "run.sp").write_text(deck)
    with pytest.raises(MeasError, match=message):
        datasheet_plots.find_runs(tmp_path, "sparam")


# Data files

def test_curve_columns(tmp_path):
    write_curve(tmp_path, steps=6)
    curve = datasheet_plots.read_curve(tmp_path / "p1db_curve.csv")
    assert list(curve["pin_dbm"]) == pytest.approx(-20.0 + np.arange(6))
    assert list(curve["phase_deg"]) == pytest.approx(-0.5 * np.arange(6))
    assert list(curve["pa_gain_db"]) == pytest.approx([7] * 6)


@pytest.mark.parametrize("damage, message", [
    (lambda text: "", "is empty"),
    (lambda text: text.replace("phase_deg", "phase"), "no column phase_deg"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "fewer than 2 steps"),
    (lambda text: text.replace("-17.0,", "-17.0;", 1), "line 5: 8 numbers"),
    (lambda text: text.replace("-18.0,", "x,", 1), "line 4: not a number"),
    (lambda text: text.replace("-18.0,", "nan,", 1), "not finite"),
    (lambda text: text.replace("-18.0,", "-21.0,", 1), "does not rise"),
])
def test_garbled_curve(tmp_path, damage, message):
    write_curve(tmp_path)
    path = tmp_path / "p1db_curve.csv"
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasError, match=message):
        datasheet_plots.read_curve(path)


def test_missing_curve(tmp_path):
    with pytest.raises(MeasError, match="cannot read .*p1db_curve.csv"):
        datasheet_plots.read_curve(tmp_path / "p1db_curve.csv")


def test_sparam_reduction(tmp_path):
    write_sparam(tmp_path, s11=0.1, s21=5.0)
    frequency, s21_db, s11_db = datasheet_plots.read_sparam(tmp_path)
    assert frequency[0] == pytest.approx(0.1e9)
    assert s21_db == pytest.approx(20 * np.log10(np.hypot(5.0, 0.4)) * np.ones(200), abs=1e-6)
    assert s11_db == pytest.approx(20 * np.log10(np.hypot(0.1, 0.2)) * np.ones(200), abs=1e-6)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "rev.txt").unlink(), "cannot read .*rev.txt"),
    (lambda folder: (folder / "fwd.txt").write_text("frequency v1 v1\n1e8 0.5\n"), "line 2"),
    (lambda folder: (folder / "rev.txt").write_text("frequency v1 v1 v2 v2\n1e8 0 0 0 0\n2e8 0 0 0 0\n"),
     "same frequency points"),
])
def test_garbled_sparam(tmp_path, damage, message):
    write_sparam(tmp_path)
    damage(tmp_path)
    with pytest.raises(MeasError, match=message):
        datasheet_plots.read_sparam(tmp_path)


def test_wake_envelope(tmp_path):
    write_func(tmp_path)
    wake = datasheet_plots.read_wake(tmp_path)
    settled = wake["ends"] > 2.4e-9
    assert wake["envelope"][settled] == pytest.approx(0.1, rel=1e-3)
    assert wake["envelope"][wake["ends"] < 1.9e-9] == pytest.approx(0.01, rel=1e-3)
    assert wake["en"].max() == pytest.approx(1.2)


def test_wake_missing_vector(tmp_path):
    write_func(tmp_path)
    path = tmp_path / "func.txt"
    path.write_text(path.read_text().replace("ready", "rdy", 1))
    with pytest.raises(MeasError, match="no vector 'ready'"):
        datasheet_plots.read_wake(tmp_path)


# Command

@pytest.mark.parametrize("damage, message", [
    (lambda runs: shutil.rmtree(runs / "spec" / "func"), "spec/func is missing"),
    (lambda runs: (runs / "spec" / "p1db" / "tt_vdd_2.3" / "p1db_curve.csv").unlink(), "cannot read"),
    (lambda runs: (runs / "spec" / "sparam" / "tt").rename(runs / "spec" / "sparam" / "tt_sample_2"),
     "no run at any corner"),
])
def test_command_fails_before_drawing(tmp_path, damage, message):
    runs, out = tmp_path / "runs", tmp_path / "doc"
    out.mkdir()
    whole_run(runs)
    damage(runs)
    code, output, errors = run_script(runs, out)
    assert code != 0, output
    assert message in errors, errors
    assert not list(out.iterdir())
