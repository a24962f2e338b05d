"""Measurements against signals with known answers."""

import numpy as np
import pytest

from railsc import measure
from railsc.waves import WaveError


def square(time, period, high=1.8, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, high, 0.0)


def test_crossings_interpolate_both_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, signal, 0.25) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, signal, 0.25, rising=False) == pytest.approx([1.75])


def test_average_of_ramp_is_its_midpoint():
    time = np.linspace(0, 1e-6, 101)
    assert measure.average(time, 2 * time / 1e-6, 0.2e-6, 0.6e-6) == pytest.approx(0.8)


def test_average_rejects_window_outside_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(WaveError, match="outside the record"):
        measure.average(time, time, 0.5e-6, 2e-6)


def test_toggle_mean_uses_whole_cycles_only():
    # vout is 0.5 V in phase 1 and 0.56 V in phase 2, a quarter and three quarters
    # of each cycle; a partial cycle at the end would pull the mean to 0.5 V.
    time = np.linspace(0, 4.1e-6, 41001)
    phase1 = np.where((time % 1e-6) < 0.25e-6, 1.8, 0.0)
    vout = np.where(phase1 > 0.9, 0.50, 0.56)
    mean = measure.toggle_mean(time, vout, phase1, 0.5e-6, 0.9)
    assert mean == pytest.approx(0.545, abs=2e-4)


def test_toggle_mean_from_case(cases):
    from railsc.waves import read_waves

    waves = read_waves(cases / "two_cycles.txt")
    mean = measure.toggle_mean(waves["time"], waves["vout"], waves["p1"], 0.5e-6, 0.9)
    # Cycles run from 1.05 us to 2.05 us and to 3.05 us, half at 0.50 V and
    # half at 0.54 V with linear steps between them.
    assert 0.515 < mean < 0.525


@pytest.mark.parametrize("rising_first", [True, False])
def test_toggle_mean_takes_the_longer_of_rising_and_falling_windows(rising_first):
    # One toggle cycle of 4 us: phase 1 for 2.6 us at 0.50 V, phase 2 for
    # 1.4 us at 0.56 V. Only one kind of edge closes a whole cycle in 6 us.
    time = np.linspace(0, 6e-6, 60001)
    offset = 0.2e-6 if rising_first else 2.9e-6
    phase1 = np.where(((time - offset) % 4e-6) < 2.6e-6, 1.8, 0.0)
    vout = np.where(phase1 > 0.9, 0.50, 0.56)
    mean = measure.toggle_mean(time, vout, phase1, 0.1e-6, 0.9)
    assert mean == pytest.approx(0.521, abs=2e-4)


def test_toggle_mean_needs_a_whole_cycle():
    time = np.linspace(0, 1e-6, 1001)
    phase1 = square(time, 0.8e-6, delay=0.1e-6)
    with pytest.raises(WaveError, match="like edges"):
        measure.toggle_mean(time, np.full_like(time, 0.5), phase1, 0.5e-6, 0.9)


def test_cycle_window_keeps_whole_processor_cycles():
    # Spans of 2.5, 5, 7.5 and 11.25 periods: only 1.2 us closes whole cycles.
    edges = np.array([1.0e-6, 1.1e-6, 1.2e-6, 1.3e-6, 1.45e-6])
    assert measure.cycle_window(edges, 0.9e-6, 40e-9) == pytest.approx((1.0e-6, 1.2e-6))
    assert measure.cycle_window(edges, 0.9e-6) == pytest.approx((1.0e-6, 1.45e-6))


def test_efficiency_known_ratio():
    time = np.linspace(0, 1e-6, 1001)
    vin = np.full_like(time, 1.8)
    iin = np.full_like(time, 100e-6)
    vout = np.full_like(time, 0.5)
    iout = np.full_like(time, 270e-6)
    assert measure.efficiency(time, vin, iin, vout, iout, 0, 1e-6) == pytest.approx(75.0)


def test_efficiency_rejects_wrong_current_sign():
    time = np.linspace(0, 1e-6, 11)
    ones = np.ones_like(time)
    with pytest.raises(WaveError, match="input power"):
        measure.efficiency(time, 1.8 * ones, -1e-4 * ones, 0.5 * ones, 2e-4 * ones, 0, 1e-6)
    with pytest.raises(WaveError, match="output power"):
        measure.efficiency(time, 1.8 * ones, 1e-4 * ones, 0.5 * ones, -2e-4 * ones, 0, 1e-6)


def ramp_with_dip(dip_start):
    # vout rises through 475 mV at 1 us, dips under it at dip_start, returns.
    time = np.linspace(0, 3e-6, 3001)
    vout = np.interp(time, [0, 0.1e-6, 1.1e-6, 3e-6], [0, 0, 0.5, 0.5])
    dip = (time > dip_start) & (time < dip_start + 0.1e-6)
    vout[dip] = 0.46
    return time, vout


@pytest.mark.parametrize("dip_start, expected", [(1.5e-6, 1.6e-6), (2.0e-6, 2.1e-6)])
def test_wake_takes_the_last_crossing(dip_start, expected):
    time, vout = ramp_with_dip(dip_start)
    assert measure.wake_time(time, vout, 0.1e-6) == pytest.approx(expected - 0.1e-6, abs=2e-9)


def test_wake_counts_from_enable():
    time = np.linspace(0, 3e-6, 3001)
    vout = np.interp(time, [0, 0.5e-6, 1.5e-6, 3e-6], [0, 0, 0.5, 0.5])
    # 475 mV is reached 0.95 us after the ramp starts at 0.5 us.
    assert measure.wake_time(time, vout, 0.2e-6) == pytest.approx(1.45e-6 - 0.2e-6, abs=2e-9)


def test_wake_fails_when_vout_ends_low():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(WaveError, match="never stays above"):
        measure.wake_time(time, np.full_like(time, 0.47), 0.1e-6)


def dips(first, second):
    time = np.linspace(0, 4e-6, 4001)
    vout = np.full_like(time, 0.52)
    vout[(time > 2.2e-6) & (time < 2.3e-6)] = first
    vout[(time > 2.6e-6) & (time < 2.7e-6)] = second
    return time, vout


@pytest.mark.parametrize("first, second", [(0.45, 0.48), (0.48, 0.45)])
def test_undershoot_takes_the_deepest_dip(first, second):
    time, vout = dips(first, second)
    assert measure.undershoot(time, vout, 2e-6, 0.2e-6) == pytest.approx(0.07)


def test_undershoot_ignores_dips_before_the_step():
    time, vout = dips(0.45, 0.48)
    assert measure.undershoot(time, vout, 2.5e-6, 0.1e-6) == pytest.approx(0.04)


def test_step_time_finds_the_middle_of_the_edge():
    time = np.linspace(0, 4e-6, 4001)
    current = np.interp(time, [0, 3e-6, 3.002e-6, 4e-6], [20e-6, 20e-6, 400e-6, 400e-6])
    assert measure.step_time(time, current, 20e-6, 400e-6) == pytest.approx(3.001e-6, abs=1e-12)


def test_step_time_rejects_no_step():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(WaveError, match="found 0"):
        measure.step_time(time, np.full_like(time, 20e-6), 20e-6, 400e-6)


def test_signal_length_must_match_time():
    with pytest.raises(WaveError, match="differ in length"):
        measure.average(np.arange(3.0), np.arange(4.0), 0, 1)
