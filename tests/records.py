"""Synthetic bench records with known figures."""

import numpy as np


def toggles(time, edges, high=1.8, width=40e-9):
    # Trapezoids that cross half of high exactly at each rising edge
    points, values = [0.0], [0.0]
    for edge in edges:
        points += [edge - 0.5e-9, edge + 0.5e-9, edge + width, edge + width + 1e-9]
        values += [0.0, high, high, 0.0]
    return np.interp(time, points, values)


def stored_energy_record(levels):
    # Rising edges of p1 every 110 ns from 50 ns; the first after 0.5 us is at
    # 0.60 us, and 1.92, 2.03 and 2.14 us are the edges at least 1.3 us later.
    # vout is 0.50 V at 0.60 us and takes the given levels at the three ends.
    time = np.linspace(0, 2.2e-6, 22001)
    phase1 = toggles(time, 0.05e-6 + 0.11e-6 * np.arange(20))
    vout = np.interp(time, [0, 0.60e-6, 1.92e-6, 2.03e-6, 2.14e-6, 2.2e-6], [0.5, 0.5, *levels, levels[-1]])
    ones = np.ones_like(time)
    return time, phase1, 1.8 * ones, 100e-6 * ones, vout, 200e-6 * ones


# Levels at 1.92, 2.03 and 2.14 us, the end nearest 0.50 V, the change of
# stored energy with 280 pF to vss and 450 pF to vin (pJ), the efficiency with
# them and with 730 pF to vss alone. For the first: E_out = 200 uA * (1.32 us
# * 0.515 V + 0.11 us * 0.52 V) = 147.4 pJ, E_in = 1.8 V * 100 uA * 1.43 us =
# 257.4 pJ, dE = 140 pF * (0.51^2 - 0.50^2) + 225 pF * (1.29^2 - 1.30^2) =
# -4.4135 pJ, so 147.4 / 261.8135 = 56.300%. Without the correction it reads
# 57.265%, with twice it 55.366%, with its sign slipped 58.264%.
STORED_ENERGY_CASES = [
    ((0.53, 0.51, 0.535), 2.03e-6, -4.4135, 56.2996, 58.0970),
    ((0.535, 0.53, 0.51), 2.14e-6, -4.4135, 56.7356, 58.4158),
    ((0.47, 0.49, 0.465), 2.03e-6, 4.4865, 54.8013, 53.1007),
    ((0.465, 0.47, 0.49), 2.14e-6, 4.4865, 54.3519, 52.7841),
]


def supply_split(time):
    # Block supply currents of the efficiency deck: 60 uA to the stage, 20 uA
    # to the comparator, 5 uA to the mode logic, and 2 uA to the clock
    # generator with a 20 uA pulse of 10 ns every 110 ns, whose mean over a
    # window of whole 110 ns periods is 2 + 20 * 10 / 110 uA.
    ones = np.ones_like(time)
    pulses = np.where(((time - 0.05e-6) % 0.11e-6) < 10e-9, 20e-6, 0.0)
    return dict(iin_stage=60e-6 * ones, iin_clkgen=2e-6 * ones + pulses, iin_comparator=20e-6 * ones,
                iin_mode=5e-6 * ones, iclk=clock_pin(time))


def clock_pin(time, capacitance=10e-15, swing=1.8):
    # Square pulses of 1 ns every 20 ns, starting 0.5 ns into each period,
    # that carry capacitance * swing into the pin on each rising edge and back
    # out on each falling edge 10 ns later
    peak = capacitance * swing / 1e-9
    phase = time % 20e-9
    rising = (phase >= 0.5e-9) & (phase < 1.5e-9)
    falling = (phase >= 10.5e-9) & (phase < 11.5e-9)
    return np.where(rising, peak, 0.0) - np.where(falling, peak, 0.0)


def idle_record(edges=(), drift=5e-3, stop=2.6e-6):
    # 5 uA with a 10 ns pulse of 1 uA more in every 20 ns clock period, so the
    # mean over whole periods is 5.5 uA; each toggle into phase 1 adds 0.2 pC
    # in 10 ns. vout drifts by drift V/s from 0.531 V.
    time = np.linspace(0, stop, int(round(stop / 0.5e-9)) + 1)
    iin = 5e-6 + np.where((time % 20e-9) < 10e-9, 1e-6, 0.0)
    for edge in edges:
        iin = iin + np.where((time >= edge) & (time < edge + 10e-9), 20e-6, 0.0)
    vout = 0.531 + drift * time
    return time, iin, vout, toggles(time, edges)


def write_waves(path, **signals):
    names = list(signals)
    np.savetxt(path, np.column_stack([signals[name] for name in names]), header=" ".join(names), comments="")
    return str(path)
