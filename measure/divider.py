"""Division ratio and latch swings of the divider bench."""

import sys

import numpy as np

from . import bench, signal

START = 12e-9
PERIODS = 8

# Nodes of the bench
LO = "v(lo)"
OUTPUT_I = ("v(xdut.loip)", "v(xdut.loin)")
CLOCK = ("v(xdut.ckp)", "v(xdut.ckn)")
LO_INPUT = "xdut.xlo"
LATCHES = {"m1": ("v(xdut.xdiv.m1p)", "v(xdut.xdiv.m1n)"), "s1": ("v(xdut.xdiv.s1p)", "v(xdut.xdiv.s1n)"),
           "m2": ("v(xdut.xdiv.m2p)", "v(xdut.xdiv.m2n)"), "s2": ("v(xdut.xdiv.s2p)", "v(xdut.xdiv.s2n)")}
# Masters sample while CKN is high, slaves while CKP is high
SAMPLES_ON_HIGH = {"m1": False, "s1": True, "m2": False, "s2": True}


def ratio(time, lo, output, start=START, periods=PERIODS):
    """LO periods per divider period, counted over at least the given number of divider periods after start."""
    lo_edges = signal.rising(time, lo, 0.0)
    if len(lo_edges) < 2:
        raise bench.MeasureError("the LO does not run")
    edges = signal.rising(time, output, 0.0, max(start, lo_edges[0]), lo_edges[-1])
    if len(edges) < periods + 1:
        raise bench.MeasureError(f"{max(len(edges) - 1, 0)} divider periods after {start * 1e9:g} ns, {periods} needed")
    counted = signal.cycles(lo_edges, edges[[0, -1]])
    return (counted[1] - counted[0]) / (len(edges) - 1)


def phase_swings(time, clock, latch, start, samples_on_high):
    """Least |differential output| in the middle of the sample phase and in the middle of the hold phase."""
    crossings = np.sort(np.concatenate([signal.rising(time, clock, 0.0, start), signal.rising(time, -clock, 0.0, start)]))
    if len(crossings) < 4:
        raise bench.MeasureError("the clock does not toggle")
    middles = (crossings[:-1] + crossings[1:]) / 2
    high = np.interp(middles, time, clock) > 0
    level = np.abs(np.interp(middles, time, latch))
    sample = level[high == samples_on_high]
    hold = level[high != samples_on_high]
    return float(np.min(sample)), float(np.min(hold))


def measure(place):
    bench.check_operating_point(place)
    texts = bench.netlist_texts(place)
    data = bench.vectors(place, "divider.raw")
    time = bench.vector(data, "time")
    difference = lambda pair: bench.vector(data, pair[0]) - bench.vector(data, pair[1])
    result = {"ratio": ratio(time, bench.vector(data, LO), difference(OUTPUT_I))}
    clock = difference(CLOCK)
    try:
        rise, fall = signal.edges(time, clock, START)
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None
    result["clock_edge_vns"] = min(rise, fall) * 1e-9
    for name, pair in LATCHES.items():
        sample, hold = phase_swings(time, clock, difference(pair), START, SAMPLES_ON_HIGH[name])
        result[f"swing_{name}_sample_v"] = sample
        result[f"swing_{name}_hold_v"] = hold
    result["swing_min_v"] = min(value for key, value in result.items() if key.startswith("swing_"))
    worst, where, count = bench.vce_max(data, texts)
    result["vce_max_v"] = worst
    forward, device = bench.vbc_max(data, texts, LO_INPUT)
    result["vbc_lo_input_v"] = forward
    return result, [f"largest collector-emitter voltage at {where}, of {count} npn13G2",
                    f"largest forward base-collector bias of the LO input at {device}"]


if __name__ == "__main__":
    sys.exit(bench.main(measure, sys.argv[1:]))
