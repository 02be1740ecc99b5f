"""Two-tone and OFDM records from the chain model."""

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
import modelmeas  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasError  # noqa: E402

NAME = "model_records"
RS = RL = 100.0
STEP_NS = 12.5
TONE_SAMPLES = 256
IM3_TONE_DBM = np.arange(-22.0, -3.0 + 1e-9, 1.0)
OFDM_DBM = np.arange(-24.0, -2.0 + 1e-9, 1.0)
OFDM_SYMBOLS = 100
OFDM_SEED = 802
OVERSAMPLE = 4
OIP3_BELOW_P1DB_DB = 10.0
SLOPE_ROWS = 3
TABLE_FILES = ("match_in.gain", "tank_mid.gain", "xfmr_out.gain", "drv_core.table", "pa_core.table")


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


def read_rows(path, columns):
    try:
        rows = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasError(f"cannot read {path}: {error}") from None
    if rows.shape[0] < 1 or rows.shape[1] != columns or not np.all(np.isfinite(rows)):
        raise MeasError(f"{path} does not hold rows of {columns} numbers")
    return rows


def driver_limit(tables):
    """Largest source amplitude that stays inside the driver's table."""
    gain = read_rows(Path(tables) / "match_in.gain", 2)[0, 0]
    top = read_rows(Path(tables) / "drv_core.table", 3)[-1, 0]
    return top / gain


def split_tables(tables, folder):
    """Copies of the tables with only the AM-AM or only the AM-PM of both stages left in."""
    copies = {}
    for kind in ("am", "pm"):
        target = folder / f"tables_{kind}"
        target.mkdir(exist_ok=True)
        for name in TABLE_FILES:
            shutil.copyfile(Path(tables) / name, target / name)
        for stage in ("drv_core", "pa_core"):
            rows = read_rows(Path(tables) / f"{stage}.table", 3)
            if kind == "am":
                rows[:, 2] = rows[0, 2]
            else:
                rows[:, 1] = rows[:, 0] * rows[0, 1] / rows[0, 0]
            modelmeas.write_stage_table(target / f"{stage}.table", rows,
                                        [table_origin(tables), f"{stage} with its {kind.upper()} part only"])
        copies[kind] = target
    return copies


# Two tones

def im3_sweep(folder, tables, name):
    """Tone power (dBm) and IM3 (dBc) at every level of IM3_TONE_DBM, each tone at that level available."""
    periods = [modelmeas.two_tone(modelmeas.source_emf(level, RS), TONE_SAMPLES) for level in IM3_TONE_DBM]
    output, over = model_bench.play(folder, tables, np.concatenate(periods), name, STEP_NS)
    if over:
        raise MeasError(f"{over} two-tone samples of {name} lie past the model's tables")
    return np.array([modelmeas.im3(period, RL) for period in np.split(output, len(periods))])


def record_im3(corner, tables, folder):
    op1db, _ = model_bench.model_op1db(folder, tables)
    full = im3_sweep(folder, tables, "two_tone")
    copies = split_tables(tables, folder)
    am = im3_sweep(folder, copies["am"], "two_tone_am")
    pm = im3_sweep(folder, copies["pm"], "two_tone_pm")
    tone, product = full[:, 0], full[:, 1]
    if not np.all(np.isfinite(product)):
        raise MeasError(f"a two-tone level at {corner} left no third-order product")
    intercept = np.array([modelmeas.oip3(a, b) for a, b in zip(tone, product)])
    slope = np.diff(product) / np.diff(tone)

    # Quote OIP3 at the row nearest 10 dB under P1dB
    quoted = int(np.argmin(np.abs(tone - (op1db - OIP3_BELOW_P1DB_DB))))
    low_slope = (product[SLOPE_ROWS - 1] - product[0]) / (tone[SLOPE_ROWS - 1] - tone[0])
    rfmeas.progress(NAME, f"{corner}: P1dB {op1db:.2f} dBm, OIP3 {intercept[quoted]:.2f} dBm at "
                    f"{tone[quoted]:.2f} dBm a tone, low-drive slope {low_slope:.2f} dB/dB")

    text = (f"The model's P1dB is {op1db:.2f} dBm. OIP3 is {intercept[quoted]:.2f} dBm, from the row at "
            f"{tone[quoted]:.2f} dBm a tone, the one closest to {OIP3_BELOW_P1DB_DB:g} dB under P1dB, "
            f"so OIP3 lies {intercept[quoted] - op1db:.1f} dB above P1dB. "
            f"Over the lowest {SLOPE_ROWS} rows IM3 rises {low_slope:.2f} dB a dB of output power. "
            f"At the quoted row the AM-AM alone gives {am[quoted, 1]:.1f} dBc, which would put OIP3 at "
            f"{modelmeas.oip3(*am[quoted]):.2f} dBm, and the AM-PM alone gives {pm[quoted, 1]:.1f} dBc, "
            f"so the {'AM-PM' if pm[quoted, 1] > am[quoted, 1] else 'AM-AM'} sets the IM3 there. "
            f"The AM-AM product is least, {am[:, 1].min():.1f} dBc, at {am[np.argmin(am[:, 1]), 0]:.2f} dBm a tone.")
    lines = [f"### {corner}", "", f"Tables: {table_origin(tables)}.", "", text, "",
             "| Input a tone (dBm) | Output a tone (dBm) | IM3 (dBc) | Slope (dB/dB) | OIP3 (dBm) "
             "| AM-AM alone (dBc) | AM-PM alone (dBc) |",
             "|---|---|---|---|---|---|---|"]
    for index, level in enumerate(IM3_TONE_DBM):
        step = f"{slope[index - 1]:.2f}" if index else ""
        lines.append(f"| {level:.1f} | {tone[index]:.2f} | {product[index]:.1f} | {step} | {intercept[index]:.2f} "
                     f"| {am[index, 1]:.1f} | {pm[index, 1]:.1f} |")
    return lines + [""]


# OFDM

def record_ofdm(corner, tables, folder):
    op1db, _ = model_bench.model_op1db(folder, tables)
    waveform, reference = modelmeas.ofdm(OFDM_SYMBOLS, OFDM_SEED, OVERSAMPLE)
    limit = driver_limit(tables)
    scales = modelmeas.source_emf(OFDM_DBM, RS)
    output, over = model_bench.play(folder, tables, np.concatenate([scale * waveform for scale in scales]),
                                    "ofdm", STEP_NS)

    # Measure every level
    rows = []
    for level, scale, burst in zip(OFDM_DBM, scales, np.split(output, len(scales))):
        pout = rfmeas.dbm(np.mean(np.abs(burst) ** 2) / (2 * RL))
        clipped = int(np.sum(scale * np.abs(waveform) > limit * (1 + 1e-9)))
        rows.append((level, float(pout), modelmeas.evm_db(burst, reference, OVERSAMPLE), clipped))
    pout, evm = np.array([row[1] for row in rows]), np.array([row[2] for row in rows])
    clipped = np.array([row[3] for row in rows])

    # Check the count of samples past the tables against the model's own
    if clipped.sum() != over:
        raise MeasError(f"the model counted {over} samples past its tables at {corner}, "
                        f"the driver's table alone accounts for {clipped.sum()}")

    # Find the back-off at the limit
    try:
        backoff, level = modelmeas.backoff_at_limit(pout, evm, op1db)
        found = (f"EVM reaches {modelmeas.EVM_LIMIT_DB:g} dB at a mean output power of {level:.2f} dBm, "
                 f"{backoff:.2f} dB under the model's P1dB of {op1db:.2f} dBm.")
        above = int(np.searchsorted(pout, level))
        if clipped[:above + 1].any():
            found += (" Note that the rows around that level hold samples past the driver's table, where the "
                      "model holds the table's last output.")
        rfmeas.progress(NAME, f"{corner}: P1dB {op1db:.2f} dBm, back-off {backoff:.2f} dB at {level:.2f} dBm")
    except MeasError as error:
        found = f"No back-off was found, because {error}. The model's P1dB is {op1db:.2f} dBm."
        rfmeas.progress(NAME, f"{corner}: {found}")
    lines = [f"### {corner}", "", f"Tables: {table_origin(tables)}.", "", found, "",
             "| Mean input (dBm) | Mean output (dBm) | EVM (dB) | Samples past the driver's table |",
             "|---|---|---|---|"]
    lines += [f"| {a:.1f} | {b:.2f} | {c:.1f} | {d} |" for a, b, c, d in rows]
    return lines + [""]


def ofdm_peak_db():
    waveform, _ = modelmeas.ofdm(OFDM_SYMBOLS, OFDM_SEED, OVERSAMPLE)
    return 10 * np.log10(np.max(np.abs(waveform) ** 2))


def intro(record):
    spacing_khz = 2 / (TONE_SAMPLES * STEP_NS * 1e-9) / 1e3
    common = ("These figures come from the chain model (model/, run in Icarus), not from transistor simulation. "
              "Each corner's tables come from the stage sweeps named under it. The tables begin at -22 dBm "
              "available from the source, and the model is linear below that, so distortion at the lowest "
              "levels is understated.")
    if record == "im3":
        return ["# Two-tone intermodulation, from the model", "", common, "",
                f"Two equal tones {spacing_khz:g} kHz apart drive the model, each at the available power given "
                f"in the first column, so the envelope peak is 6 dB above one tone. The model has no memory, so "
                "the spacing does not change the result. IM3 is the worse of the two third-order products against "
                "the weaker tone, and OIP3 is taken from each row on its own. The last two columns repeat the "
                "sweep on copies of the tables that keep only the AM-AM or only the AM-PM of both stages, "
                "which shows what sets the IM3. In the AM-AM the driver's expansion cancels the power stage's "
                "compression, so its product falls to a null before it rises, and the IM3 rises less steeply "
                "than 2 dB a dB at low drive. The AM-PM of the driver, which includes the detuning of the networks "
                "on either side of it, then sets the IM3 until the compression of the power stage takes over in the "
                "upper rows.", ""]
    return ["# IEEE 802.11a OFDM at 54 Mb/s, from the model", "", common, "",
            f"The burst holds {OFDM_SYMBOLS} symbols of 64-QAM on 48 data subcarriers and BPSK on 4 pilots, "
            f"with data drawn from seed {OFDM_SEED} and a 64-point transform with a 16-sample guard interval, "
            f"sampled {OVERSAMPLE} times over. Its peak is {ofdm_peak_db():.1f} dB above its mean power. "
            "Coding and interleaving are not applied, because they leave the constellation unchanged. EVM is "
            "the RMS error over all 52 subcarriers after one least-squares complex gain, which is what an "
            "equaliser leaves for a chain without memory. IEEE 802.11a allows a relative constellation error "
            f"of {modelmeas.EVM_LIMIT_DB:g} dB at 54 Mb/s. The back-off is that of the mean output power from "
            "the model's P1dB. Because the error is set by the burst's peaks, another seed can move the "
            "crossing by a few tenths of a dB.", ""]


def main():
    arguments = argparse.ArgumentParser(description="Write the model's two-tone or OFDM record.")
    arguments.add_argument("record", choices=["im3", "ofdm"])
    arguments.add_argument("--tables", nargs="+", required=True, help="CORNER=FOLDER of each corner's tables")
    arguments.add_argument("--work", required=True, help="folder for the model's run files")
    arguments.add_argument("--out", required=True, help="Markdown file to write")
    arguments.add_argument("--command", required=True, help="the command that made the record, for the file")
    options = arguments.parse_args()

    def run():
        work = Path(options.work)
        work.mkdir(parents=True, exist_ok=True)
        lines = intro(options.record) + [f"Made by `{options.command}`.", ""]
        record = record_im3 if options.record == "im3" else record_ofdm
        for entry in options.tables:
            corner, _, tables = entry.partition("=")
            if not corner or not tables or not Path(tables).is_dir():
                raise MeasError(f"'{entry}' does not name a corner and a folder of tables")
            missing = [name for name in TABLE_FILES if not (Path(tables) / name).is_file()]
            if missing:
                raise MeasError(f"{tables} lacks {', '.join(missing)}")
            folder = work / corner
            folder.mkdir(exist_ok=True)
            rfmeas.progress(NAME, f"{options.record} at {corner} from {tables}")
            lines += record(corner, Path(tables).resolve(), folder)
        Path(options.out).write_text("\n".join(lines))
        rfmeas.progress(NAME, f"wrote {options.out}")
        return {}

    rfmeas.run(NAME, run)


if __name__ == "__main__":
    main()
