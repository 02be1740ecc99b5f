"""Chain model measurements."""

import math
from pathlib import Path

import numpy as np

from rfmeas import MeasError, compression_point, dbm, interpolate_step

EVM_LIMIT_DB = -25.0


# Stepped-tone compression

def op1db(pin_dbm, pout_dbm):
    """Output power where the gain has fallen 1 dB below the first step's."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    if pin_dbm.shape != pout_dbm.shape or len(pin_dbm) < 2:
        raise MeasError("the compression curve needs two or more steps of input and output power")
    if not np.all(np.isfinite(pin_dbm)) or not np.all(np.isfinite(pout_dbm)):
        raise MeasError("the compression curve holds a value that is not finite")
    if np.any(np.diff(pin_dbm) <= 0):
        raise MeasError("the input power does not rise from step to step")
    ip1db, index = compression_point(pin_dbm, pout_dbm - pin_dbm)
    return interpolate_step(pin_dbm, index, ip1db, pout_dbm)


def p1db_error(model_dbm, chain_dbm):
    """Absolute difference of the model's and the transistors' output P1dB."""
    for name, value in (("model", model_dbm), ("chain", chain_dbm)):
        if value is None or not math.isfinite(value):
            raise MeasError(f"the {name}'s P1dB is missing or not finite")
    return abs(model_dbm - chain_dbm)


# Stage tables

def pchip(x, y, points):
    """Monotone cubic (Fritsch and Carlson) through (x, y), at the given points."""
    x, y, points = (np.asarray(value, dtype=float) for value in (x, y, points))
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise MeasError("interpolation needs two or more points with x rising")
    if np.any(points < x[0] - 1e-12) or np.any(points > x[-1] + 1e-12):
        raise MeasError("interpolation asked for a point outside the data")
    width = np.diff(x)
    slope = np.diff(y) / width
    if len(x) == 2:
        return np.interp(points, x, y)

    # Choose the slopes at the knots
    derivative = np.zeros_like(y)
    inner = slope[:-1] * slope[1:] > 0
    left, right = width[:-1], width[1:]
    weight_a, weight_b = 2 * right + left, right + 2 * left
    with np.errstate(divide="ignore", invalid="ignore"):
        harmonic = (weight_a + weight_b) / (weight_a / slope[:-1] + weight_b / slope[1:])
    derivative[1:-1] = np.where(inner, harmonic, 0.0)
    derivative[0] = _end_slope(width[0], width[1], slope[0], slope[1])
    derivative[-1] = _end_slope(width[-1], width[-2], slope[-1], slope[-2])

    # Evaluate the Hermite cubics
    index = np.clip(np.searchsorted(x, points, side="right") - 1, 0, len(x) - 2)
    h = width[index]
    t = (points - x[index]) / h
    h00, h10 = (1 + 2 * t) * (1 - t) ** 2, t * (1 - t) ** 2
    h01, h11 = t ** 2 * (3 - 2 * t), t ** 2 * (t - 1)
    return (h00 * y[index] + h10 * h * derivative[index]
            + h01 * y[index + 1] + h11 * h * derivative[index + 1])


def _end_slope(h0, h1, m0, m1):
    slope = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    if np.sign(slope) != np.sign(m0):
        return 0.0
    if np.sign(m0) != np.sign(m1) and abs(slope) > abs(3 * m0):
        return 3 * m0
    return slope


def stage_table(input_phasor, output_phasor, grid_db=0.1):
    """AM-AM and AM-PM rows (input V, output V, phase in degrees) on a fine grid in dB."""
    input_phasor = np.asarray(input_phasor, dtype=complex)
    output_phasor = np.asarray(output_phasor, dtype=complex)
    if input_phasor.shape != output_phasor.shape or len(input_phasor) < 2:
        raise MeasError("a stage table needs two or more steps of input and output")
    amplitude_in, amplitude_out = np.abs(input_phasor), np.abs(output_phasor)
    if np.any(amplitude_in <= 0) or np.any(amplitude_out <= 0):
        raise MeasError("a stage's input or output amplitude is zero in a step")
    if np.any(np.diff(amplitude_in) <= 0):
        raise MeasError("a stage's input amplitude does not rise from step to step")
    in_db, out_db = 20 * np.log10(amplitude_in), 20 * np.log10(amplitude_out)
    shift = np.degrees(np.unwrap(np.angle(output_phasor / input_phasor)))
    grid = np.arange(in_db[0], in_db[-1], grid_db)
    grid = np.append(grid, in_db[-1])
    return np.column_stack((10 ** (grid / 20), 10 ** (pchip(in_db, out_db, grid) / 20), pchip(in_db, shift, grid)))


def table_gain_db(table, amplitudes):
    """Gain in dB of a stage table at the given input amplitudes, interpolated as am_stage.sv does."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise MeasError("a stage table needs two or more rows of input and output amplitude")
    inputs, outputs = table[:, 0], table[:, 1]
    if np.any(inputs <= 0) or np.any(outputs <= 0) or np.any(np.diff(inputs) <= 0):
        raise MeasError("a stage table's amplitudes must be positive and its input must rise")
    amplitudes = np.asarray(amplitudes, dtype=float)
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise MeasError("an input amplitude must be positive and finite")
    if np.any(amplitudes > inputs[-1]):
        raise MeasError(f"an input amplitude lies past the stage table, whose last input is {inputs[-1]:.4g} V")

    # Under the first point the stage is linear
    output = np.where(amplitudes <= inputs[0], amplitudes * outputs[0] / inputs[0],
                      np.interp(amplitudes, inputs, outputs))
    return 20 * np.log10(output / amplitudes)


def write_stage_table(path, rows, about):
    lines = [f"# {line}" for line in about] + ["# input_v output_v phase_deg"]
    lines += [f"{a:.9e} {b:.9e} {c:.6f}" for a, b, c in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def write_gain(path, gain, about):
    if not np.isfinite(gain) or gain == 0:
        raise MeasError(f"the gain for {Path(path).name} is zero or not finite")
    lines = [f"# {line}" for line in about] + ["# magnitude phase_deg",
                                                f"{abs(gain):.9e} {math.degrees(np.angle(gain)):.6f}"]
    Path(path).write_text("\n".join(lines) + "\n")


# Envelope files

def write_envelope(path, samples):
    samples = np.asarray(samples, dtype=complex)
    lines = ["# re_v im_v"] + [f"{value.real:.9e} {value.imag:.9e}" for value in samples]
    Path(path).write_text("\n".join(lines) + "\n")


def read_envelope(path, count):
    """Complex samples written by the model's player, exactly count of them."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasError(f"cannot read {path}: {error.strerror}") from None
    values = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            re_v, im_v = (float(field) for field in fields)
        except ValueError:
            raise MeasError(f"{path} line {number}: expected two numbers, read '{line}'") from None
        values.append(complex(re_v, im_v))
    if len(values) != count:
        raise MeasError(f"{path} holds {len(values)} samples, {count} were played")
    values = np.array(values)
    if not np.all(np.isfinite(values)):
        raise MeasError(f"{path} holds a sample that is not finite")
    return values


# Two-tone intermodulation

def two_tone(amplitude, samples_per_period=256):
    """Envelope of two tones, each of the given amplitude, at +-1 offset, one period of their beat."""
    phase = 2 * np.pi * np.arange(samples_per_period) / samples_per_period
    return amplitude * (np.exp(1j * phase) + np.exp(-1j * phase))


def source_emf(available_dbm, rs):
    """Peak EMF of a tone of the given available power from a source of resistance rs."""
    available_dbm = np.asarray(available_dbm, dtype=float)
    if not np.all(np.isfinite(available_dbm)) or rs <= 0:
        raise MeasError("a source level must be finite and its resistance positive")
    return np.sqrt(8 * rs * 1e-3 * 10 ** (available_dbm / 10))


def im3(output, rl):
    """Per-tone output power (dBm) and the worse third-order product (dBc) of one beat period."""
    output = np.asarray(output, dtype=complex)
    count = len(output)
    if count < 8:
        raise MeasError("a two-tone record needs eight or more samples a period")
    spectrum = np.fft.fft(output) / count
    tones = np.abs(spectrum[[1, -1]])
    products = np.abs(spectrum[[3, -3]])
    if np.any(tones <= 0):
        raise MeasError("a tone is missing from the two-tone output")
    tone_dbm = dbm(tones ** 2 / (2 * rl))
    with np.errstate(divide="ignore"):
        product_dbc = 20 * np.log10(products / tones[::-1].min())
    return float(tone_dbm.min()), float(product_dbc.max())


def oip3(tone_dbm, im3_dbc):
    """Output third-order intercept from one level, in dBm."""
    if not math.isfinite(tone_dbm) or not math.isfinite(im3_dbc) or im3_dbc >= 0:
        raise MeasError(f"no intercept from a tone of {tone_dbm} dBm with IM3 of {im3_dbc} dBc")
    return tone_dbm - im3_dbc / 2


# IEEE 802.11a OFDM at 54 Mb/s

FFT_SIZE = 64
CYCLIC_PREFIX = 16
PILOTS = np.array([-21, -7, 7, 21])
PILOT_VALUES = np.array([1, 1, 1, -1])
DATA = np.array([k for k in range(-26, 27) if k != 0 and k not in PILOTS])


def pilot_polarity(count):
    """Pilot signs from the scrambler x^7 + x^4 + 1 started with all ones."""
    state = [1] * 7
    signs = []
    for _ in range(count):
        bit = state[3] ^ state[6]
        state = [bit] + state[:-1]
        signs.append(1 - 2 * bit)
    return np.array(signs)


def qam64(symbols):
    """Gray-coded 64-QAM points of unit mean power, from 6-bit symbol values."""
    levels = np.array([-7, -5, -1, -3, 7, 5, 1, 3])
    symbols = np.asarray(symbols)
    return (levels[symbols >> 3] + 1j * levels[symbols & 7]) / math.sqrt(42)


def ofdm(symbols, seed, oversample=4):
    """Envelope samples of unit rms and the subcarrier values (symbols x 52) that made them."""
    if symbols < 1 or oversample < 1:
        raise MeasError("an OFDM burst needs one or more symbols and an oversampling of one or more")
    generator = np.random.default_rng(seed)
    size = FFT_SIZE * oversample
    polarity = pilot_polarity(symbols)
    carriers = np.concatenate((DATA, PILOTS))
    order = np.argsort(carriers)
    reference = np.zeros((symbols, len(carriers)), dtype=complex)
    waveform = []
    for index in range(symbols):
        values = np.concatenate((qam64(generator.integers(0, 64, len(DATA))), polarity[index] * PILOT_VALUES))
        bins = np.zeros(size, dtype=complex)
        bins[carriers % size] = values
        body = np.fft.ifft(bins) * size
        waveform.append(np.concatenate((body[-CYCLIC_PREFIX * oversample:], body)))
        reference[index] = values[order]
    waveform = np.concatenate(waveform)
    return waveform / np.sqrt(np.mean(np.abs(waveform) ** 2)), reference


def evm_db(received, reference, oversample=4):
    """RMS constellation error in dB after one least-squares complex gain over every subcarrier."""
    received = np.asarray(received, dtype=complex)
    reference = np.asarray(reference, dtype=complex)
    size = FFT_SIZE * oversample
    length = size + CYCLIC_PREFIX * oversample
    symbols = len(reference)
    if reference.ndim != 2 or reference.shape[1] != len(DATA) + len(PILOTS):
        raise MeasError("the OFDM reference must hold 52 subcarriers a symbol")
    if len(received) != symbols * length:
        raise MeasError(f"the OFDM record holds {len(received)} samples, {symbols * length} were expected")
    carriers = np.sort(np.concatenate((DATA, PILOTS)))
    blocks = received.reshape(symbols, length)[:, CYCLIC_PREFIX * oversample:]
    measured = np.fft.fft(blocks, axis=1)[:, carriers % size] / size
    power = np.sum(np.abs(reference) ** 2)
    if power == 0:
        raise MeasError("the OFDM reference is zero")
    gain = np.sum(measured * np.conj(reference)) / power
    if gain == 0:
        raise MeasError("the OFDM record is zero")
    error = np.sum(np.abs(measured / gain - reference) ** 2) / power
    return 10 * math.log10(max(error, 1e-30))


def backoff_at_limit(pout_dbm, evm, op1db_dbm, limit=EVM_LIMIT_DB):
    """Back-off of the mean output power from P1dB where the EVM first rises to the limit."""
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    evm = np.asarray(evm, dtype=float)
    if pout_dbm.shape != evm.shape or len(pout_dbm) < 2 or np.any(np.diff(pout_dbm) <= 0):
        raise MeasError("the EVM sweep needs two or more levels with the output power rising")
    if evm[0] >= limit:
        raise MeasError(f"the EVM is {evm[0]:.2f} dB at the lowest level, already over {limit:g} dB")
    over = np.nonzero(evm >= limit)[0]
    if not len(over):
        raise MeasError(f"the EVM stays under {limit:g} dB up to {pout_dbm[-1]:.2f} dBm")
    high = int(over[0])
    low = high - 1
    fraction = (limit - evm[low]) / (evm[high] - evm[low])
    pout = pout_dbm[low] + fraction * (pout_dbm[high] - pout_dbm[low])
    return op1db_dbm - pout, pout
