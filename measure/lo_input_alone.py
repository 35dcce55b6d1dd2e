"""Clock edges of the LO input alone, from its two clock outputs."""

import sys

import numpy as np

from . import bench, signal

START = 4e-9
CROSSINGS = 4

# Nodes of the bench
CLOCK = ("v(ckp)", "v(ckn)")


def edges(time, clock, start=START, crossings=CROSSINGS):
    """Least slope of the clock's rising zero crossings and of its falling ones after start, both in V/s and positive."""
    rising = signal.rising(time, clock, 0.0, start)
    falling = signal.rising(time, -clock, 0.0, start)
    if min(len(rising), len(falling)) < crossings:
        raise bench.MeasureError(f"the clock crosses zero {len(rising)} times rising and {len(falling)} times falling "
                                 f"after {start * 1e9:g} ns, {crossings} of each needed")
    rise = float(np.min(signal.slopes(time, clock, rising)))
    fall = float(np.min(-signal.slopes(time, clock, falling)))
    return rise, fall


def measure(place):
    bench.check_operating_point(place)
    texts = bench.netlist_texts(place)
    data = bench.vectors(place, "lo_input_alone.raw")
    time = bench.vector(data, "time")
    clock = bench.vector(data, CLOCK[0]) - bench.vector(data, CLOCK[1])
    rise, fall = edges(time, clock)
    result = {"edge_rise_v_per_ns": rise * 1e-9, "edge_fall_v_per_ns": fall * 1e-9, "edge_v_per_ns": min(rise, fall) * 1e-9}
    worst, where, count = bench.vce_max(data, texts)
    result["vce_max_v"] = worst
    return result, [f"largest collector-emitter voltage at {where}, of {count} npn13G2"]


if __name__ == "__main__":
    sys.exit(bench.main(measure, sys.argv[1:]))
