"""Two-tone and OFDM records from the chain model."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import modelmeas  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasError  # noqa: E402

NAME = "model_records"
RS = RL = 100.0
IM3_TONE_DBM = np.arange(-24.0, -3.0 + 1e-9, 1.0)
OFDM_DBM = np.arange(-30.0, -2.0 + 1e-9, 1.0)
OFDM_SYMBOLS = 20
OFDM_SEED = 802
OVERSAMPLE = 4
OIP3_BELOW_P1DB_DB = 10.0


def table_origin(tables):
    """The first comment line of the driver's table, which names the sweep that made it."""
    path = Path(tables) / "drv_core.table"
    try:
        first = path.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise MeasError(f"cannot read {path}") from None
    if not first.startswith("# "):
        raise MeasError(f"{path} does not begin with the line that names its sweep")
    return first[2:]


def driver_limit(tables):
    """Largest source amplitude that stays inside the driver's table."""
    gain = np.loadtxt(Path(tables) / "match_in.gain", comments="#", ndmin=1)[0]
    top = np.loadtxt(Path(tables) / "drv_core.table", comments="#", ndmin=2)[-1, 0]
    return top / gain


# Two tones

def im3_rows(folder, tables):
    # Give each tone its EMF for the available power, sqrt(8 Rs P)
    # two_tone() sums two tones of the amplitude given, so each gets half.
    samples = [modelmeas.two_tone(np.sqrt(8 * RS * 1e-3 * 10 ** (level / 10)) / 2) for level in IM3_TONE_DBM]
    output, over = model_bench.play(folder, tables, np.concatenate(samples), "two_tone")
    if over:
        raise MeasError(f"{over} two-tone samples lie past the model's tables")
    rows = []
    for index, level in enumerate(IM3_TONE_DBM):
        period = output[index * len(samples[0]):(index + 1) * len(samples[0])]
        tone, product = modelmeas.im3(period, RL)
        rows.append((level, tone, product, modelmeas.oip3(tone, product) if np.isfinite(product) else np.nan))
    return rows


def record_im3(corner, tables, folder):
    op1db = model_bench.model_op1db(folder, tables)
    rows = im3_rows(folder, tables)
    target = op1db - OIP3_BELOW_P1DB_DB
    quoted = min(rows, key=lambda row: abs(row[1] - target))
    rfmeas.progress(NAME, f"{corner}: P1dB {op1db:.2f} dBm, OIP3 {quoted[3]:.2f} dBm at {quoted[1]:.2f} dBm a tone")
    lines = [f"### {corner}", "",
             f"Tables: {table_origin(tables)}.", "",
             f"The model's P1dB is {op1db:.2f} dBm. OIP3 is {quoted[3]:.2f} dBm, taken at {quoted[1]:.2f} dBm "
             f"a tone, the level closest to {OIP3_BELOW_P1DB_DB:g} dB under P1dB.", "",
             "| Input a tone (dBm) | Output a tone (dBm) | IM3 (dBc) | OIP3 (dBm) |", "|---|---|---|---|"]
    lines += [f"| {a:.1f} | {b:.2f} | {c:.1f} | {d:.2f} |" for a, b, c, d in rows]
    return lines + [""]


# OFDM

def record_ofdm(corner, tables, folder):
    op1db = model_bench.model_op1db(folder, tables)
    waveform, reference = modelmeas.ofdm(OFDM_SYMBOLS, OFDM_SEED, OVERSAMPLE)
    limit = driver_limit(tables)
    scales = np.sqrt(8 * RS * 1e-3 * 10 ** (OFDM_DBM / 10))
    output, _ = model_bench.play(folder, tables, np.concatenate([scale * waveform for scale in scales]), "ofdm")

    # Measure every level
    rows = []
    for index, (level, scale) in enumerate(zip(OFDM_DBM, scales)):
        burst = output[index * len(waveform):(index + 1) * len(waveform)]
        pout = rfmeas.dbm(np.mean(np.abs(burst) ** 2) / (2 * RL))
        clipped = int(np.sum(scale * np.abs(waveform) > limit * (1 + 1e-9)))
        rows.append((level, float(pout), modelmeas.evm_db(burst, reference, OVERSAMPLE), clipped))
    pout, evm = np.array([row[1] for row in rows]), np.array([row[2] for row in rows])

    # Find the back-off at the limit
    try:
        backoff, level = modelmeas.backoff_at_limit(pout, evm, op1db)
        found = (f"EVM reaches {modelmeas.EVM_LIMIT_DB:g} dB at a mean output power of {level:.2f} dBm, "
                 f"{backoff:.2f} dB under the model's P1dB of {op1db:.2f} dBm.")
        rfmeas.progress(NAME, f"{corner}: back-off {backoff:.2f} dB at {level:.2f} dBm")
    except MeasError as error:
        found = f"No back-off was found, because {error}. The model's P1dB is {op1db:.2f} dBm."
        rfmeas.progress(NAME, f"{corner}: {found}")
    lines = [f"### {corner}", "", f"Tables: {table_origin(tables)}.", "", found, "",
             "| Mean input (dBm) | Mean output (dBm) | EVM (dB) | Samples past the driver's table |",
             "|---|---|---|---|"]
    lines += [f"| {a:.1f} | {b:.2f} | {c:.1f} | {d} |" for a, b, c, d in rows]
    return lines + [""]


INTRO = {
    "im3": ["# Two-tone intermodulation, from the model", "",
            "These figures come from the chain model (model/, run in Icarus), not from transistor simulation. "
            "Two equal tones drive the model, and the worse of the two third-order products is given against "
            "the output power of one tone. Each corner's tables come from the stage sweeps named under it.", ""],
    "ofdm": ["# IEEE 802.11a OFDM at 54 Mb/s, from the model", "",
             "These figures come from the chain model (model/, run in Icarus), not from transistor simulation. "
             f"The burst holds {OFDM_SYMBOLS} symbols of 64-QAM on 48 data subcarriers and BPSK on 4 pilots, "
             f"with data drawn from seed {OFDM_SEED} and a 64-point transform with a 16-sample guard interval, "
             f"sampled {OVERSAMPLE} times over. Coding and interleaving are not applied, because they leave the "
             "constellation unchanged. EVM is the RMS error over all 52 subcarriers after one least-squares complex "
             "gain, which is what an equaliser leaves for a chain without memory. IEEE 802.11a allows a relative "
             f"constellation error of {modelmeas.EVM_LIMIT_DB:g} dB at 54 Mb/s.", ""],
}


def main():
    arguments = argparse.ArgumentParser(description="Write the model's two-tone or OFDM record.")
    arguments.add_argument("record", choices=sorted(INTRO))
    arguments.add_argument("--tables", nargs="+", required=True, help="CORNER=FOLDER of each corner's tables")
    arguments.add_argument("--work", required=True, help="folder for the model's run files")
    arguments.add_argument("--out", required=True, help="Markdown file to write")
    arguments.add_argument("--command", required=True, help="the command that made the record, for the file")
    options = arguments.parse_args()

    def run():
        work = Path(options.work)
        work.mkdir(parents=True, exist_ok=True)
        lines = INTRO[options.record] + [f"Made by `{options.command}`.", ""]
        record = record_im3 if options.record == "im3" else record_ofdm
        for entry in options.tables:
            corner, _, tables = entry.partition("=")
            if not tables or not Path(tables).is_dir():
                raise MeasError(f"'{entry}' does not name a corner and a folder of tables")
            folder = work / corner
            folder.mkdir(exist_ok=True)
            lines += record(corner, Path(tables).resolve(), folder)
        Path(options.out).write_text("\n".join(lines))
        rfmeas.progress(NAME, f"wrote {options.out}")
        return {}

    rfmeas.run(NAME, run)


if __name__ == "__main__":
    main()
