"""Railsc model bench."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys

from railsc import model, noise, post
from railsc.waves import WaveError, read_waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LOADS = [100e-6, 150e-6, 200e-6, 250e-6, 300e-6, 350e-6, 400e-6]
COMPARED_LOAD = 300e-6
LIGHT_LOAD = 10e-6
LIGHT_CORNER = "tt"
CURVE_LOADS = [10e-6, 15e-6, 20e-6, 30e-6, 50e-6, 70e-6] + LOADS

# Bench conditions of the stage deck and the whole-circuit decks
STAGE_LOAD = 300e-6
TOGGLE_FAST = 20e-9
TOGGLE_SLOW = 200e-9
REFERENCE = 0.5
BENCH_LOAD_CAPACITANCE = 100e-12

# ngspice runs at once, each on one thread: the two whole-circuit decks and
# the block decks in turn, so the bench lasts about as long as its longest deck
WORKERS = 3

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Figures each block deck must print
REQUIRED = {
    "stage": ("c1_pf", "c2_pf", "cb1_pct", "cb2_pct", "cout_pf", "egate_pj", "ro_t20_ohm", "ro_t200_ohm",
              "delay_max_ps"),
    "comparator": ("threshold_mv", "energy_above_fj", "energy_below_fj", "tclk_req_20mv_ns"),
    "clkgen": ("energy_pj",),
    "lightload": ("energy_fj", "energy_full_fj", "engage_decisions", "interval_ns"),
    "comparator_noise": ("noise_uv",),
    "sequencer_leakage": ("leakage_na",),
}


class BenchError(RuntimeError):
    """A simulation that failed or printed too little."""


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def kit_cells(netlist_texts, library_text):
    """Subcircuits of the kit's standard cells that the netlists instantiate."""
    names = set()
    for text in netlist_texts:
        names.update(re.findall(r"\b(sky130_fd_sc_hd__\w+)\b", text))
    blocks = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b.*?$", library_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError(f"the kit's cell library has no subcircuit {name}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def deck_text(bench, header, netlist, cells, load=None):
    """The bench's deck under the corner's header, with its load set when one is given."""
    lines = (ROOT / "bench" / f"{bench}.sp").read_text().splitlines()
    if load is not None:
        settings = [index for index, line in enumerate(lines) if line.startswith(".param iload=")]
        if len(settings) != 1:
            raise BenchError(f"bench/{bench}.sp sets iload on {len(settings)} lines, not one")
        lines[settings[0]] = f".param iload={load:.6g}"
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n.include {cells}\n{body}\n"


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def simulate(bench, folder, header, netlist, cells, load=None):
    """Run one deck in its own folder and return the figures that it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck_text(bench, header, netlist, cells, load))
    log(f"running {bench}")
    with open(folder / "run.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{bench} failed (ngspice exit {result.returncode}), see {folder / 'run.log'}")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"{bench}: {errors[0]}")
    figures = read_figures(text)
    if bench == "comparator_noise":
        try:
            figures.update(noise.figures(folder)[0])
        except noise.NoiseError as error:
            raise BenchError(f"{bench}: {error}") from error
    missing = [name for name in REQUIRED.get(bench, ()) if name not in figures]
    if missing:
        raise BenchError(f"{bench} printed no {', '.join(missing)}, see {folder / 'run.log'}")
    if "cpu_s" in figures:
        log(f"{bench} took {figures['cpu_s']:.0f} s of CPU")
    return figures


def parameters(vin, stage, comparator, clkgen, mode, noise, sequencer, coefficient):
    """Model parameters from the block figures."""
    c1, c2 = 1e-12 * stage["c1_pf"], 1e-12 * stage["c2_pf"]
    kc, rfsl = model.fit_limits(c1 + c2, (1 / (2 * TOGGLE_FAST), stage["ro_t20_ohm"]),
                                (1 / (2 * TOGGLE_SLOW), stage["ro_t200_ohm"]))

    # Time the packet from the clock edge: comparator, switch driver, and
    # the charge-sharing time constant of the flying pair
    series = c1 * c2 / (c1 + c2)
    delay = 1e-9 * comparator["tclk_req_20mv_ns"] + 1e-12 * stage["delay_max_ps"] + rfsl * series

    return model.Parameters(
        vin=vin,
        vref=REFERENCE,
        c1=c1,
        c2=c2,
        cb1=c1 * stage["cb1_pct"] / 100,
        cb2=c1 * stage["cb2_pct"] / 100,
        cout=1e-12 * stage["cout_pf"] + BENCH_LOAD_CAPACITANCE,
        kc=kc,
        rfsl=rfsl,
        egate=1e-12 * stage["egate_pj"],
        threshold=1e-3 * comparator["threshold_mv"],
        offset_sigma=model.pair_offset_sigma(coefficient),
        noise_sigma=1e-6 * noise["noise_uv"],
        eabove=1e-15 * comparator["energy_above_fj"],
        erequest=1e-15 * comparator["energy_below_fj"],
        eclkgen=1e-12 * clkgen["energy_pj"],
        emode=1e-15 * mode["energy_fj"],
        emode_full=1e-15 * mode["energy_full_fj"],
        engage=mode["engage_decisions"],
        divide=1e-9 * mode["interval_ns"] * model.CLOCK_HZ,
        psequencer=vin * 1e-9 * sequencer["leakage_na"],
        delay=delay,
    )


def transistor_efficiency(folder, header, netlist, cells, load):
    """Efficiency of the whole circuit at one load, with the efficiency bench's window."""
    figures = simulate("efficiency", folder, header, netlist, cells, load)
    window = argparse.Namespace(settle=2.5e-6, capacitance_vss=post.CAPACITANCE_TO_VSS,
                                capacitance_vin=post.CAPACITANCE_TO_VIN)
    try:
        waves = read_waves(folder / "waves.txt", post.BENCHES["efficiency"][1])
        result = post.efficiency(waves, window)
    except WaveError as error:
        raise BenchError(f"efficiency: {error}") from error
    result["cpu_s"] = figures.get("cpu_s", math.nan)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model against the transistors at one corner")
    parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vin = float(os.environ["SIGNOFF_VDD"])
        kit = pathlib.Path(os.environ["PDK_ROOT"])
    except KeyError as error:
        log(f"{error.args[0]} is not set; this bench runs under signoff")
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    try:
        # Gather the kit's cells that the decks instantiate
        texts = [pathlib.Path(netlist).read_text(), (ROOT / "spice" / "railsc.sp").read_text(),
                 (ROOT / "build" / "synth" / "railsc_seq.spice").read_text()]
        texts += [(ROOT / "bench" / f"{bench}.sp").read_text() for bench in list(REQUIRED) + ["efficiency"]]
        cells = folder / "kit_cells.spice"
        cells.write_text(kit_cells(texts, (kit / CELL_LIBRARY).read_text()))
        coefficient = model.mismatch_coefficient((kit / model.MISMATCH_FILE).read_text())

        # Simulate the whole circuit at the compared load, and at light load at
        # the typical corner, beside the blocks; the whole-circuit decks take longest and go first
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            try:
                light_job = None
                if corner == LIGHT_CORNER:
                    light_job = pool.submit(transistor_efficiency, folder / "efficiency_light", header, netlist,
                                            cells, LIGHT_LOAD)
                compared_job = pool.submit(transistor_efficiency, folder / "efficiency", header, netlist, cells,
                                           COMPARED_LOAD)
                block_jobs = {bench: pool.submit(simulate, bench, folder / bench, header, netlist, cells)
                              for bench in REQUIRED}
                blocks = {bench: job.result() for bench, job in block_jobs.items()}
                measured = compared_job.result()
                measured_light = light_job.result() if light_job is not None else None
            except BaseException:
                pool.shutdown(wait=True, cancel_futures=True)
                raise
        params = parameters(vin, blocks["stage"], blocks["comparator"], blocks["clkgen"], blocks["lightload"],
                            blocks["comparator_noise"], blocks["sequencer_leakage"], coefficient)

        # Run the model over the load range and at the compared load
        least = model.least_efficiency(params, LOADS)
        compared = model.operating_point(params, COMPARED_LOAD)
        light = model.operating_point(params, LIGHT_LOAD)
    except (OSError, BenchError, model.ModelError) as error:
        log(f"failed at {corner}: {error}")
        return 1

    # Write the efficiency curve for the datasheet
    sigma = 3 * model.decision_sigma(params)
    with open(folder / "curve.csv", "w") as handle:
        handle.write("iload_ua,efficiency_pct,efficiency_low_pct,efficiency_high_pct,vout_mv,frequency_mhz,"
                     "transistor_efficiency_pct\n")
        for iload in CURVE_LOADS:
            nominal, low, high = (model.operating_point(params, iload, offset) for offset in (0.0, -sigma, sigma))
            measured_value = ""
            if iload == COMPARED_LOAD:
                measured_value = measured["efficiency_pct"]
            elif iload == LIGHT_LOAD and measured_light is not None:
                measured_value = measured_light["efficiency_pct"]
            handle.write(f"{1e6 * iload:.0f},{100 * nominal.efficiency:.4f},{100 * low.efficiency:.4f},"
                         f"{100 * high.efficiency:.4f},{1e3 * nominal.vout:.3f},{1e-6 * nominal.frequency:.4f},"
                         f"{measured_value}\n")

    log(f"{corner}: kc {params.kc:.4f} (4/9 for an ideal 3:1 Dickson), Rfsl {params.rfsl:.1f} ohm, "
        f"least efficiency at {1e6 * least.iload:.0f} uA")
    for point in (compared, light):
        for name, value in point.losses.items():
            log(f"loss at {1e6 * point.iload:.0f} uA, {name}: {1e6 * value:.2f} uW")
    rate, share = model.decision_rate(params, light.frequency)
    log(f"at {1e6 * LIGHT_LOAD:.0f} uA: {1e-6 * rate:.2f} million decisions a second, "
        f"{100 * share:.1f}% of the time at the full rate")
    log(f"noise is an estimate from .noise at the comparator's evaluation bias; the offset is the pair's "
        f"alone, from {model.MISMATCH_NAME} = {coefficient:.4g} V um in the kit's {model.MISMATCH_FILE}")

    figures = {
        "efficiency_min_pct": 100 * least.efficiency,
        "agreement_pp": abs(100 * compared.efficiency - measured["efficiency_pct"]),
        "efficiency_300u_pct": 100 * compared.efficiency,
        "transistor_efficiency_300u_pct": measured["efficiency_pct"],
        "vout_300u_mv": 1e3 * compared.vout,
        "transistor_vout_300u_mv": measured["vout_mean_mv"],
        "frequency_300u_mhz": 1e-6 * compared.frequency,
        "ripple_300u_mv": 1e3 * compared.ripple,
        "offset_3sigma_mv": 3e3 * params.offset_sigma,
        "noise_estimate_uv": 1e6 * params.noise_sigma,
        "rfsl_ohm": params.rfsl,
        "kc": params.kc,
        "least_load_ua": 1e6 * least.iload,
        "efficiency_10u_pct": 100 * light.efficiency,
        "vout_10u_mv": 1e3 * light.vout,
        "decisions_10u_mhz": 1e-6 * rate,
    }
    if measured_light is not None:
        figures["agreement_10u_pp"] = abs(100 * light.efficiency - measured_light["efficiency_pct"])
        figures["transistor_efficiency_10u_pct"] = measured_light["efficiency_pct"]
        figures["transistor_vout_10u_mv"] = measured_light["vout_mean_mv"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
