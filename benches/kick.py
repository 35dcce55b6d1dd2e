"""Start-up noise for the divider's benches."""

import sys

import numpy as np

# Noise density of a latch output at tt from .noise (5.5 nV/rtHz on 371 ohm, 15 pA/rtHz), over the
# 50 GHz that 10 ps samples carry: 3.4 uA rms. ngspice breaks its time step at every sample of a
# noise source, and continuous noise took about two thirds of the supply-ramp run, so the noise comes
# in 1 ns bursts every 20 ns. A started counter regenerates on its own between bursts.
SEED = 1
SAMPLE_S = 10e-12
RMS_A = 3.4e-6
BURST_S = 1e-9
PERIOD_S = 20e-9
LENGTH_S = 1.1e-6
NODE = "xdut.xdiv.m1p"


def points(seed=SEED, length=LENGTH_S):
    """(time, current) corners of the bursts: seeded Gaussian samples every 10 ps, zero between bursts."""
    generator = np.random.default_rng(seed)
    corners = []
    per_burst = round(BURST_S / SAMPLE_S)
    for start in np.arange(0.0, length, PERIOD_S):
        values = generator.normal(0.0, RMS_A, per_burst)
        values[0] = values[-1] = 0.0
        corners += [(start + index * SAMPLE_S, value) for index, value in enumerate(values)]
    return corners


def deck_lines(corners, node=NODE):
    """The current source as a PWL, ten corners a continuation line."""
    words = [f"{time:.6g} {value:.4g}" for time, value in corners]
    lines = [f"ikick 0 {node} pwl("]
    for index in range(0, len(words), 10):
        lines.append("+ " + " ".join(words[index:index + 10]))
    lines[-1] += ")"
    return lines


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 benches/kick.py OUTPUT [NODE]", file=sys.stderr)
        return 2
    header = ["* Start-up noise at one latch output, written by benches/kick.py; do not edit"]
    corners = points()
    with open(arguments[0], "w") as file:
        file.write("\n".join(header + deck_lines(corners, *arguments[1:])) + "\n")
    print(f"wrote {arguments[0]}: {len(corners)} corners up to {corners[-1][0] * 1e9:.0f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
