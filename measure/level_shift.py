"""Mode inputs across the supplies."""

import sys

import numpy as np

from . import bench, signal

# Nodes and sources of the bench
SHIFTERS = ("1", "2", "3")
VCC = "v(vcc1)"
VDDD = "v(vddd)"
CLR = "v(clr)"
DETECTOR = "i(vccd)"
VDDD_SOURCE = "i(vvddd)"
TIMES = ["ramp_time", "vddd_on", "vddd_ramp", "toggle", "settle", "vddd_off", "vddd_back", "stop"]


def window(time, value, start, stop):
    """Samples of value from start to stop; at least two."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise bench.MeasureError(f"no samples from {start * 1e9:g} to {stop * 1e9:g} ns")
    return value[inside]


def crossings(time, value, level, start, stop, rising):
    sign = 1.0 if rising else -1.0
    return signal.rising(time, sign * value, sign * level, start, stop)


def edge_delays(time, inp, out, in_level, out_level, start, stop, rising):
    """Delay from each IN edge through in_level to OUT's edge the same way through out_level.

    OUT's edge must come before IN's next edge of either sense, or OUT did not follow.
    """
    edges = crossings(time, inp, in_level, start, stop, rising)
    others = np.sort(np.concatenate([crossings(time, inp, in_level, start, stop, True),
                                     crossings(time, inp, in_level, start, stop, False)]))
    answers = crossings(time, out, out_level, start, stop, rising)
    sense = "rising" if rising else "falling"
    delays = []
    for edge in edges:
        later = others[others > edge]
        limit = later[0] if len(later) else stop
        found = answers[(answers > edge) & (answers <= limit)]
        if not len(found):
            raise bench.MeasureError(f"OUT does not follow IN's {sense} edge at {edge * 1e9:.1f} ns")
        delays.append(found[0] - edge)
    return delays


def rail_error(time, inp, out, vddd, vcc, start, stop):
    """Whether IN is high over the window, and OUT's largest distance from the rail that IN asks for."""
    inp, out = window(time, inp, start, stop), window(time, out, start, stop)
    vddd, vcc = window(time, vddd, start, stop), window(time, vcc, start, stop)
    high = bool(np.mean(inp) > 0.5 * np.mean(vddd))
    rail = vcc if high else np.zeros_like(out)
    return high, float(np.max(np.abs(rail - out)))


def supply_current(time, current, start, stop):
    """Mean current drawn from a supply source, positive when the source delivers it."""
    try:
        return -signal.mean_over(time, current, start, stop)
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None


def trip_level(time, clr, vddd, vcc, start, stop, rising):
    """VDDD at the one crossing of CLR through half of VCC between start and stop."""
    level = 0.5 * np.mean(window(time, vcc, start, stop))
    found = crossings(time, clr, level, start, stop, rising)
    sense = "rise" if rising else "fall"
    if len(found) != 1:
        raise bench.MeasureError(f"CLR should {sense} once from {start * 1e9:g} to {stop * 1e9:g} ns, "
                                 f"it does {len(found)} times")
    return float(np.interp(found[0], time, vddd))


def figures(time, vcc, vddd, clr, inputs, outputs, supplies, detector, vddd_current, times):
    """Figures of one run; inputs, outputs and supplies are lists, one entry a shifter."""
    ramp_end, vddd_on, vddd_ramp = times["ramp_time"], times["vddd_on"], times["vddd_ramp"]
    toggle, settle, vddd_off = times["toggle"], times["settle"], times["vddd_off"]
    vddd_back, stop = times["vddd_back"], times["stop"]
    ordered = ramp_end + settle <= vddd_on and vddd_on + vddd_ramp + settle <= toggle < vddd_off
    ordered = ordered and vddd_off + vddd_ramp + settle <= vddd_back and vddd_back + vddd_ramp <= stop
    if not (ordered and stop <= time[-1] * (1 + 1e-9)):
        raise bench.MeasureError("the bench's times are out of order or run past the end of the run")
    absent = [(vddd_on - settle, vddd_on), (vddd_back - settle, vddd_back)]
    present = [(toggle - settle, toggle), (vddd_off - settle, vddd_off)]

    # Time each edge while VDDD is up
    level_in = 0.5 * np.mean(window(time, vddd, toggle, vddd_off))
    level_out = 0.5 * np.mean(window(time, vcc, toggle, vddd_off))
    rise, fall = [], []
    for inp, out in zip(inputs, outputs):
        rise += edge_delays(time, inp, out, level_in, level_out, toggle, vddd_off, True)
        fall += edge_delays(time, inp, out, level_in, level_out, toggle, vddd_off, False)
    if not rise or not fall:
        raise bench.MeasureError("the bench toggles no input both ways while VDDD is up")

    # Read levels and static currents with VDDD up
    high_error, low_error, high_current, low_current = [], [], [], []
    for inp, out, supply in zip(inputs, outputs, supplies):
        for start, end in present:
            high, error = rail_error(time, inp, out, vddd, vcc, start, end)
            current = supply_current(time, supply, start, end)
            (high_error if high else low_error).append(error)
            (high_current if high else low_current).append(current)
    if not high_error or not low_error:
        raise bench.MeasureError("no shifter is held high and low while VDDD is up")

    # Read OUT with VDDD absent, after the VCC ramp and after VDDD fell with OUT high
    if not any(rail_error(time, inp, out, vddd, vcc, *present[1])[0] for inp, out in zip(inputs, outputs)):
        raise bench.MeasureError("no input is high when VDDD falls")
    powerup = max(float(np.max(np.abs(window(time, out, ramp_end, vddd_on)))) for out in outputs)
    lost = max(float(np.max(np.abs(window(time, out, vddd_off + vddd_ramp, vddd_back)))) for out in outputs)
    absent_current = max(supply_current(time, supply, start, end) for supply in supplies for start, end in absent)

    # Find OUT's peak during the VCC ramp, before any device is fully on
    ramp = time <= ramp_end
    peaks = [int(np.argmax(out[ramp])) for out in outputs]
    worst = int(np.argmax([out[ramp][peak] for out, peak in zip(outputs, peaks)]))
    ramp_peak, peak_vcc = float(outputs[worst][ramp][peaks[worst]]), float(vcc[ramp][peaks[worst]])

    # Read OUT as VDDD returns with every input low, after latches were left set
    if any(float(np.max(window(time, inp, vddd_back, stop))) > 0.5 * np.max(vddd) for inp in inputs):
        raise bench.MeasureError("an input is high when VDDD returns")
    returned = max(float(np.max(np.abs(window(time, out, vddd_back, stop)))) for out in outputs)

    # Follow a set bit as VDDD rises, and hold a clear one low
    followed, held = [], []
    for inp, out in zip(inputs, outputs):
        if rail_error(time, inp, out, vddd, vcc, *present[0])[0]:
            found = crossings(time, out, level_out, vddd_on, toggle, True)
            if not len(found):
                raise bench.MeasureError("a shifter with IN high does not follow it as VDDD rises")
            followed.append(float(np.interp(found[0], time, vddd)))
        else:
            held.append(float(np.max(np.abs(window(time, out, vddd_on, toggle)))))
    if not followed or not held:
        raise bench.MeasureError("VDDD rises with no input high or with none low")

    return {
        "delay_rise_ns": 1e9 * max(rise),
        "delay_fall_ns": 1e9 * max(fall),
        "out_high_error_mv": 1e3 * max(high_error),
        "out_low_error_mv": 1e3 * max(low_error),
        "shift_high_na": 1e9 * max(high_current),
        "shift_low_na": 1e9 * max(low_current),
        "shift_absent_na": 1e9 * absent_current,
        "out_powerup_v": powerup,
        "out_vddd_lost_v": lost,
        "out_vddd_return_v": returned,
        "out_ramp_peak_v": ramp_peak,
        "out_ramp_peak_vcc_v": peak_vcc,
        "follow_vddd_v": max(followed),
        "out_vddd_rise_v": max(held),
        "clr_release_vddd_v": trip_level(time, clr, vddd, vcc, vddd_on, vddd_on + vddd_ramp + settle, False),
        "clr_assert_vddd_v": trip_level(time, clr, vddd, vcc, vddd_off, vddd_off + vddd_ramp + settle, True),
        "detect_ua": 1e6 * max(supply_current(time, detector, start, end) for start, end in present),
        "detect_absent_na": 1e9 * max(supply_current(time, detector, start, end) for start, end in absent),
        "vddd_leak_na": 1e9 * max(supply_current(time, vddd_current, start, end) for start, end in present),
    }


def measure(place):
    bench.check_operating_point(place)
    texts = bench.netlist_texts(place)
    times = bench.parameters(texts[-1], TIMES)
    data = bench.vectors(place, "level_shift.raw")
    pick = lambda name: bench.vector(data, name)
    result = figures(pick("time"), pick(VCC), pick(VDDD), pick(CLR),
                     [pick(f"v(in{name})") for name in SHIFTERS], [pick(f"v(out{name})") for name in SHIFTERS],
                     [pick(f"i(vcc{name})") for name in SHIFTERS], pick(DETECTOR), pick(VDDD_SOURCE), times)
    notes = [f"{len(SHIFTERS)} shifters on one detector; VCC ramp {times['ramp_time'] * 1e9:g} ns, "
             f"VDDD ramps {times['vddd_ramp'] * 1e9:g} ns"]
    return result, notes


if __name__ == "__main__":
    sys.exit(bench.main(measure, sys.argv[1:]))
