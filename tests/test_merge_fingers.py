"""Finger merging tests."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_fingers.py"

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


def devices(path):
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "sg13_lv_nmos" in fields:
            found.append((tuple(fields[1:5]), dict(field.split("=") for field in fields[6:])))
    return found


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
