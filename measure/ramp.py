"""Start-up of the divider after the supply ramp."""

import sys

import numpy as np

from . import bench, signal

PERIODS = 8
LO_PER_PERIOD = 4
FLOOR_V = 0.2
SHARE = 0.9
LAG_SPAN = 2e-9

# Nodes of the bench
LO = "v(lo)"
OUTPUTS = ("v(xdut.loip)", "v(xdut.loin)", "v(xdut.loqp)", "v(xdut.loqn)")
S2D_BASES = ("v(xdut.xlo.basep)", "v(xdut.xlo.basen)")
BIAS_LINES = {"vbnd": "v(xdut.vbnd)", "vbnm": "v(xdut.vbnm)", "vqb": "v(xdut.vqb)", "vblo": "v(xdut.vblo)", "iref": "v(iref)"}


def divider_edges(time, lo, outputs):
    """Rising edges of the LO, and of the first differential output between the LO's first and last edge."""
    lo_edges = signal.rising(time, lo, 0.0)
    if len(lo_edges) < 2:
        raise bench.MeasureError("the LO does not run")
    return lo_edges, signal.rising(time, outputs[0] - outputs[1], 0.0, lo_edges[0], lo_edges[-1])


def lag(time, value, ramp_end, window, span=LAG_SPAN):
    """Mean over the last span of the ramp less the mean over the settled window (first and last edge)."""
    return signal.mean_over(time, value, ramp_end - span, ramp_end) - signal.mean_over(time, value, window[0], window[-1])


def settle(time, lo, outputs, ramp_end, periods=PERIODS):
    """Seconds after ramp_end from which every output swings 90% of its settled peak to peak, cycle by cycle.

    The settled window is the last given number of divider periods. Each must hold exactly four LO periods
    and every output must swing at least FLOOR_V there, or there is no figure.
    """
    lo_edges, edges = divider_edges(time, lo, outputs)
    if len(edges) < periods + 1:
        raise bench.MeasureError(f"{max(len(edges) - 1, 0)} divider periods in the run, {periods} needed to call it settled")
    window = edges[-(periods + 1):]
    if window[0] < ramp_end:
        raise bench.MeasureError("the settled window starts before the end of the ramp")
    try:
        counts = np.diff(signal.cycles(lo_edges, window))
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None
    if np.any(np.abs(counts - LO_PER_PERIOD) > 0.1):
        shown = ", ".join(f"{count:.2f}" for count in counts)
        raise bench.MeasureError(f"LO periods per divider period in the settled window: {shown}, not all {LO_PER_PERIOD}")
    settled = [signal.swing(time, output, window[0], window[-1]) for output in outputs]
    if min(settled) < FLOOR_V:
        raise bench.MeasureError(f"a settled swing of {min(settled):.3f} V, under {FLOOR_V} V")
    good_from = None
    for first, last in zip(edges[:-1], edges[1:]):
        good = all(signal.swing(time, output, first, last) >= SHARE * full for output, full in zip(outputs, settled))
        if not good:
            good_from = None
        elif good_from is None:
            good_from = first
    if good_from is None:
        raise bench.MeasureError("the last divider period swings under 90% of the settled swing")
    return max(0.0, good_from - ramp_end), settled


def measure(place):
    bench.check_operating_point(place)
    texts = bench.netlist_texts(place)
    ramp_end = bench.parameters(texts[-1], ["ramp_time"])["ramp_time"]
    data = bench.vectors(place, "ramp.raw")
    time = bench.vector(data, "time")
    outputs = [bench.vector(data, name) for name in OUTPUTS]
    lo = bench.vector(data, LO)
    lines = {name: bench.vector(data, vector) for name, vector in BIAS_LINES.items()}
    try:
        seconds, settled = settle(time, lo, outputs, ramp_end)
        s2d_lag = signal.mean_over(time, bench.vector(data, S2D_BASES[0]) - bench.vector(data, S2D_BASES[1]), ramp_end - LAG_SPAN, ramp_end)
        window = divider_edges(time, lo, outputs)[1][-(PERIODS + 1):]
        lags = {f"{name}_lag_mv": 1000 * lag(time, value, ramp_end, window) for name, value in lines.items()}
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None
    worst, where, count = bench.vce_max(data, texts)
    result = {"settle_ns": seconds * 1e9, "swing_settled_min_v": min(settled), "s2d_lag_mv": 1000 * s2d_lag, "vce_max_v": worst} | lags
    return result, [f"largest collector-emitter voltage at {where}, of {count} npn13G2"]


if __name__ == "__main__":
    sys.exit(bench.main(measure, sys.argv[1:]))
