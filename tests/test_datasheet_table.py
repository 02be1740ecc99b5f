"""Datasheet characteristics table."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "datasheet_table.py"
sys.path.insert(0, str(SCRIPT.parent))
import datasheet_table  # noqa: E402

LIMITS = '''
[[spec]]
name = "gain"
figure = "sparam.s21_min_db"
min = 12
about = "Gain, |S21|, lowest"
'''

CONFIG = '''include = "signoff/chip.limits.toml"

[[spec]]
name = "fit"
figure = "model_fit.op1db_dbm"
min = 8
about = "Model P1dB"
'''

TABLE = '''| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain, \\|S21\\|, lowest | at least 12 | 14.5 | dB | ss_hot | 14.5 | 17.3 | met on the schematic |
| Model P1dB | at least 8 | 8.9 | dBm | ss_hot | 8.9 | 9.8 | met on the schematic |
'''

VALUES = [
    "gain,ss_hot,14.5,dB,schematic",
    "gain,tt,16.25,dB,schematic",
    "gain,tt sample 1,16.9,dB,schematic",
    "gain,ff_hot,17.3,dB,schematic",
    "fit,tt vdd=2.7,9.8,dBm,schematic",
    "fit,tt vdd=2.3,9.1,dBm,schematic",
    "fit,ss_hot,8.9,dBm,schematic",
]


def write_project(root, values=None, table=TABLE):
    (root / "signoff").mkdir()
    (root / "signoff" / "chip.limits.toml").write_text(LIMITS)
    (root / "signoff" / "chip.toml").write_text(CONFIG)
    report = root / "report"
    report.mkdir()
    (report / "table.md").write_text(table)
    lines = VALUES if values is None else values
    (report / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    sheet = root / "datasheet.md"
    sheet.write_text(f"# Sheet\n\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\n\nAfter.\n")
    return root / "signoff" / "chip.toml", report, sheet


def run(sheet, config, report):
    return subprocess.run([sys.executable, str(SCRIPT), str(sheet), "--report", str(config), str(report),
                           "--run", "make signoff"], capture_output=True, text=True)


def rows_of(sheet):
    return [line for line in sheet.read_text().splitlines() if line.startswith("| ") and "---" not in line][1:]


@pytest.mark.parametrize("order", [1, -1])
def test_typical_is_the_tt_corner(tmp_path, order):
    config, report, sheet = write_project(tmp_path, VALUES[::order])
    done = run(sheet, config, report)
    assert done.returncode == 0, done.stderr
    gain, fit = rows_of(sheet)
    cells = [cell.strip() for cell in gain.split(" | ")]
    assert cells[0] == "| Gain, \\|S21\\|, lowest"
    assert cells[1:6] == ["at least 12", "14.5", "16.25", "14.5", "ss_hot"]
    assert cells[7] == datasheet_table.CHAIN
    assert "9.1 (vdd=2.3), 9.8 (vdd=2.7)" in fit
    assert "| model |" in fit
    assert sheet.read_text().endswith("\n\nAfter.\n")
    assert "From `make signoff`" in sheet.read_text()


def test_typical_from_samples_or_missing():
    lines = [{"where": "tt sample 1", "value": "60"}, {"where": "tt sample 2", "value": "64"},
             {"where": "ss_hot", "value": "70"}]
    assert datasheet_table.typical(lines) == "62 (mean of 2 samples)"
    assert datasheet_table.typical(lines[::-1]) == "62 (mean of 2 samples)"
    assert datasheet_table.typical(lines[2:]) == "not run at tt"
    assert datasheet_table.typical(lines + [{"where": "tt", "value": "61.5"}]) == "61.5"


@pytest.mark.parametrize("values, table, message", [
    (VALUES + ["gain,tt"], TABLE, "cannot read the line"),
    (VALUES + ["gain,tt,high,dB,schematic"], TABLE, "no number"),
    (VALUES, TABLE.replace("| Model P1dB |", "| Model gain |"), "is not in"),
    (VALUES, TABLE.replace("| Status |", "|"), "header"),
    (VALUES, TABLE + "| Gain | at least 12 |\n", "cannot read the line"),
])
def test_bad_reports_fail(tmp_path, values, table, message):
    config, report, sheet = write_project(tmp_path, values, table)
    done = run(sheet, config, report)
    assert done.returncode != 0
    assert message in done.stderr
    assert "\nold\n" in sheet.read_text()


def test_missing_report_and_markers_fail(tmp_path):
    config, report, sheet = write_project(tmp_path)
    (report / "values.csv").unlink()
    done = run(sheet, config, report)
    assert done.returncode != 0 and "cannot read the report" in done.stderr
    (tmp_path / "other").mkdir()
    config, report, sheet = write_project(tmp_path / "other")
    sheet.write_text("# Sheet\n")
    done = run(sheet, config, report)
    assert done.returncode != 0 and "markers" in done.stderr


def test_unknown_bench_fails(tmp_path):
    config, report, sheet = write_project(tmp_path)
    config.write_text(CONFIG.replace("model_fit.op1db_dbm", "noise.nf_db"))
    done = run(sheet, config, report)
    assert done.returncode != 0 and "bench noise" in done.stderr
