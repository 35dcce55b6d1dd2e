"""Serial control chain on the transistors."""

import cmath
import math
import os
import re
import subprocess
import sys

import numpy as np

from . import bench, enable, model, netlist, signal, trim, trim_bench

TOP = "cells/islquad.spice"
KICK = "build/benches/kick.inc"
REGISTER = "rtl/islquad_ctrl.sv"
PROGRAM = "build/chain/islquad_ctrl.vvp"

COMMON_V = 1.5
STEP_CODE = 32
# Writes as (EN, TI, TQ): the zero code, then the step on I
WRITES = [(1, 0, 0), (1, STEP_CODE, 0)]
DIRECT = [("direct_zero", 0, 0), ("direct_step", STEP_CODE, 0)]

# Serial timing: SCLK at 25 MHz, SDI, CSB and RESETN moved on its falling edges
SCLK_PERIOD = 40e-9
INPUT_EDGE = 1e-9
RESET_RELEASE = 10e-9
FIRST_EDGE = 40e-9
FRAME = 16
OUTPUT_EDGE = 0.2e-9

# Windows of the serial run
GAP = 1e-9
SETTLE = 60e-9
PERIODS = trim_bench.WINDOW_PERIODS
STEP_LIMIT = trim_bench.STEP_LIMIT

# Pass limits
RATIO_LIMIT = 0.1
PHASE_LIMIT_DEG = 10.0
PIN_SHARE = 0.1

OUTPUT = trim_bench.OUTPUT
LO_I = enable.LO_I
LO = enable.LO
SUPPLY = enable.SUPPLY
MIRROR = enable.MIRROR
LINES = enable.LINES

# Register outputs in the order of the module's ports, each vector MSB first
PINS = ["en", *(f"ti{bit}" for bit in range(trim.BITS, -1, -1)), *(f"tq{bit}" for bit in range(trim.BITS, -1, -1))]

# Core buffer from a register output to its pin
BUFFER = [
    ".subckt pin_buffer in out vddd",
    "xp1 middle in vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
    "xn1 middle in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u",
    "xp2 out middle vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
    "xn2 out middle 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u",
    ".ends",
]

# d_cosim's words when the register did not load or its ports do not match the bridges
COSIM_FAILED = re.compile(r"^.*(Message: .*(mismatched|failed|cannot)|unable to open).*$", re.I | re.M)


class ChainError(bench.MeasureError):
    pass


def frame(enabled, code_i, code_q):
    """The 16 bits of a write frame, first bit first."""
    return [1, int(bool(enabled)), *trim.pins(code_i), *trim.pins(code_q)]


def pin_levels(enabled, code_i, code_q):
    return dict(zip(PINS, frame(enabled, code_i, code_q)[1:]))


def frame_edges(count):
    """Rising SCLK edges of each frame, sent back to back with one idle period between them."""
    return [[FIRST_EDGE + (index * (FRAME + 1) + bit) * SCLK_PERIOD for bit in range(FRAME)] for index in range(count)]


def waveform(initial, changes, high):
    """PWL text of a logic line from its initial level and its (time, level) changes, each ramp centred on its time."""
    points = [(0.0, initial * high)]
    level = initial
    for time, new in sorted(changes):
        if new == level:
            continue
        if time - INPUT_EDGE / 2 <= points[-1][0]:
            raise ChainError(f"a logic change at {time * 1e9:g} ns comes too close to the one before")
        points += [(time - INPUT_EDGE / 2, level * high), (time + INPUT_EDGE / 2, new * high)]
        level = new
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def stimulus(words):
    """Changes of RESETN, CSB and SDI for the frames, and the count of SCLK pulses."""
    half = SCLK_PERIOD / 2
    csb, sdi = [], []
    for word, edges in zip(words, frame_edges(len(words))):
        if len(word) != FRAME:
            raise ChainError(f"a frame of {len(word)} bits, {FRAME} needed")
        csb += [(edges[0] - half, 0), (edges[-1] + half, 1)]
        sdi += [(edge - half, bit) for edge, bit in zip(edges, word)] + [(edges[-1] + half, 0)]
    return [(RESET_RELEASE, 1)], csb, sdi, len(words) * (FRAME + 1) - 1


def compile_register(root):
    """The register's vvp program for d_cosim, built in a private file and moved into place."""
    target = os.path.join(root, PROGRAM)
    os.makedirs(os.path.dirname(target), exist_ok=True)
    partial = f"{target}.{os.getpid()}"
    commands = partial + ".f"
    # The shim counts VVP ticks in the time unit, so the unit and the precision must be equal
    with open(commands, "w") as file:
        file.write("+timescale+1ns/1ns\n")
    try:
        done = subprocess.run(["iverilog", "-g2012", "-c", commands, "-s", "islquad_ctrl", "-o", partial,
                               os.path.join(root, REGISTER)], capture_output=True, text=True)
    except FileNotFoundError:
        raise ChainError("iverilog is not installed") from None
    finally:
        os.remove(commands)
    if done.returncode != 0 or not os.path.exists(partial):
        raise ChainError(f"iverilog could not build {REGISTER}: {(done.stdout + done.stderr).strip()[:400]}")
    os.replace(partial, target)
    return target


def supplies(vdd):
    return [
        f"vcc vcc 0 {vdd:.6g}",
        f"vccl vccl 0 {vdd:.6g}",
        f"vref vref 0 {vdd:.6g}",
        f"vddd vddd 0 {0.4 * vdd:.6g}",
        # Feed IREF from an hv PMOS mirror, as the enable bench does, because an ideal source drives
        # the open pin far above VCC while the IP is off.
        "iref_in iref_gate 0 100u",
        "xmirin iref_gate iref_gate vref vref sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u",
        "xmirout iref_mirror iref_gate vref vref sg13_hv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u",
        "vimir iref_mirror iref 0",
        "cpin iref 0 2p",
        "irefl vref irefl 100u",
        "vlo lo_source 0 sin(0 0.632 1.52g)",
        "rlo lo_source lo 50",
        f"vbb bb_source 0 {COMMON_V:.6g}",
        *(f"r{pin} bb_source {pin} 100" for pin in ("bbip", "bbin", "bbqp", "bbqn")),
        model.NODESET,
    ]


def direct_pins(vdd, enabled, code_i, code_q):
    """EN and the code pins from .param levels through 1 kohm."""
    logic = 0.4 * vdd
    return [*(f".param {pin}={level}" for pin, level in pin_levels(enabled, code_i, code_q).items()),
            *(f"v{pin} {pin}_source 0 {{{pin}*{logic:.6g}}}" for pin in PINS),
            *(f"r{pin} {pin}_source {pin} 1k" for pin in PINS)]


def serial_pins(vdd, program, words):
    """The register in d_cosim on its serial lines, and a core buffer on VDDD from each output to its pin."""
    logic = 0.4 * vdd
    resetn, csb, sdi, pulses = stimulus(words)
    delay = FIRST_EDGE - INPUT_EDGE / 2
    width = SCLK_PERIOD / 2 - INPUT_EDGE
    bits = " ".join(f"{pin}_bit" for pin in PINS)
    gates = " ".join(f"{pin}_gate" for pin in PINS)
    return [
        *BUFFER,
        f"vresetn resetn 0 {waveform(0, resetn, logic)}",
        f"vcsb csb 0 {waveform(1, csb, logic)}",
        f"vsdi sdi 0 {waveform(0, sdi, logic)}",
        f"vsclk sclk 0 pulse(0 {logic:.6g} {delay:.6g} {INPUT_EDGE:.6g} {INPUT_EDGE:.6g} {width:.6g} {SCLK_PERIOD:.6g} {pulses})",
        "aserial [resetn sclk csb sdi] [resetn_bit sclk_bit csb_bit sdi_bit] serial_input",
        f".model serial_input adc_bridge in_low={logic / 2:.6g} in_high={logic / 2:.6g}",
        f"aregister [resetn_bit sclk_bit csb_bit sdi_bit] [sdo_bit {bits}] islquad_ctrl",
        f'.model islquad_ctrl d_cosim simulation="ivlng" sim_args=["{program}"]',
        f"aoutputs [{bits}] [{gates}] register_output",
        f".model register_output dac_bridge out_low=0 out_high={logic:.6g} out_undef={logic / 2:.6g} "
        f"t_rise={OUTPUT_EDGE:.6g} t_fall={OUTPUT_EDGE:.6g}",
        *(f"xbuffer_{pin} {pin}_gate {pin} vddd pin_buffer" for pin in PINS),
    ]


def circuit(vdd, pins, saves):
    return [
        *supplies(vdd),
        *pins,
        f"xdut vcc 0 lo bbip bbin bbqp bbqn ifp ifn iref vddd {' '.join(PINS)} islquad",
        "xload ifp ifn irefl vccl 0 ifvga_input",
        *saves,
    ]


def direct_control():
    """Each code from its own operating point, with the trim search's window and step limit."""
    stop = trim_bench.WINDOW_START + PERIODS / signal.F_IF + 0.5e-9
    control = []
    for index, (name, code_i, code_q) in enumerate(DIRECT):
        if index:
            control += [*(f"alterparam {pin}={level}" for pin, level in pin_levels(1, code_i, code_q).items()), "reset"]
        control += [f"tran 2p {stop:.6g} 0 {STEP_LIMIT}", f"write {name}.raw"]
    return control


def serial_timing():
    """Both writes, the standby, zero-code and step windows, and the stop time of the serial run."""
    first, second = (edges[-1] for edges in frame_edges(len(WRITES)))
    span = PERIODS / signal.F_IF
    return {
        "first_write": first,
        "second_write": second,
        "standby": (first - GAP - enable.STANDBY_SPAN, first - GAP),
        "zero": (second - GAP - span, second - GAP),
        "step": (second + SETTLE, second + SETTLE + span),
        "stop": second + SETTLE + span + 0.5e-9,
    }


def serial_control(timing):
    return [f"tran 2p {timing['stop']:.9g} 0 {STEP_LIMIT}", "write serial.raw"]


def check_cosim(place, name):
    """Fail where ngspice went on without the register, which it does with only a warning."""
    with open(os.path.join(place, f"{name}.log"), errors="replace") as file:
        found = COSIM_FAILED.search(file.read())
    if found:
        raise ChainError(f"the register in d_cosim: {found.group(0).strip()}")


def window_phasor(data, signals, start):
    time = bench.vector(data, "time")
    value = bench.vector(data, signals[0]) - bench.vector(data, signals[1])
    try:
        return signal.phasor(time, value, start, PERIODS)
    except signal.SignalError as error:
        raise ChainError(str(error)) from None


def checked(name, value):
    try:
        return trim.checked_phasor(name, value)
    except trim.TrimError as error:
        raise ChainError(str(error)) from None


def referred(step, divider):
    """A carrier step turned into the divider's frame.

    Refer each run's step to its own divider, because the serial run's divider may start a whole
    number of LO periods apart from the direct run's, which turns the carrier by 90 degrees each."""
    if divider == 0:
        raise ChainError("the divider's phasor is exactly zero")
    return step * abs(divider) / divider


def step_figures(serial, direct):
    """Ratio and phase of the serial run's carrier step to the direct run's, from (zero, step, divider) phasors of each."""
    names = ("zero", "step", "divider")
    serial = [checked(f"serial {name}", value) for name, value in zip(names, serial)]
    direct = [checked(f"direct {name}", value) for name, value in zip(names, direct)]
    moved = referred(serial[1] - serial[0], serial[2])
    expected = referred(direct[1] - direct[0], direct[2])
    if expected == 0:
        raise ChainError("the direct code step does not move the carrier")
    ratio = moved / expected
    return {
        "chain_step_ratio": abs(ratio),
        "chain_step_phase_deg": math.degrees(cmath.phase(ratio)),
        "chain_step_mv": 1000 * abs(moved),
        "direct_step_mv": 1000 * abs(expected),
    }


def passed(figures):
    return (abs(figures["chain_step_ratio"] - 1) <= RATIO_LIMIT
            and abs(figures["chain_step_phase_deg"]) <= PHASE_LIMIT_DEG
            and figures["standby_before_write_ua"] < 1e6 * enable.DISABLED_A
            and figures["pin_errors"] == 0)


def pin_errors(data, windows, expected, high):
    """Pins whose mean level over a window lies more than PIN_SHARE of the logic level from the written bit."""
    time = bench.vector(data, "time")
    errors = []
    for (start, stop), levels in zip(windows, expected):
        for pin, level in levels.items():
            try:
                found = signal.mean_over(time, bench.vector(data, f"v({pin})"), start, stop)
            except signal.SignalError as error:
                raise ChainError(str(error)) from None
            if abs(found - level * high) > PIN_SHARE * high:
                errors.append(f"{pin.upper()} at {found:.3f} V from {start * 1e9:.0f} ns, written {level}")
    return errors


def enable_delay(data, timing):
    """Time from the first write until the divider counts and every bias line holds, judged as the enable bench does."""
    time = bench.vector(data, "time")
    end = timing["zero"][1]
    settled = (end - enable.SETTLED_PERIODS / signal.F_IF, end)
    lo_i = bench.vector(data, LO_I[0]) - bench.vector(data, LO_I[1])
    delays = [enable.counting_settle(time, bench.vector(data, LO), lo_i, timing["first_write"], end)]
    delays += [enable.line_settle(time, bench.vector(data, line), timing["first_write"], settled)[0]
               for line in LINES.values()]
    return max(delays)


def serial_results(place, logic):
    """Phasors, standby current, step settling, enable time and pin errors of the serial run."""
    timing = serial_timing()
    data = bench.vectors(place, "serial.raw")
    time = bench.vector(data, "time")
    if time[-1] < timing["stop"] * (1 - 1e-6):
        raise ChainError(f"the serial run ended at {time[-1] * 1e9:.1f} ns, before {timing['stop'] * 1e9:.1f} ns")
    span = PERIODS / signal.F_IF
    zero = window_phasor(data, OUTPUT, timing["zero"][0])
    step = window_phasor(data, OUTPUT, timing["step"][0])
    earlier = window_phasor(data, OUTPUT, timing["step"][0] - span)
    divider = window_phasor(data, LO_I, timing["step"][0])
    if step == zero:
        raise ChainError("the carrier did not move at the second write")
    result = {
        "standby_before_write_ua": 1e6 * enable.standby_current(time, bench.vector(data, SUPPLY), bench.vector(data, MIRROR),
                                                                *timing["standby"]),
        "enable_after_write_ns": 1e9 * enable_delay(data, timing),
        "step_settle_pct": 100 * abs((step - earlier) / (step - zero)),
    }
    expected = [pin_levels(0, 0, 0), pin_levels(*WRITES[0]), pin_levels(*WRITES[1])]
    errors = pin_errors(data, [timing["standby"], timing["zero"], timing["step"]], expected, logic)
    return (zero, step, divider), result, errors, data


def evaluate(place, logic, texts):
    """Figures of both sessions' raw files in the run folder."""
    direct_runs = [bench.vectors(place, f"{name}.raw") for name, *_ in DIRECT]
    start = trim_bench.WINDOW_START
    direct = (window_phasor(direct_runs[0], OUTPUT, start), window_phasor(direct_runs[1], OUTPUT, start),
              window_phasor(direct_runs[1], LO_I, start))
    serial, result, errors, data = serial_results(place, logic)
    result = step_figures(serial, direct) | result
    result["pin_errors"] = len(errors)
    worst, where, count = -np.inf, None, 0
    for run in [*direct_runs, data]:
        vce, device, count = bench.vce_max(run, texts)
        if vce > worst:
            worst, where = vce, device
    result["vce_max_v"] = worst
    result["chain_pass"] = int(passed(result))
    return result, errors + [f"largest collector-emitter voltage at {where}, of {count} npn13G2"]


def measure(place, header, cells):
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise ChainError("SIGNOFF_VDD is not set")
    vdd = bench.number(vdd)
    for path in (TOP, KICK, REGISTER):
        if not os.path.exists(path):
            raise ChainError(f"{path} is missing (make all builds the bench files)")
    with open(cells) as file:
        cell_text = file.read()
    with open(TOP) as file:
        top_text = file.read()
    includes = [cells, os.path.abspath(TOP), os.path.abspath(KICK)]

    # Build the register
    print(f"# chain: building {PROGRAM} from {REGISTER}", flush=True)
    program = compile_register(os.getcwd())

    # Drive the pins directly at both codes
    print(f"# chain: direct runs at codes (0, 0) and ({STEP_CODE}, 0)", flush=True)
    probe = bench.deck("islquad chain, direct", header, includes, circuit(vdd, direct_pins(vdd, *WRITES[0]), []), [])
    texts = [cell_text, top_text, probe]
    saves = netlist.save_lines(texts)
    lines = circuit(vdd, direct_pins(vdd, *WRITES[0]), saves + [".save " + " ".join([*OUTPUT, *LO_I])])
    bench.simulate(place, "direct", bench.deck("islquad chain, direct", header, includes, lines, direct_control()))

    # Write both frames through the register
    timing = serial_timing()
    print(f"# chain: serial run to {timing['stop'] * 1e9:.0f} ns, writes at {timing['first_write'] * 1e9:.0f} "
          f"and {timing['second_write'] * 1e9:.0f} ns", flush=True)
    kept = [".save " + " ".join([*OUTPUT, *LO_I, LO, SUPPLY, MIRROR, *LINES.values()]),
            ".save " + " ".join(f"v({pin})" for pin in PINS)]
    lines = circuit(vdd, serial_pins(vdd, program, [frame(*write) for write in WRITES]), saves + kept)
    bench.simulate(place, "serial", bench.deck("islquad chain, serial", header, includes, lines, serial_control(timing)))
    check_cosim(place, "serial")

    # Compare the carrier steps
    print("# chain: comparing the carrier steps", flush=True)
    return evaluate(place, 0.4 * vdd, texts)


def main():
    return bench.main(lambda place: measure(place, *bench.inputs()), [])


if __name__ == "__main__":
    sys.exit(main())
