"""Image, leakage, quadrature and current of the phasor bench."""

import sys

import numpy as np

from . import bench, signal

WINDOWS = ("zero", "plus_i", "minus_i", "plus_q", "minus_q")
DRIVE_V = 1.0


def image_dbc(p_i, p_q):
    """Lower sideband over upper: Q lags I, so P_Q = -j P_I is a perfect modulator and gives a large positive figure."""
    return 20 * np.log10(abs(p_i + 1j * p_q) / abs(p_i - 1j * p_q))


def offsets(p_zero, p_i, p_q):
    """Input-referred offsets of the I and Q mixers, in volts of differential baseband, from the zero-input carrier."""
    matrix = np.array([[p_i.real, p_q.real], [p_i.imag, p_q.imag]])
    if abs(np.linalg.det(matrix)) < 1e-12 * abs(p_i) * abs(p_q):
        raise bench.MeasureError("the I and Q responses are parallel, so the carrier can't be split between the mixers")
    solved = np.linalg.solve(matrix, np.array([p_zero.real, p_zero.imag]))
    return solved[0] * DRIVE_V, solved[1] * DRIVE_V


def figures(time, output, lo_i, lo_q, supply, starts, frequency=signal.F_IF):
    """The bench's figures from the differential output, the two differential LOs at the quad bases and the VCC current."""
    if len(starts) != len(WINDOWS):
        raise bench.MeasureError(f"{len(starts)} windows, {len(WINDOWS)} expected")
    try:
        found = {name: signal.phasor(time, output, start, 4, frequency) for name, start in zip(WINDOWS, starts)}
        p_i = (found["plus_i"] - found["minus_i"]) / 2
        p_q = (found["plus_q"] - found["minus_q"]) / 2
        span = (starts[0], starts[-1] + 4 / frequency)
        rise_i = signal.rising(time, lo_i, 0.0, *span)
        rise_q = signal.rising(time, lo_q, 0.0, *span)
        delay, count = signal.delay_after(rise_i, rise_q)
        lo_error = delay * 360 * frequency - 90
        zero_end = starts[0] + 4 / frequency
        idd = -signal.mean_over(time, supply, starts[0], zero_end)
        amplitude_i = signal.swing(time, lo_i, *span) / 2
        amplitude_q = signal.swing(time, lo_q, *span) / 2
        slew_i = np.min(signal.slopes(time, lo_i, rise_i)) * 1e-9
        slew_q = np.min(signal.slopes(time, lo_q, rise_q)) * 1e-9
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None
    if abs(found["zero"]) == 0 or abs(p_i) == 0 or abs(p_q) == 0:
        raise bench.MeasureError("an output phasor is exactly zero")
    offset_i, offset_q = offsets(found["zero"], p_i, p_q)
    return {
        "out_mv": 1000 * abs(found["plus_i"]),
        "image_dbc": image_dbc(p_i, p_q),
        "leakage_dbc": 20 * np.log10(abs(found["plus_i"]) / abs(found["zero"])),
        "lo_error_deg": lo_error,
        "lo_error_abs_deg": abs(lo_error),
        "idd_ma": 1000 * idd,
        "gain_q_db": 20 * np.log10(abs(p_q) / abs(p_i)),
        "offset_i_mv": 1000 * offset_i,
        "offset_q_mv": 1000 * offset_q,
        "lo_amp_i_v": amplitude_i,
        "lo_amp_q_v": amplitude_q,
        "lo_slew_i_vns": slew_i,
        "lo_slew_q_vns": slew_q,
        "lo_crossings": count,
    }


def headroom(time, drains, sources, saturation, start, stop):
    """Least Vds - Vdsat of the baseband pair and least Vds of its tails, between start and stop."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise bench.MeasureError("no samples in a headroom window")
    pair = min(np.min((drain - source - vdsat)[window]) for drain, source, vdsat in zip(drains, sources, saturation))
    tail = min(np.min(source[window]) for source in sources)
    return pair, tail


# Nodes of the bench
OUTPUT = ("v(ifp)", "v(ifn)")
LO_I = ("v(xdut.xmi.qbp)", "v(xdut.xmi.qbn)")
LO_Q = ("v(xdut.xmq.qbp)", "v(xdut.xmq.qbn)")
SUPPLY = "i(vcc)"
REFERENCE = "v(iref)"
DRAINS = ("v(xdut.xmi.dp)", "v(xdut.xmi.dn)")
SOURCES = ("v(xdut.tip)", "v(xdut.tin)")
SATURATION = ("v(@n.xdut.xmi.xm1.nsg13_hv_nmos[vdss])", "v(@n.xdut.xmi.xm2.nsg13_hv_nmos[vdss])")


def measure(place):
    bench.check_operating_point(place)
    texts = bench.netlist_texts(place)
    found = bench.parameters(texts[-1], ["window_first", "window_step", "window_settle"])
    starts = [found["window_first"] + index * found["window_step"] + found["window_settle"] for index in range(len(WINDOWS))]
    data = bench.vectors(place, "phasor.raw")
    time = bench.vector(data, "time")
    difference = lambda pair: bench.vector(data, pair[0]) - bench.vector(data, pair[1])
    result = figures(time, difference(OUTPUT), difference(LO_I), difference(LO_Q), bench.vector(data, SUPPLY), starts)
    take = lambda names: [bench.vector(data, name) for name in names]
    pair, tail = headroom(time, take(DRAINS), take(SOURCES), take(SATURATION), starts[1], starts[1] + 4 / signal.F_IF)
    result["pair_headroom_1v0_v"] = pair
    result["tail_vds_1v0_v"] = tail

    # Print the reference pin's level in the zero window
    try:
        result["iref_v"] = signal.mean_over(time, bench.vector(data, REFERENCE), starts[0], starts[0] + 4 / signal.F_IF)
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None

    worst, where, count = bench.vce_max(data, texts)
    result["vce_max_v"] = worst
    return result, [f"largest collector-emitter voltage at {where}, of {count} npn13G2"]


if __name__ == "__main__":
    sys.exit(bench.main(measure, sys.argv[1:]))
