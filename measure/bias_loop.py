"""Loop gain, step response and tail currents of the bias reference loop."""

import os
import sys

import numpy as np

from . import bench, loop, netlist

CIRCUIT = "benches/bias_loop.inc"
SWEEP = "dec 100 1k 10g"
STOP = 400e-9
OFFSET_LIMIT_V = 0.01

FOLLOWER = "xmhelp"
PIN = "iref"
REFERENCE = "refi"
PROBE = f"v(xbias.{REFERENCE})"
FOLLOWER_GATE = "follower_gate"
RAILS = {"0", "gnd", "vcc"}


def subcircuit(text, name):
    """Ports and instance lines of one subcircuit, as ngspice reads them."""
    body, ports = None, None
    for line in netlist.logical_lines(text):
        words = line.split()
        if words[0] == ".subckt" and words[1] == name:
            ports, body = words[2:], []
        elif words[0] == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            body.append(words)
    raise bench.MeasureError(f"the netlist holds no complete subcircuit {name}")


def open_copy(text, cell="bias", opened="bias_open"):
    """The cell with its follower's gate taken off the reference node onto a new last port.

    A replica of the follower, with a copy of every device that loads its source alone, keeps the
    follower's gate on the reference node, so that the reference node keeps its load. The reference
    device's gate, which also hangs on the follower's source, is left off the replica.
    """
    ports, body = subcircuit(text, cell)
    followers = [words for words in body if words[0] == FOLLOWER]
    if len(followers) != 1:
        raise bench.MeasureError(f"{cell} holds {len(followers)} instances {FOLLOWER}, one expected")
    follower = followers[0]
    if len(follower) < 6 or follower[2] != REFERENCE:
        raise bench.MeasureError(f"{FOLLOWER} does not have its gate on {REFERENCE}")
    source = follower[3]
    replica = f"{source}_replica"
    lines = [f".subckt {opened} {' '.join(ports)} {FOLLOWER_GATE}"]
    copies = []
    for words in body:
        if words is follower:
            lines.append(" ".join([words[0], words[1], FOLLOWER_GATE, *words[3:]]))
            copies.append(" ".join([f"{words[0]}_replica", words[1], words[2], replica, *words[4:]]))
            continue
        lines.append(" ".join(words))
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        if source in nodes and set(nodes) <= RAILS | {source}:
            copies.append(" ".join([f"{words[0]}_replica", *(replica if node == source else node for node in nodes), *words[len(nodes) + 1:]]))
    if len(copies) < 2:
        raise bench.MeasureError(f"nothing but the follower loads {source}, so the replica would have no load")
    return "\n".join(lines + copies + [f".ends {opened}"]) + "\n"


def operating_point(path):
    names, table = loop.read_table(path)
    if len(table) != 1:
        raise bench.MeasureError(f"{path}: {len(table)} rows, one expected")
    return dict(zip(names, table[0]))


def measure(place, header, cells):
    circuit = os.path.abspath(CIRCUIT)
    with open(circuit) as file:
        step_at = bench.parameters(file.read(), ["step_at"])["step_at"]
    with open(cells) as file:
        text = file.read()
    opened = os.path.join(place, "bias_open.spice")
    with open(opened, "w") as file:
        file.write(open_copy(text))

    # Close the loop: operating point, tail currents, reference step
    print("# bias_loop: closed loop, operating point and reference step", flush=True)
    bench.simulate(place, "closed", bench.deck("Bias loop closed", header, [cells, circuit],
                                               [f"xbias {PIN} vbnd vbnm vqb vblo vccbb vcc 0 en bias"],
                                               ["op", f"wrdata closed_op.txt {PROBE} v({PIN}) v(vbnd) v(vbnm) i(vlotail) i(vmixtail)",
                                                f"tran 10p {STOP:g} 0 20p", "wrdata step.txt v(xbias.core)"]))
    closed = operating_point(os.path.join(place, "closed_op.txt"))

    # Break the loop at the follower's gate, driven at the closed loop's own level
    print("# bias_loop: loop broken at the follower's gate, ac sweep", flush=True)
    bench.simulate(place, "open", bench.deck("Bias loop broken at the follower gate", header, [cells, opened, circuit],
                                             [f"xbias {PIN} vbnd vbnm vqb vblo vccbb vcc 0 en {FOLLOWER_GATE} bias_open",
                                              f"vtest {FOLLOWER_GATE} 0 dc {closed[PROBE]:.10e} ac 1"],
                                             ["op", f"wrdata open_op.txt {PROBE}", f"ac {SWEEP}",
                                              f"let loop_gain = -{PROBE}/v({FOLLOWER_GATE})", "wrdata loop.txt loop_gain"]))
    offset = operating_point(os.path.join(place, "open_op.txt"))[PROBE] - closed[PROBE]
    if abs(offset) > OFFSET_LIMIT_V:
        raise bench.MeasureError(f"the broken loop sits {1000 * offset:.1f} mV off the closed loop's reference level")

    frequency, gain = loop.read_loop(os.path.join(place, "loop.txt"))
    phase_margin, crossover = loop.margin(frequency, gain)
    time, core = loop.read_step(os.path.join(place, "step.txt"), "v(xbias.core)")
    figures = {
        "phase_margin_deg": phase_margin,
        "crossover_mhz": crossover / 1e6,
        "loop_gain_db": 20 * np.log10(abs(gain[0])),
        "step_overshoot_pct": loop.overshoot(time, core, step_at),
        "lo_tail_ma": -1000 * closed["i(vlotail)"],
        "mixer_tail_ua": -1e6 * closed["i(vmixtail)"],
        "iref_v": closed[f"v({PIN})"],
        "vbnd_v": closed["v(vbnd)"],
        "vbnm_v": closed["v(vbnm)"],
    }
    return figures, [f"broken loop {1e6 * offset:.1f} uV off the closed loop's reference level"]


def main():
    return bench.main(lambda place: measure(place, *bench.inputs()), [])


if __name__ == "__main__":
    sys.exit(main())
