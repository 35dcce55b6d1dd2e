"""Drift of a trim found at 27 C when the part goes cold and hot."""

import os
import re
import sys

import numpy as np

from . import bench, enable, netlist, signal, trim, trim_bench

TEMPERATURES = {"cold": -40, "hot": 85}
LO_I = enable.LO_I


def header_at(header, temperature, place):
    """A copy of the kit header at another temperature, keeping the sample's seed and corner."""
    with open(header) as file:
        text = file.read()
    text, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temperature:g}", text)
    if count != 1:
        raise bench.MeasureError(f"the kit header holds {count} .temp lines, not one")
    path = os.path.abspath(os.path.join(place, f"header_{temperature:g}.spice"))
    with open(path, "w") as file:
        file.write(text)
    return path


def referred(place, name):
    """A run's carrier phasor turned into the frame of its own divider.

    Each run's counter may start a whole LO period from another's, which turns every 380 MHz phasor
    by 90 degrees, so phasors of different runs are compared only in their dividers' frames."""
    carrier, data = trim_bench.window_phasor(place, name)
    time = bench.vector(data, "time")
    try:
        divider = signal.phasor(time, bench.vector(data, LO_I[0]) - bench.vector(data, LO_I[1]),
                                trim_bench.WINDOW_START, trim_bench.WINDOW_PERIODS)
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None
    if divider == 0:
        raise bench.MeasureError(f"the divider's phasor in {name} is exactly zero")
    return carrier * abs(divider) / divider, data


def drift(residual, zero, plus_i, plus_q):
    """Code change that cancels a residual carrier, against the steps measured by the search, all in their dividers' frames."""
    residual, zero, plus_i, plus_q = (trim.checked_phasor(name, value) for name, value in
                                      (("residual", residual), ("zero", zero), ("I step", plus_i), ("Q step", plus_q)))
    solution = trim.solve(residual, residual + (plus_i - zero), residual + (plus_q - zero), trim_bench.PROBE_CODE)
    return solution.exact_i, solution.exact_q


def leakage(trimmed, driven):
    if abs(trimmed) == 0:
        raise bench.MeasureError("a zero-input carrier is exactly zero")
    return 20 * np.log10(abs(driven) / abs(trimmed))


def measure(place, header, cells):
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise bench.MeasureError("SIGNOFF_VDD is not set")
    vdd = bench.number(vdd)
    for path in (trim_bench.TOP, trim_bench.KICK):
        if not os.path.exists(path):
            raise bench.MeasureError(f"{path} is missing (make all builds the bench files)")
    texts = []
    for path in (cells, trim_bench.TOP):
        with open(path) as file:
            texts.append(file.read())

    # Search at the corner's own temperature
    print(f"# trim_drift: search at codes (0, 0), ({trim_bench.PROBE_CODE}, 0) and (0, {trim_bench.PROBE_CODE})", flush=True)
    search = trim_bench.SEARCH
    probe = trim_bench.session(header, cells, vdd, [], "islquad trim search", search)
    saves = netlist.save_lines([*texts, probe]) + [".save " + " ".join(LO_I)]
    bench.simulate(place, "search", trim_bench.session(header, cells, vdd, saves, "islquad trim search", search))
    found = {name: referred(place, f"{name}.raw")[0] for name, *_ in search}
    solution, applied, beyond = trim_bench.solve(found["search_zero"], found["search_i"], found["search_q"])
    if beyond:
        raise bench.MeasureError(f"the solved codes ({solution.code_i}, {solution.code_q}) lie beyond the range")

    # Check the codes here, then cold and hot with the same sample
    result = {"code_i": applied[0], "code_q": applied[1]}
    worst = -np.inf
    places = [("", header), *((name, header_at(header, temperature, place)) for name, temperature in TEMPERATURES.items())]
    for name, kit in places:
        print(f"# trim_drift: codes ({applied[0]}, {applied[1]}) {'at ' + name if name else 'as found'}", flush=True)
        settings = [(f"{prefix}{'_' + name if name else ''}", drive, code_i, code_q)
                    for prefix, drive, code_i, code_q in trim_bench.check_settings(*applied)]
        bench.simulate(place, f"check{'_' + name if name else ''}",
                       trim_bench.session(kit, cells, vdd, saves, "islquad trim check", settings))
        phasors = {}
        for setting, *_ in settings:
            phasors[setting], data = referred(place, f"{setting}.raw")
            worst = max(worst, bench.vce_max(data, [*texts, probe])[0])
        trimmed, driven = phasors[settings[0][0]], phasors[settings[1][0]]
        suffix = f"_{name}" if name else ""
        result[f"leakage_trimmed{suffix}_dbc"] = leakage(trimmed, driven)
        if name:
            result[f"drift_{name}_i"], result[f"drift_{name}_q"] = drift(trimmed, found["search_zero"],
                                                                         found["search_i"], found["search_q"])
    result["vce_max_v"] = worst
    notes = [f"cold is {TEMPERATURES['cold']} C and hot {TEMPERATURES['hot']} C; drift is the code change that would "
             "cancel the carrier there, in steps measured at the search's own temperature"]
    return result, notes


def main():
    return bench.main(lambda place: measure(place, *bench.inputs()), [])


if __name__ == "__main__":
    sys.exit(main())
