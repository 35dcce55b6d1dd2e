"""Phasors, crossings and swings of sampled waveforms."""

import numpy as np

F_IF = 380e6


class SignalError(Exception):
    pass


def phasor(time, value, start, periods=4, frequency=F_IF, points_per_period=2000):
    """(2/T) times the integral of value exp(-j w t) over whole periods from start, t counted from time zero."""
    length = periods / frequency
    if start < time[0] or start + length > time[-1]:
        raise SignalError(f"the window {start:.4g} s to {start + length:.4g} s lies outside the run")
    count = periods * points_per_period
    grid = start + (np.arange(count) + 0.5) * length / count
    samples = np.interp(grid, time, value)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def rising(time, value, level=0.0, start=None, stop=None):
    """Times at which value rises through level, by linear interpolation."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    found = time[index] + fraction * (time[index + 1] - time[index])
    if start is not None:
        found = found[found >= start]
    if stop is not None:
        found = found[found <= stop]
    return found


def slopes(time, value, crossings):
    """dv/dt of value at each given time, from the sample interval that holds it."""
    index = np.clip(np.searchsorted(time, crossings) - 1, 0, len(time) - 2)
    return (value[index + 1] - value[index]) / (time[index + 1] - time[index])


def edges(time, value, start, crossings=4):
    """Least slope of value's rising zero crossings and of its falling ones after start, both positive."""
    up = rising(time, value, 0.0, start)
    down = rising(time, -value, 0.0, start)
    if min(len(up), len(down)) < crossings:
        raise SignalError(f"the signal crosses zero {len(up)} times rising and {len(down)} times falling "
                          f"after {start * 1e9:g} ns, {crossings} of each needed")
    return float(np.min(slopes(time, value, up))), float(np.min(-slopes(time, value, down)))


def delay_after(first, second):
    """Mean delay from each time of first to the next time of second; first times with no later second are dropped."""
    index = np.searchsorted(second, first, side="right")
    keep = index < len(second)
    if not np.any(keep):
        raise SignalError("no crossing of the second signal follows one of the first")
    return float(np.mean(second[index[keep]] - first[keep])), int(np.sum(keep))


def swing(time, value, start, stop):
    """Peak to peak of value from start to stop."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise SignalError(f"no samples from {start:.4g} s to {stop:.4g} s")
    return float(np.max(value[window]) - np.min(value[window]))


def mean_over(time, value, start, stop, points=20000):
    """Time average of value from start to stop."""
    if start < time[0] or stop > time[-1]:
        raise SignalError("the averaging window lies outside the run")
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    return float(np.mean(np.interp(grid, time, value)))


def cycles(edges, times):
    """Periods elapsed at each time, counted on a periodic signal's rising edges and interpolated between them."""
    if len(edges) < 2 or np.min(times) < edges[0] or np.max(times) > edges[-1]:
        raise SignalError("the times lie outside the counted edges")
    return np.interp(times, edges, np.arange(len(edges), dtype=float))
