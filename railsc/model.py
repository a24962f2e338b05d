"""Railsc output-impedance model."""

import math
import re
from dataclasses import dataclass, fields

# Topology and operation
RATIO = 3
KC_DICKSON = 4 / 9
CLOCK_HZ = 50e6

# Processor profile of the benches: 10% leakage and one spike a 40 ns cycle
PROCESSOR_PERIOD = 40e-9
SPIKE_SHARE = 0.9

# Model parameter of pfet_01v8 threshold mismatch in the kit, V um per device
MISMATCH_FILE = "sky130A/libs.tech/combined/continuous/models_global.spice"
MISMATCH_NAME = "sw_mm_vth0_sky130_fd_pr__pfet_01v8"

# Input pair of spice/railsc_comparator.sp (W, L in um): five 3.2 um fingers
# and one of 1.1 um on inp, four of 3.2 um on inn
PAIR_INP = [(3.2, 0.6)] * 5 + [(1.1, 0.6)]
PAIR_INN = [(3.2, 0.6)] * 4


class ModelError(ValueError):
    """A parameter that is missing or garbled, or a load the stage cannot carry."""


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner, in SI units."""

    vin: float            # supply (V)
    vref: float           # reference (V)
    c1: float             # flying capacitors (F)
    c2: float
    cb1: float            # bottom-plate capacitance of b1 and b2 (F)
    cb2: float
    cout: float           # capacitance at vout, stage and load (F)
    kc: float             # slow-switching factor, Rssl = kc / (Ctot f)
    rfsl: float           # fast-switching limit (ohm)
    egate: float          # switch drive energy a period (J)
    threshold: float      # comparator trip point above the reference (V)
    offset_sigma: float   # untrimmed input offset, one sigma (V)
    noise_sigma: float    # input-referred noise, rms (V)
    eabove: float         # comparator energy of a decision that reads above (J)
    erequest: float       # comparator energy of a decision that requests a toggle (J)
    eclkgen: float        # clock generator energy a period (J)
    emode: float          # divider and mode logic energy a clock cycle, light-load mode (J)
    emode_full: float     # the same at the full decision rate (J)
    engage: float         # decisions in a row that read above before the mode engages
    divide: float         # clock periods between decisions in light-load mode
    psequencer: float     # sequencer leakage (W)
    delay: float          # clock edge to the middle of the packet (s)

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is not a finite number: {value!r}")
            if field.name != "threshold" and value < 0:
                raise ModelError(f"parameter {field.name} is negative: {value!r}")
        for name in ("vin", "vref", "c1", "c2", "cout", "kc", "rfsl"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive")
        for name in ("engage", "divide"):
            if getattr(self, name) < 1:
                raise ModelError(f"parameter {name} must be at least one clock period")

    @property
    def ctot(self):
        return self.c1 + self.c2

    @property
    def vnl(self):
        return self.vin / RATIO

    @property
    def chold(self):
        """Capacitance that holds vout between toggles: cout and the flying pair in series."""
        return self.cout + self.c1 * self.c2 / self.ctot


@dataclass(frozen=True)
class OperatingPoint:
    iload: float
    frequency: float      # switching frequency, one period is two toggles (Hz)
    ripple: float         # vout step of one toggle (V)
    vout: float           # mean output (V)
    losses: dict          # loss terms (W)

    @property
    def pout(self):
        return self.vout * self.iload

    @property
    def pin(self):
        return self.pout + sum(self.losses.values())

    @property
    def efficiency(self):
        return self.pout / self.pin


# Output impedance

def slow_limit(kc, ctot, frequency):
    """Slow-switching limit, kc / (Ctot f)."""
    return kc / (ctot * frequency)


def output_resistance(rssl, rfsl):
    """Root-sum-square of the slow- and fast-switching limits."""
    return math.hypot(rssl, rfsl)


def fit_limits(ctot, fast, slow):
    """kc and Rfsl from Ro at two switching frequencies, each (f, Ro)."""
    (f1, r1), (f2, r2) = fast, slow
    if not (f1 > f2 > 0 and r2 > r1 > 0):
        raise ModelError(f"Ro must fall as f rises: {r1:.4g} ohm at {f1:.4g} Hz, {r2:.4g} ohm at {f2:.4g} Hz")
    kc_squared = (r2 ** 2 - r1 ** 2) / (1 / (ctot * f2) ** 2 - 1 / (ctot * f1) ** 2)
    rfsl_squared = r1 ** 2 - kc_squared / (ctot * f1) ** 2
    if rfsl_squared <= 0:
        raise ModelError(f"Ro of {r1:.4g} ohm at {f1:.4g} Hz lies under its slow-switching limit")
    return math.sqrt(kc_squared), math.sqrt(rfsl_squared)


def switching_frequency(params, iload, vout):
    """Frequency at which Ro carries iload from vnl down to vout."""
    drop = params.vnl - vout
    if drop <= params.rfsl * iload:
        raise ModelError(f"{1e6 * iload:.4g} uA cannot hold {1e3 * vout:.4g} mV: "
                         f"the fast-switching limit alone drops {1e3 * params.rfsl * iload:.4g} mV")
    rssl = math.sqrt((drop / iload) ** 2 - params.rfsl ** 2)
    return params.kc / (params.ctot * rssl)


# Ripple and mean output

def toggle_ripple(params, iload, frequency):
    """Step of vout at one toggle: the charge of half a period on chold."""
    return iload / (2 * frequency * params.chold)


def mean_output(params, iload, ripple, offset=0.0):
    """Mean vout of the sampled loop.

    A decision toggles the stage once a sample falls under the trip point,
    which a spike carries it across, so the sample before a toggle lies half a
    spike's drop under it on average. vout then rises by one toggle's step and
    falls back, and it goes on falling for the delay from the clock edge to
    the packet.
    """
    trip = params.vref + params.threshold + offset
    spike = SPIKE_SHARE * iload * PROCESSOR_PERIOD / params.chold
    late = iload * params.delay / params.chold
    return trip - spike / 2 + ripple / 2 - late


# Light-load mode

def decision_rate(params, frequency):
    """Decisions a second, and the share of time at the full rate.

    Each toggle (two a period) follows a request, after which the comparator
    decides on every clock edge for engage periods and then on one edge in
    divide, until the next request:

        T = 1 / (2 f),  Tfull = engage / fclk
        decisions a toggle = engage + (T - Tfull) fclk / divide   when T > Tfull
        rate = 2 f x decisions a toggle, share = Tfull / T

    With T at most Tfull the mode never engages and the rate is fclk.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise ModelError(f"switching frequency must be positive: {frequency!r}")
    interval = 1 / (2 * frequency)
    full = params.engage / CLOCK_HZ
    if interval <= full:
        return CLOCK_HZ, 1.0
    decisions = params.engage + (interval - full) * CLOCK_HZ / params.divide
    return decisions / interval, full / interval


def control_power(params, frequency):
    """Comparator, clock generator, divider and sequencer power (W).

    Every toggle costs one request, every other decision reads above.
    """
    rate, share = decision_rate(params, frequency)
    requests = min(2 * frequency, rate)
    comparator = requests * params.erequest + (rate - requests) * params.eabove
    mode = CLOCK_HZ * (share * params.emode_full + (1 - share) * params.emode)
    return comparator + mode + params.eclkgen * frequency + params.psequencer


def losses(params, iload, vout, frequency):
    """Loss terms (W): the drop across Ro split by its limits, and the extrinsic ones."""
    rssl = slow_limit(params.kc, params.ctot, frequency)
    ro = output_resistance(rssl, params.rfsl)
    drop = (params.vnl - vout) * iload
    return {
        "intrinsic": drop * (rssl / ro) ** 2,
        "conduction": drop * (params.rfsl / ro) ** 2,
        "bottom_plate": (params.cb1 + params.cb2) * vout * params.vnl * frequency,
        "gate": params.egate * frequency,
        "control": control_power(params, frequency),
    }


def operating_point(params, iload, offset=0.0, tolerance=1e-7, iterations=200):
    """Solve vout and f together: f follows the load, and the ripple follows f."""
    if not (math.isfinite(iload) and iload > 0):
        raise ModelError(f"load current must be positive: {iload!r}")
    vout = params.vref + params.threshold + offset
    for _ in range(iterations):
        frequency = switching_frequency(params, iload, vout)
        ripple = toggle_ripple(params, iload, frequency)
        updated = mean_output(params, iload, ripple, offset)
        if abs(updated - vout) < tolerance:
            return OperatingPoint(iload, frequency, ripple, updated, losses(params, iload, updated, frequency))
        vout = 0.5 * (vout + updated)
    raise ModelError(f"no operating point at {1e6 * iload:.4g} uA within {iterations} iterations")


# Offset and noise

def pair_offset_sigma(coefficient, inp=PAIR_INP, inn=PAIR_INN):
    """Pelgrom offset of the pair: each side's sigma is coefficient / sqrt(W L summed)."""
    area_p = sum(w * l for w, l in inp)
    area_n = sum(w * l for w, l in inn)
    if area_p <= 0 or area_n <= 0:
        raise ModelError("the input pair needs a positive area on each side")
    return coefficient * math.sqrt(1 / area_p + 1 / area_n)


def mismatch_coefficient(text, name=MISMATCH_NAME):
    """The kit's threshold mismatch parameter, V um, from its model file's text."""
    match = re.search(rf"\b{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise ModelError(f"the kit's model file does not set {name}")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise ModelError(f"{name} is not a number: {match.group(1)!r}") from error
    if not value > 0:
        raise ModelError(f"{name} must be positive: {value}")
    return value


def decision_sigma(params):
    """Offset and noise together, one sigma."""
    return math.hypot(params.offset_sigma, params.noise_sigma)


# Efficiency over the load range

def least_efficiency(params, loads, spread=3.0):
    """Least efficiency over the loads, with the trip point spread by spread sigma either way."""
    sigma = spread * decision_sigma(params)
    points = [operating_point(params, iload, offset) for iload in loads for offset in (-sigma, 0.0, sigma)]
    return min(points, key=lambda point: point.efficiency)
