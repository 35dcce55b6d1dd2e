"""Output and latch noise with the divider held, from .noise."""

import os
import re
import sys

import numpy as np

from . import bench
from .bench import deck, inputs, simulate

CIRCUIT = "benches/noise.inc"
TOP = "cells/islquad.spice"
SWEEP = "dec 20 1meg 1g"
CHECK_SWEEP = "lin 3 100meg 400meg"
# The enable releases the bias lines 40 to 80 ns after EN rises with the ramp, so the held
# transient runs well past that
SETTLE_S = 250e-9
F_IF = 380e6
F_LOW = 1e6
REFERENCE_OHM = 50.0
BOLTZMANN = 1.380649e-23
LATCHED_V = 0.15
STILL_V = 0.005
MOVED_V = 0.01
CHECK_TOLERANCE = 0.2

# Nodes of the circuit
LATCHES = ("m1", "s1", "m2", "s2")
OPEN_LATCHES = ("s1", "s2")
CLOCK = ("v(xdut.ckp)", "v(xdut.ckn)")
OUTPUT = ("ifp", "ifn")
LATCH_OUTPUT = ("xdut.xdiv.s1p", "xdut.xdiv.s1n")
CHECKS = {"rppd": "check_rppd", "rsil": "check_rsil"}


def latch_pairs(values):
    """Differential DC level of every latch, from {vector name: value}."""
    try:
        return {latch: values[f"v(xdut.xdiv.{latch}p)"] - values[f"v(xdut.xdiv.{latch}n)"] for latch in LATCHES}
    except KeyError as error:
        raise bench.MeasureError(f"no vector {error.args[0]} in the operating point") from None


def held_state(data, stop, still=STILL_V):
    """Check that the held transient ended latched and still; return its node levels."""
    time = bench.vector(data, "time")
    if time[-1] < stop * 0.99:
        raise bench.MeasureError(f"the held transient ended at {time[-1] * 1e9:.2f} ns, before {stop * 1e9:g} ns")
    earlier = np.searchsorted(time, time[-1] - 2e-9)
    for latch in LATCHES:
        difference = bench.vector(data, f"v(xdut.xdiv.{latch}p)") - bench.vector(data, f"v(xdut.xdiv.{latch}n)")
        if abs(difference[-1] - difference[earlier]) > still:
            raise bench.MeasureError(f"latch {latch} still moves at the end of the held transient")
    return bench.node_levels(data)


def check_open_slaves(operating, levels, limit=MOVED_V):
    """Fail where an open slave of the operating point sits off its level at the end of the held transient."""
    held = latch_pairs({f"v({node})": value for node, value in levels.items()})
    found = latch_pairs(operating)
    moved = max(abs(found[latch] - held[latch]) for latch in OPEN_LATCHES)
    if moved > limit:
        raise bench.MeasureError(f"an open slave sits {1000 * moved:.0f} mV off its level in the transient")
    return moved


def density_at(frequency, density, at):
    """Noise density at one frequency, interpolated in log frequency and log density."""
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise bench.MeasureError("the noise sweep has fewer than two points or frequencies that do not rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise bench.MeasureError(f"{at:g} Hz lies outside the noise sweep")
    if np.any(density <= 0):
        raise bench.MeasureError("the noise sweep holds a density that is not positive")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def dbm_per_hz(volts, resistance=REFERENCE_OHM):
    """A voltage density (V/rtHz) as the power that it would deliver across the reference resistance."""
    return 10 * np.log10(volts ** 2 / resistance / 1e-3)


def thermal_ratio(density, resistance, kelvin):
    """Simulated resistor noise over 4kTR."""
    if resistance <= 0:
        raise bench.MeasureError("a check resistor reads no resistance")
    return density / np.sqrt(4 * BOLTZMANN * kelvin * resistance)


def figures(operating, output, latch, checks, kelvin, check_current):
    """The noise figures from the operating point and the onoise spectra ({name: (frequency, density)})."""
    pairs = latch_pairs(operating)
    weakest = min(abs(value) for value in pairs.values())
    if weakest < LATCHED_V:
        shown = ", ".join(f"{name} {1000 * value:.0f} mV" for name, value in pairs.items())
        raise bench.MeasureError(f"a latch is not latched at the operating point ({shown})")
    result = {
        "if_nv": 1e9 * density_at(*output, F_IF),
        "if_1mhz_nv": 1e9 * density_at(*output, F_LOW),
        "latch_nv": 1e9 * density_at(*latch, F_IF),
    }
    result["if_dbm_hz"] = dbm_per_hz(result["if_nv"] * 1e-9)
    result["latch_dbm_hz"] = dbm_per_hz(result["latch_nv"] * 1e-9)
    for name, spectrum in checks.items():
        resistance = operating[f"v({CHECKS[name]})"] / check_current
        ratio = thermal_ratio(density_at(*spectrum, F_IF), resistance, kelvin)
        if abs(ratio - 1) > CHECK_TOLERANCE:
            raise bench.MeasureError(f"{name} makes {ratio:.2f} times the noise of 4kTR in .noise, so the estimate is void")
        result[f"{name}_noise_ratio"] = ratio
    result["latch_min_v"] = weakest
    result["clock_v"] = operating[CLOCK[0]] - operating[CLOCK[1]]
    return result


def spectrum(place, name):
    data = bench.vectors(place, name)
    return bench.vector(data, "frequency"), bench.vector(data, "onoise_spectrum")


def measure(place, header, cells):
    circuit = os.path.abspath(CIRCUIT)
    with open(circuit) as file:
        found = bench.parameters(file.read(), ["check_current", "ramp"])
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not np.isfinite(kelvin):
        raise bench.MeasureError("SIGNOFF_TEMP is not set")
    includes = [cells, os.path.abspath(TOP), circuit]
    stop = found["ramp"] + SETTLE_S

    # Latch the counter in a short transient from a supply ramp
    print("# noise: supply ramp with the clock held, to latch the counter", flush=True)
    simulate(place, "hold", deck("Held divider, transient", header, includes, [".options interp"],
                                 [f"tran 100p {stop:g} 0 50p uic", "write hold.raw"]))
    levels = held_state(bench.vectors(place, "hold.raw"), stop)

    # Start the operating point from the latched levels, then sweep the noise
    print(f"# noise: operating point from {len(levels)} nodesets, four noise sweeps", flush=True)
    nodesets = [f".nodeset v({node})={value:.6e}" for node, value in levels.items()]
    kept = " ".join(["v(ifp) v(ifn)", *CLOCK, *(f"v(xdut.xdiv.{latch}{side})" for latch in LATCHES for side in "pn"),
                     *(f"v({node})" for node in CHECKS.values())])
    control = ["op", f"write noise_op.raw {kept}"]
    runs = [("if", "v({},{})".format(*OUTPUT), SWEEP), ("latch", "v({},{})".format(*LATCH_OUTPUT), SWEEP)]
    runs += [(name, f"v({node})", CHECK_SWEEP) for name, node in CHECKS.items()]
    for index, (name, output, sweep) in enumerate(runs):
        control += [f"noise {output} vlo {sweep}", f"setplot noise{2 * index + 1}", f"write noise_{name}.raw onoise_spectrum"]
    # KLU breaks .noise
    simulate(place, "noise", deck("Held divider, noise", header, includes, [*nodesets, ".options sparse"], control))

    data = bench.vectors(place, "noise_op.raw")
    operating = {name: float(values[0]) for name, values in data.items()}
    check_open_slaves(operating, levels)
    result = figures(operating, spectrum(place, "noise_if.raw"), spectrum(place, "noise_latch.raw"),
                     {name: spectrum(place, f"noise_{name}.raw") for name in CHECKS}, kelvin, found["check_current"])
    return result, [f"densities at {F_IF / 1e6:g} MHz, dBm/Hz as the power into {REFERENCE_OHM:g} ohm; an estimate with the divider held"]


def main():
    return bench.main(lambda place: measure(place, *inputs()), [])


if __name__ == "__main__":
    sys.exit(main())
