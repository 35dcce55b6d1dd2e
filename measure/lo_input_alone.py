"""Clock edges of the LO input alone, from its two clock outputs."""

import sys

from . import bench, signal

START = 4e-9
CROSSINGS = 4

# Nodes of the bench
CLOCK = ("v(ckp)", "v(ckn)")


def measure(place):
    bench.check_operating_point(place)
    texts = bench.netlist_texts(place)
    data = bench.vectors(place, "lo_input_alone.raw")
    time = bench.vector(data, "time")
    clock = bench.vector(data, CLOCK[0]) - bench.vector(data, CLOCK[1])
    try:
        rise, fall = signal.edges(time, clock, START, CROSSINGS)
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None
    result = {"edge_rise_v_per_ns": rise * 1e-9, "edge_fall_v_per_ns": fall * 1e-9, "edge_v_per_ns": min(rise, fall) * 1e-9}
    worst, where, count = bench.vce_max(data, texts)
    result["vce_max_v"] = worst
    return result, [f"largest collector-emitter voltage at {where}, of {count} npn13G2"]


if __name__ == "__main__":
    sys.exit(bench.main(measure, sys.argv[1:]))
