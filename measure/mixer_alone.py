"""Output of the mixer alone from 1.0 V differential DC baseband of either sign."""

import sys

import numpy as np

from . import bench, signal

WINDOWS = ("plus", "minus")


def figures(time, output, lo, starts, frequency=signal.F_IF):
    """Output and LO feedthrough phasors from the two windows, and the LO amplitude at the quad bases."""
    if len(starts) != len(WINDOWS):
        raise bench.MeasureError(f"{len(starts)} windows, {len(WINDOWS)} expected")
    try:
        found = {name: signal.phasor(time, output, start, 4, frequency) for name, start in zip(WINDOWS, starts)}
        amplitude = signal.swing(time, lo, starts[0], starts[-1] + 4 / frequency) / 2
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None

    # Halve the difference of the two windows: the LO feedthrough, alike in both, cancels
    wanted = (found["plus"] - found["minus"]) / 2
    feedthrough = (found["plus"] + found["minus"]) / 2
    if abs(wanted) == 0:
        raise bench.MeasureError("the output phasor is exactly zero")
    return {
        "out_mv": 1000 * abs(wanted),
        "feedthrough_mv": 1000 * abs(feedthrough),
        "lo_amp_v": amplitude,
    }


# Nodes of the bench
OUTPUT = ("v(ifp)", "v(ifn)")
LO = ("v(xdut.qbp)", "v(xdut.qbn)")


def measure(place):
    bench.check_operating_point(place)
    texts = bench.netlist_texts(place)
    found = bench.parameters(texts[-1], ["window_first", "window_step", "window_settle"])
    starts = [found["window_first"] + index * found["window_step"] + found["window_settle"] for index in range(len(WINDOWS))]
    data = bench.vectors(place, "mixer_alone.raw")
    time = bench.vector(data, "time")
    difference = lambda pair: bench.vector(data, pair[0]) - bench.vector(data, pair[1])
    result = figures(time, difference(OUTPUT), difference(LO), starts)
    worst, where, count = bench.vce_max(data, texts)
    result["vce_max_v"] = worst
    return result, [f"largest collector-emitter voltage at {where}, of {count} npn13G2"]


if __name__ == "__main__":
    sys.exit(bench.main(measure, sys.argv[1:]))
