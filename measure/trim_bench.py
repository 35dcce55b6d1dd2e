"""Carrier-leakage trim search on the transistors: three code pairs measured, codes solved, then checked."""

import os
import sys

import numpy as np

from . import bench, model, netlist, signal, trim

TOP = "cells/islquad.spice"
KICK = "build/benches/kick.inc"

PROBE_CODE = 32
# Offsets of opposite sign on I and Q, so that every search needs both signs of trim
OFFSET_I_V = 0.008
OFFSET_Q_V = -0.008
DRIVE_V = 1.0
COMMON_V = 1.5

# Every run starts from its own operating point, where the zero-input carrier holds within 0.1% from
# 8 ns on and two IF periods read it as four do
WINDOW_START = 10e-9
WINDOW_PERIODS = 2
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


def circuit(vdd, codes, saves):
    """Supplies, LO, baseband at the bench's offsets plus .param drive on I, code pins by .param, the top and its load."""
    logic = 0.4 * vdd
    pins = {"bip": f"{{{COMMON_V}+({OFFSET_I_V}+drive)/2}}", "bin": f"{{{COMMON_V}-({OFFSET_I_V}+drive)/2}}",
            "bqp": f"{COMMON_V + OFFSET_Q_V / 2:.6g}", "bqn": f"{COMMON_V - OFFSET_Q_V / 2:.6g}"}
    names = list(codes)
    return [
        ".param drive=0",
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
        model.NODESET,
        *(f"v{name} {name}_source 0 {{{name}*{logic:.6g}}}" for name in names),
        *(f"r{name} {name}_source {name} 1k" for name in names),
        f"xdut vcc 0 lo bbip bbin bbqp bbqn ifp ifn iref vddd en {' '.join(names)} islquad",
        "xload ifp ifn irefl vccl 0 ifvga_input",
        *saves,
        ".save " + " ".join(OUTPUT),
    ]


def runs(settings):
    """Control lines of short runs in one session, each from its own operating point: (name, drive, code_i, code_q).

    A code change inside a run pulls VBNM down by up to 31 mV through the DAC sources' feet, which takes
    about 45 ns to settle, so every setting starts from its own operating point instead. alterparam and
    reset keep the sample's mismatch.
    """
    stop = WINDOW_START + WINDOW_PERIODS / signal.F_IF + 0.5e-9
    control = []
    for index, (name, drive, code_i, code_q) in enumerate(settings):
        if index:
            control += [f"alterparam drive={drive}",
                        *(f"alterparam {pin}={level}" for pin, level in code_parameters(code_i, code_q).items()), "reset"]
        control += [f"tran 2p {stop:.6g} 0 {STEP_LIMIT}", f"write {name}.raw"]
    return control


def session(header, cells, vdd, saves, title, settings):
    """A deck whose circuit starts at the first setting, then runs every setting."""
    _, drive, code_i, code_q = settings[0]
    lines = circuit(vdd, code_parameters(code_i, code_q), saves)
    lines[0] = f".param drive={drive}"
    return bench.deck(title, header, [cells, os.path.abspath(TOP), os.path.abspath(KICK)], lines, runs(settings))


SEARCH = [("search_zero", 0.0, 0, 0), ("search_i", 0.0, PROBE_CODE, 0), ("search_q", 0.0, 0, PROBE_CODE)]


def check_settings(code_i, code_q):
    """The rounded codes at zero input, then with 1.0 V differential on I."""
    return [("check_zero", 0.0, code_i, code_q), ("check_driven", DRIVE_V, code_i, code_q)]


def window_phasor(place, name):
    data = bench.vectors(place, name)
    time = bench.vector(data, "time")
    output = bench.vector(data, OUTPUT[0]) - bench.vector(data, OUTPUT[1])
    try:
        return signal.phasor(time, output, WINDOW_START, WINDOW_PERIODS), data
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None


def solve(zero, plus_i, plus_q):
    """Rounded codes from the search's three zero-input phasors, each brought into the DAC's range.

    Returns the solution, the codes to apply and how many of them had to be brought into the range,
    which the bench prints, so that a code beyond the range is never clipped silently."""
    solution = trim.solve(zero, plus_i, plus_q, PROBE_CODE)
    applied = [min(trim.FULL_SCALE, max(trim.LOWEST, code)) for code in (solution.code_i, solution.code_q)]
    beyond = sum(code != solved for code, solved in zip(applied, (solution.code_i, solution.code_q)))
    return solution, applied, beyond


def figures(solution, beyond, zero, trimmed, driven):
    """Codes and leakage figures from the search's solution and zero-input phasor and the check's two phasors."""
    if abs(trimmed) == 0 or abs(zero) == 0:
        raise bench.MeasureError("a zero-input carrier is exactly zero")
    return {
        "leakage_trimmed_dbc": 20 * np.log10(abs(driven) / abs(trimmed)),
        "leakage_untrimmed_dbc": 20 * np.log10(abs(driven) / abs(zero)),
        "codes_beyond_range": beyond,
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
    probe = session(header, cells, vdd, [], "islquad trim search", SEARCH)
    saves = netlist.save_lines([cell_text, top_text, probe])
    bench.simulate(place, "search", session(header, cells, vdd, saves, "islquad trim search", SEARCH))
    found = {}
    worst, where = -np.inf, None
    for name, *_ in SEARCH:
        found[name], data = window_phasor(place, f"{name}.raw")
        vce, device, count = bench.vce_max(data, [cell_text, top_text, probe])
        if vce > worst:
            worst, where = vce, device

    # Check the rounded codes: zero input, then 1.0 V differential on I
    solution, applied, beyond = solve(found["search_zero"], found["search_i"], found["search_q"])
    if beyond:
        print(f"# trim: the solved codes ({solution.code_i}, {solution.code_q}) lie beyond the range "
              f"{trim.LOWEST} to {trim.FULL_SCALE}", flush=True)
    print(f"# trim: check at codes ({applied[0]}, {applied[1]})", flush=True)
    settings = check_settings(*applied)
    bench.simulate(place, "check", session(header, cells, vdd, saves, "islquad trim check", settings))
    for name, *_ in settings:
        found[name], data = window_phasor(place, f"{name}.raw")
        vce, device, _ = bench.vce_max(data, [cell_text, top_text, probe])
        if vce > worst:
            worst, where = vce, device

    result = figures(solution, beyond, found["search_zero"], found["check_zero"], found["check_driven"])
    result["vce_max_v"] = worst
    return result, [f"largest collector-emitter voltage at {where}, of {count} npn13G2"]


def main():
    return bench.main(lambda place: measure(place, *bench.inputs()), [])


if __name__ == "__main__":
    sys.exit(main())
