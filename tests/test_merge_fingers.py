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


SCHEMATIC = """* cell
.subckt cell a b g vss
XM1 a g vss vss sg13_lv_nmos w=1.44u l=0.13u ng=2    $ the two 0.13 um fingers
XM2 a g vss vss sg13_lv_nmos w=0.72u l=0.26u
XM3 b g vss vss sg13_lv_nmos w=0.72u l=0.13u
XR1 a b vss rsil w=1u l=55u
.ends cell
"""


def run(tmp_path, text, schematic=SCHEMATIC, extra=()):
    source, output, units = tmp_path / "cell.spice", tmp_path / "merged.spice", tmp_path / "cell.sp"
    source.write_text(text)
    units.write_text(schematic)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(output), "--schematic", str(units), *extra],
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


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("w=1.44u l=0.13u ng=2", "w=0.72u l=0.13u"), "more fingers than"),
    (lambda text: text.replace("w=1.44u l=0.13u ng=2", "w=2.16u l=0.13u ng=3"), "short of a whole unit"),
    (lambda text: text.replace("XM3 b g", "XM3 a b"), "no schematic device has the nets b g vss vss"),
    (lambda text: text.replace(".ends", "XM4 b a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends"), "units with no fingers"),
    (lambda text: "* nothing\n", "holds no MOS device"),
])
def test_schematic_that_does_not_fit_fails(tmp_path, damage, message):
    done, output = run(tmp_path, NETLIST, damage(SCHEMATIC))
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_fingers_stay_in_their_units(tmp_path):
    # Four fingers of one device drawn as two units of two merge into two devices, never one
    netlist = NETLIST.replace("X3 b g vss", "X3 a g vss").replace("l=0.26u", "l=0.13u")
    schematic = SCHEMATIC.replace("XM2 a g vss vss sg13_lv_nmos w=0.72u l=0.26u\n", "").replace(
        "XM3 b g vss vss sg13_lv_nmos w=0.72u l=0.13u", "XM3 a g vss vss sg13_lv_nmos w=1.44u l=0.13u ng=2")
    done, output = run(tmp_path, netlist, schematic)
    assert done.returncode == 0, done.stderr
    found = devices(output)
    assert [values["ng"] for _, values in found] == ["2", "2"]
    assert sum(float(values["w"]) for _, values in found) == pytest.approx(4 * 0.72e-6)
    assert "6 devices into 3" in done.stderr

    # The same fingers written as one device in the schematic merge into one
    whole = schematic.replace("XM3 a g vss vss sg13_lv_nmos w=1.44u l=0.13u ng=2\n", "").replace(
        "w=1.44u l=0.13u ng=2", "w=2.88u l=0.13u ng=4")
    done, output = run(tmp_path, netlist, whole)
    assert done.returncode == 0, done.stderr
    assert [values["ng"] for _, values in devices(output)] == ["4"]


def test_missing_netlist(tmp_path):
    (tmp_path / "cell.sp").write_text(SCHEMATIC)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice"),
                           "--schematic", str(tmp_path / "cell.sp")], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_missing_schematic(tmp_path):
    (tmp_path / "cell.spice").write_text(NETLIST)
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "cell.spice"), str(tmp_path / "out.spice"),
                           "--schematic", str(tmp_path / "none.sp")], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "cannot read" in done.stderr and not (tmp_path / "out.spice").exists()


def test_fingers_are_summed_not_devices(tmp_path, say):
    say("merging tests/cases/merge_fingers/multi_finger.spice")
    done, output = run(tmp_path, (CASES / "multi_finger.spice").read_text(),
                       (CASES / "multi_finger_schematic.sp").read_text())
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


def simulate(folder, name, library, sources, body, steps):
    """Run a deck around a d g s vss subcircuit with the kit's models and return what it printed."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / ".spiceinit").write_text(
        f"setcs sourcepath = ( $sourcepath {models}/models )\n"
        f"osdi '{models}/osdi/psp103.osdi'\n"
        f"osdi '{models}/osdi/psp103_nqs.osdi'\n")
    deck = folder / f"{name}.cir"
    deck.write_text("\n".join([
        f"* {name}", f".lib {library} mos_tt",
        ".subckt cell d g s vss", *body, ".ends cell",
        "X1 d g s 0 cell", *sources,
        ".control", "set num_threads=1", *steps, "quit", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def gate_capacitance(folder, name, body):
    """Gate capacitance at 1 GHz of a d g s vss subcircuit, source and bulk grounded."""
    found = {}
    for bias, (gate, drain) in BIAS.items():
        printed = simulate(folder, f"{name}_{bias}", "cornerMOSlv.lib",
                           [f"Vd d 0 {drain}", "Vs s 0 0", f"Vg g 0 dc {gate} ac 1"], body,
                           [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                            f"let cgg = -imag(i(vg)) / {2 * math.pi * FREQUENCY:.9g}", "print cgg"])
        value = re.search(r"^cgg\s*=\s*(\S+)", printed, re.M)
        assert value, f"{name}_{bias}.cir gave no cgg:\n{printed[-3000:]}"
        found[bias] = float(value.group(1))
    return found


def lines_of(path):
    return [line for line in path.read_text().splitlines() if line[:1] in "XxCc"]


DRAWN_LV4 = """* lv4
.subckt lv4 d g s vss
XM1 d g s vss sg13_lv_nmos w=2.88u l=0.13u ng=4
.ends lv4
"""


@pytest.mark.skipif(not shutil.which("ngspice") or "PDK_ROOT" not in os.environ, reason="needs ngspice and the kit")
def test_merge_keeps_the_drawn_gate_capacitance(tmp_path, say):
    # Magic's netlist of a bare 4-finger PCell array, l=0.13u and 0.72 um fingers
    source = CASES / "lv4_extracted.spice"
    say(f"merging {source.relative_to(ROOT)}")
    done, output = run(tmp_path, source.read_text(), DRAWN_LV4)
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


# Gate impedance of a unit array at the band and its second harmonic
FREQUENCIES = (5.25e9, 10.5e9)
IMPEDANCE_TOLERANCE = 0.02
ARRAYS = {
    # case, library, (gate, drain, source), unit line, units, whole device
    "hv4x10": ("cornerMOShv.lib", (1.5, 1.5, 0.6), "sg13_hv_nmos w=50u l=0.45u ng=10", 4,
               "sg13_hv_nmos w=200u l=0.45u ng=40"),
    "lv4x8": ("cornerMOSlv.lib", (0.55, 0.6, 0.0), "sg13_lv_nmos w=5.76u l=0.13u ng=8", 4,
              "sg13_lv_nmos w=23.04u l=0.13u ng=32"),
}


def units_schematic(case, line, count):
    body = [f"XM{index} d g s vss {line}" for index in range(1, count + 1)]
    return "\n".join([f"* {case}", f".subckt {case} d g s vss", *body, f".ends {case}", ""])


def gate_impedance(folder, name, library, bias, body):
    """Gate impedance (real, imaginary) in ohm at each of FREQUENCIES, drain and source held."""
    gate, drain, source = bias
    printed = simulate(folder, name, library, [f"Vd d 0 {drain}", f"Vs s 0 {source}", f"Vg g 0 dc {gate} ac 1"],
                       body, [step for frequency in FREQUENCIES for step in (
                           f"ac lin 1 {frequency:g} {frequency:g}", "let z = -1 / i(vg)", "print real(z) imag(z)")])
    reals = re.findall(r"^real\(z\)\s*=\s*(\S+)", printed, re.M)
    imags = re.findall(r"^imag\(z\)\s*=\s*(\S+)", printed, re.M)
    assert len(reals) == len(imags) == len(FREQUENCIES), f"{name}.cir gave no impedance:\n{printed[-3000:]}"
    return [complex(float(real), float(imag)) for real, imag in zip(reals, imags)]


def close(found, wanted):
    return all(abs(a.real - b.real) <= IMPEDANCE_TOLERANCE * abs(b.real) and
               abs(a.imag - b.imag) <= IMPEDANCE_TOLERANCE * abs(b.imag) for a, b in zip(found, wanted))


@pytest.mark.skipif(not shutil.which("ngspice") or "PDK_ROOT" not in os.environ, reason="needs ngspice and the kit")
@pytest.mark.parametrize("case", sorted(ARRAYS))
def test_merge_keeps_the_units_gate_impedance(tmp_path, say, case):
    library, bias, line, count, whole = ARRAYS[case]
    source = CASES / f"{case}_extracted.spice"
    say(f"merging {source.relative_to(ROOT)} into {count} units and into one device")
    done, output = run(tmp_path, source.read_text(), units_schematic(case, line, count))
    assert done.returncode == 0, done.stderr
    units = gate_impedance(tmp_path, "units", library, bias, lines_of(output))
    done, output = run(tmp_path, source.read_text(), units_schematic(case, whole, 1))
    assert done.returncode == 0, done.stderr
    merged_whole = gate_impedance(tmp_path, "whole", library, bias, lines_of(output))

    # The kit's model of the drawn units, with the same wiring
    wires = [item for item in lines_of(source) if item[:1] in "Cc"]
    drawn = gate_impedance(tmp_path, "drawn", library, bias,
                           [f"XM{index} d g s vss {line}" for index in range(1, count + 1)] + wires)
    for frequency, a, b, c in zip(FREQUENCIES, units, drawn, merged_whole):
        say(f"{frequency / 1e9:g} GHz: units {a.real:.3f}{a.imag:+.2f}j, kit's units {b.real:.3f}{b.imag:+.2f}j, "
            f"one merged device {c.real:.3f}{c.imag:+.2f}j ohm")
    assert close(units, drawn)
    if case.startswith("hv"):
        # One merged device carries a single unit's gate-resistance offset, about four times too much
        assert not close(merged_whole, drawn)
        assert all(c.real > 2 * b.real for b, c in zip(drawn, merged_whole))
