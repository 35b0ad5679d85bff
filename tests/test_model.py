# ============================================================================
# test_model.py    Model equations against hand solutions
# ============================================================================

import math

import numpy as np
import pytest

from fathar import model
from fathar.model import ModelError

SOURCE  = model.Thevenin(1.3, 2e3)
STORAGE = model.Storage.from_capacitance((0.0, 2.0), (250e-12, 250e-12))


# ----------------------------------------------------------------------------
# Rectifier
# ----------------------------------------------------------------------------

def test_thevenin_fit_returns_both_points():
    source = model.Thevenin.fit((1.1, 100e-6), (1.28, 10e-6))
    assert source.resistance_ohm == pytest.approx(2e3)
    assert source.vrect(50e-6) == pytest.approx(1.2)
    assert source.current(1.1) == pytest.approx(100e-6)


def test_ladder_is_linear_between_rungs_and_thevenin_above():
    ladder = model.Ladder((0.0, 0.5, 1.0), (40e-6, 60e-6, 50e-6), above=model.Thevenin(1.5, 10e3))
    assert ladder(0.25) == pytest.approx(50e-6)
    assert ladder(-0.1) == pytest.approx(40e-6)
    assert ladder(1.2) == pytest.approx(30e-6)
    assert model.Ladder((0.0, 1.0), (1e-6, 2e-6))(2.0) == pytest.approx(2e-6)


def test_ladder_less_a_drawn_curve():
    ladder = model.Ladder((0.0, 0.5, 1.0), (40e-6, 60e-6, 50e-6))
    net = ladder.less((0.0, 0.8, 1.0), (0.0, 0.0, 100e-6))
    assert net.current == pytest.approx((40e-6, 60e-6, -50e-6))


def test_ladder_refuses_unordered_or_short_rungs():
    with pytest.raises(ModelError):
        model.Ladder((0.0, 0.0), (1e-6, 2e-6))
    with pytest.raises(ModelError):
        model.Ladder((0.0,), (1e-6,))
    with pytest.raises(ModelError):
        model.Ladder((0.0, 1.0), (1e-6, float("nan")))


# ----------------------------------------------------------------------------
# Storage node
# ----------------------------------------------------------------------------

def test_charge_of_a_capacitance_that_halves_below_0v6():
    storage = model.Storage.from_capacitance((0.55, 0.65), (125e-12, 250e-12))
    assert storage.charge(0.5) == pytest.approx(125e-12 * 0.5, rel=1e-9)
    assert storage.charge(1.0) == pytest.approx(125e-12 * 0.55 + 187.5e-12 * 0.1 + 250e-12 * 0.35, rel=1e-9)
    assert storage(0.3) == pytest.approx(125e-12) and storage(0.6) == pytest.approx(187.5e-12)
    assert storage(1.5) == pytest.approx(250e-12)


def test_storage_from_the_steps_of_a_ladder():
    storage = model.Storage.from_steps((0.001, 0.3, 0.6), (0.0, 60e-12, 75e-12))
    assert storage(0.1) == pytest.approx(200e-12) and storage(0.5) == pytest.approx(250e-12)
    assert storage.charge(0.8) == pytest.approx(135e-12 + 0.2 * 250e-12)
    with pytest.raises(ModelError):
        model.Storage((0.0, 0.3), (0.0, -1e-12))
    with pytest.raises(ModelError):
        model.Storage((0.1, 0.3), (0.0, 1e-12))


def test_rise_time_on_a_constant_current():
    ladder = model.Ladder((0.0, 2.0), (50e-6, 50e-6))
    assert model.rise_time(ladder, STORAGE, 1.0) == pytest.approx(250e-12 * 1.0 / 50e-6, rel=1e-6)


def test_rise_time_on_a_thevenin_source():
    ladder = model.Ladder((0.0, 2.0), (SOURCE.current(0.0), SOURCE.current(2.0)))
    expected = 2e3 * 250e-12 * math.log(1.3 / (1.3 - 1.05))
    assert model.rise_time(ladder, STORAGE, 1.05) == pytest.approx(expected, rel=1e-3)


def test_rise_time_is_none_where_the_current_fails():
    ladder = model.Ladder((0.0, 1.0), (20e-6, -5e-6))
    assert model.rise_time(ladder, STORAGE, 1.05) is None


def test_charge_up_follows_an_rc_charge():
    times = np.linspace(0.0, 2e-6, 801)
    vrect = model.charge_up(SOURCE.current, STORAGE, lambda moment, v: 0.0, times)
    expected = 1.3 * (1 - np.exp(-times / (2e3 * 250e-12)))
    assert np.max(np.abs(vrect - expected)) < 0.01


def test_charge_up_settles_at_the_loaded_source():
    times = model.refined(20e-6, [], largest=1e-6)
    vrect = model.charge_up(SOURCE.current, STORAGE, lambda moment, v: 100e-6, times)
    assert vrect[-1] == pytest.approx(1.1, abs=1e-4)


def test_charge_up_stays_at_0v_while_the_load_wins():
    times = np.linspace(0.0, 1e-6, 101)
    vrect = model.charge_up(SOURCE.current, STORAGE, lambda moment, v: 1e-3, times)
    assert np.all(vrect == 0.0)


def test_refined_points_start_fine_at_each_edge():
    times = model.refined(10e-6, [4e-6], first=1e-9, largest=0.5e-6)
    assert times[0] == 0.0 and times[-1] == 10e-6
    assert np.all(np.diff(times) > 0) and np.max(np.diff(times)) <= 0.5e-6 + 1e-15
    assert np.min(np.abs(times - 4e-6)) == 0.0 and np.min(np.abs(times - 4.001e-6)) < 1e-15


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def test_events_are_interpolated_and_early_glitches_left_out():
    time = np.linspace(0.0, 10e-6, 1001)
    vrect = np.minimum(1.2, time / 4e-6 * 1.2)
    ready = np.where((time > 0.5e-6) & (time < 0.7e-6), vrect, 0.0) + np.where(time > 5e-6, vrect, 0.0)
    vreg = np.clip((time - 5e-6) / 2e-6, 0.0, 1.0)
    pg = np.where(vreg > 0.92, vreg, 0.0)
    events = model.Delays.from_run(time, vrect, ready, vreg, pg)
    assert events.supply == pytest.approx(3.5e-6, rel=1e-6)
    assert events.ready == pytest.approx(5e-6, abs=10e-9)
    assert events.regulated == pytest.approx(6.8e-6, rel=1e-6)
    assert events.power_good == pytest.approx(6.84e-6, abs=10e-9)
    assert events.started
    assert events.delay("regulated", "ready") == pytest.approx(1.8e-6, abs=10e-9)


def test_a_block_that_never_starts_leaves_its_events_out():
    time = np.linspace(0.0, 10e-6, 101)
    vrect = np.full_like(time, 1.2)
    vrect[0] = 0.0
    events = model.Delays.from_run(time, vrect, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time))
    assert events.ready is None and events.power_good is None and not events.started
    assert events.delay("power_good", "supply") is None


def test_regulator_in_regulation_and_in_dropout():
    regulator = model.Regulator((0.9, 1.0, 1.4), (0.88, 0.993, 1.0), (2e-6, 3e-6, 5e-6), 0.92)
    assert regulator.vreg(1.2) == pytest.approx(0.9965)
    assert regulator.vreg(0.95) == pytest.approx(0.9365)
    assert regulator.blocks(1.2) == pytest.approx(4e-6)


# ----------------------------------------------------------------------------
# Sensor record
# ----------------------------------------------------------------------------

def test_record_bursts_at_each_period_start():
    record = model.Record(idle=10e-6, burst=100e-6, period=1e-3, width=0.1e-3, count=3)
    assert record.length == pytest.approx(3e-3)
    assert list(record(np.array([0.0, 0.05e-3, 0.2e-3, 1.05e-3, 2.5e-3]))) == [100e-6, 100e-6, 10e-6, 100e-6, 10e-6]
    assert sorted(record.edges) == pytest.approx([0.0, 0.1e-3, 1e-3, 1.1e-3, 2e-3, 2.1e-3])
    with pytest.raises(ModelError):
        model.Record(idle=10e-6, burst=100e-6, period=1e-3, width=1e-3, count=3)


def test_record_on_a_thevenin_source_reaches_the_loaded_level():
    record = model.Record(idle=10e-6, burst=100e-6, period=100e-6, width=20e-6, count=2)
    regulator = model.Regulator((0.0, 1.0, 2.0), (0.0, 1.0, 1.0), (4e-6, 4e-6, 4e-6), 0.92)
    _, vrect, vreg, held = model.play(record, SOURCE, STORAGE, regulator)
    assert vrect.min() == pytest.approx(1.3 - 2e3 * 104e-6, abs=1e-3)
    assert vrect.max() == pytest.approx(1.3 - 2e3 * 14e-6, abs=1e-3)
    assert vreg.min() == pytest.approx(1.0) and held


def test_record_on_a_weak_source_drops_power_good():
    record = model.Record(idle=10e-6, burst=100e-6, period=100e-6, width=20e-6, count=1)
    regulator = model.Regulator((0.0, 0.5, 1.0, 2.0), (0.0, 0.49, 0.98, 1.0), (4e-6, 4e-6, 4e-6, 4e-6), 0.92)
    _, vrect, vreg, held = model.play(record, model.Thevenin(1.2, 4e3), STORAGE, regulator)
    assert vreg.min() == pytest.approx((1.2 - 4e3 * 104e-6) * 0.98, abs=2e-3)
    assert not held


def test_power_good_before_ready_does_not_count():
    time = np.linspace(0.0, 10e-6, 1001)
    vrect = np.full_like(time, 1.2)
    vrect[0] = 0.0
    ready = np.where(time > 4e-6, vrect, 0.0)
    vreg = np.where(time > 5e-6, 1.0, 0.0)
    pg = np.where((time > 1e-6) & (time < 1.2e-6), 0.6, 0.0) + np.where(time > 6e-6, 1.0, 0.0)
    events = model.Delays.from_run(time, vrect, ready, vreg, pg)
    assert events.power_good == pytest.approx(6e-6, abs=10e-9)
    assert model.crossing(time, pg - 0.5, after=0.0) == pytest.approx(1e-6, abs=10e-9)
