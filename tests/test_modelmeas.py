"""Chain model measurement tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import model_bench  # noqa: E402
import model_records  # noqa: E402
import modelmeas  # noqa: E402
from rfmeas import MeasError  # noqa: E402


# Compression

def knee_curve(step=1.0):
    # 15 dB of gain that falls 0.5 dB a dB above -10 dBm, so 1 dB down at -8 dBm in, 6 dBm out
    pin = np.arange(-22.0, 0.0 + 1e-9, step)
    gain = 15 - 0.5 * np.clip(pin + 10, 0, None)
    return pin, pin + gain


def test_op1db_known_answer():
    assert modelmeas.op1db(*knee_curve()) == pytest.approx(6.0)
    assert modelmeas.op1db(*knee_curve(0.25)) == pytest.approx(6.0)


@pytest.mark.parametrize("pin, pout, text", [
    ([-20, -10], [-5], "two or more steps"),
    ([-20, float("nan")], [-5, 5], "not finite"),
    ([-10, -20], [5, -5], "does not rise"),
    ([-20, -10, 0], [-5, 5, 15], "never falls"),
])
def test_op1db_garbled(pin, pout, text):
    with pytest.raises(MeasError, match=text):
        modelmeas.op1db(pin, pout)


@pytest.mark.parametrize("model, chain", [(8.2, 8.55), (8.55, 8.2)])
def test_p1db_error_both_orders(model, chain):
    assert modelmeas.p1db_error(model, chain) == pytest.approx(0.35)


@pytest.mark.parametrize("model, chain", [(None, 8.2), (8.2, float("nan"))])
def test_p1db_error_missing(model, chain):
    with pytest.raises(MeasError, match="missing or not finite"):
        modelmeas.p1db_error(model, chain)


# Stage tables

def test_pchip_keeps_lines_and_bounds():
    x = np.array([0.0, 1.0, 3.0, 4.0])
    assert modelmeas.pchip(x, 2 * x + 1, [0.5, 2.0, 3.7]) == pytest.approx([2.0, 5.0, 8.4])
    step = modelmeas.pchip(x, [0.0, 0.0, 1.0, 1.0], np.linspace(0, 4, 81))
    assert step.min() >= 0.0 and step.max() <= 1.0
    assert np.all(np.diff(step) >= -1e-12)


def test_pchip_refuses_outside_points():
    with pytest.raises(MeasError, match="outside"):
        modelmeas.pchip([0.0, 1.0], [0.0, 1.0], [1.5])


def test_stage_table_of_a_linear_stage():
    inputs = 0.01 * 10 ** (np.arange(0, 20, 1.0) / 20) * np.exp(0.3j)
    rows = modelmeas.stage_table(inputs, 2 * np.exp(1j * math.radians(30)) * inputs)
    assert rows[0, 0] == pytest.approx(0.01) and rows[-1, 0] == pytest.approx(abs(inputs[-1]))
    assert rows[:, 1] == pytest.approx(2 * rows[:, 0])
    assert rows[:, 2] == pytest.approx(30.0)


def test_stage_table_garbled():
    with pytest.raises(MeasError, match="does not rise"):
        modelmeas.stage_table([0.2, 0.1], [0.4, 0.2])
    with pytest.raises(MeasError, match="zero"):
        modelmeas.stage_table([0.1, 0.2], [0.0, 0.4])


def test_table_gain_as_the_model_reads_it():
    # Linear under the first point, then the output amplitude interpolated between points
    table = [[0.1, 0.2, 0.0], [0.2, 0.5, 5.0], [0.4, 0.6, 9.0]]
    gain = modelmeas.table_gain_db(np.array(table)[:, :2], [0.05, 0.15, 0.3, 0.4])
    assert gain == pytest.approx(20 * np.log10([2.0, 0.35 / 0.15, 0.55 / 0.3, 1.5]))


@pytest.mark.parametrize("table, amplitudes, text", [
    ([[0.1, 0.2], [0.4, 0.6]], [0.5], "past the stage table"),
    ([[0.2, 0.2], [0.1, 0.6]], [0.15], "must rise"),
    ([[0.1, 0.0], [0.4, 0.6]], [0.15], "must be positive"),
    ([[0.1, 0.2], [0.4, 0.6]], [0.0], "positive and finite"),
    ([[0.1, 0.2]], [0.05], "two or more rows"),
])
def test_table_gain_garbled(table, amplitudes, text):
    with pytest.raises(MeasError, match=text):
        modelmeas.table_gain_db(table, amplitudes)


@pytest.mark.parametrize("ratio", [2.0, 0.5])
def test_driver_expansion_known_answer(tmp_path, ratio):
    # The driver's gain at the input P1dB is ratio times its gain at the first level, through a match of gain 2
    ip1db = -6.0
    low, high = 2 * model_bench.source_amplitude([model_bench.MODEL_DBM[0], ip1db])
    (tmp_path / "match_in.gain").write_text("# test\n2.0 -40\n")
    (tmp_path / "drv_core.table").write_text(f"# test\n{low} {3 * low} 90\n{high} {3 * ratio * high} 95\n")
    assert model_bench.driver_expansion(tmp_path, ip1db) == pytest.approx(20 * math.log10(ratio))


def test_driver_expansion_garbled(tmp_path):
    (tmp_path / "match_in.gain").write_text("2.0\n")
    (tmp_path / "drv_core.table").write_text("0.1 0.3 90\n0.4 1.2 95\n")
    with pytest.raises(MeasError, match="garbled"):
        model_bench.driver_expansion(tmp_path, -6.0)


def test_envelope_file_garbled(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("1.0 0.0\n2.0 x\n")
    with pytest.raises(MeasError, match="line 2"):
        modelmeas.read_envelope(path, 2)
    path.write_text("1.0 0.0\n")
    with pytest.raises(MeasError, match="1 samples, 2 were played"):
        modelmeas.read_envelope(path, 2)
    with pytest.raises(MeasError, match="cannot read"):
        modelmeas.read_envelope(tmp_path / "missing.txt", 1)


# Intermodulation

def test_im3_of_a_cubic():
    # y = x - a x |x|^2 gives tones of A - 3aA^3 and products of aA^3
    a, amplitude = 0.01, 1.0
    source = modelmeas.two_tone(amplitude)
    output = source - a * source * np.abs(source) ** 2
    tone, product = modelmeas.im3(output, rl=100)
    assert product == pytest.approx(20 * math.log10(a / (1 - 3 * a)), abs=1e-6)
    assert tone == pytest.approx(10 * math.log10((1 - 3 * a) ** 2 / 200 / 1e-3), abs=1e-6)


@pytest.mark.parametrize("lower, upper", [(0.02, 0.005), (0.005, 0.02)])
def test_im3_picks_the_worse_product(lower, upper):
    phase = 2 * np.pi * np.arange(64) / 64
    output = np.exp(1j * phase) + np.exp(-1j * phase) + lower * np.exp(-3j * phase) + upper * np.exp(3j * phase)
    assert modelmeas.im3(output, rl=100)[1] == pytest.approx(20 * math.log10(0.02))


def test_two_tone_levels_are_per_tone():
    # Half the EMF lands on a matched load, so each tone reads its available power
    for level in (-22.0, -10.0, 0.0):
        tone, _ = modelmeas.im3(modelmeas.two_tone(modelmeas.source_emf(level, 100.0)) / 2, rl=100.0)
        assert tone == pytest.approx(level, abs=1e-9)
    assert modelmeas.source_emf(10.0, 50.0) == pytest.approx(2.0)


@pytest.mark.parametrize("level, rs", [(float("nan"), 100.0), (0.0, 0.0), (0.0, -50.0)])
def test_source_emf_garbled(level, rs):
    with pytest.raises(MeasError, match="finite"):
        modelmeas.source_emf(level, rs)


def test_oip3_known_and_refused():
    assert modelmeas.oip3(0.0, -40.0) == pytest.approx(20.0)
    with pytest.raises(MeasError, match="no intercept"):
        modelmeas.oip3(0.0, 3.0)
    with pytest.raises(MeasError, match="no intercept"):
        modelmeas.oip3(0.0, -math.inf)


# OFDM

def test_ofdm_burst():
    waveform, reference = modelmeas.ofdm(symbols=3, seed=7)
    assert len(waveform) == 3 * (64 + 16) * 4 and reference.shape == (3, 52)
    assert np.mean(np.abs(waveform) ** 2) == pytest.approx(1.0)
    assert list(modelmeas.pilot_polarity(8)) == [1, 1, 1, 1, -1, -1, -1, 1]
    again, _ = modelmeas.ofdm(symbols=3, seed=7)
    assert np.array_equal(waveform, again)


def test_evm_known_answers():
    waveform, reference = modelmeas.ofdm(symbols=40, seed=1)
    assert modelmeas.evm_db(0.3 * np.exp(0.4j) * waveform, reference) < -200

    # Add a second, independent burst 20 dB down
    noise, _ = modelmeas.ofdm(symbols=40, seed=2)
    scale = np.sqrt(np.mean(np.abs(waveform) ** 2) / np.mean(np.abs(noise) ** 2))
    assert modelmeas.evm_db(waveform + 0.1 * scale * noise, reference) == pytest.approx(-20.0, abs=0.3)


def test_evm_garbled():
    waveform, reference = modelmeas.ofdm(symbols=2, seed=1)
    with pytest.raises(MeasError, match="samples"):
        modelmeas.evm_db(waveform[:-1], reference)
    with pytest.raises(MeasError, match="52 subcarriers"):
        modelmeas.evm_db(waveform, reference[:, :48])


def test_backoff_known_and_refused():
    pout = np.array([0.0, 2.0, 4.0, 6.0])
    backoff, level = modelmeas.backoff_at_limit(pout, np.array([-35.0, -30.0, -20.0, -15.0]), op1db_dbm=9.0)
    assert level == pytest.approx(3.0) and backoff == pytest.approx(6.0)
    with pytest.raises(MeasError, match="already over"):
        modelmeas.backoff_at_limit(pout, np.array([-24.0, -20.0, -18.0, -15.0]), 9.0)
    with pytest.raises(MeasError, match="stays under"):
        modelmeas.backoff_at_limit(pout, np.array([-40.0, -35.0, -30.0, -28.0]), 9.0)


# The model in Icarus

def write_tables(folder, stage_top=1.0):
    folder.mkdir()
    (folder / "match_in.gain").write_text("# test\n1.0 0\n")
    (folder / "tank_mid.gain").write_text("2.0 90\n")
    (folder / "xfmr_out.gain").write_text("0.5 0\n")
    table = f"# input output phase\n0.1 0.2 0\n{stage_top} 1.5 10\n"
    (folder / "drv_core.table").write_text(table)
    (folder / "pa_core.table").write_text(table)


def test_model_known_answer(tmp_path):
    write_tables(tmp_path / "tables")
    output, over = model_bench.play(tmp_path, tmp_path / "tables", np.array([0.05, 0.5j]), "known")

    # 0.05 V: driver linear at gain 2, tank 2 at 90 degrees, then the power stage between its two points
    fraction = (0.2 - 0.1) / 0.9
    amplitude = 0.5 * (0.2 + fraction * 1.3)
    expected = amplitude * np.exp(1j * math.radians(90 + 10 * fraction))
    assert output[0] == pytest.approx(expected, abs=1e-7)
    assert over == 1


def test_model_fails_on_a_bad_table(tmp_path):
    write_tables(tmp_path / "tables")
    (tmp_path / "tables" / "pa_core.table").write_text("0.1 0.2 0\n0.05 0.3 0\n")
    with pytest.raises(MeasError, match="the model failed"):
        model_bench.play(tmp_path, tmp_path / "tables", np.array([0.05]), "bad")
    (tmp_path / "tables" / "pa_core.table").unlink()
    with pytest.raises(MeasError, match="the model failed"):
        model_bench.play(tmp_path, tmp_path / "tables", np.array([0.05]), "missing")


def write_linear_tables(folder):
    # Unity stages and a 0.5 transformer put each tone's available power on the load
    folder.mkdir()
    for name, gain in (("match_in", "1.0 0"), ("tank_mid", "1.0 0"), ("xfmr_out", "0.5 0")):
        (folder / f"{name}.gain").write_text(f"# linear test\n{gain}\n")
    table = "# linear test\n0.01 0.01 30\n10 10 30\n"
    (folder / "drv_core.table").write_text(table)
    (folder / "pa_core.table").write_text(table)


def test_im3_sweep_through_the_model(tmp_path):
    write_linear_tables(tmp_path / "tables")
    rows = model_records.im3_sweep(tmp_path, tmp_path / "tables", "linear")
    assert rows[:, 0] == pytest.approx(model_records.IM3_TONE_DBM, abs=1e-6)
    assert np.all(rows[:, 1] < -150)


def test_im3_sweep_refuses_a_short_table(tmp_path):
    write_linear_tables(tmp_path / "tables")
    (tmp_path / "tables" / "drv_core.table").write_text("0.01 0.01 30\n0.1 0.1 30\n")
    with pytest.raises(MeasError, match="past the model's tables"):
        model_records.im3_sweep(tmp_path, tmp_path / "tables", "short")


def test_split_tables(tmp_path):
    write_tables(tmp_path / "tables")
    (tmp_path / "work").mkdir()
    copies = model_records.split_tables(tmp_path / "tables", tmp_path / "work")
    am = np.loadtxt(copies["am"] / "drv_core.table")
    pm = np.loadtxt(copies["pm"] / "pa_core.table")
    assert am[:, 1] == pytest.approx([0.2, 1.5]) and am[:, 2] == pytest.approx([0.0, 0.0])
    assert pm[:, 1] == pytest.approx([0.2, 2.0]) and pm[:, 2] == pytest.approx([0.0, 10.0])
    (tmp_path / "tables" / "pa_core.table").write_text("0.1 0.2\n")
    with pytest.raises(MeasError, match="rows of 3 numbers"):
        model_records.split_tables(tmp_path / "tables", tmp_path / "work")
