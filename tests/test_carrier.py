# ============================================================================
# test_carrier.py    Trim pick, search slope, raw files and the metered top
# ============================================================================

import numpy as np
import pytest

from fathar import carrier, spice
from fathar.carrier import BenchError


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def test_pick_code_nearest_target_in_both_directions():
    rising = np.linspace(0.95, 1.05, 16)
    assert carrier.pick_code(rising, 1.0) == 7 or carrier.pick_code(rising, 1.0) == 8
    assert carrier.pick_code(rising, 0.962) == 2
    assert carrier.pick_code(rising[::-1], 0.962) == 13


def test_pick_code_accepts_a_missing_code():
    readings = list(np.linspace(0.95, 1.05, 16))
    readings[8] = readings[7] - 0.2e-3
    assert carrier.pick_code(readings, readings[7] + 1e-4) == 7
    assert carrier.pick_code(readings[::-1], readings[7] + 1e-4) == 8


def test_largest_reversal_in_both_directions():
    readings = [0.95, 0.96, 0.958, 0.97, 0.98]
    assert carrier.largest_reversal(readings) == pytest.approx(0.002)
    assert carrier.largest_reversal(readings[::-1]) == pytest.approx(0.002)
    assert carrier.largest_reversal(np.linspace(0.95, 1.05, 16)) == 0.0


def test_pick_code_refuses_non_monotonic_or_missing_readings():
    readings = list(np.linspace(0.95, 1.05, 16))
    readings[9], readings[10] = readings[10], readings[9]
    with pytest.raises(BenchError):
        carrier.pick_code(readings, 1.0)
    with pytest.raises(BenchError):
        carrier.pick_code(readings[::-1], 1.0)
    with pytest.raises(BenchError):
        carrier.pick_code([0.98, float("nan"), 1.0], 1.0)
    with pytest.raises(BenchError):
        carrier.pick_code([1.0], 1.0)
    with pytest.raises(BenchError):
        carrier.pick_code([1.0] * 16, 1.0)


# ----------------------------------------------------------------------------
# Settle search
# ----------------------------------------------------------------------------

def test_slope_of_a_straight_source():
    # rectifier as 1.3 V behind 2 kOhm, load 100 uA: surplus = (1.3 - v)/2k - 100 uA
    history = [(v, (1.3 - v) / 2e3 - 100e-6, 0.1, 0.7) for v in (1.05, 1.12, 1.08)]
    assert carrier._slope(history) == pytest.approx(-1 / 2e3, rel=1e-6)
    root = history[-1][0] - history[-1][1] / carrier._slope(history)
    assert root == pytest.approx(1.1, abs=1e-9)


def test_slope_is_held_to_a_plausible_source():
    steep = [(1.10, 50e-6, 0.1, 0.7), (1.101, -50e-6, 0.1, 0.7)]
    flat = [(1.0, 1e-6, 0.1, 0.7), (1.2, 0.99e-6, 0.1, 0.7)]
    assert carrier._slope(steep) == -3e-3
    assert carrier._slope(flat) == -0.2e-3


def test_slope_stands_in_while_vrect_has_not_moved():
    assert carrier._slope([(1.1, 5e-6, 0.1, 0.7)]) == -1e-3
    assert carrier._slope([(1.1, 5e-6, 0.1, 0.7), (1.1, 3e-6, 0.1, 0.7)]) == -1e-3


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def write_raw(path, names, rows):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_raw_file_is_read_by_name(tmp_path):
    path = tmp_path / "plot.raw"
    write_raw(path, ["time", "v(a)", "@n.x1[ids]"], [[0, 1, 5], [1e-9, 2, 6], [2e-9, 3, 7]])
    vectors = spice.read_raw(path)
    assert list(vectors["v(a)"]) == [1, 2, 3]
    assert list(vectors["@n.x1[ids]"]) == [5, 6, 7]


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "plot.raw"
    path.write_bytes(b"Title: test\nNo. Variables: 2\nVariables:\n\t0\ttime\tt\n")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(path)
    write_raw(path, ["time", "v(a)"], [[0, 1]])
    text = path.read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3")
    path.write_bytes(text)
    with pytest.raises(spice.SpiceError):
        spice.read_raw(path)


# ----------------------------------------------------------------------------
# Top level
# ----------------------------------------------------------------------------

def test_metered_top_keeps_every_block_and_meters_its_supply():
    text = carrier.top_instances()
    lines = text.split("\n")
    assert any(line.startswith("Xrectifier RFP RFN VRECT 0 ") for line in lines)
    for name in carrier.METERED:
        assert f"Vmeter_{name} VRECT VRECT_{name} 0" in lines
        instance = next(line for line in lines if line.startswith(name + " "))
        assert " VRECT " not in f" {instance} " and f"VRECT_{name}" in instance


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError):
        carrier.Corner.from_environment()


def test_search_bench_keeps_the_first_blocks_in_netlist_order():
    lines = carrier.top_instances(metered=("Xlimiter",), kept=carrier.RECTIFIER_PART).split("\n")
    assert [line.split()[0] for line in lines] == ["Xtuning", "Xrectifier", "Xlimiter", "Vmeter_Xlimiter"]
    whole = [line.split()[0] for line in carrier.top_instances().split("\n")]
    assert whole[:3] == ["Xtuning", "Xrectifier", "Xlimiter"]


def test_search_bench_refuses_a_missing_block():
    with pytest.raises(BenchError):
        carrier.top_instances(kept=("Xtuning", "Xnone"))


# ----------------------------------------------------------------------------
# Handed-over state
# ----------------------------------------------------------------------------

def _receiver_for_deck(tmp_path, code):
    receiver = carrier.Receiver.__new__(carrier.Receiver)
    receiver.corner = carrier.Corner("tt", 27.0, "header.spice", "cells.spice", tmp_path)
    receiver.code = code
    return receiver


def test_final_deck_takes_the_search_state_over_the_blocks():
    receiver = _receiver_for_deck(None, 5)
    settled = carrier.Settled(1.1523, 0.1057, 0.0, 0.0, -1e-3, 1e-4, 3,
                              state={"vrect": 1.1523, "xrectifier.bn1": 0.47}, handed=2.5e-6)
    point = carrier.Point(amplitude=0.7, load_ohms=10e3, vrect=1.1)
    text = receiver.final_deck(point, settled, {"vrect": 1.1, "xreference.vpg": 0.6, "xrectifier.bn1": 0.3})
    assert "Vhold hold 0 1.1523" in text and "Vamplitude amplitude 0 0.1057" in text
    assert "v(vrect)=1.1523" in text and "v(xrectifier.bn1)=0.47" in text and "v(xreference.vpg)=0.6" in text
    assert "Vpdlevel pdlevel 0 0" in text and "Vtrimbit0 trimbit0 0 1" in text and "Vtrimbit1 trimbit1 0 0" in text
    assert "(time+2.5e-06)" in text and "Bswitchp sourcep antennap" in text and "Rsourcep" not in text


def test_final_deck_refuses_a_search_without_state():
    receiver = _receiver_for_deck(None, 8)
    settled = carrier.Settled(1.1, 0.1, 0.0, 0.0, -1e-3, 1e-4, 3)
    with pytest.raises(BenchError):
        receiver.final_deck(carrier.Point(amplitude=0.7, load_ohms=10e3, vrect=1.1), settled, {"vrect": 1.1})


def test_bench_nodes_are_left_to_the_operating_point():
    assert carrier.BENCH_NODES.match("hold") and carrier.BENCH_NODES.match("vrect_xreference")
    assert carrier.BENCH_NODES.match("trimsource3") and carrier.BENCH_NODES.match("antennap")
    assert not carrier.BENCH_NODES.match("vrect") and not carrier.BENCH_NODES.match("xrectifier.bn1")


# ----------------------------------------------------------------------------
# Carrier-off runs made again from rest
# ----------------------------------------------------------------------------

class _Notes:
    def __init__(self):
        self.lines = []

    def note(self, text):
        self.lines.append(text)


class _Commands:
    """Records the start of every carrier-off run; raises the given errors on the first runs."""

    def __init__(self, errors):
        self.errors = list(errors)
        self.starts = []


def _receiver_with(errors):
    receiver = carrier.Receiver.__new__(carrier.Receiver)
    receiver.session = _Notes()
    receiver.runs = _Commands(errors)
    return receiver


@carrier.carrier_off
def _run(receiver):
    receiver.runs.starts.append(receiver.rest_start())
    if receiver.runs.errors:
        raise receiver.runs.errors.pop(0)
    return "levels"


def test_a_run_the_solver_gave_up_is_made_again_from_rest():
    receiver = _receiver_with([spice.SpiceError("'resume': stderr doAnalyses: TRAN:  Timestep too small; time = 1e-05")])
    assert _run(receiver) == "levels"
    assert receiver.runs.starts == ["2e-08", "1e-08 uic"]
    assert not receiver.from_rest
    assert "run again from rest" in receiver.session.lines[0]


def test_a_failed_operating_point_is_made_again_from_rest():
    error = spice.SpiceError("'tran 20n 1 0 1e-08': stderr Error: The operating point could not be simulated successfully.")
    receiver = _receiver_with([error])
    assert _run(receiver) == "levels" and receiver.runs.starts == ["2e-08", "1e-08 uic"]


def test_a_run_from_rest_is_made_once_only():
    errors = [spice.SpiceError("Timestep too small"), spice.SpiceError("Timestep too small")]
    receiver = _receiver_with(errors)
    with pytest.raises(spice.SpiceError):
        _run(receiver)
    assert receiver.runs.starts == ["2e-08", "1e-08 uic"] and not receiver.from_rest


def test_other_errors_are_not_run_again():
    receiver = _receiver_with([spice.SpiceError("'tran 20n 1 0 1e-08': stderr Error: unknown subckt")])
    with pytest.raises(spice.SpiceError):
        _run(receiver)
    assert receiver.runs.starts == ["2e-08"]
