"""Standby current and enable transition of the enable bench."""

import os
import sys

import numpy as np

from . import bench, model, netlist, signal

CIRCUIT = "benches/enable.inc"
TOP = "cells/islquad.spice"
KICK = "build/benches/kick.inc"
STEP_LIMIT = "20p"
# The settling run: EN falls at 1 ns from an enabled operating point, with the LO source at 0 V, so
# that every node of the standby circuit reaches its level and the main run's operating point can
# start there
SETTLE_STOP = "5u"
SETTLE_STEP_LIMIT = "20n"
SETTLE_LINES = {"ven": "ven en_source 0 pwl(0 0 1n 0 1.2n {0.4*vdd})",
                "vddd": "vddd vddd 0 {0.4*vdd}",
                "vlo": "vlo lo_source 0 0"}

AMPLITUDE_DB = 0.5
LINE_SHARE = 0.01
# The settled window must itself be flat to a fifth of each tolerance against the window before it
FLAT_SHARE = 0.2
LO_PER_PERIOD = 4
SETTLED_PERIODS = 4
# Standby windows hold whole LO periods, so that the LO's own current through the input stage cancels
STANDBY_SPAN = 12 / (4 * signal.F_IF)
STANDBY_GAP = 0.5e-9
# Disabled: the current from VCC under 100 uA, under 1% of the enabled current
DISABLED_A = 100e-6

# Nodes of the bench
OUTPUT = ("v(ifp)", "v(ifn)")
LO = "v(lo)"
LO_I = ("v(xdut.loip)", "v(xdut.loin)")
SUPPLY = "i(vcc)"
SUPPLY_LEVEL = "v(vcc)"
LOGIC_SUPPLY = "i(vddd)"
MIRROR = "i(vimir)"
PIN = "v(iref)"
LINES = {"vbnd": "v(xdut.vbnd)", "vbnm": "v(xdut.vbnm)", "vqb": "v(xdut.vqb)", "vblo": "v(xdut.vblo)"}
STRING = ("vqb", "vblo")


def standby_current(time, supply, mirror, start, stop):
    """Mean current that the IP draws from VCC plus what the reference mirror delivers into its pin, in amperes."""
    try:
        return -signal.mean_over(time, supply, start, stop) + signal.mean_over(time, mirror, start, stop)
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None


def settled_from(times, good):
    """The first of times from which every later entry of good holds; None if the last does not."""
    if len(times) == 0 or not good[-1]:
        return None
    failing = np.nonzero(~np.asarray(good))[0]
    return times[0] if len(failing) == 0 else times[failing[-1] + 1]


def amplitude_settle(time, output, start, settled, frequency=signal.F_IF):
    """Time after start from which the output phasor of every IF period lies within AMPLITUDE_DB of the settled one.

    settled is the (start, stop) of the settled window; the periods are counted from start up to it.
    """
    period = 1 / frequency
    try:
        final = abs(signal.phasor(time, output, settled[0], SETTLED_PERIODS, frequency))
        before = abs(signal.phasor(time, output, settled[0] - SETTLED_PERIODS * period, SETTLED_PERIODS, frequency))
        starts = np.arange(start, settled[0] - period / 2, period)
        levels = np.array([abs(signal.phasor(time, output, first, 1, frequency)) for first in starts])
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None
    if final == 0 or before == 0:
        raise bench.MeasureError("the settled output is exactly zero")
    if abs(20 * np.log10(final / before)) > FLAT_SHARE * AMPLITUDE_DB:
        raise bench.MeasureError("the output still moves in the settled window, so it has not settled within the run")
    with np.errstate(divide="ignore"):
        error_db = np.abs(20 * np.log10(levels / final))
    found = settled_from(starts, error_db <= AMPLITUDE_DB)
    if found is None:
        raise bench.MeasureError(f"the output is still more than {AMPLITUDE_DB} dB off its settled amplitude before the settled window")
    return found - start, final


def line_settle(time, value, start, settled):
    """Time after start from which a bias line stays within LINE_SHARE of its mean over the settled window."""
    try:
        final = signal.mean_over(time, value, *settled)
        before = signal.mean_over(time, value, 2 * settled[0] - settled[1], settled[0])
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None
    span = (time >= start) & (time <= settled[1])
    if np.count_nonzero(span) < 2 or final == 0:
        raise bench.MeasureError("no samples of a bias line after the enable, or a line settled at 0 V")
    if abs(final - before) > FLAT_SHARE * LINE_SHARE * abs(final):
        raise bench.MeasureError("a bias line still moves in the settled window, so it has not settled within the run")
    found = settled_from(time[span], np.abs(value[span] - final) <= LINE_SHARE * abs(final))
    if found is None:
        raise bench.MeasureError(f"a bias line ends the settled window more than {100 * LINE_SHARE:g}% off its mean")
    return found - start, final


def counting_settle(time, lo, output, start, stop):
    """Time after start from which every divider period holds exactly four LO periods, up to stop."""
    lo_edges = signal.rising(time, lo, 0.0)
    edges = signal.rising(time, output, 0.0, max(start, lo_edges[0] if len(lo_edges) else start), stop)
    if len(lo_edges) < 2 or len(edges) < SETTLED_PERIODS + 1:
        raise bench.MeasureError(f"{max(len(edges) - 1, 0)} divider periods after the enable, {SETTLED_PERIODS} needed")
    try:
        counts = np.diff(signal.cycles(lo_edges, edges))
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None
    found = settled_from(edges[:-1], np.abs(counts - LO_PER_PERIOD) <= 0.1)
    if found is None:
        raise bench.MeasureError("the divider's last period before the settled window does not hold four LO periods")
    return found - start


def disable_settle(time, supply, mirror, start, limit=DISABLED_A):
    """Time after start from which the current of every LO period, as standby_current, stays at most limit."""
    period = 1 / (LO_PER_PERIOD * signal.F_IF)
    starts = np.arange(start, time[-1] - period * (1 - 1e-9), period)
    if len(starts) < 2:
        raise bench.MeasureError("fewer than two LO periods after the disable")
    levels = np.array([standby_current(time, supply, mirror, first, first + period) for first in starts])
    found = settled_from(starts, levels <= limit)
    if found is None:
        raise bench.MeasureError(f"the IP still draws {1e6 * levels[-1]:.0f} uA at the end of the run, "
                                 f"over the disabled level of {1e6 * limit:g} uA")
    return found - start


def dip(time, value, start, stop, settled):
    """Largest amount by which value falls below settled between start and stop (negative if it never does)."""
    span = (time >= start) & (time <= stop)
    if np.count_nonzero(span) < 2:
        raise bench.MeasureError("no samples for the dip")
    return float(settled - np.min(value[span]))


def rise(time, excess):
    """Largest value of excess over the run, the amount by which a line stands above VCC."""
    if len(time) < 2:
        raise bench.MeasureError("no samples for the rise above VCC")
    return float(np.max(excess))


def measure(place):
    bench.check_operating_point(place)
    texts = bench.netlist_texts(place)
    timing = bench.parameters(texts[-1], ["t_vddd_off", "t_vddd_on", "t_on", "t_off", "stop"])
    data = bench.vectors(place, "enable.raw")
    time = bench.vector(data, "time")
    if time[-1] < timing["stop"] * (1 - 1e-6):
        raise bench.MeasureError(f"the run ended at {time[-1] * 1e9:.1f} ns, before {timing['stop'] * 1e9:g} ns")
    supply, mirror = bench.vector(data, SUPPLY), bench.vector(data, MIRROR)
    output = bench.vector(data, OUTPUT[0]) - bench.vector(data, OUTPUT[1])
    lo_i = bench.vector(data, LO_I[0]) - bench.vector(data, LO_I[1])

    # Standby: EN low, then with the logic supply absent, and once it returns with EN still low
    ends = {"standby_en_low_ua": timing["t_vddd_off"], "standby_vddd_off_ua": timing["t_vddd_on"],
            "standby_vddd_return_ua": timing["t_on"]}
    windows = {name: (end - STANDBY_GAP - STANDBY_SPAN, end - STANDBY_GAP) for name, end in ends.items()}
    result = {name: 1e6 * standby_current(time, supply, mirror, *window) for name, window in windows.items()}
    result["standby_ua"] = max(result[name] for name in windows)

    # Disable: the logic supply falls at t_off with EN high, and EN falls with its driver
    result["disable_ns"] = 1e9 * disable_settle(time, supply, mirror, timing["t_off"])
    try:
        start, stop = windows["standby_en_low_ua"]
        result["standby_logic_ua"] = -1e6 * signal.mean_over(time, bench.vector(data, LOGIC_SUPPLY), start, stop)
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None

    # Enable: output, bias lines and divider, each settled from some time on
    settled = (timing["t_off"] - 1e-9 - SETTLED_PERIODS / signal.F_IF, timing["t_off"] - 1e-9)
    delays = {}
    delays["output"], amplitude = amplitude_settle(time, output, timing["t_on"], settled)
    finals = {}
    for name, vector in LINES.items():
        delays[name], finals[name] = line_settle(time, bench.vector(data, vector), timing["t_on"], settled)
    delays["divider"] = counting_settle(time, bench.vector(data, LO), lo_i, timing["t_on"], settled[1])
    worst = max(delays, key=delays.get)
    if timing["t_on"] + delays[worst] > settled[0] - SETTLED_PERIODS / signal.F_IF:
        raise bench.MeasureError(f"the {worst} settles too close to the settled window to call it settled")
    result["enable_ns"] = 1e9 * delays[worst]
    result |= {f"enable_{name}_ns": 1e9 * delay for name, delay in delays.items()}
    result["out_mv"] = 1000 * amplitude
    # VBLO and VQB through both edges: below their enabled levels, and above VCC
    result["bias_dip_mv"] = 1000 * max(dip(time, bench.vector(data, LINES[name]), timing["t_on"], time[-1], finals[name])
                                       for name in STRING)
    level = bench.vector(data, SUPPLY_LEVEL)
    result["bias_rise_mv"] = 1000 * max(rise(time, bench.vector(data, LINES[name]) - level) for name in STRING)
    try:
        result["idd_ma"] = -1000 * signal.mean_over(time, supply, *settled)
        span = (time >= timing["t_on"]) & (time <= timing["t_off"])
        result["iref_min_v"] = float(np.min(bench.vector(data, PIN)[span]))
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None

    worst_vce, where, count = bench.vce_max(data, texts)
    result["vce_max_v"] = worst_vce
    return result, [f"slowest after the enable: {worst}", f"largest collector-emitter voltage at {where}, of {count} npn13G2"]


def circuit_lines(text, replaced=None):
    """The bench circuit's lines, each device named in replaced swapped for its line there."""
    replaced = replaced or {}
    lines, skipping = [], False
    for line in text.split("\n"):
        if line.startswith("+") and skipping:
            continue
        name = line.split()[0].lower() if line.strip() else ""
        skipping = name in replaced
        lines.append(replaced.get(name, line))
    missing = set(replaced) - {line.split()[0].lower() for line in text.split("\n") if line.strip()}
    if missing:
        raise bench.MeasureError(f"the bench circuit has no {', '.join(sorted(missing))}")
    return lines


def nodesets(levels):
    return [f".nodeset v({node})={value:.6e}" for node, value in sorted(levels.items())]


def run(place, header, cells):
    """Settle the standby circuit, then run the bench from an operating point started at its levels.

    With every tail off, the standby operating point stalled in every stepping on an npn13G2 at zero
    current at some corners, and no solver option helped; started from the settled levels it converges.
    """
    with open(CIRCUIT) as file:
        text = file.read()
    timing = bench.parameters(text, ["stop"])
    includes = [cells, os.path.abspath(TOP)]

    print("# enable: settling run, EN falling from the enabled operating point with the LO at 0 V", flush=True)
    lines = circuit_lines(text, SETTLE_LINES) + [model.NODESET]
    bench.simulate(place, "settle", bench.deck("islquad enable bench, settling", header, includes, lines,
                                               [f"tran 1n {SETTLE_STOP} 0 {SETTLE_STEP_LIMIT}", "write settle.raw"]))
    levels = bench.node_levels(bench.vectors(place, "settle.raw"))

    print(f"# enable: main run from {len(levels)} nodesets", flush=True)
    with open(cells) as file:
        cell_text = file.read()
    with open(TOP) as file:
        top_text = file.read()
    kept = [".save " + " ".join([*OUTPUT, LO, *LO_I, SUPPLY_LEVEL, SUPPLY, LOGIC_SUPPLY, MIRROR, PIN, *LINES.values()])]
    body = circuit_lines(text) + nodesets(levels)
    probe = bench.deck("islquad enable bench", header, includes, body, [])
    saves = netlist.save_lines([cell_text, top_text, probe])
    bench.simulate(place, "run", bench.deck("islquad enable bench", header, includes + [os.path.abspath(KICK)],
                                            body + saves + kept,
                                            [f"tran 2p {timing['stop']:.6g} 0 {STEP_LIMIT}", "write enable.raw"]))
    return measure(place)


def main():
    return bench.main(lambda place: run(place, *bench.inputs()), [])


if __name__ == "__main__":
    sys.exit(main())
