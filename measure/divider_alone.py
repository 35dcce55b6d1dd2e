"""Division ratio of the divider alone, from its clock and both LO outputs."""

import sys

from . import bench, divider

START = 6e-9

# Nodes of the bench
CLOCK = ("v(ckp)", "v(ckn)")
OUTPUTS = {"i": ("v(loip)", "v(loin)"), "q": ("v(loqp)", "v(loqn)")}


def worst_ratio(ratios):
    """The ratio farthest from four."""
    return max(ratios, key=lambda value: abs(value - 4.0))


def measure(place):
    bench.check_operating_point(place)
    texts = bench.netlist_texts(place)
    data = bench.vectors(place, "divider_alone.raw")
    time = bench.vector(data, "time")
    difference = lambda pair: bench.vector(data, pair[0]) - bench.vector(data, pair[1])
    clock = difference(CLOCK)
    result = {f"ratio_{name}": divider.ratio(time, clock, difference(pair), START) for name, pair in OUTPUTS.items()}
    result["ratio"] = worst_ratio(list(result.values()))
    worst, where, count = bench.vce_max(data, texts)
    result["vce_max_v"] = worst
    return result, [f"largest collector-emitter voltage at {where}, of {count} npn13G2"]


if __name__ == "__main__":
    sys.exit(bench.main(measure, sys.argv[1:]))
