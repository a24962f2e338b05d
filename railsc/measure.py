"""Measurements on transient waveforms of the converter."""

import numpy as np
from scipy.integrate import trapezoid

from railsc.waves import WaveError

WAKE_THRESHOLD = 0.475
MIN_WINDOW_POINTS = 10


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


def regulation_mean(time, vout, phase1, start, level):
    """Mean output after start, and whether it spans whole toggle cycles.

    With two like edges of phase 1 after start the mean is toggle_mean's.
    Otherwise the stage toggled once or never, which is a valid record of a
    circuit out of regulation, and the mean runs from start to the end.
    """
    time, vout, phase1 = _check(time, vout, phase1)
    if not time[0] <= start < time[-1]:
        raise WaveError(f"the record ends at {time[-1]:.4g} s, before the settling time of {start:.4g} s")
    points = np.count_nonzero(time > start)
    if points < MIN_WINDOW_POINTS:
        raise WaveError(f"only {points} points after {start:.4g} s, fewer than the {MIN_WINDOW_POINTS} a mean needs")
    counts = [np.count_nonzero(crossings(time, phase1, level, rising) >= start) for rising in (True, False)]
    if max(counts) >= 2:
        return toggle_mean(time, vout, phase1, start, level), True
    return average(time, vout, start, time[-1]), False


def efficiency_window(time, vout, edges, start, span):
    """Window between toggles into phase 1 that is at least span long.

    The window opens at the first edge after start. Of the edges at least span
    later, it closes at the one where vout is nearest its value at the opening.
    """
    time, vout = _check(time, vout)
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if edges.size == 0:
        raise WaveError(f"no toggle into phase 1 after {start:.4g} s")
    first = edges[0]
    ends = edges[edges - first >= span]
    if ends.size == 0:
        reach = max(edges[-1], time[-1]) - first
        raise WaveError(
            f"the record reaches {1e6 * reach:.3g} us past the first toggle at {1e6 * first:.4g} us, "
            f"and the efficiency window needs a toggle into phase 1 at least {1e6 * span:.3g} us after it"
        )
    levels = np.interp(ends, time, vout)
    nearest = np.argmin(np.abs(levels - np.interp(first, time, vout)))
    return first, ends[nearest]


def stored_energy_change(time, vin, vout, start, stop, to_vss=0.0, to_vin=0.0):
    """Change of the energy stored at vout from start to stop, in joules.

        dE = to_vss / 2 * (vout(stop)^2 - vout(start)^2)
           + to_vin / 2 * ((vin - vout)(stop)^2 - (vin - vout)(start)^2)

    to_vss and to_vin are the capacitances from vout to vss and to vin.
    """
    time, vin, vout = _check(time, vin, vout)
    if to_vss < 0 or to_vin < 0:
        raise WaveError(f"output capacitances of {to_vss:.4g} F and {to_vin:.4g} F must not be negative")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.4g} s to {stop:.4g} s lies outside the record")
    begin, end = np.interp([start, stop], time, vout)
    supply_begin, supply_end = np.interp([start, stop], time, vin)
    to_ground = 0.5 * to_vss * (end**2 - begin**2)
    to_supply = 0.5 * to_vin * ((supply_end - end) ** 2 - (supply_begin - begin) ** 2)
    return to_ground + to_supply


def efficiency(time, vin, iin, vout, iout, start, stop, to_vss=0.0, to_vin=0.0):
    """Efficiency in percent over a window, currents positive into the load.

        efficiency = 100 * E_out / (E_in - dE)
        E_in  = integral of vin * iin from start to stop
        E_out = integral of vout * iout from start to stop

    dE is stored_energy_change's: energy that the input left on the output
    capacitance, or that the load drew from it when negative. It is no loss of
    the converter, so it comes off the input energy.
    """
    time, vin, iin, vout, iout = _check(time, vin, iin, vout, iout)
    span = stop - start
    energy_in = span * average(time, vin * iin, start, stop)
    energy_out = span * average(time, vout * iout, start, stop)
    if energy_in <= 0:
        raise WaveError(f"input power of {energy_in / span:.4g} W is not positive; check the current's sign")
    if energy_out < 0:
        raise WaveError(f"output power of {energy_out / span:.4g} W is negative; check the current's sign")
    supplied = energy_in - stored_energy_change(time, vin, vout, start, stop, to_vss, to_vin)
    if supplied <= 0:
        raise WaveError(f"input energy less the stored change is {supplied:.4g} J, not positive")
    return 100.0 * energy_out / supplied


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


def first_rise(time, signal, level, after):
    """Time of the first rise of signal through level at or after a time, or None."""
    rises = crossings(time, signal, level)
    rises = rises[rises >= after]
    return float(rises[0]) if rises.size else None


def pin_capacitance(time, current, start, stop, period, swing):
    """Charge drawn into a clock pin per period over its swing.

        C = integral of max(i, 0) from start to stop / (N swing)

    N is the window's length in clock periods, rounded, and must be at least one.
    """
    time, current = _check(time, current)
    periods = round((stop - start) / period)
    if periods < 1:
        raise WaveError(f"the window of {1e9 * (stop - start):.4g} ns holds no whole {1e9 * period:.3g} ns clock period")
    if not swing > 0:
        raise WaveError(f"the clock swing of {swing:.4g} V must be positive")
    charge = (stop - start) * average(time, np.maximum(current, 0.0), start, stop)
    return charge / (periods * swing)


def held_high(time, signal, start, level):
    """Whether signal stays above level from start to the end of the record."""
    time, signal = _check(time, signal)
    if not time[0] <= start < time[-1]:
        raise WaveError(f"{start:.4g} s lies outside the record")
    after = signal[time >= start]
    return bool(np.interp(start, time, signal) > level and np.all(after > level))


def least_after(time, signal, start):
    """Least value of signal from start to the end of the record."""
    time, signal = _check(time, signal)
    if not time[0] <= start < time[-1]:
        raise WaveError(f"{start:.4g} s lies outside the record")
    later = time > start
    return float(min(np.interp(start, time, signal), np.min(signal[later])))


def idle_current(time, iin, vout, phase1, start, level, clock_period, capacitance):
    """Mean input current after start, and the number of whole toggle cycles it spans.

    With two toggles into phase 1 after start the mean runs between the first
    and the last. With no edge of phase 1 at all it runs over whole clock
    periods from start. If vout then falls towards the next toggle, the charge
    that the output capacitance loses is booked at vin over the window,

        I = mean(iin) + capacitance * dV / (0.8 T),

    where dV is the fall between the means of the window's first and last
    fifths, whose centres lie 0.8 T apart. A fall that books more than 1% of
    the mean means the window is no steady state, and is refused.
    """
    time, iin, vout, phase1 = _check(time, iin, vout, phase1)
    if not time[0] <= start < time[-1]:
        raise WaveError(f"the record ends at {time[-1]:.4g} s, before the window's start at {start:.4g} s")
    rises = crossings(time, phase1, level)
    rises = rises[rises >= start]
    if rises.size >= 2:
        return average(time, iin, *cycle_window(rises, start)), rises.size - 1

    falls = crossings(time, phase1, level, rising=False)
    if rises.size or np.any(falls >= start):
        raise WaveError(f"phase 1 toggles after {start:.4g} s but closes no whole toggle cycle")
    periods = np.floor((time[-1] - start) / clock_period * (1 + 1e-9))
    if periods < 1:
        raise WaveError(f"the window from {start:.4g} s holds no whole clock period")
    stop = start + periods * clock_period

    if not capacitance > 0:
        raise WaveError(f"the output capacitance of {capacitance:.4g} F must be positive")

    # Compare vout over the first and last fifth of the window
    fifth = (stop - start) / 5
    fall = average(time, vout, start, start + fifth) - average(time, vout, stop - fifth, stop)
    mean = average(time, iin, start, stop)
    if fall <= 0:
        return mean, 0

    # Book the charge lost towards the next toggle
    lost = capacitance * fall / (0.8 * (stop - start))
    if lost > 0.01 * mean:
        raise WaveError(f"no toggle after {start:.4g} s while vout falls by {1e6 * fall:.3g} uV, "
                        f"which books {1e9 * lost:.3g} nA, over 1% of the mean, "
                        "so the next toggle lies beyond the record")
    return mean + lost, 0
