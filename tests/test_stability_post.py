"""Tests of the common-mode S-parameter and kick figures."""

import numpy as np
import pytest

from test_rfmeas import expect_failure, frequency_grid, run_command, write_table


# Common-mode two-port

def write_common_run(folder, run, s11, s21, s12, s22):
    frequency = frequency_grid()
    ones = np.ones_like(frequency, dtype=complex)
    s11, s21, s12, s22 = (value * ones for value in (s11, s21, s12, s22))
    write_table(folder / f"fwd_{run}.txt", ("frequency", frequency), [("v1", (s11 + 1) / 2), ("v2", s21 / 2)])
    write_table(folder / f"rev_{run}.txt", ("frequency", frequency), [("v1", s12 / 2), ("v2", (s22 + 1) / 2)])


@pytest.mark.parametrize("order", [(0.5, 0.25), (0.25, 0.5)])
def test_common_worst_of_runs(tmp_path, order):
    # Matched pads: K = (1 + a^4) / (2 a^2) and |Delta| = a^2, the least K from the weakest pad
    print(f"stability_post: two matched pads in the order {order}")
    for run, loss in enumerate(order):
        write_common_run(tmp_path, run, 1e-9, loss, loss, 1e-9)
    code, figures, errors = run_command("sparam_post.py", tmp_path, "--common", 2)
    assert code == 0, errors
    assert figures["k_min"] == pytest.approx((1 + 0.5 ** 4) / (2 * 0.5 ** 2), abs=1e-5)
    assert figures["delta_max"] == pytest.approx(0.25, abs=1e-5)
    assert "s21_min_db" not in figures


def test_common_missing_run(tmp_path):
    print("stability_post: two runs asked for, one written")
    write_common_run(tmp_path, 0, 1e-9, 0.5, 0.5, 1e-9)
    expect_failure("sparam_post.py", tmp_path, "fwd_1.txt", "--common", 2)


# Kick into both outputs

def write_kick(path, time, drains):
    write_table(path, ("time", time), [("drains", drains), ("pins", drains / 2)])


def ringing(time, first_mv, decay_ns):
    kicked = time >= 20e-9
    return np.where(kicked, first_mv * 1e-3 / 2 * np.exp(-(time - 20e-9) / (decay_ns * 1e-9))
                    * np.sin(2 * np.pi * 4e9 * (time - 20e-9)), 0.0) + 1.2


@pytest.mark.parametrize("decays", [(2, 8), (8, 2)])
def test_kick_ring_down(tmp_path, decays):
    print(f"stability_post: kicks decaying over {decays} ns")
    time = np.arange(40001) * 2e-12
    for run, decay in enumerate(decays):
        write_kick(tmp_path / f"kick_{run}.txt", time, ringing(time, 20, decay))
    still = ringing(time, 0, 1) + 0.1 * np.sin(2 * np.pi * 5.25e9 * time)
    write_kick(tmp_path / "kick_3.txt", time, still)
    write_kick(tmp_path / "kick_2.txt", time, still + ringing(time, 10, 3) - 1.2)
    code, figures, errors = run_command("kick_post.py", tmp_path, "--runs", 2)
    assert code == 0, errors

    # Peak-to-peak from 0.2 to 5 ns after the kick and over the last 5 ns
    def span(values, start, stop):
        window = (time >= start) & (time <= stop)
        return np.ptp(values[window])

    slow = decays.index(8)
    kick = ringing(time, 20, 8)
    ratio = span(kick, 75e-9, 80e-9) / span(kick, 20.2e-9, 25e-9)
    assert figures[f"ring_ratio_{slow}"] == pytest.approx(ratio, rel=1e-3)
    assert figures["ring_ratio_max"] == pytest.approx(ratio, rel=1e-3)
    assert figures[f"ring_ratio_{1 - slow}"] < ratio / 100
    assert figures["kick_mv_drive"] == pytest.approx(span(ringing(time, 10, 3), 20.2e-9, 25e-9) * 1e3, rel=1e-3)


def test_kick_that_moves_nothing(tmp_path):
    print("stability_post: a kick that moves nothing")
    time = np.arange(40001) * 2e-12
    flat = np.full_like(time, 1.2)
    for run in range(3):
        write_kick(tmp_path / f"kick_{run}.txt", time, flat)
    expect_failure("kick_post.py", tmp_path, "moved nothing", "--runs", 1)


def test_kick_garbled(tmp_path):
    print("stability_post: a garbled kick record")
    (tmp_path / "kick_0.txt").write_text(" time drains pins\n 0 x 1\n")
    expect_failure("kick_post.py", tmp_path, "not a number", "--runs", 1)
