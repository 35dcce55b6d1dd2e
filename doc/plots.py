#!/usr/bin/env python3
"""Datasheet plots."""

import csv
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import bench  # noqa: E402

COLUMNS = ["row", "where", "value", "unit", "netlist"]
CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE_SIZE = (7.5, 4.2)
DPI = 100


class PlotError(Exception):
    pass


# Run folders

def read_values(run):
    """Rows of a run's spec/values.csv as (row, place, value); select reads the places of one row."""
    path = os.path.join(run, "spec", "values.csv")
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except OSError as error:
        raise PlotError(f"no values file {path}: {error.strerror}") from None
    if not lines or [word.strip().lower() for word in lines[0]] != COLUMNS:
        raise PlotError(f"{path}: the header is not {','.join(COLUMNS)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(COLUMNS):
            raise PlotError(f"{path}, line {number}: {len(words)} fields, {len(COLUMNS)} expected")
        try:
            value = float(words[2])
        except ValueError:
            raise PlotError(f"{path}, line {number}: {words[2]!r} is not a number") from None
        if not np.isfinite(value):
            raise PlotError(f"{path}, line {number}: the value is not finite")
        rows.append((words[0], words[1], value, f"{path}, line {number}"))
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def parse_where(where, place):
    """Corner and parameters of a values.csv place ("tt fin_ghz=0.5", "tt sample 7")."""
    words = where.split()
    if not words:
        raise PlotError(f"{place}: an empty place")
    parameters = {}
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words) and words[index + 1].isdigit():
            parameters["sample"] = float(words[index + 1])
            index += 2
            continue
        name, equals, value = word.partition("=")
        try:
            parameters[name] = float(value)
        except ValueError:
            equals = ""
        if not equals:
            raise PlotError(f"{place}: cannot read {word!r} in {where!r}")
        index += 1
    return words[0], parameters


def select(rows, name):
    """(corner, {parameter: value}, value) of every line of one row."""
    found = [(*parse_where(where, place), value) for row, where, value, place in rows if row == name]
    if not found:
        raise PlotError(f"the run holds no row {name}")
    return found


DRAWN = ("divider", "mixer", "lo_input")


def drawn_source(run):
    """Which drawn blocks the run simulated as extracted and which from their schematics."""
    folder = os.path.join(run, "netlists")
    extracted, schematic = [], []
    for block in DRAWN:
        if os.path.exists(os.path.join(folder, f"{block}.spice")):
            extracted.append(block)
        elif os.path.exists(os.path.join(folder, f"{block}.schematic.spice")):
            schematic.append(block)
        else:
            raise PlotError(f"{folder} holds no {block} netlist")
    parts = [f"{kind} {', '.join(blocks)}" for kind, blocks in (("extracted", extracted), ("schematic", schematic)) if blocks]
    return "; ".join(parts)


def source_line(run):
    return f"{drawn_source(run)}, run {os.path.basename(os.path.normpath(run))}"


def run_folders(run, bench_name):
    folder = os.path.join(run, "spec", bench_name)
    try:
        names = sorted(os.listdir(folder))
    except OSError:
        raise PlotError(f"no run folders under {folder}") from None
    folders = [os.path.join(folder, name) for name in names if os.path.isdir(os.path.join(folder, name))]
    if not folders:
        raise PlotError(f"no run folders under {folder}")
    return folders


def folder_corner(folder):
    """The corner of a run folder, whose name starts with it ("ss_cold_peak_1.3"); the deck's title names only the process."""
    name = os.path.basename(folder)
    found = [corner for corner in CORNERS if name == corner or name.startswith(corner + "_")]
    if not found:
        raise PlotError(f"{folder}: the folder names none of the corners {', '.join(CORNERS)}")
    return max(found, key=len)


def printed_figures(folder):
    """Figures that a run's post script printed, as {name: value}."""
    path = os.path.join(folder, "post.log")
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise PlotError(f"no post log {path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise PlotError(f"{path}: cannot read {line!r}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise PlotError(f"{path}: {match[2]!r} is not a number") from None
    return figures


def run_points(run, bench_name, parameter, figures, held=None):
    """{corner: [(parameter, {figure: value})]} in rising parameter, from every run folder of one bench.

    Runs whose deck sets a parameter of held to another value are left out, since a row's own
    parameters (the tone bench's common mode) add runs beside the swept ones.
    """
    held = held or {}
    points = {}
    for folder in run_folders(run, bench_name):
        path = os.path.join(folder, "run.sp")
        try:
            with open(path) as file:
                deck = file.read()
        except OSError as error:
            raise PlotError(f"no deck {path}: {error.strerror}") from None
        try:
            value = bench.parameters(deck, [parameter])[parameter]
            kept = bench.parameters(deck, list(held))
        except bench.MeasureError as error:
            raise PlotError(f"{path}: {error}") from None
        if any(abs(kept[name] - level) > 1e-9 for name, level in held.items()):
            continue
        found = printed_figures(folder)
        missing = [name for name in figures if name not in found]
        if missing:
            raise PlotError(f"{folder}: no figure {', '.join(missing)}")
        corner = folder_corner(folder)
        if any(abs(value - earlier) < 1e-12 for earlier, _ in points.get(corner, [])):
            raise PlotError(f"{folder}: a second run at {corner} with {parameter} = {value:g}")
        points.setdefault(corner, []).append((value, {name: found[name] for name in figures}))
    return {corner: sorted(values, key=lambda point: point[0]) for corner, values in points.items()}


def tone_points(run):
    return run_points(run, "tone", "peak", ("wanted_mv", "image_dbc", "sideband3_dbc"), {"common": 1.5})


def ramp_traces(run, corner="tt"):
    """Time, VCC, the four divider outputs and the end of the ramp from the ramp run at one corner."""
    folder = os.path.join(run, "spec", "ramp", corner)
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as file:
            deck = file.read()
        ramp_end = bench.parameters(deck, ["ramp_time"])["ramp_time"]
        data = bench.vectors(folder, "ramp.raw")
        names = ["time", "v(vcc)", "v(xdut.loip)", "v(xdut.loin)", "v(xdut.loqp)", "v(xdut.loqn)"]
        traces = {name: bench.vector(data, name) for name in names}
    except OSError as error:
        raise PlotError(f"no deck {path}: {error.strerror}") from None
    except bench.MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None
    return traces, ramp_end


def envelope(time, value, bins=2000):
    """Lower and upper bounds of value in equal time bins, to draw a fast signal over a long run."""
    edges = np.linspace(time[0], time[-1], bins + 1)
    index = np.clip(np.searchsorted(edges, time, side="right") - 1, 0, bins - 1)
    lower = np.full(bins, np.inf)
    upper = np.full(bins, -np.inf)
    np.minimum.at(lower, index, value)
    np.maximum.at(upper, index, value)
    keep = np.isfinite(lower)
    return (edges[:-1] + edges[1:])[keep] / 2, lower[keep], upper[keep]


# Drawings

def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot, *pyplot.subplots(rows, 1, figsize=(FIGURE_SIZE[0], FIGURE_SIZE[1] * (1 + 0.6 * (rows - 1))), squeeze=False)


def save(pyplot, canvas, path, colors=64):
    """Write the figure as a palette PNG, which keeps a plot of dense traces small."""
    import io

    from PIL import Image

    canvas.tight_layout()
    buffer = io.BytesIO()
    canvas.savefig(buffer, dpi=DPI, format="png")
    pyplot.close(canvas)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors).save(path, optimize=True)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def division_points(rows):
    """{corner: [(input GHz, ratio)]} of the division row, in rising frequency."""
    found = select(rows, "division")
    points = {}
    for corner in CORNERS:
        points[corner] = sorted((parameters["fin_ghz"], value) for where, parameters, value in found
                                if where == corner and "fin_ghz" in parameters)
        if not points[corner]:
            raise PlotError(f"no division rows at {corner}")
    return points


def mismatch_points(rows):
    """{label: [(sample, dBc)]} of the image and leakage rows over the mismatch samples, in sample order."""
    series = {}
    for name, label in (("image_mismatch", "image suppression"), ("leakage_mismatch", "carrier leakage")):
        points = sorted((parameters["sample"], value) for _, parameters, value in select(rows, name) if "sample" in parameters)
        if not points:
            raise PlotError(f"the row {name} holds no samples")
        series[label] = points
    return series


def draw_division(run, path):
    source = source_line(run)
    points = division_points(read_values(run))
    swings = run_points(run, "divider", "fin_ghz", ("swing_min_v",))
    pyplot, canvas, axes = figure(2)
    ratio, swing = axes[0][0], axes[1][0]
    for corner, values in points.items():
        ratio.plot(*zip(*values), "o-", color=COLORS[corner], label=corner)
        if corner not in swings:
            raise PlotError(f"no divider run folders at {corner}")
        swing.plot([value for value, _ in swings[corner]], [found["swing_min_v"] for _, found in swings[corner]],
                   "o-", color=COLORS[corner], label=corner)
    ratio.axhspan(3.99, 4.01, color="0.9", label="limit, 3.99 to 4.01")
    for axis in (ratio, swing):
        axis.axvline(3.2, color="0.5", linestyle=":", linewidth=1)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    ratio.set_ylabel("LO periods per divider period")
    ratio.set_title(f"Division ratio and least latch swing at 0 dBm\n{source}", fontsize=10)
    swing.set_xlabel("LO input frequency (GHz)")
    swing.set_ylabel("least latch swing per side (V)")
    save(pyplot, canvas, path)


def draw_mismatch(run, path, limit=35.0):
    source = source_line(run)
    rows = read_values(run)
    series = mismatch_points(rows)
    pyplot, canvas, axes = figure()
    axis = axes[0][0]
    for (label, points), marker in zip(series.items(), ("o", "s")):
        axis.plot(*zip(*points), marker, label=f"{label} (worst {min(value for _, value in points):.1f} dBc)")
    axis.axhline(limit, color="k", linestyle="--", linewidth=1, label=f"limit, {limit:g} dBc")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("below the wanted output (dBc)")
    corners = sorted({where for where, _, _ in select(rows, "image_mismatch")})
    axis.set_title(f"Image and leakage over {len(next(iter(series.values())))} samples at {', '.join(corners)}\n{source}", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(pyplot, canvas, path)


def draw_ramp(run, path):
    source = source_line(run)
    traces, ramp_end = ramp_traces(run)
    time = traces["time"]
    pyplot, canvas, axes = figure(2)
    whole, zoom = axes[0][0], axes[1][0]
    whole.plot(time * 1e6, traces["v(vcc)"], color="k", label="VCC")
    middle, lower, upper = envelope(time, traces["v(xdut.loip)"])
    whole.fill_between(middle * 1e6, lower, upper, color="tab:blue", alpha=0.6, label="LOIP")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("V")
    whole.legend(fontsize=8, loc="upper left")
    whole.grid(alpha=0.3)
    window = (time >= ramp_end - 5e-9) & (time <= ramp_end + 15e-9)
    shown = (time[window] - ramp_end) * 1e9
    zoom.plot(shown, (traces["v(xdut.loip)"] - traces["v(xdut.loin)"])[window], label="LOIP - LOIN")
    zoom.plot(shown, (traces["v(xdut.loqp)"] - traces["v(xdut.loqn)"])[window], label="LOQP - LOQN")
    zoom.axvline(0, color="0.5", linestyle=":", linewidth=1)
    zoom.set_xlabel("time after the end of the ramp (ns)")
    zoom.set_ylabel("V")
    zoom.legend(fontsize=8, loc="upper left")
    zoom.grid(alpha=0.3)
    whole.set_title(f"Divider outputs through the 1 us supply ramp at tt\n{source}", fontsize=10)
    save(pyplot, canvas, path)


def draw_tone(run, path, limit_peak=1.3, limit_dbc=45.0):
    source = source_line(run)
    points = tone_points(run)
    pyplot, canvas, axes = figure(2)
    output, sidebands = axes[0][0], axes[1][0]
    for corner in [corner for corner in CORNERS if corner in points]:
        peaks = [peak for peak, _ in points[corner]]
        take = lambda name: [found[name] for _, found in points[corner]]
        color = COLORS[corner]
        output.plot(peaks, take("wanted_mv"), "o-", color=color, label=corner)
        sidebands.plot(peaks, take("sideband3_dbc"), "o-", color=color, label=f"third order, {corner}")
        sidebands.plot(peaks, take("image_dbc"), "s--", color=color, label=f"image, {corner}")
    sidebands.plot([limit_peak], [limit_dbc], "k^", label=f"third-order limit, {limit_dbc:g} dBc at {limit_peak:g} V")
    output.set_ylabel("wanted sideband (mV peak)")
    output.legend(fontsize=8)
    output.grid(alpha=0.3)
    sidebands.set_xlabel("baseband amplitude (V peak differential)")
    sidebands.set_ylabel("below the wanted sideband (dBc)")
    sidebands.legend(fontsize=7, ncol=2)
    sidebands.grid(alpha=0.3)
    output.set_title(f"Output and sidebands against baseband amplitude\n{source}", fontsize=10)
    save(pyplot, canvas, path)


DRAWINGS = {"division": draw_division, "mismatch": draw_mismatch, "ramp": draw_ramp, "tone": draw_tone}


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in DRAWINGS:
        print(f"usage: python3 doc/plots.py {{{'|'.join(DRAWINGS)}}} RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    kind, run, path = arguments
    print(f"plotting {kind} from {run}")
    try:
        DRAWINGS[kind](run, path)
    except PlotError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
