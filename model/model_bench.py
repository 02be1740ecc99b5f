"""Chain model: stage sweeps, tables and the model's compression."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import modelmeas  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasError  # noqa: E402

NAME = "model_bench"
ROOT = Path(__file__).resolve().parents[1]
F0 = 5.25e9
RS = RL = 100.0
STEP_NS = 30 / F0 * 1e9
MEASURE_CYCLES = 10
MODEL_SOURCES = sorted((ROOT / "model").glob("*.sv")) + [ROOT / "benches" / "model_play.sv"]

# Levels of the stepped tones, dBm available from the source
# Two coarse steps cover the linear range. The stage sweeps run 4 dB past the
# chain's last step so that the OFDM peaks stay inside the driver's table.
# The model's tone stops a step short of the top, where the measured source
# amplitude can fall just under the nominal one.
CHAIN_DBM = [-22.0, -16.0] + [float(level) for level in range(-13, 1)]
STAGE_DBM = [-22.0, -16.0] + [float(level) for level in range(-13, 5)]
MODEL_DBM = list(np.arange(-22.0, 3.75 + 1e-9, 0.25))
POWER_STAGE_TOP = 1.15


# Decks

def source_amplitude(level_dbm):
    return modelmeas.source_emf(level_dbm, RS)


def pwl(amplitudes):
    points = []
    for index, value in enumerate(amplitudes):
        start = index * STEP_NS + (0.02 if index else 0.0)
        points += [f"{start:.4f}n {value:.6g}", f"{(index + 1) * STEP_NS:.4f}n {value:.6g}"]
    lines = ["VAMP amp 0 pwl("]
    for index in range(0, len(points), 4):
        lines.append("+ " + " ".join(points[index:index + 4]))
    lines[-1] += ")"
    return "\n".join(lines)


HEADER = """* {title}

.include {header}
.include {netlist}
.include {root}/benches/common/supplies.inc

* control lines at the level shifters' enabled levels
VBIAS_ON bias_on 0 {{vdd}}
VBIAS_OFF bias_off 0 0
VCASC_ON casc_on 0 {{vdd}}
VCASC_OFF casc_off 0 0

{pwl}
"""

SOURCE = """* differential source, 100 ohm
BSRC_P src_p 0 v = 0.5*v(amp)*sin(2*pi*5.25e9*time)
BSRC_N src_n 0 v = -0.5*v(amp)*sin(2*pi*5.25e9*time)
RSRC_P src_p rfin_p 50
RSRC_N src_n rfin_n 50

XMATCH rfin_p rfin_n drv_g_p drv_g_n 0 match_in
XDRV drv_g_p drv_g_n drv_d_p drv_d_n iref_drv bias_on bias_off casc_on casc_off vdd_pa 0 drv_core
XTANK drv_d_p drv_d_n pa_g_p pa_g_n vdd_pa 0 tank_mid
"""

OUTPUT = """XPA pa_g_p pa_g_n pa_d_p pa_d_n iref_pa bias_on bias_off casc_on casc_off vdd_pa 0 pa_core
XXFMR pa_d_p pa_d_n rfout_p rfout_n vdd_pa 0 xfmr_out
RLOAD rfout_p rfout_n 100
"""

DECKS = {
    "driver": {
        "title": "driver stage sweep, loaded by the power stage's input",
        "body": SOURCE + """
* power stage into its own load
* With its drains on the supply instead, the power stage's input read the
* driver's small-signal gain 0.7 dB low and its expansion as much too high.
""" + OUTPUT,
        "vectors": {"vs": "v(src_p)-v(src_n)", "vg1": "v(drv_g_p)-v(drv_g_n)",
                    "vd1": "v(drv_d_p)-v(drv_d_n)", "vg2": "v(pa_g_p)-v(pa_g_n)"},
    },
    "power": {
        "title": "power stage sweep into its transformer and 100 ohm",
        "body": """* gate drive through large capacitors, so the gates keep the generator's bias
BGATE_P gate_p 0 v = 0.5*v(amp)*sin(2*pi*5.25e9*time)
BGATE_N gate_n 0 v = -0.5*v(amp)*sin(2*pi*5.25e9*time)
CGATE_P gate_p pa_g_p 20p
CGATE_N gate_n pa_g_n 20p

""" + OUTPUT,
        "vectors": {"vg2": "v(pa_g_p)-v(pa_g_n)", "vd2": "v(pa_d_p)-v(pa_d_n)",
                    "vout": "v(rfout_p)-v(rfout_n)"},
    },
    "chain": {
        "title": "whole chain stepped tone",
        "body": SOURCE + "\n" + OUTPUT,
        "vectors": {"vs": "v(src_p)-v(src_n)", "vout": "v(rfout_p)-v(rfout_n)"},
    },
}

CONTROL = """
.options method=trap reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
tran 5p {stop:.4f}n 0 5p
linearize
{lets}
wrdata {data} {names}
.endc
.end
"""


def write_deck(folder, kind, amplitudes):
    deck = DECKS[kind]
    nodes = sorted({node for expression in deck["vectors"].values()
                    for node in expression.replace("v(", " ").replace(")", " ").replace("-", " ").split()})
    text = HEADER.format(title=deck["title"], header=os.environ["SIGNOFF_HEADER"],
                         netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, pwl=pwl(amplitudes))
    text += "\n" + deck["body"]
    text += CONTROL.format(saves=" ".join(nodes), stop=len(amplitudes) * STEP_NS,
                           lets="\n".join(f"let {name} = {value}" for name, value in deck["vectors"].items()),
                           data=f"{kind}.txt", names=" ".join(deck["vectors"]))
    path = folder / f"{kind}.sp"
    path.write_text(text)
    return path


def start(folder, kind, amplitudes):
    """Start one stepped-tone run of ngspice, on one thread, and return it."""
    deck = write_deck(folder, kind, amplitudes)
    rfmeas.progress(NAME, f"running {deck.name}, {len(amplitudes)} steps")
    with open(folder / f"{kind}.log", "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return process, folder, kind, len(amplitudes)


def finish(run):
    """Wait for a run and measure its steps."""
    process, folder, kind, steps = run
    code = process.wait()
    log = folder / f"{kind}.log"
    text = log.read_text(errors="replace")
    if code != 0 or "simulation(s) aborted" in text or "Error" in text.split("wrdata")[0][-2000:]:
        raise MeasError(f"ngspice failed on {kind}.sp (exit {code}), see {log.name}")
    return measure_steps(folder / f"{kind}.txt", DECKS[kind]["vectors"], steps)


def simulate(folder, kind, amplitudes):
    return finish(start(folder, kind, amplitudes))


def measure_steps(path, vectors, steps):
    """Phasor of each vector over the last cycles of every step."""
    table = rfmeas.read_table(path, "time")
    time = rfmeas.uniform_time(table.scale)
    waves = {name: table.real(name) for name in vectors}
    sample = time[1] - time[0]
    window = MEASURE_CYCLES / F0
    phasors = {name: [] for name in vectors}
    for index in range(steps):
        end = (index + 1) * STEP_NS * 1e-9 - sample
        start, end = rfmeas.check_window(time, end - window, end, F0)
        for name in vectors:
            phasors[name].append(rfmeas.phasor(time, waves[name], F0, start, end))
    return {name: np.array(values) for name, values in phasors.items()}


# Tables

def fit_tables(folder):
    """Run both stage sweeps and write the model's tables."""
    tables = folder / "tables"
    tables.mkdir(exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    about = [f"generated by model/model_bench.py (kept in model/tables by make model-tables) from transistor sweeps at corner {corner}, "
             f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C"]

    # Sweep the driver with the power stage's input as its load
    driver = simulate(folder, "driver", source_amplitude(STAGE_DBM))
    match_gain = driver["vg1"][0] / driver["vs"][0]
    tank_gain = driver["vg2"][0] / driver["vd1"][0]

    # Sweep the power stage to past the driver's largest output
    top = POWER_STAGE_TOP * np.abs(driver["vg2"]).max()
    offsets = np.array(STAGE_DBM) - STAGE_DBM[-1]
    power = simulate(folder, "power", top * 10 ** (offsets / 20))
    output_gain = power["vout"][0] / power["vd2"][0]

    # Refer each stage's output through its neighbours' small-signal gains
    # The loading of match_in and tank_mid then changes with drive inside the
    # stage's own table, and the passive networks stay linear gains.
    modelmeas.write_gain(tables / "match_in.gain", match_gain, about + ["match_in, source to driver gate"])
    modelmeas.write_gain(tables / "tank_mid.gain", tank_gain, about + ["tank_mid, driver drain to power-stage gate"])
    modelmeas.write_gain(tables / "xfmr_out.gain", output_gain, about + ["xfmr_out, power-stage drain to load"])
    modelmeas.write_stage_table(tables / "drv_core.table",
                                modelmeas.stage_table(match_gain * driver["vs"], driver["vg2"] / tank_gain),
                                about + ["drv_core, driver gate through match_in to drain through tank_mid"])
    modelmeas.write_stage_table(tables / "pa_core.table",
                                modelmeas.stage_table(power["vg2"], power["vout"] / output_gain),
                                about + ["pa_core, gate to drain through xfmr_out"])
    rfmeas.progress(NAME, f"wrote the tables in {tables}: match_in {rfmeas.db(abs(match_gain)):.2f} dB, "
                    f"tank_mid {rfmeas.db(abs(tank_gain)):.2f} dB, xfmr_out {rfmeas.db(abs(output_gain)):.2f} dB")
    return tables


# Model runs

def play(folder, tables, samples, name, step_ns=12.5):
    """Run the model on envelope samples and return its output samples and those past its tables."""
    missing = [str(path) for path in MODEL_SOURCES if not path.is_file()]
    if missing:
        raise MeasError(f"model sources missing: {', '.join(missing)}")
    source, sink, binary = folder / f"{name}_in.txt", folder / f"{name}_out.txt", folder / f"{name}.vvp"
    modelmeas.write_envelope(source, samples)

    # Compile the model with this run's files
    parameters = {"TABLES": f'"{tables}"', "INPUT": f'"{source}"', "OUTPUT": f'"{sink}"', "STEP_NS": f"{step_ns}"}
    command = ["iverilog", "-g2012", "-s", "model_play", "-o", str(binary)]
    command += [f"-Pmodel_play.{key}={value}" for key, value in parameters.items()]
    done = subprocess.run(command + [str(path) for path in MODEL_SOURCES], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasError(f"iverilog failed on the model: {done.stderr.strip()}")

    # Play the samples
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    figures = dict(line.split(" = ", 1) for line in done.stdout.splitlines() if " = " in line)
    if done.returncode != 0 or "samples" not in figures or "over_range" not in figures:
        raise MeasError(f"the model failed on {name} (exit {done.returncode}), see {name}.log")
    if int(figures["samples"]) != len(samples):
        raise MeasError(f"the model played {figures['samples']} of {len(samples)} samples")
    return modelmeas.read_envelope(sink, len(samples)), int(figures["over_range"])


def model_op1db(folder, tables):
    """The model's output P1dB and the input level where it lies."""
    amplitudes = source_amplitude(MODEL_DBM)
    output, over = play(folder, tables, amplitudes.astype(complex), "tone")
    if over:
        raise MeasError(f"{over} steps of the model's tone lie past its tables")
    pout = rfmeas.dbm(np.abs(output) ** 2 / (2 * RL))
    ip1db, _ = rfmeas.compression_point(np.array(MODEL_DBM), pout - np.array(MODEL_DBM))
    return modelmeas.op1db(MODEL_DBM, pout), ip1db


def driver_expansion(tables, ip1db_dbm):
    """The driver table's gain at the model's input P1dB against its gain at the first level, in dB."""
    rows = np.loadtxt(tables / "drv_core.table", comments="#", ndmin=2)
    match = np.loadtxt(tables / "match_in.gain", comments="#", ndmin=1)
    if rows.shape[1] != 3 or match.shape != (2,):
        raise MeasError(f"the driver table or the match gain in {tables} is garbled")
    levels = source_amplitude([MODEL_DBM[0], ip1db_dbm]) * match[0]
    gain = modelmeas.table_gain_db(rows[:, :2], levels)
    return gain[1] - gain[0]


def chain_op1db(run):
    chain = finish(run)
    pout = rfmeas.dbm(np.abs(chain["vout"]) ** 2 / (2 * RL))
    pin = rfmeas.dbm(np.abs(chain["vs"]) ** 2 / (8 * RS))
    return modelmeas.op1db(pin, pout)


def measure(options):
    folder = rfmeas.folder(options.dir)
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable) or not Path(os.environ[variable]).is_file():
            raise MeasError(f"{variable} does not name a file; run this under signoff")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasError(f"{tool} is not on PATH")

    # The chain's stepped tone needs nothing from the stage sweeps, so it runs beside them
    run = start(folder, "chain", source_amplitude(CHAIN_DBM)) if options.chain else None
    try:
        tables = fit_tables(folder)
        model, ip1db = model_op1db(folder, tables)
        expansion = driver_expansion(tables, ip1db)
    except BaseException:
        if run:
            run[0].kill()
            run[0].wait()
        raise
    rfmeas.progress(NAME, f"model P1dB {model:.3f} dBm at {ip1db:.2f} dBm in, driver gain {expansion:+.2f} dB there")
    if not options.chain:
        return {"op1db_dbm": model, "drv_gain_change_db": expansion}

    chain = chain_op1db(run)
    rfmeas.progress(NAME, f"chain P1dB {chain:.3f} dBm on transistors")
    return {"p1db_error_db": modelmeas.p1db_error(model, chain), "model_op1db_dbm": model,
            "chain_op1db_dbm": chain, "drv_gain_change_db": expansion}


def main():
    arguments = rfmeas.parser("Fit the chain model from stage sweeps and measure its P1dB.")
    arguments.add_argument("--chain", action="store_true",
                           help="also run the chain's stepped tone on transistors and print the model's error")
    options = arguments.parse_args()
    rfmeas.run(NAME, lambda: measure(options))


if __name__ == "__main__":
    main()
