"""Measurements against signals with known answers."""

import numpy as np
import pytest

from railsc import measure
from railsc.waves import WaveError

from records import STORED_ENERGY_CASES, clock_pin, idle_record, stored_energy_record, toggles

# Output capacitance of the whole-circuit benches, to vss and to vin
OUTPUT_CAPACITANCE = 730e-12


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


@pytest.mark.parametrize("levels, stop, stored, expected, expected_vss", STORED_ENERGY_CASES)
def test_efficiency_window_ends_where_vout_returns(levels, stop, stored, expected, expected_vss):
    time, phase1, _, _, vout, _ = stored_energy_record(levels)
    edges = measure.crossings(time, phase1, 0.9)
    start, end = measure.efficiency_window(time, vout, edges, 0.5e-6, 1.3e-6)
    assert start == pytest.approx(0.60e-6, abs=1e-12)
    assert end == pytest.approx(stop, abs=1e-12)


@pytest.mark.parametrize("levels, stop, stored, expected, expected_vss", STORED_ENERGY_CASES)
def test_efficiency_corrects_for_stored_energy(levels, stop, stored, expected, expected_vss):
    time, phase1, vin, iin, vout, iout = stored_energy_record(levels)
    change = measure.stored_energy_change(time, vin, vout, 0.60e-6, stop, 280e-12, 450e-12)
    assert 1e12 * change == pytest.approx(stored, abs=1e-3)
    value = measure.efficiency(time, vin, iin, vout, iout, 0.60e-6, stop, 280e-12, 450e-12)
    assert value == pytest.approx(expected, abs=0.01)
    value = measure.efficiency(time, vin, iin, vout, iout, 0.60e-6, stop, to_vss=730e-12)
    assert value == pytest.approx(expected_vss, abs=0.01)


def test_efficiency_correction_has_its_sign_and_scale():
    # 1.8 V * 150 uA and 0.5 V * 200 uA for 1 us while vout rises from 0.45 V
    # to 0.55 V on 1 nF to vss: 100 pJ / (270 pJ - 50 pJ) = 45.45%. Twice the
    # correction gives 58.82%, the opposite sign 31.25%, none 37.04%.
    time = np.linspace(0, 1e-6, 1001)
    ones = np.ones_like(time)
    vout = np.interp(time, [0, 1e-6], [0.45, 0.55])
    iout = 100e-6 / vout
    value = measure.efficiency(time, 1.8 * ones, 150e-6 * ones, vout, iout, 0, 1e-6, to_vss=1e-9)
    assert value == pytest.approx(45.4545, abs=0.005)


def test_efficiency_correction_to_vin_follows_vin():
    # As above with 200 pF to vin, and vin falling from 1.8 V to 1.7 V: vin - vout
    # goes from 1.35 V to 1.15 V, so dE = 100 pF * (1.15^2 - 1.35^2) = -50 pJ,
    # and E_in = 1.75 V * 150 uA * 1 us = 262.5 pJ: 100 / 312.5 = 32.00%. The
    # mean vin in place of its end values would give 34.78%, constant 1.8 V 33.78%.
    time = np.linspace(0, 1e-6, 1001)
    ones = np.ones_like(time)
    vin = np.interp(time, [0, 1e-6], [1.8, 1.7])
    vout = np.interp(time, [0, 1e-6], [0.45, 0.55])
    value = measure.efficiency(time, vin, 150e-6 * ones, vout, 100e-6 / vout, 0, 1e-6, to_vin=200e-12)
    assert value == pytest.approx(32.0, abs=0.005)


def test_stored_energy_change_known_values():
    time = np.linspace(0, 1e-6, 11)
    vin = np.full_like(time, 1.8)
    vout = np.interp(time, [0, 1e-6], [0.6, 0.4])
    assert measure.stored_energy_change(time, vin, vout, 0, 1e-6, to_vss=1e-9) == pytest.approx(-100e-12)
    assert measure.stored_energy_change(time, vin, vout[::-1], 0, 1e-6, to_vss=1e-9) == pytest.approx(100e-12)
    # 0.5 nF * (1.4^2 - 1.2^2) = 260 pJ, and the opposite when vout rises
    assert measure.stored_energy_change(time, vin, vout, 0, 1e-6, to_vin=1e-9) == pytest.approx(260e-12)
    assert measure.stored_energy_change(time, vin, vout[::-1], 0, 1e-6, to_vin=1e-9) == pytest.approx(-260e-12)


def test_stored_energy_change_rejects_negative_capacitance():
    time = np.linspace(0, 1e-6, 11)
    ones = np.ones_like(time)
    with pytest.raises(WaveError, match="must not be negative"):
        measure.stored_energy_change(time, 1.8 * ones, 0.5 * ones, 0, 1e-6, to_vin=-1e-12)


def test_efficiency_window_needs_its_span():
    # The first edge after 0.5 us is at 0.60 us and the record ends at 1.8 us.
    time = np.linspace(0, 1.8e-6, 18001)
    phase1 = toggles(time, 0.05e-6 + 0.11e-6 * np.arange(16))
    with pytest.raises(WaveError, match="at least 1.3 us after it"):
        measure.efficiency_window(time, np.full_like(time, 0.5), measure.crossings(time, phase1, 0.9), 0.5e-6, 1.3e-6)


def test_efficiency_window_needs_a_toggle():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(WaveError, match="no toggle into phase 1"):
        measure.efficiency_window(time, np.full_like(time, 0.5), np.array([0.2e-6]), 0.5e-6, 1.3e-6)


def test_regulation_mean_without_toggle_is_the_window_mean():
    # vout falls from 0.10 V at 2 us to 0.02 V at 4 us with p1 held high.
    time = np.linspace(0, 4e-6, 4001)
    vout = np.interp(time, [0, 2e-6, 4e-6], [0.3, 0.10, 0.02])
    mean, whole = measure.regulation_mean(time, vout, np.full_like(time, 1.8), 2e-6, 0.9)
    assert mean == pytest.approx(0.06)
    assert not whole


@pytest.mark.parametrize("offset", [2.2e-6, 3.0e-6])
def test_regulation_mean_with_one_toggle_is_the_window_mean(offset):
    # One pulse of p1 after 2 us, at either end of the window, at 0.46 V for
    # 0.4 us against 0.52 V elsewhere: (1.6 * 0.52 + 0.4 * 0.46) / 2 = 0.508 V.
    time = np.linspace(0, 4e-6, 40001)
    phase1 = np.where((time > offset) & (time < offset + 0.4e-6), 1.8, 0.0)
    vout = np.where(phase1 > 0.9, 0.46, 0.52)
    mean, whole = measure.regulation_mean(time, vout, phase1, 2e-6, 0.9)
    assert mean == pytest.approx(0.508, abs=2e-4)
    assert not whole


def test_regulation_mean_with_toggles_keeps_whole_cycles():
    time = np.linspace(0, 4.1e-6, 41001)
    phase1 = np.where((time % 1e-6) < 0.25e-6, 1.8, 0.0)
    vout = np.where(phase1 > 0.9, 0.50, 0.56)
    mean, whole = measure.regulation_mean(time, vout, phase1, 0.5e-6, 0.9)
    assert mean == pytest.approx(0.545, abs=2e-4)
    assert whole


def test_regulation_mean_needs_points_after_settling():
    time = np.linspace(0, 2.505e-6, 502)
    flat = np.full_like(time, 0.5)
    with pytest.raises(WaveError, match="only 1 points"):
        measure.regulation_mean(time, flat, flat, 2.5e-6, 0.9)
    with pytest.raises(WaveError, match="before the settling time"):
        measure.regulation_mean(time, flat, flat, 3e-6, 0.9)


def test_first_rise_after_a_time():
    time = np.linspace(0, 4e-6, 4001)
    pgood = toggles(time, [0.5e-6, 2.5e-6], width=1e-6)
    assert measure.first_rise(time, pgood, 0.9, 0.1e-6) == pytest.approx(0.5e-6, abs=1e-12)
    assert measure.first_rise(time, pgood, 0.9, 1e-6) == pytest.approx(2.5e-6, abs=1e-12)
    assert measure.first_rise(time, pgood, 0.9, 3e-6) is None


@pytest.mark.parametrize("first, second", [(0.48, 0.49), (0.49, 0.48)])
def test_least_after_ignores_what_comes_before(first, second):
    time, vout = dips(first, second)
    vout[time < 1e-6] = 0.0
    assert measure.least_after(time, vout, 1.5e-6) == pytest.approx(0.48)
    assert measure.least_after(time, vout, 2.5e-6) == pytest.approx(second)


def test_idle_current_without_toggle_takes_whole_clock_periods():
    # 0.39 us from 2.2 us holds 19 whole periods; a partial one would read 5.51 uA.
    time, iin, vout, phase1 = idle_record(stop=2.59e-6)
    current, cycles = measure.idle_current(time, iin, vout, phase1, 2.2e-6, 0.9, 20e-9, OUTPUT_CAPACITANCE)
    assert current == pytest.approx(5.5e-6, abs=2e-9)
    assert cycles == 0


def test_idle_current_books_a_small_fall_of_vout():
    # A fall of 20 V/s on 730 pF loses 14.6 nA, booked on top of the 5.5 uA mean.
    time, iin, vout, phase1 = idle_record(stop=2.59e-6, drift=-20.0)
    current, cycles = measure.idle_current(time, iin, vout, phase1, 2.2e-6, 0.9, 20e-9, OUTPUT_CAPACITANCE)
    assert current == pytest.approx(5.5e-6 + 14.6e-9, abs=1e-9)
    assert cycles == 0


def test_idle_current_refuses_a_large_fall_of_vout():
    # 500 V/s books 0.37 uA, over 1% of the mean
    time, iin, vout, phase1 = idle_record(drift=-500.0)
    with pytest.raises(WaveError, match="vout falls"):
        measure.idle_current(time, iin, vout, phase1, 2.2e-6, 0.9, 20e-9, OUTPUT_CAPACITANCE)


def test_idle_current_needs_a_capacitance():
    time, iin, vout, phase1 = idle_record(drift=-20.0)
    with pytest.raises(WaveError, match="must be positive"):
        measure.idle_current(time, iin, vout, phase1, 2.2e-6, 0.9, 20e-9, 0.0)


@pytest.mark.parametrize("edges", [(2.25e-6, 2.45e-6), (2.21e-6, 2.31e-6, 2.41e-6, 2.51e-6)])
def test_idle_current_over_whole_toggle_cycles(edges):
    # One 0.2 pC toggle per cycle adds 1 uA at 0.2 us and 2 uA at 0.1 us a cycle.
    time, iin, vout, phase1 = idle_record(edges, drift=-5e-3)
    current, cycles = measure.idle_current(time, iin, vout, phase1, 2.2e-6, 0.9, 20e-9, OUTPUT_CAPACITANCE)
    spacing = edges[1] - edges[0]
    assert current == pytest.approx(5.5e-6 + 0.2e-12 / spacing, abs=5e-9)
    assert cycles == len(edges) - 1


@pytest.mark.parametrize("rise, fall", [(2.3e-6, 2.34e-6), (1.9e-6, 2.3e-6)])
def test_idle_current_rejects_a_lone_toggle(rise, fall):
    # A pulse of p1 inside the window, or one that began before it and ends inside
    time, iin, vout, _ = idle_record()
    phase1 = np.where((time > rise) & (time < fall), 1.8, 0.0)
    with pytest.raises(WaveError, match="no whole toggle cycle"):
        measure.idle_current(time, iin, vout, phase1, 2.2e-6, 0.9, 20e-9, OUTPUT_CAPACITANCE)


def test_idle_current_needs_a_window():
    time, iin, vout, phase1 = idle_record()
    with pytest.raises(WaveError, match="before the window"):
        measure.idle_current(time, iin, vout, phase1, 2.7e-6, 0.9, 20e-9, OUTPUT_CAPACITANCE)
    with pytest.raises(WaveError, match="no whole clock period"):
        measure.idle_current(time, iin, vout, phase1, 2.59e-6, 0.9, 20e-9, OUTPUT_CAPACITANCE)


@pytest.mark.parametrize("values, expected", [((1.8, 1.8, 1.8, 1.8), True), ((0.0, 1.8, 1.8, 1.8), True),
                                              ((0.0, 0.0, 1.8, 1.8), False), ((1.8, 1.8, 0.0, 1.8), False),
                                              ((1.8, 1.8, 1.8, 0.0), False)])
def test_held_high_over_the_rest_of_the_record(values, expected):
    # Samples at 0, 1, 2 and 3 us, and the window from 1.2 us; a low before it does not count
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    assert measure.held_high(time, np.array(values), 1.2e-6, 0.9) is expected


def test_held_high_outside_the_record_fails():
    with pytest.raises(WaveError, match="outside"):
        measure.held_high(np.array([0.0, 1e-6]), np.array([1.8, 1.8]), 2e-6, 0.9)


@pytest.mark.parametrize("capacitance", [5e-15, 20e-15])
def test_pin_capacitance_from_the_charge_of_each_rising_edge(capacitance):
    time = np.linspace(0, 1e-6, 100001)
    current = clock_pin(time, capacitance)
    assert measure.pin_capacitance(time, current, 0.1e-6, 0.9e-6, 20e-9, 1.8) == pytest.approx(capacitance, rel=0.01)
    assert measure.pin_capacitance(time, current, 0.1e-6, 0.9e-6, 20e-9, 0.9) == pytest.approx(2 * capacitance, rel=0.01)


def test_pin_capacitance_needs_a_whole_period():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(WaveError, match="no whole"):
        measure.pin_capacitance(time, clock_pin(time), 0.1e-6, 0.105e-6, 20e-9, 1.8)
