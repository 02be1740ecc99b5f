"""Held-tone measurement tests."""

import numpy as np
import pytest

from test_rfmeas import F0, expect_failure, run_command, write_table

HOLD_NS = 5.7142857
LV_NAMES = ("lv_drv_p", "lv_drv_n", "lv_pa_p", "lv_pa_n")
HV_NAMES = ("hv_drv_p", "hv_drv_n", "hv_pa_p", "hv_pa_n")


# A record in the bench's format

def write_swing(folder, order=(0, 1, 2, 3), tau_ns=15.0, length_ns=145.0, held_dbm=1.0, step=5e-12,
                gain_small_db=20.0, gain_full_db=14.0):
    """Write swing.txt; the lv drain of the side ranked 3 in `order` peaks at 1.1 V once settled."""
    time = step * np.arange(round(length_ns * 1e-9 / step) + 1)
    held = time >= HOLD_NS * 1e-9
    omega = 2 * np.pi * F0
    source = np.where(held, np.sqrt(8 * 100 * 1e-3 * 10 ** (held_dbm / 10)),
                      np.sqrt(8 * 100 * 1e-3 * 10 ** (-22 / 10)))
    gain = np.where(held, gain_full_db, gain_small_db)
    output = source / 2 * 10 ** (gain / 20)

    # Pump the peaks up toward their final level after the drive steps up
    since = np.clip(time - HOLD_NS * 1e-9, 0, None)
    pump = np.where(held, 1 - 0.1 * np.exp(-since / (tau_ns * 1e-9)), 0.5)
    columns = [("vs", source * np.sin(omega * time)), ("vout", output * np.sin(omega * time + 1.0))]
    columns += [(name, 0.5 + (0.6 - 0.05 * (3 - rank)) * pump * np.cos(omega * time))
                for rank, name in zip(order, LV_NAMES)]
    columns += [(name, 2.5 + (1.2 - 0.1 * (3 - rank)) * pump * np.cos(omega * time + 3.0))
                for rank, name in zip(order, HV_NAMES)]
    columns += [("casc_drv", 1.2 + 0.01 * held), ("casc_pa", 1.5 + 0.02 * held)]
    write_table(folder / "swing.txt", ("time", time), columns)
    return time, dict(columns)


def swing_options(*extra):
    return ["--hold-start-ns", HOLD_NS, *extra]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)])
def test_swing_known_peaks(tmp_path, order):
    time, columns = write_swing(tmp_path, order)
    held = time >= HOLD_NS * 1e-9
    lv_peak = max(columns[name][held].max() for name in LV_NAMES)
    hv_peak = max(columns[name][held].max() for name in HV_NAMES)

    code, figures, errors = run_command("swing_post.py", tmp_path, *swing_options())
    assert code == 0, errors
    assert figures["lv_drain_max_v"] == pytest.approx(lv_peak, abs=2e-5)
    assert figures["lv_drain_max_v"] == pytest.approx(1.1, abs=3e-3)
    assert figures["hv_vds_max_v"] == pytest.approx(hv_peak, abs=2e-5)
    assert figures["hv_vds_max_v"] == pytest.approx(3.7, abs=5e-3)
    assert figures["compression_db"] == pytest.approx(6.0, abs=1e-3)
    assert figures["gain_ss_db"] == pytest.approx(20.0, abs=1e-3)
    assert figures["pin_dbm"] == pytest.approx(1.0, abs=1e-3)
    assert figures["pout_dbm"] == pytest.approx(15.0, abs=1e-3)
    assert figures["casc_pa_shift_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["casc_drv_shift_mv"] == pytest.approx(10.0, abs=1e-3)
    assert 0 <= figures["lv_drain_rise_mv"] < 1.0


def test_swing_unsettled(tmp_path):
    # A slow pump still lifts the peak by about 13 mV in the last 50 ns
    write_swing(tmp_path, tau_ns=60.0)
    expect_failure("swing_post.py", tmp_path, "the hold is too short", *swing_options())


def test_swing_drive_below_full(tmp_path):
    write_swing(tmp_path, held_dbm=-2.0)
    expect_failure("swing_post.py", tmp_path, "below the 0 dBm", *swing_options())


def test_swing_hold_too_short(tmp_path):
    write_swing(tmp_path, length_ns=80.0)
    expect_failure("swing_post.py", tmp_path, "shorter than twice", *swing_options())


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("lv_pa_n", "lv_pa_x", 1), "no vector 'lv_pa_n'"),
    (lambda text: text.replace("e-01", "e-0x", 3), "not a number"),
    (lambda text: "", "is empty"),
])
def test_swing_bad_records(tmp_path, damage, message):
    write_swing(tmp_path)
    path = tmp_path / "swing.txt"
    path.write_text(damage(path.read_text()))
    expect_failure("swing_post.py", tmp_path, message, *swing_options())


def test_swing_missing_record(tmp_path):
    expect_failure("swing_post.py", tmp_path, "cannot read", *swing_options())


def test_swing_power_stage_only(tmp_path):
    # The driver's drains carry the highest peaks, which the stage alone must not read
    time, columns = write_swing(tmp_path, order=(3, 2, 1, 0))
    held = time >= HOLD_NS * 1e-9
    lv_peak = max(columns[name][held].max() for name in ("lv_pa_p", "lv_pa_n"))
    hv_peak = max(columns[name][held].max() for name in ("hv_pa_p", "hv_pa_n"))
    assert lv_peak < 1.0

    code, figures, errors = run_command("swing_post.py", tmp_path, *swing_options("--stages", "pa"))
    assert code == 0, errors
    assert figures["lv_drain_max_v"] == pytest.approx(lv_peak, abs=2e-5)
    assert figures["hv_vds_max_v"] == pytest.approx(hv_peak, abs=2e-5)
    assert "casc_drv_shift_mv" not in figures
    assert figures["casc_pa_shift_mv"] == pytest.approx(20.0, abs=1e-3)



def test_swing_early_end(tmp_path):
    # The bench ends a settled hold about 45 ns in, off the 5 ps grid's round numbers
    time, columns = write_swing(tmp_path, tau_ns=5.0, length_ns=50.71)
    held = time >= HOLD_NS * 1e-9
    lv_peak = max(columns[name][held].max() for name in LV_NAMES)
    hv_peak = max(columns[name][held].max() for name in HV_NAMES)

    code, figures, errors = run_command("swing_post.py", tmp_path, *swing_options("--settle-ns", 15))
    assert code == 0, errors
    assert figures["lv_drain_max_v"] == pytest.approx(lv_peak, abs=2e-5)
    assert figures["hv_vds_max_v"] == pytest.approx(hv_peak, abs=2e-5)
    assert figures["pin_dbm"] == pytest.approx(1.0, abs=1e-3)
    assert figures["casc_pa_shift_mv"] == pytest.approx(20.0, abs=1e-3)
    expect_failure("swing_post.py", tmp_path, "shorter than twice", *swing_options())
