# ============================================================================
# test_measure.py    Measurements on waveforms with known answers
# ============================================================================

import numpy as np
import pytest

from fathar import measure
from fathar.measure import MeasureError

FREQUENCY = 915e6


def uneven_time(cycles, points=400, seed=3):
    """Time points of uneven spacing, as a variable-step simulator leaves them."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, cycles * points)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time / time[-1] * cycles / FREQUENCY


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def test_mean_of_offset_sine_is_its_offset():
    time = uneven_time(10)
    signal = 0.25 + 0.7 * np.sin(2 * np.pi * FREQUENCY * time)
    start, stop = measure.window(time, FREQUENCY, 5)
    assert measure.mean(time, signal, start, stop) == pytest.approx(0.25, abs=1e-4)


def test_drift_of_a_ramp_under_ripple():
    # 2 mV/us under 50 mV of carrier ripple: the later window's mean lies 50 cycles later
    time = uneven_time(200)
    signal = 1.1 + 2e3 * time + 0.025 * np.sin(2 * np.pi * FREQUENCY * time)
    assert measure.drift(time, signal, FREQUENCY, 50) == pytest.approx(2e3 * 50 / FREQUENCY, rel=1e-3)
    assert measure.drift(time, 2.2 - signal, FREQUENCY, 50) == pytest.approx(-2e3 * 50 / FREQUENCY, rel=1e-3)


def test_drift_of_a_step_sees_only_the_last_two_windows():
    time = uneven_time(200)
    before = np.where(time < 80 / FREQUENCY, 1.0, 1.2) + np.where(time < 150 / FREQUENCY, 0.0, 0.001)
    assert measure.drift(time, before, FREQUENCY, 50) == pytest.approx(0.001, rel=1e-3)


def test_drift_needs_two_whole_windows():
    time = uneven_time(90)
    with pytest.raises(MeasureError):
        measure.drift(time, np.ones_like(time), FREQUENCY, 50)
    with pytest.raises(MeasureError):
        measure.drift(time, np.ones(5), FREQUENCY, 10)


def test_window_takes_whole_cycles_at_the_end():
    time = np.linspace(0, 10.4 / FREQUENCY, 2001)
    start, stop = measure.window(time, FREQUENCY, 4)
    assert stop == pytest.approx(10 / FREQUENCY)
    assert start == pytest.approx(6 / FREQUENCY)
    with pytest.raises(MeasureError):
        measure.window(time, FREQUENCY, 11)


def test_amplitude_is_half_the_swing():
    time = uneven_time(6)
    signal = 0.7 * np.sin(2 * np.pi * FREQUENCY * time) + 0.3
    start, stop = measure.window(time, FREQUENCY, 4)
    assert measure.amplitude(time, signal, start, stop) == pytest.approx(0.7, rel=2e-3)
    assert measure.peak_to_peak(time, signal, start, stop) == pytest.approx(1.4, rel=2e-3)


def test_extremes_pick_the_right_end_in_either_order():
    time = np.linspace(0, 1, 5)
    for signal in ([1.0, 3.0, 2.0, 0.5, 1.5], [1.5, 0.5, 2.0, 3.0, 1.0]):
        assert measure.extreme(time, signal, 0, 1, min) == 0.5
        assert measure.extreme(time, signal, 0, 1, max) == 3.0


def test_mean_power_carries_phase_and_sign():
    time = uneven_time(8)
    phase = 2 * np.pi * FREQUENCY * time
    voltage = 0.7 * np.sin(phase)
    current = 2e-3 * np.sin(phase + np.pi / 3)
    start, stop = measure.window(time, FREQUENCY, 6)
    expected = 0.7 * 2e-3 / 2 * np.cos(np.pi / 3)
    assert measure.mean_power(time, voltage, current, start, stop) == pytest.approx(expected, rel=1e-3)
    assert measure.mean_power(time, voltage, -current, start, stop) == pytest.approx(-expected, rel=1e-3)


def test_admittance_gives_resistance_and_capacitance():
    time = uneven_time(8, points=800)
    phase = 2 * np.pi * FREQUENCY * time
    resistance, capacitance = 1500.0, 4.3e-12
    voltage = 0.7 * np.sin(phase)
    current = voltage / resistance + capacitance * 0.7 * 2 * np.pi * FREQUENCY * np.cos(phase)
    start, stop = measure.window(time, FREQUENCY, 6)
    found_r, found_c = measure.admittance(time, voltage, current, FREQUENCY, start, stop)
    assert found_r == pytest.approx(resistance, rel=2e-3)
    assert found_c == pytest.approx(capacitance, rel=2e-3)
    # an inductive port gives a negative capacitance, not a positive one
    _, flipped = measure.admittance(time, voltage, voltage / resistance - (current - voltage / resistance), FREQUENCY, start, stop)
    assert flipped == pytest.approx(-capacitance, rel=2e-3)


def test_phasor_refuses_part_cycles():
    time = uneven_time(4)
    with pytest.raises(MeasureError):
        measure.phasor(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, 0, 2.5 / FREQUENCY)


# ----------------------------------------------------------------------------
# Times
# ----------------------------------------------------------------------------

def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 2e-6, 2001)
    signal = np.sin(2 * np.pi * 1e6 * time)
    rising = measure.crossings(time, signal, 0.5, +1)
    falling = measure.crossings(time, signal, 0.5, -1)
    assert rising == pytest.approx([1 / 12 * 1e-6, (1 + 1 / 12) * 1e-6], abs=2e-9)
    assert falling == pytest.approx([5 / 12 * 1e-6, (1 + 5 / 12) * 1e-6], abs=2e-9)
    assert len(measure.crossings(time, signal, 0.5)) == 4


def test_rise_time_of_an_exponential_charge():
    # 1.3 V through a 1 us time constant passes 1.05 V at 1.649 us after its start
    time = np.linspace(0, 4e-6, 40001)
    start = 0.5e-6
    signal = np.where(time < start, 0.0, 1.3 * (1 - np.exp(-(time - start) / 1e-6)))
    assert measure.rise_time(time, signal, 1.05, start) == pytest.approx(-1e-6 * np.log(1 - 1.05 / 1.3), rel=1e-4)
    assert measure.rise_time(time, signal, 1.05, start) == pytest.approx(1.649e-6, rel=1e-3)


def test_rise_time_is_none_below_the_level_and_ignores_falls():
    time = np.linspace(0, 4e-6, 4001)
    assert measure.rise_time(time, 0.127 * time / 4e-6, 1.05, 0.0) is None
    falling_then_rising = np.abs(time - 2e-6) * 1e6
    assert measure.rise_time(time, falling_then_rising, 1.0, 1.5e-6) == pytest.approx(1.5e-6, rel=1e-6)


def test_rise_time_refuses_a_bad_start_or_a_garbled_signal():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(MeasureError):
        measure.rise_time(time, np.full_like(time, 1.1), 1.05, 0.0)
    with pytest.raises(MeasureError):
        measure.rise_time(time, time, 1.05, 5e-6)
    with pytest.raises(MeasureError):
        measure.rise_time(time, np.where(time > 1e-6, np.nan, 0.0), 1.05, 0.0)
    with pytest.raises(MeasureError):
        measure.rise_time(time, time[:-1], 1.05, 0.0)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 20001)
    start, tau = 1e-6, 1e-6
    signal = np.where(time < start, 0.0, 1.0 - np.exp(-(time - start) / tau))
    # 1% band: exp(-t/tau) = 0.01
    assert measure.settle_time(time, signal, 1.0, 0.01, start) == pytest.approx(tau * np.log(100), rel=2e-3)
    # from above the answer is the same
    assert measure.settle_time(time, 2.0 - signal, 1.0, 0.01, start) == pytest.approx(tau * np.log(100), rel=2e-3)


def test_settle_time_refuses_a_signal_still_moving():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time * 1e6, 0.5, 0.01, 0)


# ----------------------------------------------------------------------------
# Loops
# ----------------------------------------------------------------------------

def two_pole_loop(gain, first, second, frequency):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_thevenin_of_two_points_in_either_order():
    # 1.4 V behind 2.5 kOhm: 1.375 V at 10 uA, 1.15 V at 100 uA
    light, heavy = (1.375, 10e-6), (1.15, 100e-6)
    for points in ((light, heavy), (heavy, light)):
        voltage, resistance = measure.thevenin(*points)
        assert voltage == pytest.approx(1.4, rel=1e-9)
        assert resistance == pytest.approx(2.5e3, rel=1e-9)


@pytest.mark.parametrize("first, second", [((1.3, 10e-6), (1.3, 10e-6)), ((1.1, 10e-6), (1.2, 100e-6)),
                                           ((1.3, float("nan")), (1.1, 100e-6)), ((1.3,), (1.1, 100e-6))])
def test_thevenin_refuses_points_without_a_source(first, second):
    with pytest.raises(MeasureError):
        measure.thevenin(first, second)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(1, 9, 4001)
    gain, first, second = 1000.0, 1e3, 2e6
    margin, crossover = measure.phase_margin(frequency, two_pole_loop(gain, first, second, frequency))
    # solve |T| = 1 exactly
    exact = frequency[np.argmin(np.abs(np.abs(two_pole_loop(gain, first, second, frequency)) - 1))]
    expected = 180 - np.degrees(np.arctan(exact / first) + np.arctan(exact / second))
    assert crossover == pytest.approx(exact, rel=1e-2)
    assert margin == pytest.approx(expected, abs=0.5)
    # a second pole moved lower must lower the margin
    worse, _ = measure.phase_margin(frequency, two_pole_loop(gain, first, second / 4, frequency))
    assert worse < margin - 10


def test_phase_margin_refuses_a_loop_without_gain():
    frequency = np.logspace(1, 9, 101)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole_loop(0.5, 1e3, 1e6, frequency))


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("time, signal", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 2.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_garbled_waveforms_fail(time, signal):
    with pytest.raises(MeasureError):
        measure.mean(time, signal, 0.0, 1.0)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.mean(time, time, 0.5, 1.5)
