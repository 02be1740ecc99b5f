"""Power split at the output P1dB."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import p1db_post  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasError  # noqa: E402

NAME = "power_split"
TABLE = "power_split.md"

# Differential ports as (node p, node n, currents p, currents n), each current out of the port
PORTS = {
    "drv_out": ("drv_d_p", "drv_d_n", ("i_tank_p", "i_cpl_p"), ("i_tank_n", "i_cpl_n")),
    "pa_in": ("pa_g_p", "pa_g_n", ("i_cpl_p",), ("i_cpl_n",)),
    "pa_out": ("pa_d_p", "pa_d_n", ("i_pri_p",), ("i_pri_n",)),
}
LOSSES = ("p_match", "p_tank", "p_pri", "p_feed", "p_sec")
CURRENTS = ("idd", "ictl", "i_feed")

SUPPLY_ROWS = [
    ("dc_pa_mw", "Power-stage drains, through the primary"),
    ("dc_drv_mw", "Driver drains, through the interstage coil"),
    ("dc_bias_mw", "Bias generators, gate feeds and level shifters"),
    ("dc_ctl_mw", "Control supply"),
    ("supply_mw", "Total"),
]
PATH_ROWS = [
    ("pin_mw", "Available from the source"),
    ("match_loss_mw", "Lost in the input coils"),
    ("drv_out_mw", "Out of the driver drains at the tone"),
    ("tank_loss_mw", "Lost in the interstage coil"),
    ("pa_in_mw", "Into the power-stage gates at the tone"),
    ("pa_out_mw", "Out of the power-stage drains at the tone"),
    ("pri_dc_loss_mw", "Lost in the primary halves by the drain DC"),
    ("feed_dc_loss_mw", "Lost in the centre-tap feed by the drain DC"),
    ("pri_rf_loss_mw", "Lost in the primary halves by the signal"),
    ("feed_rf_loss_mw", "Lost in the centre-tap feed by the signal"),
    ("sec_loss_mw", "Lost in the secondary halves"),
    ("xfmr_other_loss_mw", "Lost in the tap resistors and the tuning capacitor"),
    ("pout_mw", "Into the load at the tone"),
]
EFFICIENCY_ROWS = [
    ("pae_pct", "PAE of the chain"),
    ("pa_drain_eff_pct", "Power stage, tone out against DC at its pins"),
    ("xfmr_eff_pct", "Transformer, load against the drains' tone"),
    ("pae_no_coil_dc_pct", "PAE if the primary and its feed had no DC resistance"),
    ("pae_no_bias_pct", "PAE if the bias generators took nothing"),
]


def port_power(time, waves, port, f0, start, end):
    """Power at f0 out of a differential port, each side's voltage against its own current."""
    node_p, node_n, currents_p, currents_n = port
    total = 0.0
    for node, currents in ((node_p, currents_p), (node_n, currents_n)):
        voltage = rfmeas.phasor(time, waves[node], f0, start, end)
        current = rfmeas.phasor(time, sum(waves[name] for name in currents), f0, start, end)
        total += 0.5 * (voltage * np.conj(current)).real
    return total


def split_window(time, waves, options, start, end):
    """Every power of one window, in watts."""
    def mean(wave):
        return rfmeas.mean(time, wave, start, end)

    split = {name: port_power(time, waves, port, options.f0, start, end) for name, port in PORTS.items()}
    for name in LOSSES:
        split[name] = mean(waves[name])

    # Take each stage's DC from the coil that feeds its drains
    split["supply"] = options.vdd * mean(waves["idd"]) + options.vctl * mean(waves["ictl"])
    split["dc_ctl"] = options.vctl * mean(waves["ictl"])
    split["dc_pa"] = -options.vdd * mean(waves["i_pri_p"] + waves["i_pri_n"])
    split["dc_drv"] = -options.vdd * mean(waves["i_tank_p"] + waves["i_tank_n"])
    split["dc_bias"] = split["supply"] - split["dc_ctl"] - split["dc_pa"] - split["dc_drv"]

    # Part each coil loss into DC and signal by its resistance, taken from its own power and current
    squared = mean(waves["i_pri_p"] ** 2 + waves["i_pri_n"] ** 2)
    split["pri_dc"] = split["p_pri"] / squared * (mean(waves["i_pri_p"]) ** 2 + mean(waves["i_pri_n"]) ** 2)
    split["feed_dc"] = split["p_feed"] / mean(waves["i_feed"] ** 2) * mean(waves["i_feed"]) ** 2

    # The transformer takes the drains' power and its feed's DC, and gives the rest to the load
    into_primary = mean(waves["pa_d_p"] * waves["i_pri_p"] + waves["pa_d_n"] * waves["i_pri_n"])
    split["xfmr_loss"] = into_primary + split["dc_pa"] - mean(waves["vout"] ** 2) / options.rl
    return split


def figures_at(split, pin_mw, pout_mw):
    """Figures in mW and percent from the split at P1dB."""
    def mw(name):
        return split[name] * 1e3

    gain = pout_mw - pin_mw
    coil_dc = mw("pri_dc") + mw("feed_dc")
    figures = {
        "pin_mw": pin_mw,
        "pout_mw": pout_mw,
        "supply_mw": mw("supply"),
        "dc_pa_mw": mw("dc_pa"),
        "dc_drv_mw": mw("dc_drv"),
        "dc_bias_mw": mw("dc_bias"),
        "dc_ctl_mw": mw("dc_ctl"),
        "match_loss_mw": mw("p_match"),
        "drv_out_mw": mw("drv_out"),
        "tank_loss_mw": mw("p_tank"),
        "pa_in_mw": mw("pa_in"),
        "pa_out_mw": mw("pa_out"),
        "pri_dc_loss_mw": mw("pri_dc"),
        "feed_dc_loss_mw": mw("feed_dc"),
        "pri_rf_loss_mw": mw("p_pri") - mw("pri_dc"),
        "feed_rf_loss_mw": mw("p_feed") - mw("feed_dc"),
        "sec_loss_mw": mw("p_sec"),
        "xfmr_other_loss_mw": mw("xfmr_loss") - mw("p_pri") - mw("p_feed") - mw("p_sec"),
        "pae_pct": 100 * gain / mw("supply"),
        "pa_drain_eff_pct": 100 * mw("pa_out") / (mw("dc_pa") - coil_dc),
        "xfmr_eff_pct": 100 * pout_mw / mw("pa_out"),
        "pae_no_coil_dc_pct": 100 * gain / (mw("supply") - coil_dc),
        "pae_no_bias_pct": 100 * gain / (mw("supply") - mw("dc_bias")),
    }
    if figures["dc_pa_mw"] <= 0 or figures["dc_drv_mw"] <= 0 or figures["pa_out_mw"] <= 0:
        raise MeasError("a stage draws no DC or gives no power at the tone; the branch currents point the wrong way")
    return figures


def write_table(path, figures, caption):
    lines = [caption, "", "| DC power | mW |", "|---|---|"]
    lines += [f"| {text} | {figures[name]:.2f} |" for name, text in SUPPLY_ROWS]
    lines += ["", "| Signal path | mW |", "|---|---|"]
    lines += [f"| {text} | {figures[name]:.2f} |" for name, text in PATH_ROWS]
    lines += ["", "| Efficiency | % |", "|---|---|"]
    lines += [f"| {text} | {figures[name]:.1f} |" for name, text in EFFICIENCY_ROWS]
    Path(path).write_text("\n".join(lines) + "\n")


def measure(options):
    folder = rfmeas.folder(options.dir)
    p1db_post.settle_options(options)

    # Find the P1dB between two steps as the p1db bench does
    table = rfmeas.read_table(folder / "p1db.txt", "time")
    rfmeas.progress(NAME, f"read {len(table.scale)} points up to {table.scale[-1] * 1e9:g} ns")
    source, _, _, output, _, _, _ = p1db_post.measure_steps(table, options)
    pin_dbm = rfmeas.dbm(source ** 2 / (8 * options.rs))
    pout_dbm = rfmeas.dbm(output ** 2 / (2 * options.rl))
    ip1db, index = rfmeas.compression_point(pin_dbm, pout_dbm - pin_dbm)
    op1db = rfmeas.interpolate_step(pin_dbm, index, ip1db, pout_dbm)
    rfmeas.progress(NAME, f"P1dB {op1db:.2f} dBm out at {ip1db:.2f} dBm in, between steps {index - 1} and {index}")

    # Split the windows on either side of it
    time = rfmeas.uniform_time(table.scale)
    names = {"vout", *CURRENTS, *LOSSES}
    for node_p, node_n, currents_p, currents_n in PORTS.values():
        names.update((node_p, node_n, *currents_p, *currents_n))
    waves = {name: table.real(name) for name in sorted(names)}
    splits = [split_window(time, waves, options, *p1db_post.step_window(time, options, number))
              for number in (index - 1, index)]
    fraction = (ip1db - pin_dbm[index - 1]) / (pin_dbm[index] - pin_dbm[index - 1])
    split = {name: splits[0][name] + fraction * (splits[1][name] - splits[0][name]) for name in splits[0]}

    figures = figures_at(split, 10 ** (ip1db / 10), 10 ** (op1db / 10))
    caption = (f"Power split at P1dB, {op1db:.2f} dBm out, {options.vdd:g} V, "
               f"{options.f0 / 1e9:g} GHz, from {folder / 'p1db.txt'}")
    write_table(folder / TABLE, figures, caption)
    rfmeas.progress(NAME, f"wrote {TABLE}")
    return figures


def main():
    arguments = p1db_post.stepped_tone_parser("Power split at the output P1dB, from the stepped-tone run p1db.txt.")
    options = arguments.parse_args()
    rfmeas.run(NAME, lambda: measure(options))


if __name__ == "__main__":
    main()
