"""Divider and IF output with the LO absent."""

import sys

import numpy as np

from . import bench, signal

PERIODS = 8

# Nodes of the bench
OUTPUT = ("v(ifp)", "v(ifn)")
LO_I = ("v(xdut.loip)", "v(xdut.loin)")
LO_Q = ("v(xdut.loqp)", "v(xdut.loqn)")
SIDES = ("v(xdut.loip)", "v(xdut.loin)", "v(xdut.loqp)", "v(xdut.loqn)")
CLOCK = ("v(xdut.ckp)", "v(xdut.ckn)")


def periods_and_frequency(time, value, start, stop, periods=PERIODS):
    """Whole periods of value between start and stop, and its frequency when there are at least the given number."""
    edges = signal.rising(time, value, 0.0, start, stop)
    count = max(len(edges) - 1, 0)
    if count < periods:
        return count, None
    return count, count / (edges[-1] - edges[0])


def amplitude(time, value, start, stop, frequency, points=40000):
    """Peak amplitude of value at one frequency, through a Hann window over start to stop.

    The mean is taken off first, since the window's sidelobes would carry a large DC level into a
    bin only a few periods from zero.
    """
    if start < time[0] or stop > time[-1] or stop <= start:
        raise bench.MeasureError(f"the window {start:.4g} s to {stop:.4g} s lies outside the run")
    if frequency * (stop - start) < 4:
        raise bench.MeasureError(f"the window holds under four periods of {frequency:g} Hz")
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    window = 0.5 - 0.5 * np.cos(2 * np.pi * (grid - start) / (stop - start))
    samples = np.interp(grid, time, value)
    samples = samples - np.mean(samples)
    return float(2 * abs(np.sum(window * samples * np.exp(-2j * np.pi * frequency * grid))) / np.sum(window))


def figures(time, output, lo_i, lo_q, sides, clock, start, stop):
    """Figures of the window; the frequency and the IF level at it only where the divider runs."""
    count, frequency = periods_and_frequency(time, lo_i, start, stop)
    try:
        swings = [signal.swing(time, side, start, stop) for side in sides]
        result = {
            "lo_periods": count,
            "swing_min_v": min(swings),
            "swing_max_v": max(swings),
            "lo_i_mean_v": signal.mean_over(time, lo_i, start, stop),
            "lo_q_mean_v": signal.mean_over(time, lo_q, start, stop),
            "clock_mean_v": signal.mean_over(time, clock, start, stop),
            "clock_swing_v": signal.swing(time, clock, start, stop),
            "if_dc_mv": 1000 * signal.mean_over(time, output, start, stop),
        }
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None
    result["if_380_mv"] = 1000 * amplitude(time, output, start, stop, signal.F_IF)
    if frequency is not None:
        result["free_ghz"] = frequency / 1e9
        result["if_free_mv"] = 1000 * amplitude(time, output, start, stop, frequency)
    return result


def measure(place):
    bench.check_operating_point(place)
    texts = bench.netlist_texts(place)
    found = bench.parameters(texts[-1], ["window_start", "stop"])
    data = bench.vectors(place, "lo_absent.raw")
    time = bench.vector(data, "time")
    difference = lambda pair: bench.vector(data, pair[0]) - bench.vector(data, pair[1])
    result = figures(time, difference(OUTPUT), difference(LO_I), difference(LO_Q), [bench.vector(data, side) for side in SIDES],
                     difference(CLOCK), found["window_start"], found["stop"])
    state = "runs free" if "free_ghz" in result else f"stands still ({result['lo_periods']} periods)"
    return result, [f"LO source at 0 V, 1.0 V differential DC on I: the divider {state} from {found['window_start'] * 1e9:g} to {found['stop'] * 1e9:g} ns"]


if __name__ == "__main__":
    sys.exit(bench.main(measure, sys.argv[1:]))
