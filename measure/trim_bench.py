"""Carrier-leakage trim search on the transistors: three code pairs measured, codes solved, then checked."""

import os
import sys

import numpy as np

from . import bench, netlist, signal, trim

TOP = "cells/islquad.spice"
KICK = "build/benches/kick.inc"

PROBE_CODE = 32
# Offsets of opposite sign on I and Q, so that every search needs both signs of trim
OFFSET_I_V = 0.008
OFFSET_Q_V = -0.008
DRIVE_V = 1.0
COMMON_V = 1.5

WINDOW_FIRST = 12e-9
WINDOW_SETTLE = 8e-9
WINDOW_STEP = WINDOW_SETTLE + 4 / signal.F_IF + 0.2e-9
BASEBAND_EDGE = 1e-9
PATHS = ("i", "q")
# Step limit of every run, as the phasor bench's
STEP_LIMIT = "8p"

OUTPUT = ("v(ifp)", "v(ifn)")


def code_parameters(code_i, code_q):
    """.param values of the fourteen code pins, 1 for a high pin: ti6 to ti0 and tq6 to tq0."""
    found = {}
    for path, code in zip(PATHS, (code_i, code_q)):
        for bit, level in zip(range(trim.BITS, -1, -1), trim.pins(code)):
            found[f"t{path}{bit}"] = level
    return found


def pin_waveform(steps, sign):
    """PWL of one baseband pin: (time, differential level) steps, each taken in BASEBAND_EDGE."""
    level = lambda value: COMMON_V + sign * value / 2
    points = [(0.0, level(steps[0][1]))]
    for (_, before), (start, after) in zip(steps[:-1], steps[1:]):
        points += [(start, level(before)), (start + BASEBAND_EDGE, level(after))]
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def circuit(vdd, codes, drive_i, saves):
    """Supplies, LO, baseband with the bench's offsets, code pins held by .param, the top and its load."""
    logic = 0.4 * vdd
    pins = {"bip": pin_waveform(drive_i, 1), "bin": pin_waveform(drive_i, -1),
            "bqp": pin_waveform([(0.0, OFFSET_Q_V)], 1), "bqn": pin_waveform([(0.0, OFFSET_Q_V)], -1)}
    names = list(codes)
    return [
        *(f".param {name}={level}" for name, level in codes.items()),
        f"vcc vcc 0 {vdd:.6g}",
        f"vccl vccl 0 {vdd:.6g}",
        f"vref vref 0 {vdd:.6g}",
        "iref vref iref 100u",
        "irefl vref irefl 100u",
        "vlo lo_source 0 sin(0 0.632 1.52g)",
        "rlo lo_source lo 50",
        *(f"v{name} {name}_source 0 {waveform}" for name, waveform in pins.items()),
        *(f"r{name} {name}_source b{name} 100" for name in pins),
        f"vddd vddd 0 {logic:.6g}",
        "ren vddd en 1k",
        *(f"v{name} {name}_source 0 {{{name}*{logic:.6g}}}" for name in names),
        *(f"r{name} {name}_source {name} 1k" for name in names),
        f"xdut vcc 0 lo bbip bbin bbqp bbqn ifp ifn iref vddd en {' '.join(names)} islquad",
        "xload ifp ifn irefl vccl 0 ifvga_input",
        *saves,
        ".save " + " ".join(OUTPUT),
    ]


def search_deck(header, cells, vdd, saves):
    """Three runs in one session, each from its own operating point at one code pair.

    A code change inside a run pulls VBNM down by up to 31 mV through the DAC sources' feet, which takes
    about 45 ns to settle, so each code pair starts from its own operating point instead. alterparam and
    reset keep the sample's mismatch.
    """
    stop = WINDOW_FIRST + WINDOW_SETTLE + 4 / signal.F_IF + 0.5e-9
    lines = circuit(vdd, code_parameters(0, 0), [(0.0, OFFSET_I_V)], saves)
    control = [f"tran 2p {stop:.6g} 0 {STEP_LIMIT}", "write search_zero.raw"]
    for path in PATHS:
        control += [*(f"alterparam {name}={level}" for name, level in code_parameters(*((PROBE_CODE, 0) if path == "i" else (0, PROBE_CODE))).items()),
                    "reset", f"tran 2p {stop:.6g} 0 {STEP_LIMIT}", f"write search_{path}.raw"]
    return bench.deck("islquad trim search", header, [cells, os.path.abspath(TOP), os.path.abspath(KICK)], lines, control)


def check_deck(header, cells, vdd, saves, code_i, code_q):
    """One run at the rounded codes: zero input, then 1.0 V differential on I."""
    stop = WINDOW_FIRST + WINDOW_STEP + WINDOW_SETTLE + 4 / signal.F_IF + 0.5e-9
    drive = [(0.0, OFFSET_I_V), (WINDOW_FIRST + WINDOW_STEP, DRIVE_V + OFFSET_I_V)]
    lines = circuit(vdd, code_parameters(code_i, code_q), drive, saves)
    return bench.deck("islquad trim check", header, [cells, os.path.abspath(TOP), os.path.abspath(KICK)], lines,
                      [f"tran 2p {stop:.6g} 0 {STEP_LIMIT}", "write check.raw"])


def window_phasors(place, name, starts):
    data = bench.vectors(place, name)
    time = bench.vector(data, "time")
    output = bench.vector(data, OUTPUT[0]) - bench.vector(data, OUTPUT[1])
    try:
        return [signal.phasor(time, output, start, 4) for start in starts], data
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None


def solve(zero, plus_i, plus_q):
    """Rounded codes from the search's three zero-input phasors; codes beyond full scale fail the run."""
    solution = trim.solve(zero, plus_i, plus_q, PROBE_CODE)
    if not solution.in_range:
        raise bench.MeasureError(f"the solved codes {solution.code_i} and {solution.code_q} lie beyond full scale "
                                 f"({trim.FULL_SCALE})")
    return solution


def figures(solution, zero, trimmed, driven):
    """Codes and leakage figures from the search's solution and zero-input phasor and the check's two phasors."""
    if abs(trimmed) == 0 or abs(zero) == 0:
        raise bench.MeasureError("a zero-input carrier is exactly zero")
    return {
        "leakage_trimmed_dbc": 20 * np.log10(abs(driven) / abs(trimmed)),
        "leakage_untrimmed_dbc": 20 * np.log10(abs(driven) / abs(zero)),
        "code_i": solution.code_i,
        "code_q": solution.code_q,
        "solved_i": solution.exact_i,
        "solved_q": solution.exact_q,
        "out_mv": 1000 * abs(driven),
    }


def measure(place, header, cells):
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise bench.MeasureError("SIGNOFF_VDD is not set")
    vdd = bench.number(vdd)
    for path in (TOP, KICK):
        if not os.path.exists(path):
            raise bench.MeasureError(f"{path} is missing (make all builds the bench files)")
    with open(cells) as file:
        cell_text = file.read()
    with open(TOP) as file:
        top_text = file.read()

    # Measure the zero-input carrier at three code pairs
    print(f"# trim: search at codes (0, 0), ({PROBE_CODE}, 0) and (0, {PROBE_CODE})", flush=True)
    probe = search_deck(header, cells, vdd, [])
    saves = netlist.save_lines([cell_text, top_text, probe])
    bench.simulate(place, "search", search_deck(header, cells, vdd, saves))
    start = [WINDOW_FIRST + WINDOW_SETTLE]
    searched = {}
    worst, where = -np.inf, None
    for name in ("zero", *PATHS):
        (searched[name],), data = window_phasors(place, f"search_{name}.raw", start)
        found, place_found, count = bench.vce_max(data, [cell_text, top_text, probe])
        if found > worst:
            worst, where = found, place_found

    # Check the rounded codes: zero input, then 1.0 V differential on I
    solution = solve(searched["zero"], searched["i"], searched["q"])
    print(f"# trim: check at codes ({solution.code_i}, {solution.code_q})", flush=True)
    bench.simulate(place, "check", check_deck(header, cells, vdd, saves, solution.code_i, solution.code_q))
    starts = [WINDOW_FIRST + WINDOW_SETTLE, WINDOW_FIRST + WINDOW_STEP + WINDOW_SETTLE]
    (trimmed, driven), data = window_phasors(place, "check.raw", starts)
    found, place_found, _ = bench.vce_max(data, [cell_text, top_text, probe])
    if found > worst:
        worst, where = found, place_found

    result = figures(solution, searched["zero"], trimmed, driven)
    result["vce_max_v"] = worst
    return result, [f"largest collector-emitter voltage at {where}, of {count} npn13G2"]


def main():
    return bench.main(lambda place: measure(place, *bench.inputs()), [])


if __name__ == "__main__":
    sys.exit(main())
