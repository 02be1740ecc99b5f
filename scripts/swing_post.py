"""Drain peaks under a held full-swing tone."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
from rfmeas import MeasError  # noqa: E402

NAME = "swing_post"
STAGES = {
    "chain": (("lv_drv_p", "lv_drv_n", "lv_pa_p", "lv_pa_n"), ("hv_drv_p", "hv_drv_n", "hv_pa_p", "hv_pa_n"),
              ("casc_drv", "casc_pa")),
    "pa": (("lv_pa_p", "lv_pa_n"), ("hv_pa_p", "hv_pa_n"), ("casc_pa",)),
}


def highest(table, names):
    return np.max([table.real(name) for name in names], axis=0)


def gain_db(time, table, options, end):
    """Power gain over the cycles that end one sample before `end`."""
    sample = time[1] - time[0]
    start, stop = rfmeas.check_window(time, end - sample - options.measure_cycles / options.f0,
                                      end - sample, options.f0)
    source, output = (abs(rfmeas.phasor(time, table.real(name), options.f0, start, stop)) for name in ("vs", "vout"))
    pin_dbm = rfmeas.dbm(source ** 2 / (8 * options.rs))
    pout_dbm = rfmeas.dbm(output ** 2 / (2 * options.rl))
    return pout_dbm - pin_dbm, pin_dbm, pout_dbm, (start, stop)


def measure(options):
    folder = rfmeas.folder(options.dir)
    lv_drains, hv_vds, cascode_gates = STAGES[options.stages]
    table = rfmeas.read_table(folder / "swing.txt", "time")
    time = rfmeas.uniform_time(table.scale)
    rfmeas.progress(NAME, f"read {len(time)} points up to {time[-1] * 1e9:g} ns")
    hold_start = options.hold_start_ns * 1e-9
    settle = options.settle_ns * 1e-9
    if time[-1] - hold_start < 2 * settle:
        raise MeasError(f"the hold of {(time[-1] - hold_start) * 1e9:.1f} ns is shorter than twice the "
                        f"{options.settle_ns:g} ns settling window")

    # Check that the held drive is full swing
    gain_small, pin_small, _, small_window = gain_db(time, table, options, hold_start)
    gain_full, pin_full, pout_full, full_window = gain_db(time, table, options, time[-1])
    if pin_full <= pin_small:
        raise MeasError(f"the held drive ({pin_full:.2f} dBm) is not above the small-signal step ({pin_small:.2f} dBm)")
    compression = gain_small - gain_full
    rfmeas.progress(NAME, f"gain {gain_small:.2f} dB at {pin_small:.2f} dBm, {gain_full:.2f} dB at {pin_full:.2f} dBm")
    if pin_full < options.least_dbm - 0.05:
        raise MeasError(f"the held drive is {pin_full:.2f} dBm available, below the {options.least_dbm:g} dBm "
                        "that full swing never falls under")

    # Check that the lv drain peak has settled
    lv_drain = highest(table, lv_drains)
    late = time > time[-1] - settle
    earlier = (time >= hold_start) & ~late
    rise = lv_drain[late].max() - lv_drain[earlier].max()
    rfmeas.progress(NAME, f"lv drain peak moves {rise * 1e3:.2f} mV over the last {options.settle_ns:g} ns")
    if rise >= options.tolerance_mv * 1e-3:
        raise MeasError(f"the lv drain peak still rises {rise * 1e3:.2f} mV over the last {options.settle_ns:g} ns "
                        f"(at most {options.tolerance_mv:g} mV), so the hold is too short")

    # Read the cascode-gate shift between the two windows
    shifts = {}
    for name in cascode_gates:
        values = table.real(name)
        shifts[name] = (rfmeas.mean(time, values, *full_window) - rfmeas.mean(time, values, *small_window)) * 1e3

    figures = {
        "lv_drain_max_v": lv_drain[time >= hold_start].max(),
        "hv_vds_max_v": highest(table, hv_vds)[time >= hold_start].max(),
        "lv_drain_rise_mv": rise * 1e3,
        "compression_db": compression,
        "pin_dbm": pin_full,
        "gain_ss_db": gain_small,
        "pout_dbm": pout_full,
    }
    figures.update({f"{name}_shift_mv": shift for name, shift in shifts.items()})
    return figures


def main():
    arguments = rfmeas.parser("Drain peaks from the held-tone transient run swing.txt.")
    arguments.add_argument("--f0", type=float, default=5.25e9, help="tone frequency in Hz")
    arguments.add_argument("--hold-start-ns", type=float, required=True, help="end of the small-signal step")
    arguments.add_argument("--measure-cycles", type=int, default=10, help="cycles taken for each gain")
    arguments.add_argument("--settle-ns", type=float, default=50.0, help="final window of the settling check")
    arguments.add_argument("--tolerance-mv", type=float, default=5.0, help="largest rise of the peak in that window")
    arguments.add_argument("--least-dbm", type=float, default=0.0, help="lowest available power that is full swing")
    arguments.add_argument("--stages", choices=sorted(STAGES), default="chain", help="stages whose drains are read")
    rfmeas.terminations(arguments)
    options = arguments.parse_args()
    rfmeas.run(NAME, lambda: measure(options))


if __name__ == "__main__":
    main()
