"""Trim DAC range, step, linearity, current, headroom and capacitance through the mixer."""

import sys

import numpy as np

from . import bench

FULL_SCALE = 63
PROBED = (-63, -32, -16, -8, -4, -2, -1, 0, 1, 2, 4, 8, 16, 32, 63)
UNITS = 7
GAIN_STEP_V = 0.03

# Nodes of the bench
OUTPUT = ("v(ifp)", "v(ifn)")
SOURCE = ("v(bbp_source)", "v(bbn_source)")
PINS = ("i(vtrimp)", "i(vtrimn)")
DAC_SUPPLY = "i(vdddac)"
# Drain, foot and Vdsat of every source: the seven bits on TRIMP and the fixed one on TRIMN
SOURCES = tuple(("v(trimp)", f"v(xtrim.foot{bit})", f"v(@n.xtrim.xunit{bit}.nsg13_hv_nmos[vdss])") for bit in range(UNITS)) + (
    ("v(trimn)", "v(0)", "v(@n.xtrim.xfixed.nsg13_hv_nmos[vdss])"),)


def differential(data, pair):
    return bench.vector(data, pair[0]) - bench.vector(data, pair[1])


def codes_of(data):
    """The integer codes of a sweep, checked to be whole numbers."""
    value = bench.vector(data, "v(code)")
    codes = np.round(value).astype(int)
    if np.any(np.abs(value - codes) > 1e-6):
        raise bench.MeasureError("a swept code is not a whole number")
    return codes


def gain(source, output):
    """Output over source differential from the two points of largest differential of either sign."""
    high, low = np.argmax(source), np.argmin(source)
    if source[high] - source[low] < GAIN_STEP_V:
        raise bench.MeasureError("the gain sweep spans less than 30 mV of differential")
    slope = (output[high] - output[low]) / (source[high] - source[low])
    if slope == 0:
        raise bench.MeasureError("the mixer shows no gain")
    return slope


def offsets(codes, output, slope):
    """{code: input-referred offset in volts} from the output at every code, against code 0."""
    wanted = set(range(-FULL_SCALE, FULL_SCALE + 1))
    if sorted(codes) != sorted(wanted):
        raise bench.MeasureError(f"the code sweep holds {len(codes)} codes, not each of -{FULL_SCALE} to {FULL_SCALE} once")
    found = dict(zip(codes.tolist(), output))
    return {code: (found[code] - found[0]) / slope for code in wanted}


def linearity(offset):
    """Range, mean step and worst step error, each sign measured in the direction it must push.

    A positive code draws more from TRIMP, the source of the pair device on BBP, than the fixed source
    draws from TRIMN, which acts as a positive differential input; a negative code must push the other
    way. A sign that pushes the wrong way gives a negative range."""
    steps, means, reach = [], [], []
    for direction in (1, -1):
        pushed = np.array([direction * offset[direction * code] for code in range(FULL_SCALE + 1)])
        mean = pushed[-1] / FULL_SCALE
        if mean == 0:
            raise bench.MeasureError("a sign of the DAC moves the offset not at all")
        reach.append(pushed[-1])
        means.append(mean)
        steps.append(np.diff(pushed) / mean)
    error = max(float(np.max(np.abs(step - 1))) for step in steps)
    return min(reach), max(means), error


def capacitance(data):
    """The probed pins' capacitance at code 0 and the largest difference between any two readings."""
    codes = np.round(bench.vector(data, "code")).astype(int)
    if sorted(codes.tolist()) != sorted(PROBED):
        raise bench.MeasureError("the capacitance probe did not run at the expected codes")
    pins = np.concatenate([bench.vector(data, "capacitance_p"), bench.vector(data, "capacitance_n")])
    if np.any(pins <= 0):
        raise bench.MeasureError("a probed capacitance is not positive")
    zero = codes == 0
    at_zero = (bench.vector(data, "capacitance_p")[zero][0] + bench.vector(data, "capacitance_n")[zero][0]) / 2
    return at_zero, float(np.max(pins) - np.min(pins))


def full_scale_current(data):
    """Current that the DAC draws through both trim pins at -63 and +63, in amperes."""
    codes = codes_of(data)
    drawn = bench.vector(data, PINS[0]) + bench.vector(data, PINS[1])
    try:
        return {code: drawn[list(codes).index(code)] for code in (-FULL_SCALE, FULL_SCALE)}
    except ValueError:
        raise bench.MeasureError("a sweep lacks a full-scale code") from None


def conducts(source, code):
    """Whether a source draws current at a code: bit 6's through an inverter, the fixed one always."""
    word = code & (2 ** UNITS - 1)
    if source == UNITS:
        return True
    if source == UNITS - 1:
        return not (word >> source) & 1
    return bool((word >> source) & 1)


def headroom(data):
    """Least Vds and least Vds - Vdsat of the DAC's conducting sources at the full-scale codes.

    A stopped source's foot floats up toward its gate, so its Vds says nothing of the DAC's headroom."""
    codes = codes_of(data)
    full = np.nonzero(np.abs(codes) == FULL_SCALE)[0]
    if not len(full):
        raise bench.MeasureError("a headroom sweep has no full-scale code")
    vds, margin = [], []
    for index in full:
        for source, (drain, foot, saturation) in enumerate(SOURCES):
            if conducts(source, int(codes[index])):
                value = bench.vector(data, drain)[index] - bench.vector(data, foot)[index]
                vds.append(value)
                margin.append(value - bench.vector(data, saturation)[index])
    return float(np.min(vds)), float(np.min(margin))


def measure(place):
    bench.check_operating_point(place)
    texts = bench.netlist_texts(place)
    sweeps = {name: bench.vectors(place, f"trim_{name}.raw") for name in ("codes", "gain", "high", "low")}
    probe = bench.vectors(place, "trim_probe.raw")

    codes = sweeps["codes"]
    slope = gain(differential(sweeps["gain"], SOURCE), differential(sweeps["gain"], OUTPUT))
    offset = offsets(codes_of(codes), differential(codes, OUTPUT), slope)
    reach, step, error = linearity(offset)

    idle = full_scale_current(codes)
    current = max(abs(value) for value in idle.values())
    change = 0.0
    for name in ("high", "low"):
        loaded = full_scale_current(sweeps[name])
        change = max(change, max(abs(loaded[code] / idle[code] - 1) for code in idle))
    own = max(np.max(np.abs(bench.vector(data, DAC_SUPPLY))) for data in sweeps.values())

    vds, margin = zip(*(headroom(sweeps[name]) for name in ("high", "low")))
    at_zero, spread = capacitance(probe)

    worst, where, count = -np.inf, None, 0
    for data in sweeps.values():
        value, device, count = bench.vce_max(data, texts)
        if value > worst:
            worst, where = value, device

    figures = {
        "trim_range_mv": 1000 * reach,
        "trim_step_mv": 1000 * step,
        "trim_step_error_lsb": error,
        "trim_full_positive_mv": 1000 * offset[FULL_SCALE],
        "trim_full_negative_mv": 1000 * offset[-FULL_SCALE],
        "dac_current_ua": 1e6 * (current + own),
        "dac_current_change_pct": 100 * change,
        "dac_vds_min_v": min(vds),
        "dac_saturation_margin_v": min(margin),
        "trim_cap_ff": 1e15 * at_zero,
        "trim_cap_change_ff": 1e15 * spread,
        "mixer_gain": slope,
        "vce_max_v": worst,
    }
    notes = [
        "offsets are referred to the baseband source's differential, C6 low counted positive",
        "source headroom and the current change at 1.0 V differential DC of both signs, full scale",
        f"largest collector-emitter voltage at {where}, of {count} npn13G2",
    ]
    return figures, notes


if __name__ == "__main__":
    sys.exit(bench.main(measure, sys.argv[1:]))
