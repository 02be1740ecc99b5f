"""Cascode-gate window tests."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "casc_window.py"
sys.path.insert(0, str(ROOT / "scripts"))
import casc_window  # noqa: E402

DOCUMENT = f"""# Window

{casc_window.BEGIN}
old table
{casc_window.END}

Closing text.
"""
SWEEP = (1.7, 1.8, 1.9, 2.0)


def write(runs, place, name, line):
    folder = runs / place
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(line + "\n")


def p1db(v):
    return casc_window.P1DB_TARGET + 10 * (v - 1.85)


def lv(v):
    return casc_window.LV_TARGET + (v - 1.95)


def hv(v):
    return 4.0 + (v - 1.8)


def write_tree(runs, skip=()):
    for corner, temp, _ in casc_window.PLACES:
        place = f"{corner}@{temp}"
        if place in skip:
            continue
        for v in SWEEP:
            write(runs, place, f"p1db_window@2.3@{v:.2f}",
                  f"p1db_window {corner} vcasc={v} vdd=2.3: op1db_dbm={p1db(v):.4f}, pae_pct=9.1")
            for vdd in (2.3, 2.7):
                write(runs, place, f"swing_window@{vdd}@{v:.2f}",
                      f"swing_window {corner} vcasc={v} vdd={vdd}: lv_drain_max_v={lv(v):.4f}, "
                      f"hv_vds_max_v={hv(v):.4f}")
        for vdd in (2.3, 2.7):
            write(runs, place, f"casc_gen@{vdd}", f"casc_gen {corner} vdd={vdd}: casc_pa_v=1.9, casc_drv_v=1.3")
    write(runs, "ss_hot@nom", "p1db_window@2.3@1.80@mc",
          f"p1db_window ss_hot vcasc=1.8 vdd=2.3 mismatch: op1db_dbm={p1db(1.8) - 0.1:.4f}..{p1db(1.8) + 0.1:.4f}"
          "(sigma 0.03), pae_pct=8..9(sigma 0.1)")
    write(runs, "ss_cold@nom", "swing_window@2.7@1.90@mc",
          f"swing_window ss_cold vcasc=1.9 vdd=2.7 mismatch: lv_drain_max_v={lv(1.9) - 0.02:.4f}..{lv(1.9) + 0.02:.4f}"
          "(sigma 0.003), "
          "hv_vds_max_v=4.09..4.11(sigma 0.006)")
    # a run folder and a log sit beside each marker and are not read
    (runs / "tt@nom" / "p1db_window@2.3@1.70.run").mkdir()
    (runs / "tt@nom" / "p1db_window@2.3@1.70.log").write_text("anything\n")


def run(tmp_path):
    document = tmp_path / "window.md"
    document.write_text(DOCUMENT)
    plot = tmp_path / "window.png"
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "runs"), "--doc", str(document)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    return done, document.read_text(), plot


def test_edges_interpolated():
    assert casc_window.edge([(1.8, 8.0), (1.9, 9.0)], 8.5, rising=True) == (pytest.approx(1.85), False)
    assert casc_window.edge([(1.9, 1.1), (2.0, 1.2)], 1.17, rising=True) == (pytest.approx(1.97), False)


def test_edge_outside_sweep_is_marked():
    value, outside = casc_window.edge([(1.7, 4.0), (1.8, 4.1), (1.9, 4.2)], 4.77, rising=True)
    assert outside and value == pytest.approx(2.47)
    value, outside = casc_window.edge([(1.7, 8.6), (1.8, 9.0)], 8.5, rising=True)
    assert outside and value == pytest.approx(1.675)


def test_flat_sweep_fails():
    with pytest.raises(casc_window.WindowError):
        casc_window.edge([(1.7, 9.0), (1.8, 9.0)], 8.5, rising=True)


def test_mismatch_range_is_read(tmp_path):
    path = tmp_path / "run"
    path.write_text("p1db_window ss_hot vcasc=1.85 vdd=2.3 mismatch: op1db_dbm=8.2202..8.3155(sigma 0.0383), "
                    "gain_ss_db=14.8..15.3(sigma 0.19)\n")
    figures = casc_window.read_run(path)
    assert figures["op1db_dbm"] == (8.2202, 8.3155)
    assert figures["gain_ss_db"] == (14.8, 15.3)


def test_message_without_figures_fails(tmp_path):
    path = tmp_path / "run"
    path.write_text("casc_gen tt vdd=2.3: build/extracted/pa_core_merged.spice is not an extraction of this cell\n")
    with pytest.raises(casc_window.WindowError):
        casc_window.read_run(path)


def test_whole_map(tmp_path):
    write_tree(tmp_path / "runs")
    done, text, _ = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "old table" not in text and "Closing text." in text
    tt = next(line for line in text.splitlines() if line.startswith("| tt |"))
    cells = [cell.strip() for cell in tt.split("|")[1:-1]]
    # P1dB edge 1.85 V and lv edge 1.95 V, moved by the worst samples' 0.1 dB and 20 mV
    assert cells[1] == "1.850" and cells[2] == "1.860"
    assert cells[3] == "1.950" and cells[4] == "1.930"
    assert cells[7] == "2.370 x"
    assert "+40 mV above the P1dB edge" in cells[10] and "+30 mV below the upper edge" in cells[10]


def test_missing_place_fails(tmp_path):
    write_tree(tmp_path / "runs", skip=("ff_hot@-40",))
    done, text, _ = run(tmp_path)
    assert done.returncode != 0
    assert "ff, -40 C" in done.stderr
    assert "old table" in text


def test_mismatch_without_nominal_fails(tmp_path):
    runs = tmp_path / "runs"
    write_tree(runs)
    write(runs, "ff_hot@nom", "p1db_window@2.3@1.65@mc",
          "p1db_window ff_hot vcasc=1.65 vdd=2.3 mismatch: op1db_dbm=7.9..8.1(sigma 0.03)")
    done, _, _ = run(tmp_path)
    assert done.returncode != 0
    assert "no nominal run" in done.stderr


def test_edge_extrapolates_from_the_nearer_end():
    # The slopes of the two end segments differ, so the wrong end gives another voltage
    rising = [(1.7, 4.0), (1.8, 4.2), (1.9, 4.3)]
    assert casc_window.edge(rising, 4.5, rising=True) == (pytest.approx(2.1), True)
    assert casc_window.edge(rising, 3.8, rising=True) == (pytest.approx(1.6), True)
    assert casc_window.edge(rising[::-1], 4.5, rising=True) == (pytest.approx(2.1), True)
    falling = [(1.7, 1.3), (1.8, 1.2), (1.9, 1.15)]
    assert casc_window.edge(falling, 1.1, rising=False) == (pytest.approx(2.0), True)
    assert casc_window.edge(falling, 1.4, rising=False) == (pytest.approx(1.6), True)


def test_spread_takes_the_largest_shift():
    for shifts in ({("lv", "ss_cold"): 0.01, ("lv", "ss_hot"): 0.03, ("p1db", "ff_hot"): 0.05},
                   {("p1db", "ff_hot"): 0.05, ("lv", "ss_hot"): 0.03, ("lv", "ss_cold"): 0.01}):
        # A corner without its own run takes the largest of its kind, whatever the order
        assert casc_window.spread_for(shifts, "lv", "tt") == pytest.approx(0.03)
        # A corner with its own run takes that, even where another corner's is larger
        assert casc_window.spread_for(shifts, "lv", "ss_cold") == pytest.approx(0.01)
        assert casc_window.spread_for(shifts, "p1db", "tt") == pytest.approx(0.05)
    with pytest.raises(casc_window.WindowError):
        casc_window.spread_for({("lv", "ss_cold"): 0.01}, "hv", "tt")
