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

PROCESSOR_PERIOD = 40e-9
UNDERSHOOT_WINDOW = 200e-9


def phase_level(waves):
    return 0.5 * float(np.mean(waves["vin"]))


def regulation(waves, args):
    mean = measure.toggle_mean(waves["time"], waves["vout"], waves["p1"], args.settle, phase_level(waves))
    return {"vout_mean_mv": 1e3 * mean}


def efficiency(waves, args):
    time = waves["time"]
    edges = measure.crossings(time, waves["p1"], phase_level(waves))
    start, stop = measure.cycle_window(edges, args.settle, PROCESSOR_PERIOD)
    value = measure.efficiency(time, waves["vin"], waves["iin"], waves["vout"], waves["iload"], start, stop)
    mean = measure.average(time, waves["vout"], start, stop)
    return {"efficiency_pct": value, "vout_mean_mv": 1e3 * mean, "window_us": 1e6 * (stop - start)}


def wake(waves, args):
    time = waves["time"]
    enables = measure.crossings(time, waves["en"], phase_level(waves))
    if enables.size != 1:
        raise WaveError(f"expected one rising edge of en, found {enables.size}")
    value = measure.wake_time(time, waves["vout"], enables[0])
    after = time >= enables[0]
    return {"wake_us": 1e6 * value, "peak_iin_ma": 1e3 * float(np.max(waves["iin"][after]))}


def loadstep(waves, args):
    time, vout = waves["time"], waves["vout"]
    step = measure.step_time(time, waves["iload"], args.low, args.high)
    value = measure.undershoot(time, vout, step, UNDERSHOOT_WINDOW)
    settled = measure.toggle_mean(time, vout, waves["p1"], step + args.settle, phase_level(waves))
    return {"undershoot_mv": 1e3 * value, "settled_mean_mv": 1e3 * settled}


BENCHES = {
    "regulation": (regulation, ("time", "vout", "p1", "vin")),
    "efficiency": (efficiency, ("time", "vout", "p1", "vin", "iin", "iload")),
    "wake": (wake, ("time", "vout", "vin", "iin", "en")),
    "loadstep": (loadstep, ("time", "vout", "p1", "vin", "iload")),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a whole-circuit bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--waves", help="waveform file (default: SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--settle", type=float, default=2.5e-6, help="start of the measured window, s")
    parser.add_argument("--low", type=float, default=20e-6, help="load before the step, A")
    parser.add_argument("--high", type=float, default=400e-6, help="load after the step, A")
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
