"""One whole-circuit run at tt, with a plot of wake and regulation."""

import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from railsc import measure  # noqa: E402
from railsc.waves import read_waves  # noqa: E402

RUNS = pathlib.Path("build/signoff/railsc.sim.regulation/spec/regulation")
PLOT = pathlib.Path("build/main/railsc_tt.png")


def main():
    # Run the regulation bench at tt, 200 uA
    command = ["signoff", "sim", "signoff/railsc.toml", "regulation", "--corner", "tt", "--samples", "0",
               "--at", "iload=200e-6", "--at", "vdd=1.8"]
    print("main: " + " ".join(command), flush=True)
    result = subprocess.run(command, check=False)
    if result.returncode != 0:
        return result.returncode
    # signoff sim empties its folder first, so the one run folder is this run's
    folders = sorted(RUNS.glob("tt*"))
    if len(folders) != 1:
        print(f"main: expected one run folder under {RUNS}, found {len(folders)}", file=sys.stderr)
        return 1
    waves = read_waves(folders[0] / "waves.txt", required=("time", "vout", "en", "p1", "vin"))

    # Mark enable and the wake time
    time = waves["time"]
    enable = measure.crossings(time, waves["en"], 0.9)[0]
    wake = measure.wake_time(time, waves["vout"], enable)
    print(f"main: wake {1e6 * wake:.3f} us after en at tt, 200 uA")

    # Plot vout and the phase
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=(3, 1))
    upper.plot(1e6 * time, 1e3 * waves["vout"], lw=0.8, label="vout")
    upper.axhline(475, color="tab:red", lw=0.8, ls="--", label="475 mV")
    upper.axvline(1e6 * (enable + wake), color="tab:green", lw=0.8, ls=":", label=f"wake {1e6 * wake:.2f} us")
    upper.set_ylabel("vout (mV)")
    upper.set_ylim(0, 650)
    upper.legend(loc="lower right", fontsize=8)
    lower.plot(1e6 * time, waves["p1"], lw=0.6, color="tab:gray")
    lower.set_ylabel("p1 (V)")
    lower.set_xlabel("time (us)")
    upper.set_title("Railsc wake and regulation, tt, 1.8 V, 25 C, 200 uA processor load", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=110)
    print(f"main: wrote {PLOT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
