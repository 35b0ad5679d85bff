# ============================================================================
# test_layout.py    Finger joining and the schematic copy that lvs reads
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

EXTRACTED = """* cell, extracted by Magic
.subckt cell A B VSS
X0 A g VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X1 VSS g A VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X2 A g VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X3 B g VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X4 A B cap_cmim l=30u w=30u
Cw0 A VSS 1.5e-15
.ends cell
"""


def run(script, *arguments):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / script), *map(str, arguments)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


# ----------------------------------------------------------------------------
# Finger joining
# ----------------------------------------------------------------------------

def test_fingers_of_either_orientation_join_into_one_device(tmp_path):
    source, output = tmp_path / "cell.spice", tmp_path / "joined.spice"
    source.write_text(EXTRACTED)
    run("merge.py", source, output)
    joined = [words for words in devices(output.read_text()) if "B" not in words[1:5]]
    assert len(joined) == 1
    values = dict(word.split("=") for word in joined[0][6:])
    assert values["ng"] == "3"
    assert float(values["w"]) == pytest.approx(30e-6, rel=1e-6, abs=0)
    # one finger written the other way round keeps its own ends
    assert float(values["ad"]) == pytest.approx(5.7e-12, rel=1e-6, abs=0)
    assert float(values["as"]) == pytest.approx(7.2e-12, rel=1e-6, abs=0)


def test_joining_keeps_other_nets_capacitors_and_wiring(tmp_path):
    source, output = tmp_path / "cell.spice", tmp_path / "joined.spice"
    source.write_text(EXTRACTED)
    run("merge.py", source, output)
    text = output.read_text()
    assert len(devices(text)) == 2
    assert "X4 A B cap_cmim" in text and "Cw0 A VSS" in text
    assert text.rstrip().endswith(".ends cell")


# ----------------------------------------------------------------------------
# Schematic copy
# ----------------------------------------------------------------------------

def test_schematic_copy_leaves_out_only_capacitor_elements(tmp_path):
    source, output = tmp_path / "cell.spice", tmp_path / "copy.spice"
    source.write_text(EXTRACTED)
    run("schematic.py", source, output)
    text = output.read_text()
    assert "Cw0" not in text
    assert "X4 A B cap_cmim" in text and "X3 B g VSS VSS" in text
