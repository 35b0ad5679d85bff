# ============================================================================
# test_layout.py    Finger joining, the schematic copy that lvs reads and the
#                   reach of substrate ties
# ============================================================================

import os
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


# ----------------------------------------------------------------------------
# Reach of substrate ties
# ----------------------------------------------------------------------------

# KLayout's module may live only in the kit's Python, as the Makefile assumes
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

# a 30 by 10 um N+ Activ, a p+ tie 2.22 um before its left end and, in the
# second cell, one as far past its right end; layers Activ 1/0 and pSD 14/0
STRIP = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
for name, ties in (("one_tie", [-3.0]), ("two_ties", [-3.0, 32.22])):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 30, 10))
    for x in ties:
        cell.shapes(layout.layer(1, 0)).insert(db.DBox(x, 0, x + 0.78, 10))
        cell.shapes(layout.layer(14, 0)).insert(db.DBox(x - 0.03, -0.03, x + 0.81, 10.03))
empty = layout.create_cell("no_active")
empty.shapes(layout.layer(14, 0)).insert(db.DBox(0, 0, 1, 1))
layout.write(sys.argv[1])
"""


def ties(gds, cell):
    return subprocess.run([KLAYOUT_PYTHON, str(ROOT / "layout" / "ties.py"), str(gds), cell],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def strip_gds(tmp_path_factory):
    gds = tmp_path_factory.mktemp("ties") / "strip.gds"
    made = subprocess.run([KLAYOUT_PYTHON, "-c", STRIP, str(gds)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    return gds


def test_a_long_device_tied_at_one_end_fails_beyond_20_um(strip_gds):
    result = ties(strip_gds, "one_tie")
    assert result.returncode == 1, result.stdout + result.stderr
    # the tie's right edge is at -2.22 um, so the piece left runs from 17.78 to 30 um
    assert "LU.b: N+ Activ beyond 20 um of a tie at (23.89, 5.00)" in result.stdout
    assert "1 pieces of N+ Activ" in result.stdout


def test_a_tie_at_each_end_reaches_every_part(strip_gds):
    result = ties(strip_gds, "two_ties")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 pieces of N+ Activ" in result.stdout


def test_a_cell_with_no_n_active_is_undecided_not_passed(strip_gds):
    result = ties(strip_gds, "no_active")
    assert result.returncode == 2
    assert "no N+ Activ" in result.stderr


def test_a_missing_cell_is_an_error(strip_gds):
    assert ties(strip_gds, "nocell").returncode == 2
