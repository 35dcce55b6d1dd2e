"""Loop gain and step response of a feedback loop."""

import numpy as np

from .bench import MeasureError

MIN_POINTS = 10
SETTLED_SHARE = 0.2
SETTLED_RIPPLE = 0.01


def read_table(path):
    """Vector names and columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as file:
            lines = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise MeasureError(f"no data file {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    if any(len(line) != len(names) for line in lines[1:]):
        raise MeasureError(f"{path}: rows of unequal length, or not one column a name")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a garbled number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: the data holds NaN or infinity")
    return names, table


def read_loop(path, name="loop_gain"):
    """Frequency and complex loop gain from an ac wrdata file, whose complex vector fills two columns."""
    names, table = read_table(path)
    if names != ["frequency", name, name]:
        raise MeasureError(f"{path}: columns {' '.join(names)}, expected frequency and the real and imaginary {name}")
    frequency = table[:, 0]
    if len(frequency) < MIN_POINTS or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: fewer than {MIN_POINTS} points, or frequencies that do not rise")
    return frequency, table[:, 1] + 1j * table[:, 2]


def read_step(path, name):
    """Time and one real vector from a transient wrdata file."""
    names, table = read_table(path)
    if names[0] != "time" or name.lower() not in names[1:]:
        raise MeasureError(f"{path}: columns {' '.join(names)}, expected time and {name}")
    time = table[:, 0]
    if len(time) < MIN_POINTS or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: fewer than {MIN_POINTS} points, or times that do not rise")
    return time, table[:, names.index(name.lower())]


def margin(frequency, loop):
    """Phase margin in degrees and unity-gain frequency in hertz of a loop gain that is positive at low frequency.

    The loop gain must cross unity exactly once inside the sweep, so a loop that never drops to one, or one
    with a second crossing, gives no figure.
    """
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is exactly zero at some frequency")
    if loop[0].real <= 0 or abs(loop[0].imag) > loop[0].real:
        raise MeasureError(f"the loop gain at the lowest frequency is {loop[0]:.4g}, not positive, so the feedback is not negative")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain at the lowest frequency is {magnitude[0]:.4g}, under one")
    above = magnitude >= 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        raise MeasureError(f"the loop gain does not fall to one by {frequency[-1]:.4g} Hz")
    if len(crossings) > 1:
        raise MeasureError(f"the loop gain crosses one {len(crossings)} times")
    index = crossings[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    level = np.log(magnitude)
    share = level[index] / (level[index] - level[index + 1])
    crossover = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
    return 180.0 + phase[index] + share * (phase[index + 1] - phase[index]), float(crossover)


def overshoot(time, value, step_at):
    """Overshoot of a step response in percent of the step, which starts at step_at.

    The level before the step is the mean over the half of the run before it, the final level the mean over the
    last fifth of the run, which must be flat to 1% of the step.
    """
    if not time[0] < step_at < time[-1]:
        raise MeasureError("the step lies outside the run")
    before = time <= step_at
    before &= time >= step_at / 2
    after = time > step_at
    end = time >= time[-1] - SETTLED_SHARE * (time[-1] - step_at)
    if np.count_nonzero(before) < 2 or np.count_nonzero(end) < 2:
        raise MeasureError("too few samples before the step or at the end of the run")
    initial = float(np.mean(value[before]))
    final = float(np.mean(value[end]))
    change = final - initial
    scale = max(np.max(np.abs(value)), 1e-30)
    if abs(change) < 1e-6 * scale:
        raise MeasureError("the step moved nothing")
    if np.ptp(value[end]) > SETTLED_RIPPLE * abs(change):
        raise MeasureError("the response has not settled by the end of the run")
    peak = np.max(value[after]) if change > 0 else np.min(value[after])
    return max(0.0, 100.0 * (peak - final) / change)
