"""Wanted sideband, image and third-order sideband of the tone bench."""

import sys

import numpy as np

from . import bench, phasor, signal

OUTPUT = ("v(ifp)", "v(ifn)")
POINTS_PER_CARRIER = 400


def tone_bin(time, value, start, length, frequency):
    """(2/T) times the integral of value exp(-j w t) over the window, t counted from time zero."""
    if start < time[0] or start + length > time[-1]:
        raise bench.MeasureError(f"the window {start:.4g} s to {start + length:.4g} s lies outside the run")
    count = int(round(length * signal.F_IF)) * POINTS_PER_CARRIER
    grid = start + (np.arange(count) + 0.5) * length / count
    samples = np.interp(grid, time, value)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def figures(time, output, start, tone, carrier=signal.F_IF):
    """Sidebands of I = cos, Q = sin over one tone period: the lower one is wanted."""
    if tone <= 0 or abs(carrier / tone - round(carrier / tone)) > 1e-6:
        raise bench.MeasureError(f"the carrier is not a whole multiple of the {tone:g} Hz tone")
    length = 1.0 / tone
    level = lambda frequency: abs(tone_bin(time, output, start, length, frequency))
    wanted = level(carrier - tone)
    if wanted == 0:
        raise bench.MeasureError("the wanted sideband is exactly zero")
    below = lambda frequency: 20 * np.log10(wanted / level(frequency))
    return {
        "wanted_mv": 1000 * wanted,
        "image_dbc": below(carrier + tone),
        "sideband3_dbc": below(carrier + 3 * tone),
        "sideband3_lower_dbc": below(carrier - 3 * tone),
        "carrier_dbc": below(carrier),
    }


def measure(place):
    bench.check_operating_point(place)
    texts = bench.netlist_texts(place)
    found = bench.parameters(texts[-1], ["tone", "window_first"])
    data = bench.vectors(place, "tone.raw")
    time = bench.vector(data, "time")
    output = bench.vector(data, OUTPUT[0]) - bench.vector(data, OUTPUT[1])
    result = figures(time, output, found["window_first"], found["tone"])

    # Take the I pair's headroom over the tone period, which holds both of its peaks
    take = lambda names: [bench.vector(data, name) for name in names]
    stop = found["window_first"] + 1 / found["tone"]
    pair, tail = phasor.headroom(time, take(phasor.DRAINS), take(phasor.SOURCES), take(phasor.SATURATION), found["window_first"], stop)
    result["pair_headroom_v"] = pair
    result["tail_vds_v"] = tail
    worst, where, count = bench.vce_max(data, texts)
    result["vce_max_v"] = worst
    return result, [f"largest collector-emitter voltage at {where}, of {count} npn13G2"]


if __name__ == "__main__":
    sys.exit(bench.main(measure, sys.argv[1:]))
