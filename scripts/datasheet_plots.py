#!/usr/bin/env python3
"""Datasheet plots from a signoff run."""

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402
from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from railsc import measure, post  # noqa: E402
from railsc.post import PGOOD_LIMIT, PGOOD_TAIL  # noqa: E402
from railsc.waves import WaveError, read_waves  # noqa: E402

SOURCE = "signoff run signoff/railsc.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
WAKE_RUNS = {"tt": "tt_iload_0.0002", "ss_cold": "ss_cold_iload_0.0002"}
CURVE_COLUMNS = ["iload_ua", "efficiency_pct", "efficiency_low_pct", "efficiency_high_pct", "vout_mv",
                 "frequency_mhz", "transistor_efficiency_pct"]
EFFICIENCY_LIMIT = (50.0, 100.0, 400.0)
EFFICIENCY_RUNS = {"tt": (10, 30, 100, 300), "ss_cold": (10,), "ff_hot": (10,)}
STEP_LOW = 20e-6
STEP_HIGH = 400e-6
STEP_BEFORE = 0.5e-6
STEP_AFTER = 1.2e-6
FIGURE_SIZE = (8, 5)
DPI = 100


class PlotError(Exception):
    pass


def progress(message):
    print(f"datasheet: {message}", flush=True)


def shown(path):
    try:
        return str(path.absolute().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def number(text, path, line, column):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path} line {line}: {column} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise PlotError(f"{path} line {line}: {column} is not finite ({text!r})")
    return value


def read_curve(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            rows = list(reader)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if header != CURVE_COLUMNS:
        raise PlotError(f"{path} has the columns {header}, not {','.join(CURVE_COLUMNS)}")

    # Parse every row, with the transistor figure on one row alone
    values = {name: [] for name in CURVE_COLUMNS[:-1]}
    transistor = []
    for line, row in enumerate(rows, start=2):
        if len(row) != len(CURVE_COLUMNS):
            raise PlotError(f"{path} line {line} has {len(row)} fields for {len(CURVE_COLUMNS)} columns")
        for name, text in zip(CURVE_COLUMNS[:-1], row):
            values[name].append(number(text, path, line, name))
        if row[-1].strip():
            transistor.append((values["iload_ua"][-1], number(row[-1], path, line, CURVE_COLUMNS[-1])))

    curve = {name: np.array(column) for name, column in values.items()}
    if curve["iload_ua"].size < 2:
        raise PlotError(f"{path} holds fewer than two loads")
    if np.any(np.diff(curve["iload_ua"]) <= 0):
        raise PlotError(f"{path} has loads that do not rise")
    if not transistor:
        raise PlotError(f"{path} holds no transistor figure")
    _, start, stop = EFFICIENCY_LIMIT
    if curve["iload_ua"][0] > start or curve["iload_ua"][-1] < stop:
        raise PlotError(f"{path} runs from {curve['iload_ua'][0]:g} to {curve['iload_ua'][-1]:g} uA and does not "
                        f"cover {start:g} to {stop:g} uA")
    curve["transistor"] = transistor
    return curve


def model_runs(runs):
    folder = runs / "model"
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing, so the model has not run")
    names = sorted(entry.name for entry in folder.iterdir() if entry.is_dir())
    found = {}
    for corner in CORNERS:
        matches = [name for name in names if name == corner or name.startswith(corner + "_")]
        if len(matches) != 1:
            raise PlotError(f"{folder} holds {len(matches)} run folders for {corner} ({', '.join(matches) or 'none'}), "
                            "not one")
        found[corner] = folder / matches[0]
    return found


def read_model(runs, read):
    curves = {}
    for corner, folder in model_runs(runs).items():
        path = folder / "curve.csv"
        curves[corner] = read_curve(path)
        supply = re.search(r"_vdd_([0-9.]+)", folder.name)
        curves[corner]["label"] = f"{corner}, {supply.group(1)} V" if supply else corner
        read.append(path)

    # Check that the corners share their loads
    reference = curves[CORNERS[0]]["iload_ua"]
    for corner, curve in curves.items():
        if not np.array_equal(curve["iload_ua"], reference):
            raise PlotError(f"the model's loads at {corner} differ from those at {CORNERS[0]}")
    return curves


def read_efficiency(runs, read):
    """Transistor efficiency of the efficiency rows' runs at 1.8 V, recomputed from their records."""
    points = {}
    window = argparse.Namespace(settle=2.5e-6, capacitance_vss=post.CAPACITANCE_TO_VSS,
                                capacitance_vin=post.CAPACITANCE_TO_VIN)
    for corner, loads in EFFICIENCY_RUNS.items():
        points[corner] = []
        for load in loads:
            path = runs / "efficiency" / f"{corner}_iload_{load * 1e-6:g}_vdd_1.8" / "waves.txt"
            waves = read_waves(path, required=post.BENCHES["efficiency"][1])
            points[corner].append((load, post.efficiency(waves, window)["efficiency_pct"]))
            read.append(path)
    return points


def phase_level(waves):
    return 0.5 * float(np.mean(waves["vin"]))


def read_wake(runs, read):
    records = {}
    for corner, name in WAKE_RUNS.items():
        path = runs / "wake" / name / "waves.txt"
        waves = read_waves(path, required=("time", "vout", "vin", "en", "pgood"))
        time, level = waves["time"], phase_level(waves)

        # Find en's single rising edge and pgood's first rise after it
        enables = measure.crossings(time, waves["en"], level)
        if enables.size != 1:
            raise PlotError(f"{path}: expected one rising edge of en, found {enables.size}")
        enable = float(enables[0])
        if time[-1] - enable < PGOOD_LIMIT + PGOOD_TAIL:
            raise PlotError(f"{path} ends {1e6 * (time[-1] - enable):.3g} us after en, short of the "
                            f"{1e6 * (PGOOD_LIMIT + PGOOD_TAIL):.3g} us that bench wake records")
        rise = measure.first_rise(time, waves["pgood"], level, enable)
        if rise is None:
            raise PlotError(f"{path}: pgood never rises after en, so there is no pgood to mark")

        after = time >= enable
        records[corner] = {
            "time_us": 1e6 * (time[after] - enable),
            "vout_mv": 1e3 * waves["vout"][after],
            "pgood_us": 1e6 * (rise - enable),
            "pgood_mv": 1e3 * float(np.interp(rise, time, waves["vout"])),
            "label": f"{corner}, {np.median(waves['vin']):.1f} V",
        }
        read.append(path)
    return records


def read_loadstep(runs, read):
    records = {}
    for corner in CORNERS:
        path = runs / "loadstep" / corner / "waves.txt"
        waves = read_waves(path, required=("time", "vout", "vin", "iload"))
        time = waves["time"]
        step = measure.step_time(time, waves["iload"], STEP_LOW, STEP_HIGH)

        # Refuse a record that does not cover the whole window
        if time[0] > step - STEP_BEFORE or time[-1] < step + STEP_AFTER:
            raise PlotError(f"{path} runs from {1e6 * time[0]:.3g} to {1e6 * time[-1]:.3g} us and does not cover "
                            f"{1e6 * STEP_BEFORE:.3g} us before to {1e6 * STEP_AFTER:.3g} us after the step "
                            f"at {1e6 * step:.4g} us")

        window = (time >= step - STEP_BEFORE) & (time <= step + STEP_AFTER)
        records[corner] = {
            "time_us": 1e6 * (time[window] - step),
            "vout_mv": 1e3 * waves["vout"][window],
            "label": f"{corner}, {np.median(waves['vin']):.1f} V",
        }
        read.append(path)
    return records


def plot_efficiency(curves, points, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, curve in curves.items():
        color = COLORS[corner]
        load = curve["iload_ua"]
        axes.fill_between(load, curve["efficiency_low_pct"], curve["efficiency_high_pct"], color=color, alpha=0.15,
                          linewidth=0)
        axes.plot(load, curve["efficiency_pct"], color=color, lw=1.5, marker=".", label=curve["label"])
        for point in curve["transistor"]:
            axes.plot(*point, linestyle="none", marker="D", markersize=7, markerfacecolor=color,
                      markeredgecolor="black")
        for point in points[corner]:
            axes.plot(*point, linestyle="none", marker="s", markersize=6, markerfacecolor="white",
                      markeredgecolor=color, markeredgewidth=1.5)

    limit, start, stop = EFFICIENCY_LIMIT
    axes.hlines(limit, start, stop, colors="black", linestyles="--", lw=1.0)

    # Add legend entries for the band, the marker and the limit
    handles, labels = axes.get_legend_handles_labels()
    handles += [Patch(color="gray", alpha=0.3),
                Line2D([], [], linestyle="none", marker="D", markerfacecolor="white", markeredgecolor="black"),
                Line2D([], [], linestyle="none", marker="s", markerfacecolor="white", markeredgecolor="black"),
                Line2D([], [], color="black", ls="--", lw=1.0)]
    labels += ["trip point at -3 and +3 sigma", "transistors, bench model", "transistors, bench efficiency",
               f"model limit {limit:.0f} %, {start:.0f} to {stop:.0f} uA"]
    axes.legend(handles, labels, loc="lower right", fontsize=8)

    axes.set_xscale("log")
    axes.set_xticks([10, 20, 50, 100, 200, 400])
    axes.set_xticklabels(["10", "20", "50", "100", "200", "400"])
    axes.set_xlabel("load current (uA)")
    axes.set_ylabel("efficiency (%)")
    axes.grid(True, which="major", lw=0.4, alpha=0.5)
    axes.set_title(f"Efficiency against load, model, from {SOURCE}", fontsize=10)
    save(figure, path)


def plot_wake(records, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, record in records.items():
        color = COLORS[corner]
        axes.plot(record["time_us"], record["vout_mv"], color=color, lw=0.8, label=f"vout, {record['label']}")
        axes.plot(record["pgood_us"], record["pgood_mv"], linestyle="none", marker="v", markersize=8,
                  markerfacecolor=color, markeredgecolor="black",
                  label=f"pgood rises, {corner}, {record['pgood_us']:.2f} us")
    level = 1e3 * measure.WAKE_THRESHOLD
    axes.axhline(level, color="black", ls="--", lw=1.0, label=f"{level:.0f} mV")
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("time after en rises (us)")
    axes.set_ylabel("vout (mV)")
    axes.grid(True, lw=0.4, alpha=0.5)
    axes.legend(loc="lower right", fontsize=8)
    axes.set_title(f"Wake with a 200 uA load, bench wake, from {SOURCE}", fontsize=10)
    save(figure, path)


def plot_loadstep(records, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, record in records.items():
        axes.plot(record["time_us"], record["vout_mv"], color=COLORS[corner], lw=0.8,
                  label=f"vout, {record['label']}")
    axes.axvline(0, color="black", ls=":", lw=1.0,
                 label=f"load steps from {1e6 * STEP_LOW:.0f} to {1e6 * STEP_HIGH:.0f} uA")
    axes.set_xlim(-1e6 * STEP_BEFORE, 1e6 * STEP_AFTER)

    # Leave room above the ripple for the legend
    low = min(float(np.min(record["vout_mv"])) for record in records.values())
    high = max(float(np.max(record["vout_mv"])) for record in records.values())
    axes.set_ylim(low - 0.05 * (high - low), high + 0.35 * (high - low))
    axes.set_xlabel("time after the load step (us)")
    axes.set_ylabel("vout (mV)")
    axes.grid(True, lw=0.4, alpha=0.5)
    axes.legend(loc="upper center", ncol=2, fontsize=8)
    axes.set_title(f"20 to 400 uA load step, bench loadstep, from {SOURCE}", fontsize=10)
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # Store through a 256-colour palette, since dense ripple in full RGBA runs past 100 kB
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    info = PngInfo()
    info.add_text("Software", "scripts/datasheet_plots.py (make datasheet)")
    try:
        image.save(path, optimize=True, pnginfo=info)
    except OSError as error:
        raise PlotError(f"cannot write {path}: {error.strerror}") from None
    progress(f"wrote {shown(path)} ({path.stat().st_size / 1024:.0f} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a finished signoff run")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff" / "railsc" / "spec",
                        help="folder of the run's benches (default: build/signoff/railsc/spec)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs (default: doc)")
    args = parser.parse_args(argv)

    # Read every input before drawing, so that a missing file leaves no plot behind
    read = []
    progress(f"reading {shown(args.runs)}")
    try:
        curves = read_model(args.runs, read)
        points = read_efficiency(args.runs, read)
        wake = read_wake(args.runs, read)
        loadstep = read_loadstep(args.runs, read)
    except (PlotError, WaveError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        print("datasheet: no plot written", file=sys.stderr)
        return 1
    for path in read:
        progress(f"read {shown(path)}")

    # Draw the three plots
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        plot_efficiency(curves, points, args.out / "railsc_efficiency.png")
        plot_wake(wake, args.out / "railsc_wake.png")
        plot_loadstep(loadstep, args.out / "railsc_loadstep.png")
    except PlotError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
