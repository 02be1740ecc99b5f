"""Wake-up and gain figures."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rfmeas  # noqa: E402
from rfmeas import MeasError  # noqa: E402

NAME = "func_post"


def measure(options):
    folder = rfmeas.folder(options.dir)
    vctl = rfmeas.option_from_env(options.vctl, "--vctl", "SIGNOFF_VCTL")
    threshold = vctl / 2
    period = 1 / options.f0

    table = rfmeas.read_table(folder / "func.txt", "time")
    time = rfmeas.uniform_time(table.scale)
    enable, cascode, ready, source, output = (table.real(name) for name in ("en", "casc", "ready", "vs", "vout"))
    rfmeas.progress(NAME, f"read {len(time)} points up to {time[-1] * 1e9:g} ns")

    # Find the enable and ready edges
    edges = rfmeas.rising_edges(time, enable, threshold)
    if not len(edges):
        raise MeasError(f"en never rises through {threshold:g} V")
    enable_time = edges[0]
    edges = rfmeas.rising_edges(time, ready, threshold)
    edges = edges[edges >= enable_time]
    if not len(edges):
        raise MeasError(f"ready never rises through {threshold:g} V after en at {enable_time * 1e9:.3f} ns")
    ready_time = edges[0]
    edges = rfmeas.rising_edges(time, cascode, threshold)
    edges = edges[edges >= enable_time]
    if not len(edges):
        raise MeasError(f"casc_en never rises through {threshold:g} V after en at {enable_time * 1e9:.3f} ns")
    cascode_time = edges[0]
    rfmeas.progress(NAME, f"en rises at {enable_time * 1e9:.3f} ns, casc_en at {cascode_time * 1e9:.3f} ns, "
                    f"ready at {ready_time * 1e9:.3f} ns")

    # Take the final level
    ends, amplitudes = rfmeas.envelope(time, output, options.f0)
    final_cycles = ends - period >= time[-1] - options.final_ns * 1e-9 - 1e-6 * period
    if not np.any(final_cycles):
        raise MeasError(f"the last {options.final_ns:g} ns of the record hold no whole cycle")
    final = amplitudes[final_cycles].mean()

    # Find the last cycle outside the window
    last = rfmeas.settling(ends, amplitudes, final, options.window_db)
    if final_cycles[last]:
        raise MeasError(f"the envelope is still outside {options.window_db:g} dB of its final level "
                        f"at {ends[last] * 1e9:.3f} ns, within the final {options.final_ns:g} ns")
    if ends[last] <= enable_time:
        raise MeasError(f"the output settles at {ends[last] * 1e9:.3f} ns, before en rises")
    wake = ends[last] - enable_time
    if ends[last] <= cascode_time:
        raise MeasError(f"the output settles at {ends[last] * 1e9:.3f} ns, before casc_en rises")
    rfmeas.progress(NAME, f"envelope settles at {ends[last] * 1e9:.3f} ns to {final:.4g} V")

    # Measure the gain over the final cycles
    start, stop = ends[final_cycles][0] - period, ends[final_cycles][-1]
    output_amplitude = abs(rfmeas.phasor(time, output, options.f0, start, stop))
    source_amplitude = abs(rfmeas.phasor(time, source, options.f0, start, stop))
    if source_amplitude == 0:
        raise MeasError("vs is zero over the final window")

    return {
        "en_ns": enable_time * 1e9,
        "ready_ns": (ready_time - enable_time) * 1e9,
        "wake_ns": wake * 1e9,
        "settle_ns": (ends[last] - cascode_time) * 1e9,
        "ready_margin_ns": (ready_time - enable_time - wake) * 1e9,
        "gain_db": rfmeas.db(2 * output_amplitude / source_amplitude),
        "final_vout_v": final,
    }


def main():
    arguments = rfmeas.parser("Wake-up and gain figures from the enable transient run func.txt.")
    arguments.add_argument("--f0", type=float, default=5.25e9, help="tone frequency in Hz")
    arguments.add_argument("--vctl", type=float, help="control supply in volts, half of it is the logic threshold "
                                                       "(default: $SIGNOFF_VCTL)")
    arguments.add_argument("--final-ns", type=float, default=10.0, help="end of the record that sets the final level")
    arguments.add_argument("--window-db", type=float, default=0.5, help="settling window around the final level")
    options = arguments.parse_args()
    rfmeas.run(NAME, lambda: measure(options))


if __name__ == "__main__":
    main()
