"""Finger merging tests."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases" / "merge_fingers"

NETLIST = """* cell, extracted
.subckt cell a b g vss
X0 a g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.72u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.72u l=0.13u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.72u l=0.26u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.72u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.72u l=0.13u pre_layout=0
X5 a b vss rsil l=55u w=1u
Cw0 a g 1.5e-15
.ends cell
"""


def run(tmp_path, text):
    source, output = tmp_path / "cell.spice", tmp_path / "merged.spice"
    source.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(output)],
                          capture_output=True, text=True, timeout=60)
    return done, output


def devices(path, model="sg13_lv_nmos"):
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and model in fields:
            found.append((tuple(fields[1:5]), dict(field.split("=") for field in fields[6:])))
    return found


@pytest.fixture
def say(capsys):
    said = []

    def write(text):
        with capsys.disabled():
            print(("" if said else "\n") + f"    {text}", flush=True)
        said.append(text)
    return write


def test_parallel_fingers_merge(tmp_path):
    done, output = run(tmp_path, NETLIST)
    assert done.returncode == 0, done.stderr
    found = devices(output)
    assert len(found) == 3

    # X1 has drain and source the other way round, so its drain areas count as source
    pair = [values for nets, values in found if nets == ("a", "g", "vss", "vss") and values["l"] == "0.13u"]
    assert len(pair) == 1
    merged = pair[0]
    assert merged["ng"] == "2"
    assert merged["pre_layout"] == "1"
    assert float(merged["w"]) == pytest.approx(1.44e-6)
    assert float(merged["ad"]) == pytest.approx(0.1e-12 + 0.4e-12)
    assert float(merged["as"]) == pytest.approx(0.2e-12 + 0.3e-12)
    assert float(merged["pd"]) == pytest.approx(1e-6 + 4e-6)
    assert float(merged["ps"]) == pytest.approx(2e-6 + 3e-6)

    # Other lengths and other nets stay apart, the shorted dummy goes, the rest is kept
    assert any(nets == ("b", "g", "vss", "vss") for nets, _ in found)
    assert any(values["l"] == "0.26u" for _, values in found)
    text = output.read_text()
    assert "vss vss vss vss" not in text
    assert "X5 a b vss rsil l=55u w=1u" in text
    assert "Cw0 a g 1.5e-15" in text
    assert "6 devices into 4" in done.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("w=0.72u l=0.26u", "l=0.26u"), "has no w"),
    (lambda text: text.replace("ad=0.3p", "ad 0.3p"), "not a name=value"),
    (lambda text: text.replace("as=0.4p", "as=0.4q"), "not a number"),
    (lambda text: text.replace(".ends cell\n", ""), "ends inside"),
])
def test_garbled_netlists_fail(tmp_path, damage, message):
    done, output = run(tmp_path, damage(NETLIST))
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_missing_netlist(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_fingers_are_summed_not_devices(tmp_path, say):
    say("merging tests/cases/merge_fingers/multi_finger.spice")
    done, output = run(tmp_path, (CASES / "multi_finger.spice").read_text())
    assert done.returncode == 0, done.stderr
    say(done.stderr.strip())

    # Three lines of 4, 2 and 1 fingers make one device of 7
    plain = [values for _, values in devices(output) if "rfmode" not in values]
    assert len(plain) == 1
    merged = plain[0]
    assert merged["ng"] == "7"
    assert float(merged["w"]) == pytest.approx(5.04e-6)
    assert float(merged["ad"]) == pytest.approx((0.2736 + 0.1368 + 0.1368) * 1e-12)
    assert float(merged["as"]) == pytest.approx((0.3816 + 0.1368 + 0.2448) * 1e-12)
    assert merged["pre_layout"] == "1"

    # A finger with rfmode keeps it and stays apart
    radio = [values for _, values in devices(output) if "rfmode" in values]
    assert len(radio) == 1 and radio[0]["rfmode"] == "1" and radio[0]["ng"] == "1"

    # The hv lines of 2 and 1 fingers make 3
    hv = [values for _, values in devices(output, "sg13_hv_nmos")]
    assert len(hv) == 1
    assert hv[0]["ng"] == "3"
    assert float(hv[0]["w"]) == pytest.approx(15e-6)
    assert "6 devices into 3" in done.stderr


# Bias of the power-stage pair (gate, drain) and the tolerance on the gate capacitance
BIAS = {"on": (0.55, 0.6), "off": (0.0, 0.6)}
TOLERANCE = 0.01
FREQUENCY = 1e9


def gate_capacitance(folder, name, body):
    """Gate capacitance at 1 GHz of a d g s vss subcircuit, source and bulk grounded."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text(
        f"setcs sourcepath = ( $sourcepath {models}/models )\n"
        f"osdi '{models}/osdi/psp103.osdi'\n")
    found = {}
    for bias, (gate, drain) in BIAS.items():
        deck = folder / f"{name}_{bias}.cir"
        deck.write_text("\n".join([
            f"* gate capacitance, {name} {bias}",
            ".lib cornerMOSlv.lib mos_tt",
            ".subckt cell d g s vss", *body, ".ends cell",
            "X1 d g 0 0 cell",
            f"Vd d 0 {drain}",
            f"Vg g 0 dc {gate} ac 1",
            ".control",
            "set num_threads=1",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let cgg = -imag(i(vg)) / {2 * math.pi * FREQUENCY:.9g}",
            "print cgg",
            "quit",
            ".endc",
            ".end",
            ""]))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
        value = re.search(r"^cgg\s*=\s*(\S+)", done.stdout, re.M)
        assert value, f"{deck.name} gave no cgg:\n{done.stdout[-1500:]}\n{done.stderr[-1500:]}"
        found[bias] = float(value.group(1))
    return found


def lines_of(path):
    return [line for line in path.read_text().splitlines() if line[:1] in "XxCc"]


@pytest.mark.skipif(not shutil.which("ngspice") or "PDK_ROOT" not in os.environ, reason="needs ngspice and the kit")
def test_merge_keeps_the_drawn_gate_capacitance(tmp_path, say):
    # Magic's netlist of a bare 4-finger PCell array, l=0.13u and 0.72 um fingers
    source = CASES / "lv4_extracted.spice"
    say(f"merging {source.relative_to(ROOT)}")
    done, output = run(tmp_path, source.read_text())
    assert done.returncode == 0, done.stderr
    fingers = lines_of(source)
    wires = [line for line in fingers if line[:1] in "Cc"]

    # The drawn array: the kit's 4-finger device, overlap kept, with Magic's wiring
    say("simulating the merge, the schematic device and Magic's own fingers at 1 GHz")
    merged = gate_capacitance(tmp_path, "merged", lines_of(output))
    drawn = gate_capacitance(tmp_path, "drawn", ["XM1 d g s vss sg13_lv_nmos w=2.88u l=0.13u ng=4", *wires])
    per_finger = gate_capacitance(tmp_path, "fingers", fingers)
    for bias in BIAS:
        say(f"{bias}: merge {merged[bias] * 1e15:.3f} fF, schematic device and wiring {drawn[bias] * 1e15:.3f} fF, "
            f"Magic's fingers {per_finger[bias] * 1e15:.3f} fF")
        assert merged[bias] == pytest.approx(drawn[bias], rel=TOLERANCE)

    # The overlap that pre_layout=0 drops is more than a quarter of the device's gate capacitance
    without = gate_capacitance(tmp_path, "without", [line.replace("pre_layout=1", "pre_layout=0")
                                                     for line in lines_of(output)])
    say(f"on: merge with pre_layout=0 {without['on'] * 1e15:.3f} fF")
    assert without["on"] < 0.85 * merged["on"]
