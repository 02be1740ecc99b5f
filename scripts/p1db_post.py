"""Output 1 dB compression figures."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
from rfmeas import MeasError  # noqa: E402

NAME = "p1db_post"
CURVE = "p1db_curve.csv"
VECTORS = ("vs", "vdrv", "vpa", "vout")
HV_VDS = ("hv_drv_p", "hv_drv_n", "hv_pa_p", "hv_pa_n")


def step_window(time, options, index):
    """The measured window at the end of one step, as (start, end) in seconds."""
    step = options.step_ns * 1e-9
    window = options.measure_cycles / options.f0
    sample = time[1] - time[0]
    if window + sample > step * (1 + 1e-9):
        raise MeasError(f"a step of {options.step_ns:g} ns cannot hold {options.measure_cycles} cycles")

    # End the window one sample early, because the sample on a step boundary may carry the next amplitude
    end = options.start_ns * 1e-9 + (index + 1) * step - sample
    return rfmeas.check_window(time, end - window, end, options.f0)


def measure_steps(table, options):
    time = rfmeas.uniform_time(table.scale)
    waves = {name: table.real(name) for name in VECTORS + ("idd", "ictl")}
    hv_vds = np.max([table.real(name) for name in HV_VDS], axis=0)
    rows = []
    for index in range(options.steps):
        start, end = step_window(time, options, index)
        phasors = {name: rfmeas.phasor(time, waves[name], options.f0, start, end) for name in VECTORS}
        idd = rfmeas.mean(time, waves["idd"], start, end)
        ictl = rfmeas.mean(time, waves["ictl"], start, end)
        inside = (time >= start) & (time <= end)
        rows.append([abs(phasors[name]) for name in VECTORS] + [options.vdd * idd + options.vctl * ictl,
                                                                hv_vds[inside].max(),
                                                                np.angle(phasors["vout"] * np.conj(phasors["vs"]))])
    return np.array(rows).T


def am_pm(phase):
    """Phase in degrees relative to the first step, unwrapped from step to step."""
    unwrapped = np.unwrap(phase)
    return np.degrees(unwrapped - unwrapped[0])


def settle_options(options):
    """Fill the supplies and the tone from the environment where the options leave them out."""
    options.vdd = rfmeas.option_from_env(options.vdd, "--vdd", "SIGNOFF_VDD")
    options.vctl = rfmeas.option_from_env(options.vctl, "--vctl", "SIGNOFF_VCTL")
    if options.f0 is None:
        tone = os.environ.get("SIGNOFF_FTONE", os.environ.get("SIGNOFF_ftone", "5.25e9"))
        try:
            options.f0 = float(tone)
        except ValueError:
            raise MeasError(f"the tone frequency '{tone}' is not a number") from None
    if options.steps < 2 or options.measure_cycles < 1:
        raise MeasError("--steps must be at least 2 and --measure-cycles at least 1")


def measure(options):
    folder = rfmeas.folder(options.dir)
    settle_options(options)

    # Measure every step
    table = rfmeas.read_table(folder / "p1db.txt", "time")
    rfmeas.progress(NAME, f"read {len(table.scale)} points up to {table.scale[-1] * 1e9:g} ns")
    source, driver, stage, output, pdc, hv_peak, phase = measure_steps(table, options)
    pin_dbm = rfmeas.dbm(source ** 2 / (8 * options.rs))
    pout_dbm = rfmeas.dbm(output ** 2 / (2 * options.rl))
    gain = pout_dbm - pin_dbm
    driver_gain = rfmeas.db(stage / driver)
    stage_gain = rfmeas.db(output / stage)
    phase_deg = am_pm(phase)
    if np.any(np.diff(pin_dbm) <= 0):
        raise MeasError("the source amplitude does not rise from step to step")
    if np.any(pdc <= 0):
        raise MeasError("the DC power is not positive in every step")
    rfmeas.progress(NAME, f"measured {options.steps} steps, {pin_dbm[0]:.2f} to {pin_dbm[-1]:.2f} dBm in")

    # Write the curve before judging it, so a failed sweep can still be plotted
    with open(folder / CURVE, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["step", "pin_dbm", "pout_dbm", "gain_db", "drv_gain_db", "pa_gain_db", "pdc_mw", "hv_vds_v",
                         "phase_deg"])
        for index in range(options.steps):
            writer.writerow([index] + [f"{value[index]:.6g}" for value in
                                       (pin_dbm, pout_dbm, gain, driver_gain, stage_gain, pdc * 1e3, hv_peak,
                                        phase_deg)])
    rfmeas.progress(NAME, f"wrote {CURVE}")

    # Find the first 1 dB drop
    small_signal = {"gain_ss_db": gain[0], "gain_max_db": gain.max(), "steps_used": options.steps}
    try:
        ip1db, index = rfmeas.compression_point(pin_dbm, gain)
    except MeasError as error:
        if not options.small_signal_alone:
            raise
        # The figures at P1dB are left out, so their rows fail for want of a value
        rfmeas.progress(NAME, f"{error}; printing the small-signal figures alone")
        return small_signal
    rfmeas.progress(NAME, f"gain falls 1 dB between steps {index - 1} and {index}")

    def at_p1db(values):
        return rfmeas.interpolate_step(pin_dbm, index, ip1db, values)

    op1db = at_p1db(pout_dbm)
    pdc_p1db = at_p1db(pdc)
    return small_signal | {
        "op1db_dbm": op1db,
        "ip1db_dbm": ip1db,
        "drv_gain_change_db": at_p1db(driver_gain) - driver_gain[0],
        "pa_gain_change_db": at_p1db(stage_gain) - stage_gain[0],
        "pae_pct": 100 * (10 ** (op1db / 10) - 10 ** (ip1db / 10)) * 1e-3 / pdc_p1db,
        "pdc_mw": pdc_p1db * 1e3,
        "hv_vds_p1db_v": at_p1db(hv_peak),
    }


def stepped_tone_parser(description):
    """Options of a script that reads the stepped-tone run p1db.txt."""
    arguments = rfmeas.parser(description)
    arguments.add_argument("--f0", type=float, help="tone frequency in Hz (default: $SIGNOFF_FTONE, else 5.25e9)")
    arguments.add_argument("--step-ns", type=float, required=True, help="length of each amplitude step")
    arguments.add_argument("--start-ns", type=float, default=0.0, help="start of the first step")
    arguments.add_argument("--steps", type=int, required=True, help="number of steps")
    arguments.add_argument("--measure-cycles", type=int, required=True, help="cycles at the end of each step taken")
    arguments.add_argument("--vdd", type=float, help="stage supply in volts (default: $SIGNOFF_VDD)")
    arguments.add_argument("--vctl", type=float, help="control supply in volts (default: $SIGNOFF_VCTL)")
    rfmeas.terminations(arguments)
    return arguments


def main():
    arguments = stepped_tone_parser("Compression figures from the stepped-tone transient run p1db.txt.")
    arguments.add_argument("--small-signal-alone", action="store_true",
                           help="where the gain never falls 1 dB, print the small-signal figures alone and exit 0; "
                                "the rows of the figures at P1dB then have no value")
    options = arguments.parse_args()
    rfmeas.run(NAME, lambda: measure(options))


if __name__ == "__main__":
    main()
