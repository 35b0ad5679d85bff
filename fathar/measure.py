# ============================================================================
# measure.py    Waveform and loop measurements
# ============================================================================

import numpy as np


class MeasureError(ValueError):
    """The waveform can't give the figure asked for."""


def _checked(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    out = []
    for signal in signals:
        signal = np.asarray(signal)
        if signal.shape != time.shape:
            raise MeasureError(f"a signal of {signal.shape} points against {time.shape} time points")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("the signal holds NaN or infinity")
        out.append(signal)
    return time, out


def _cut(time, signal, start, stop):
    """The waveform between start and stop, with both ends interpolated."""
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    if np.iscomplexobj(signal):
        values = np.interp(points, time, signal.real) + 1j * np.interp(points, time, signal.imag)
    else:
        values = np.interp(points, time, signal)
    return points, values


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

def window(time, frequency, cycles):
    """The last whole carrier cycles of a run, as (start, stop)."""
    time = np.asarray(time, dtype=float)
    period = 1.0 / frequency
    stop = np.floor(time[-1] / period + 1e-6) * period
    start = stop - cycles * period
    if cycles <= 0 or start < time[0] - 1e-15:
        raise MeasureError(f"the run holds fewer than {cycles} whole cycles")
    return max(start, time[0]), stop


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def mean(time, signal, start, stop):
    """Time average, so that uneven time steps weigh correctly."""
    time, (signal,) = _checked(time, signal)
    points, values = _cut(time, signal, start, stop)
    return np.trapezoid(values, points) / (stop - start)


def drift(time, signal, frequency, cycles):
    """Mean over the last whole cycles less the mean over as many cycles before them."""
    last = window(time, frequency, cycles)
    earlier = window(time, frequency, 2 * cycles)
    return mean(time, signal, *last) - mean(time, signal, earlier[0], last[0])


def mean_power(time, voltage, current, start, stop):
    time, (voltage, current) = _checked(time, voltage, current)
    return mean(time, voltage * current, start, stop)


def peak_to_peak(time, signal, start, stop):
    time, (signal,) = _checked(time, signal)
    _, values = _cut(time, signal, start, stop)
    return float(values.max() - values.min())


def extreme(time, signal, start, stop, pick):
    """The least (pick=min) or greatest (pick=max) value in the window."""
    time, (signal,) = _checked(time, signal)
    _, values = _cut(time, signal, start, stop)
    return float(pick(values))


def amplitude(time, signal, start, stop):
    """Half the peak-to-peak value."""
    return peak_to_peak(time, signal, start, stop) / 2


def phasor(time, signal, frequency, start, stop):
    """Complex amplitude of the fundamental over whole cycles."""
    time, (signal,) = _checked(time, signal)
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise MeasureError("a phasor needs a window of whole cycles")
    rotating = np.exp(-2j * np.pi * frequency * time)
    return 2 * mean(time, signal * rotating, start, stop)


def admittance(time, voltage, current, frequency, start, stop):
    """Input resistance and capacitance at the fundamental, current into the port."""
    value = phasor(time, current, frequency, start, stop) / phasor(time, voltage, frequency, start, stop)
    if value.real == 0:
        raise MeasureError("the port takes no real power")
    return 1 / value.real, value.imag / (2 * np.pi * frequency)


# ----------------------------------------------------------------------------
# Times
# ----------------------------------------------------------------------------

def crossings(time, signal, level, direction=0):
    """Interpolated times at which the signal passes level (+1 rising, -1 falling, 0 both)."""
    time, (signal,) = _checked(time, signal)
    above = signal > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = above[index + 1]
        if direction and (direction > 0) != rising:
            continue
        share = (level - signal[index]) / (signal[index + 1] - signal[index])
        found.append(time[index] + share * (time[index + 1] - time[index]))
    return np.array(found)


def rise_time(time, signal, level, start):
    """Time from start until the signal first rises through level, or None if it never does in the run."""
    time, (signal,) = _checked(time, signal)
    if not time[0] <= start < time[-1]:
        raise MeasureError("the start lies outside the run")
    if np.interp(start, time, signal) >= level:
        raise MeasureError(f"the signal is already at {level} at the start")
    found = crossings(time, signal, level, +1)
    found = found[found >= start]
    return float(found[0] - start) if found.size else None


def settle_time(time, signal, final, tolerance, start):
    """Time from start until the signal enters final +/- tolerance and stays there."""
    time, (signal,) = _checked(time, signal)
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError("the start lies outside the run")
    outside = np.abs(signal - final) > tolerance
    if outside[-1]:
        raise MeasureError("the signal has not settled by the end of the run")
    late = np.nonzero(outside & (time >= start))[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    edge = final + np.sign(signal[last] - final) * tolerance
    share = (edge - signal[last]) / (signal[last + 1] - signal[last])
    return float(time[last] + share * (time[last + 1] - time[last]) - start)


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def thevenin(first, second):
    """Open-circuit voltage and resistance of a source from two (voltage, current) points, in either order."""
    try:
        values = np.array([first, second], dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"a Thevenin fit needs two (voltage, current) points: {error}") from None
    if values.shape != (2, 2) or not np.all(np.isfinite(values)):
        raise MeasureError("a Thevenin fit needs two finite (voltage, current) points")
    (light_v, light_i), (heavy_v, heavy_i) = sorted(values.tolist(), key=lambda point: point[1])
    if heavy_i <= light_i:
        raise MeasureError("both points draw the same current")
    resistance = (light_v - heavy_v) / (heavy_i - light_i)
    if resistance <= 0:
        raise MeasureError(f"the points give a source resistance of {resistance:.4g} Ohm")
    return light_v + resistance * light_i, resistance


# ----------------------------------------------------------------------------
# Loops
# ----------------------------------------------------------------------------

def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of a negative-feedback loop gain, and that frequency."""
    frequency, (loop_gain,) = _checked(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to 1")
    index = below[0]
    share = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossover = np.exp(np.log(frequency[index - 1]) + share * (np.log(frequency[index]) - np.log(frequency[index - 1])))
    phase = np.unwrap(np.angle(loop_gain))
    # A negative-feedback loop gain starts at 0 degrees; its margin is how far the phase is from -180.
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180 + np.degrees(at)), float(crossover)


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

def secant(x_old, f_old, x_new, f_new, limit):
    """Next guess of the root, its step held to limit."""
    if f_new == f_old:
        raise MeasureError("the secant has no slope")
    step = -f_new * (x_new - x_old) / (f_new - f_old)
    return x_new + float(np.clip(step, -limit, limit))
