"""Figures from the waveforms of a whole-circuit bench.

Run by signoff after each run of a deck, in the project's root, with the run
folder in SIGNOFF_DIR. Prints each figure as name = number.
"""

import argparse
import os
import sys

import numpy as np

from railsc import measure
from railsc.waves import WaveError, read_waves

UNDERSHOOT_WINDOW = 200e-9
EFFICIENCY_SPAN = 1.3e-6
PGOOD_LIMIT = 2e-6
PGOOD_TAIL = 0.8e-6
CLOCK_PERIOD = 20e-9
IDLE_QUIET = 0.1e-6

# Capacitance at vout just before a toggle into phase 1. To vss: the 130 pF
# MIM decoupling (spice/railsc_stage.sp), the bench's 100 pF Cload
# (bench/sources.inc), and C1 and C2 of 100 pF each in series (50 pF). To vin:
# the 450 pF of PMOS gate decoupling, whose channel is tied to vin, so its
# energy falls as vout rises.
CAPACITANCE_TO_VSS = 280e-12
CAPACITANCE_TO_VIN = 450e-12

# Blocks whose supply current the efficiency deck senses apart
SUPPLY_SPLIT = ("stage", "clkgen", "comparator", "mode")


def phase_level(waves):
    return 0.5 * float(np.mean(waves["vin"]))


def regulation(waves, args):
    mean, whole = measure.regulation_mean(waves["time"], waves["vout"], waves["p1"], args.settle, phase_level(waves))
    if not whole:
        toggles = measure.crossings(waves["time"], waves["p1"], phase_level(waves))
        count = int(np.count_nonzero(toggles >= args.settle))
        print(f"regulation: {count} toggle(s) into phase 1 after {1e6 * args.settle:.3g} us, "
              "so vout_mean_mv is the mean from there to the end of the record", file=sys.stderr)
    return {"vout_mean_mv": 1e3 * mean}


def efficiency(waves, args):
    time, vout = waves["time"], waves["vout"]
    edges = measure.crossings(time, waves["p1"], phase_level(waves))
    start, stop = measure.efficiency_window(time, vout, edges, args.settle, EFFICIENCY_SPAN)
    capacitances = (args.capacitance_vss, args.capacitance_vin)
    value = measure.efficiency(time, waves["vin"], waves["iin"], vout, waves["iload"], start, stop, *capacitances)
    stored = measure.stored_energy_change(time, waves["vin"], vout, start, stop, *capacitances)
    mean = measure.average(time, vout, start, stop)
    figures = {
        "efficiency_pct": value,
        "vout_mean_mv": 1e3 * mean,
        "window_us": 1e6 * (stop - start),
        "stored_change_pj": 1e12 * stored,
        "iin_ua": 1e6 * measure.average(time, waves["iin"], start, stop),
    }

    # Split the input current between the blocks that have their own supply pin
    for block in SUPPLY_SPLIT:
        figures[f"iin_{block}_ua"] = 1e6 * measure.average(time, waves[f"iin_{block}"], start, stop)

    # Take the clk pin's capacitance from the charge that each rising edge draws
    figures["clk_pin_ff"] = 1e15 * measure.pin_capacitance(time, waves["iclk"], start, stop, CLOCK_PERIOD,
                                                           2 * phase_level(waves))
    return figures


def wake(waves, args):
    time, vout = waves["time"], waves["vout"]
    level = phase_level(waves)
    enables = measure.crossings(time, waves["en"], level)
    if enables.size != 1:
        raise WaveError(f"expected one rising edge of en, found {enables.size}")
    enable = enables[0]

    # Check that the record shows vout well after the latest pgood
    if time[-1] - enable < PGOOD_LIMIT + PGOOD_TAIL:
        raise WaveError(f"the record ends {1e6 * (time[-1] - enable):.3g} us after en, and the wake figures "
                        f"need {1e6 * (PGOOD_LIMIT + PGOOD_TAIL):.3g} us")

    value = measure.wake_time(time, vout, enable)
    after = time >= enable
    figures = {"wake_us": 1e6 * value, "peak_iin_ma": 1e3 * float(np.max(waves["iin"][after]))}

    # Time pgood, and the least vout after it
    rise = measure.first_rise(time, waves["pgood"], level, enable)
    if rise is None:
        figures["pgood_us"] = 1e6 * (time[-1] - enable)
        print("wake: pgood did not rise, so pgood_us is a lower bound (en to the end of the record)",
              file=sys.stderr)
    else:
        figures["pgood_us"] = 1e6 * (rise - enable)
        figures["pgood_vout_min_mv"] = 1e3 * measure.least_after(time, vout, rise)
    return figures


def idle(waves, args):
    time = waves["time"]
    level = phase_level(waves)

    # Check that the sequencer fell quiet before the window
    rise = measure.first_rise(time, waves["pgood"], level, time[0])
    if rise is None:
        raise WaveError("pgood did not rise, so the rail never settled")
    if rise > args.settle - IDLE_QUIET:
        raise WaveError(f"pgood rose at {1e6 * rise:.4g} us, later than {1e6 * IDLE_QUIET:.2g} us "
                        f"before the window's start at {1e6 * args.settle:.4g} us")

    capacitance = args.capacitance_vss + args.capacitance_vin
    current, cycles = measure.idle_current(time, waves["iin"], waves["vout"], waves["p1"], args.settle, level,
                                           CLOCK_PERIOD, capacitance)
    if cycles == 0:
        print(f"idle: no toggle of p1 after {1e6 * args.settle:.3g} us, so iin_ua is taken over whole clock "
              "periods, with any charge that vout loses booked at vin", file=sys.stderr)
    figures = {"iin_ua": 1e6 * current, "toggle_cycles": cycles}

    # Repeat the current as the light-load figure only if the mode held through the window
    if measure.held_high(time, waves["light"], args.settle, level):
        figures["iin_light_ua"] = figures["iin_ua"]
    else:
        print(f"idle: light-load mode was not engaged through the window from {1e6 * args.settle:.3g} us, "
              "so iin_light_ua is not printed", file=sys.stderr)
    return figures


def loadstep(waves, args):
    time, vout = waves["time"], waves["vout"]
    step = measure.step_time(time, waves["iload"], args.low, args.high)
    value = measure.undershoot(time, vout, step, UNDERSHOOT_WINDOW)
    settled = measure.toggle_mean(time, vout, waves["p1"], step + args.settle, phase_level(waves))
    return {"undershoot_mv": 1e3 * value, "settled_mean_mv": 1e3 * settled}


BENCHES = {
    "regulation": (regulation, ("time", "vout", "p1", "vin")),
    "efficiency": (efficiency, ("time", "vout", "p1", "vin", "iin", "iload") + tuple(f"iin_{block}" for block in SUPPLY_SPLIT) + ("iclk",)),
    "wake": (wake, ("time", "vout", "vin", "iin", "en", "pgood")),
    "loadstep": (loadstep, ("time", "vout", "p1", "vin", "iload")),
    "idle": (idle, ("time", "vout", "p1", "vin", "iin", "pgood", "light")),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a whole-circuit bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--waves", help="waveform file (default: SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--settle", type=float, default=2.5e-6, help="start of the measured window, s")
    parser.add_argument("--low", type=float, default=20e-6, help="load before the step, A")
    parser.add_argument("--high", type=float, default=400e-6, help="load after the step, A")
    parser.add_argument("--capacitance-vss", type=float, default=CAPACITANCE_TO_VSS,
                        help="capacitance from vout to vss, for the stored energy and the idle drift, F")
    parser.add_argument("--capacitance-vin", type=float, default=CAPACITANCE_TO_VIN,
                        help="capacitance from vout to vin, for the stored energy and the idle drift, F")
    args = parser.parse_args(argv)

    path = args.waves
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("give --waves or set SIGNOFF_DIR")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "waves.txt")

    function, required = BENCHES[args.bench]
    try:
        figures = function(read_waves(path, required), args)
    except WaveError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
