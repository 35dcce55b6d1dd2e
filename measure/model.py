"""Real-number model of islquad, fitted to its own transistor run."""

import math
import os
import re
import subprocess
import sys

import numpy as np

from . import bench, netlist, phasor, signal

PHASOR_DECK = "benches/phasor.sp"
TOP = "cells/islquad.spice"
KICK = "build/benches/kick.inc"
MODEL = "model/islquad.sv"
TONE_TOP = "model/tone_tb.sv"

LO_HZ = 1.52e9
TONE_HZ = 500e3
CARRIER_HZ = LO_HZ / 4
IMAGE_AMPLITUDE_V = 1.0
SIDEBAND_AMPLITUDE_V = 1.3
# Numerical noise alone gave images near 75 dBc on the schematic divider. The drawn divider and the
# mixers now set them near 62 dBc, which the phasor and tone benches agree on.
NOISE_FLOOR_DBC = 70.0

# Windows of differential baseband (I, Q) in volts: the phasor bench's five, then the DC transfer
# Order the DC transfer so that no pin steps by more than 0.65 V, as in the phasor bench, because a
# larger step pulls the IF common mode down through the pairs' source capacitance.
LEVELS = (0.5, 1.0, 1.3)
WINDOWS = ((0.0, 0.0), (1.0, 0.0), (-1.0, 0.0), (0.0, 1.0), (0.0, -1.0),
           (0.0, -1.3), (0.0, -0.5), (0.0, 0.5), (0.0, 1.3),
           (1.3, 0.0), (0.5, 0.0), (-0.5, 0.0), (-1.3, 0.0))

# Trim runs after them, in the same session, each from its own operating point at zero baseband:
# code +32 on TI alone, then on TQ alone. A code change inside a run pulls VBNM down for about 45 ns.
TRIM_CODE = 32
TRIM_PATHS = ("i", "q")
TRIM_PINS = {"i": "ti5", "q": "tq5"}
# From an operating point the zero-input carrier holds within 0.1% from 8 ns on, over two IF periods
TRIM_START = 10e-9
TRIM_PERIODS = 2
# Step limit of the transistor run, as the phasor bench's
STEP_LIMIT = "8p"

# Nodes of the run
OUTPUT = ("v(ifp)", "v(ifn)")
DRAIN_CURRENTS = {
    "i": ("@n.xdut.xmi.xm1.nsg13_hv_nmos[ids]", "@n.xdut.xmi.xm2.nsg13_hv_nmos[ids]"),
    "q": ("@n.xdut.xmq.xm1.nsg13_hv_nmos[ids]", "@n.xdut.xmq.xm2.nsg13_hv_nmos[ids]"),
}

# Operating point started with VBNM near its level, as benches/modes.inc does for the plain decks
NODESET = ".nodeset v(xdut.vbnm)=0.63"

PARAMETERS = ("GAIN_I", "PHASE_I_DEG", "GAIN_RATIO", "QUADRATURE_ERROR_DEG", "OFFSET_I", "OFFSET_Q",
              "C3_I", "C5_I", "C3_Q", "C5_Q", "LEAKAGE_RE", "LEAKAGE_IM", "TRIM_STEP_I", "TRIM_STEP_Q")
SAMPLE_HEADER = ["step", "time", "bb_i", "bb_q", "if_out"]

# Icarus's words for a failed compile or run
ERROR = re.compile(r"\berror\b|^FATAL|^FAIL", re.I)


# Transistor run

def pin_waveform(levels, sign, timing):
    """PWL of one baseband pin through the windows; sign is +1 for the P pin and -1 for the N pin."""
    level = lambda index: timing["common"] + sign * levels[index] / 2
    points = [(0.0, level(0))]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        start = timing["window_first"] + index * timing["window_step"]
        points += [(start, level(index - 1)), (start + timing["edge"], level(index))]
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def window_starts(timing, count=len(WINDOWS)):
    """Start of each window's integration, after its settling."""
    return [timing["window_first"] + index * timing["window_step"] + timing["window_settle"] for index in range(count)]


def transistor_deck(header, cells, timing, vdd, saves):
    stop = window_starts(timing)[-1] + 4 / signal.F_IF + 1e-9
    trim_stop = TRIM_START + TRIM_PERIODS / signal.F_IF + 0.5e-9
    pins = {}
    for name, path, sign in (("bip", 0, 1), ("bin", 0, -1), ("bqp", 1, 1), ("bqn", 1, -1)):
        pins[name] = pin_waveform([window[path] for window in WINDOWS], sign, timing)
    logic = 0.4 * vdd
    bits = lambda path: " ".join(TRIM_PINS[path] if bit == 5 else "0" for bit in range(6, -1, -1))
    lines = [
        *(f".param {pin}=0" for pin in TRIM_PINS.values()),
        f"vcc vcc 0 {vdd:.6g}",
        f"vccl vccl 0 {vdd:.6g}",
        f"vref vref 0 {vdd:.6g}",
        "iref vref iref 100u",
        "irefl vref irefl 100u",
        "vlo lo_source 0 sin(0 0.632 1.52g)",
        "rlo lo_source lo 50",
        *(f"v{name} {name}_source 0 {waveform}" for name, waveform in pins.items()),
        *(f"r{name} {name}_source b{name} 100" for name in pins),
        f"vddd vddd 0 {logic:.6g}",
        "ren vddd en 1k",
        NODESET,
        *(f"v{pin} {pin}_source 0 {{{pin}*{logic:.6g}}}" for pin in TRIM_PINS.values()),
        *(f"r{pin} {pin}_source {pin} 1k" for pin in TRIM_PINS.values()),
        f"xdut vcc 0 lo bbip bbin bbqp bbqn ifp ifn iref vddd en {bits('i')} {bits('q')} islquad",
        "xload ifp ifn irefl vccl 0 ifvga_input",
        *saves,
        ".save " + " ".join([*OUTPUT, *(name for pair in DRAIN_CURRENTS.values() for name in pair)]),
    ]
    includes = [cells, os.path.abspath(TOP), os.path.abspath(KICK)]
    control = [f"tran 2p {stop:.6g} 0 {STEP_LIMIT}", "write transistors.raw"]
    for path in TRIM_PATHS:
        control += [*(f"alterparam {pin}={int(pin == TRIM_PINS[path])}" for pin in TRIM_PINS.values()),
                    "reset", f"tran 2p {trim_stop:.6g} 0 {STEP_LIMIT}", f"write trim_{path}.raw"]
    return bench.deck("islquad model fit, transistors", header, includes, lines, control)


def current(data, name):
    """A device current, as ngspice names it in the raw file."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in data:
            return data[key]
    raise bench.MeasureError(f"the raw file has no vector {name}")


def window_results(time, output, drains, starts):
    """Output phasor and each pair's mean differential drain current, per window."""
    phasors, currents = {}, {}
    try:
        for window, start in zip(WINDOWS, starts):
            phasors[window] = signal.phasor(time, output, start, 4)
            stop = start + 4 / signal.F_IF
            currents[window] = {path: signal.mean_over(time, difference, start, stop) for path, difference in drains.items()}
    except signal.SignalError as error:
        raise bench.MeasureError(str(error)) from None
    return phasors, currents


# Fit

def compress(u, c3, c5):
    return u + c3 * u ** 3 + c5 * u ** 5


def zero_crossing(currents):
    """Input-referred offset: the input at which the pair's differential drain current crosses zero, negated.

    The crossing is read from the polynomial through every level, so that the pair's own curvature
    does not bend it.
    """
    levels = sorted(currents)
    values = [currents[level] for level in levels]
    if len(levels) < 3 or not np.all(np.isfinite(values)):
        raise bench.MeasureError("too few drain current levels for the offset")
    curve = np.polynomial.Polynomial.fit(levels, values, len(levels) - 1)
    roots = curve.roots()
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and abs(root.real) <= 0.5]
    if not inside:
        raise bench.MeasureError("the pair's differential drain current does not cross zero within 0.5 V")
    return -min(inside, key=abs)


def path_fit(response, offset):
    """Complex gain, c3 and c5 of one path from its DC transfer {level: phasor}, on its own direction."""
    odd = {level: (response[level] - response[-level]) / 2 for level in LEVELS}
    if abs(odd[1.0]) == 0:
        raise bench.MeasureError("the path gives no output at 1.0 V")
    direction = odd[1.0] / abs(odd[1.0])
    matrix = np.array([[level,
                        level ** 3 + 3 * level * offset ** 2,
                        level ** 5 + 10 * level ** 3 * offset ** 2 + 5 * level * offset ** 4] for level in LEVELS])
    projected = np.array([(odd[level] / direction).real for level in LEVELS])
    gain, gain_c3, gain_c5 = np.linalg.solve(matrix, projected)
    if gain == 0:
        raise bench.MeasureError("the path's small-signal gain fits to zero")
    return gain * direction, gain_c3 / gain, gain_c5 / gain


def fit(phasors, currents):
    """Model parameters from the window phasors and the pairs' drain currents, keyed by (I, Q) in volts."""
    missing = [window for window in WINDOWS if window not in phasors or window not in currents]
    if missing:
        raise bench.MeasureError(f"no result for windows {missing}")
    found = {}
    for path, axis in (("i", 0), ("q", 1)):
        point = lambda level: (level, 0.0) if axis == 0 else (0.0, level)
        offset = zero_crossing({level: currents[point(level)][path] for level in (0.0, *LEVELS, *(-level for level in LEVELS))})
        response = {sign * level: phasors[point(sign * level)] for level in LEVELS for sign in (1, -1)}
        found[path] = (offset, *path_fit(response, offset))
    (offset_i, gain_i, c3_i, c5_i), (offset_q, gain_q, c3_q, c5_q) = found["i"], found["q"]
    residual = phasors[(0.0, 0.0)] - gain_i * compress(offset_i, c3_i, c5_i) - gain_q * compress(offset_q, c3_q, c5_q)
    turn = math.degrees(np.angle(gain_q / gain_i)) + 90
    return {
        "GAIN_I": abs(gain_i),
        "PHASE_I_DEG": math.degrees(np.angle(gain_i)),
        "GAIN_RATIO": abs(gain_q) / abs(gain_i),
        "QUADRATURE_ERROR_DEG": (turn + 180) % 360 - 180,
        "OFFSET_I": offset_i,
        "OFFSET_Q": offset_q,
        "C3_I": c3_i,
        "C5_I": c5_i,
        "C3_Q": c3_q,
        "C5_Q": c5_q,
        "LEAKAGE_RE": residual.real,
        "LEAKAGE_IM": residual.imag,
    }


def path_gains(parameters):
    """Complex gains of the I and Q paths, from the model's parameters."""
    gain_i = parameters["GAIN_I"] * np.exp(1j * math.radians(parameters["PHASE_I_DEG"]))
    gain_q = gain_i * parameters["GAIN_RATIO"] * np.exp(-1j * math.radians(90 - parameters["QUADRATURE_ERROR_DEG"]))
    return {"i": gain_i, "q": gain_q}


def trim_steps(parameters, zero, coded, code=TRIM_CODE):
    """Input-referred trim step of each path in volts per code, from the zero-input phasor and those at +code.

    Each step is the change of the carrier along its own path's gain, so its sign is the DAC's own.
    """
    gains = path_gains(parameters)
    steps = {}
    for path in TRIM_PATHS:
        if path not in coded:
            raise bench.MeasureError(f"no trim window on {path.upper()}")
        steps[f"TRIM_STEP_{path.upper()}"] = ((coded[path] - zero) / gains[path]).real / code
        if steps[f"TRIM_STEP_{path.upper()}"] == 0:
            raise bench.MeasureError(f"the trim code on {path.upper()} moves no carrier")
    return steps


def response(parameters, level_i, level_q, code_i=0, code_q=0):
    """The model's output phasor at DC baseband and the given trim codes, from its own equations."""
    gains = path_gains(parameters)
    gain_i, gain_q = gains["i"], gains["q"]
    shift_i = code_i * parameters.get("TRIM_STEP_I", 0.0)
    shift_q = code_q * parameters.get("TRIM_STEP_Q", 0.0)
    y_i = compress(level_i + parameters["OFFSET_I"] + shift_i, parameters["C3_I"], parameters["C5_I"])
    y_q = compress(level_q + parameters["OFFSET_Q"] + shift_q, parameters["C3_Q"], parameters["C5_Q"])
    return gain_i * y_i + gain_q * y_q + parameters["LEAKAGE_RE"] + 1j * parameters["LEAKAGE_IM"]


# Model run

def run(command, place, log):
    """Run one tool in the run folder; fail on its exit code or on any error line."""
    try:
        done = subprocess.run(command, cwd=place, capture_output=True, text=True)
    except FileNotFoundError:
        raise bench.MeasureError(f"{command[0]} is not installed") from None
    text = done.stdout + done.stderr
    with open(os.path.join(place, log), "w") as file:
        file.write(text)
    if done.returncode != 0:
        raise bench.MeasureError(f"{command[0]} stopped with code {done.returncode} (see {log})")
    for line in text.splitlines():
        if ERROR.search(line):
            raise bench.MeasureError(f"{command[0]}: {line.strip()}")
    return text


def compile_model(place, parameters):
    """Compile the tone top with the fitted parameters."""
    root = os.getcwd()
    options = [f"-Ptone_tb.{name}={float(parameters[name])!r}" for name in PARAMETERS]
    target = os.path.abspath(os.path.join(place, "tone.vvp"))
    if os.path.exists(target):
        os.remove(target)
    run(["iverilog", "-g2012", *options, "-o", target, os.path.join(root, MODEL), os.path.join(root, TONE_TOP)],
        place, "iverilog.log")
    return target


def echoed(text, parameters):
    """Fail unless the tone top echoes every parameter as given."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "parameter":
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise bench.MeasureError(f"the model run echoes a garbled value: {line.strip()}") from None
    for name in PARAMETERS:
        if name not in found:
            raise bench.MeasureError(f"the model run does not echo {name}")
        if not math.isclose(found[name], parameters[name], rel_tol=1e-12, abs_tol=1e-300):
            raise bench.MeasureError(f"the model ran with {name} = {found[name]!r}, not {parameters[name]!r}")


def read_samples(path, amplitude):
    """Times and outputs of a tone run's samples file; fails on a short, garbled or NaN record."""
    try:
        with open(path) as file:
            lines = file.read().split("\n")
    except OSError as error:
        raise bench.MeasureError(f"no samples file {path}: {error.strerror}") from None
    if lines[0].split() != SAMPLE_HEADER:
        raise bench.MeasureError(f"{path}: the header is not {' '.join(SAMPLE_HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise bench.MeasureError(f"{path}:{number}: a garbled sample") from None
        if len(values) != len(SAMPLE_HEADER):
            raise bench.MeasureError(f"{path}:{number}: {len(values)} fields, {len(SAMPLE_HEADER)} expected")
        rows.append(values)
    table = np.array(rows)
    expected = round(2 * LO_HZ / TONE_HZ)
    if len(table) != expected:
        raise bench.MeasureError(f"{path}: {len(table)} samples, {expected} expected (one tone period)")
    if not np.all(np.isfinite(table)):
        raise bench.MeasureError(f"{path}: a sample is NaN or infinite")
    drive = np.max(np.abs(table[:, 2]))
    if abs(drive - amplitude) > 1e-3 * amplitude:
        raise bench.MeasureError(f"{path}: the I tone peaks at {drive:.4g} V, not {amplitude:.4g} V")
    return table[:, 1], table[:, 4]


def spectrum(time, samples, frequencies):
    """DFT bins (peak phasors) of a sampled record that spans whole periods of every frequency."""
    count = len(samples)
    if count < 2 or len(time) != count:
        raise bench.MeasureError("too few samples for a spectrum")
    step = (time[-1] - time[0]) / (count - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise bench.MeasureError("the samples are not evenly spaced")
    found = {}
    for frequency in frequencies:
        periods = frequency * count * step
        if abs(periods - round(periods)) > 1e-6:
            raise bench.MeasureError(f"the record holds {periods:.6f} periods of {frequency:.6g} Hz, not a whole number")
        found[frequency] = 2 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * time))
    return found


def sidebands(time, samples):
    """Wanted (lower), image, third-order and carrier bins of a tone run."""
    bins = {"wanted": CARRIER_HZ - TONE_HZ, "image": CARRIER_HZ + TONE_HZ,
            "third": CARRIER_HZ + 3 * TONE_HZ, "carrier": CARRIER_HZ}
    found = spectrum(time, samples, bins.values())
    return {name: found[frequency] for name, frequency in bins.items()}


def tone(place, program, amplitude, parameters):
    name = f"tone_{amplitude:.1f}".replace(".", "v")
    samples = os.path.abspath(os.path.join(place, f"{name}.txt"))
    text = run(["vvp", "-n", program, f"+amplitude={amplitude!r}", f"+samples={samples}"], place, f"{name}.log")
    echoed(text, parameters)
    return sidebands(*read_samples(samples, amplitude))


def ratio_db(wanted, other):
    if abs(other) == 0:
        raise bench.MeasureError("a sideband bin is exactly zero")
    return 20 * math.log10(abs(wanted) / abs(other))


# Figures

def figures(parameters, transistor_image, image_run, sideband_run):
    model_image = ratio_db(image_run["wanted"], image_run["image"])
    found = {
        "image_error_db": abs(model_image - transistor_image),
        "model_image_dbc": model_image,
        "transistor_image_dbc": transistor_image,
        "sideband3_dbc": ratio_db(sideband_run["wanted"], sideband_run["third"]),
        "model_out_mv": 1000 * abs(image_run["wanted"]),
        "model_carrier_mv": 1000 * abs(image_run["carrier"]),
        "offset_i_mv": 1000 * parameters["OFFSET_I"],
        "offset_q_mv": 1000 * parameters["OFFSET_Q"],
        "gain_i": parameters["GAIN_I"],
        "gain_ratio_db": 20 * math.log10(parameters["GAIN_RATIO"]),
        "quadrature_deg": parameters["QUADRATURE_ERROR_DEG"],
        "c3_i": parameters["C3_I"],
        "c5_i": parameters["C5_I"],
        "c3_q": parameters["C3_Q"],
        "c5_q": parameters["C5_Q"],
        "leakage_mv": 1000 * abs(parameters["LEAKAGE_RE"] + 1j * parameters["LEAKAGE_IM"]),
        "trim_step_i_mv": 1000 * parameters["TRIM_STEP_I"],
        "trim_step_q_mv": 1000 * parameters["TRIM_STEP_Q"],
    }
    notes = []
    if min(model_image, transistor_image) > NOISE_FLOOR_DBC:
        notes.append(f"image_error_db: both images lie above {NOISE_FLOOR_DBC:.0f} dBc, where simulation noise sets them")
    return found, notes


def measure(place, header, cells):
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise bench.MeasureError("SIGNOFF_VDD is not set")
    for path in (TOP, KICK, MODEL, TONE_TOP, PHASOR_DECK):
        if not os.path.exists(path):
            raise bench.MeasureError(f"{path} is missing (make all builds the bench files)")
    with open(PHASOR_DECK) as file:
        timing = bench.parameters(file.read(), ["window_first", "window_step", "window_settle", "edge", "common"])
    with open(cells) as file:
        cell_text = file.read()
    with open(TOP) as file:
        top_text = file.read()

    # Run the transistors through the windows
    print(f"# model: transistor run, {len(WINDOWS)} baseband windows and {len(TRIM_PATHS)} trim windows", flush=True)
    probe = transistor_deck(header, cells, timing, bench.number(vdd), [])
    saves = netlist.save_lines([cell_text, top_text, probe])
    bench.simulate(place, "transistors", transistor_deck(header, cells, timing, bench.number(vdd), saves))
    data = bench.vectors(place, "transistors.raw")
    time = bench.vector(data, "time")
    output = bench.vector(data, OUTPUT[0]) - bench.vector(data, OUTPUT[1])
    drains = {path: current(data, pair[0]) - current(data, pair[1]) for path, pair in DRAIN_CURRENTS.items()}
    starts = window_starts(timing)
    phasors, currents = window_results(time, output, drains, starts)
    coded = {}
    for path in TRIM_PATHS:
        trimmed = bench.vectors(place, f"trim_{path}.raw")
        difference = bench.vector(trimmed, OUTPUT[0]) - bench.vector(trimmed, OUTPUT[1])
        try:
            coded[path] = signal.phasor(bench.vector(trimmed, "time"), difference, TRIM_START, TRIM_PERIODS)
        except signal.SignalError as error:
            raise bench.MeasureError(str(error)) from None
    p_i = (phasors[(1.0, 0.0)] - phasors[(-1.0, 0.0)]) / 2
    p_q = (phasors[(0.0, 1.0)] - phasors[(0.0, -1.0)]) / 2
    transistor_image = phasor.image_dbc(p_i, p_q)
    worst, where, count = bench.vce_max(data, [cell_text, top_text, probe])

    # Fit and run the model
    print("# model: fit, then the model with 500 kHz tones in Icarus", flush=True)
    parameters = fit(phasors, currents)
    parameters |= trim_steps(parameters, phasors[(0.0, 0.0)], coded)
    program = compile_model(place, parameters)
    image_run = tone(place, program, IMAGE_AMPLITUDE_V, parameters)
    sideband_run = tone(place, program, SIDEBAND_AMPLITUDE_V, parameters)

    found, notes = figures(parameters, transistor_image, image_run, sideband_run)
    found["transistor_out_mv"] = 1000 * abs(phasors[(1.0, 0.0)])
    found["vce_max_v"] = worst
    notes.append(f"largest collector-emitter voltage at {where}, of {count} npn13G2")
    return found, notes


def main():
    return bench.main(lambda place: measure(place, *bench.inputs()), [])


if __name__ == "__main__":
    sys.exit(main())
