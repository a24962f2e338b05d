"""Measurements on transient waveforms of the converter."""

import numpy as np
from scipy.integrate import trapezoid

from railsc.waves import WaveError

WAKE_THRESHOLD = 0.475


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise WaveError("a waveform needs at least two time points")
    if np.any(np.diff(time) <= 0):
        raise WaveError("the time axis must rise")
    out = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise WaveError("a signal and its time axis differ in length")
        out.append(signal)
    return (time, *out)


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, linearly interpolated."""
    time, signal = _check(time, signal)
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def average(time, signal, start, stop):
    """Time average of signal between start and stop, trapezoidal."""
    time, signal = _check(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.4g} s to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return trapezoid(values, points) / (stop - start)


def cycle_window(edges, start, period=None):
    """First and last edge after start spanning whole cycles.

    With a period, the span is also cut to a whole number of periods, so that
    a window of whole toggle cycles holds whole processor cycles too.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise WaveError(f"fewer than two toggle edges after {start:.4g} s, so no whole cycle")
    first = edges[0]
    if period is None:
        return first, edges[-1]
    spans = (edges[1:] - first) / period
    whole = np.abs(spans - np.round(spans)) < 0.05
    if not np.any(whole):
        raise WaveError("no toggle edge lies a whole number of processor cycles after the first")
    return first, edges[1:][whole][-1]


def toggle_mean(time, vout, phase1, start, level):
    """Mean output over whole toggle cycles after start.

    A whole cycle runs between like edges of phase 1. Both the rising and the
    falling edges are tried, and the longer window is kept, because at light
    load a cycle can be most of the record.
    """
    time, vout, phase1 = _check(time, vout, phase1)
    windows = []
    for rising in (True, False):
        try:
            windows.append(cycle_window(crossings(time, phase1, level, rising), start))
        except WaveError:
            continue
    if not windows:
        raise WaveError(f"fewer than two like edges of phase 1 after {start:.4g} s, so no whole cycle")
    first, last = max(windows, key=lambda window: window[1] - window[0])
    return average(time, vout, first, last)


def efficiency(time, vin, iin, vout, iout, start, stop):
    """Output power over input power in percent; currents positive into the load."""
    time, vin, iin, vout, iout = _check(time, vin, iin, vout, iout)
    power_in = average(time, vin * iin, start, stop)
    power_out = average(time, vout * iout, start, stop)
    if power_in <= 0:
        raise WaveError(f"input power of {power_in:.4g} W is not positive; check the current's sign")
    if power_out < 0:
        raise WaveError(f"output power of {power_out:.4g} W is negative; check the current's sign")
    return 100.0 * power_out / power_in


def wake_time(time, vout, enable_time, threshold=WAKE_THRESHOLD):
    """Time from enable to the last rise through threshold after which vout stays above."""
    time, vout = _check(time, vout)
    if not time[0] <= enable_time < time[-1]:
        raise WaveError(f"enable at {enable_time:.4g} s lies outside the record")
    after = time >= enable_time
    if vout[-1] <= threshold:
        raise WaveError(f"vout ends at {vout[-1]:.4f} V, below {threshold} V, so it never stays above")
    rises = crossings(time[after], vout[after], threshold)
    if rises.size == 0:
        return 0.0
    return rises[-1] - enable_time


def undershoot(time, vout, step_time, before):
    """Mean output over the window before the step less the lowest output after it."""
    time, vout = _check(time, vout)
    level = average(time, vout, step_time - before, step_time)
    after = time >= step_time
    if np.count_nonzero(after) < 2:
        raise WaveError("the record ends at the load step")
    return level - np.min(vout[after])


def step_time(time, current, low, high):
    """Time at which the load current crosses the middle of a step."""
    edges = crossings(time, current, 0.5 * (low + high))
    if edges.size != 1:
        raise WaveError(f"expected one load step, found {edges.size}")
    return float(edges[0])
