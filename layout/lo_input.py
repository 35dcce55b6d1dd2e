# LO input layout

import sys

from draw import hwire, label, layout, npn, pcell, place, pya, rect, vias, vwire, write

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lo_input.gds"

# Stages from the bottom up, each at the y of its tails' Activ (um), with its pair 5 um higher
STAGES = {"input": 0.0, "first": 25.6, "second": 47.4, "followers": 69.2}
LOADS = {"input": 7.43, "first": 3.58, "second": 3.58}
PAIR = 6.5                # each pair at x = -6.5 and +6.5, mirrored about x = 0
TAIL = 18.5               # tail halves and follower tails centred at x = -18.5 and +18.5
EDGE = 26.0               # right end of the stages' rails
SPINES = {"GND": -28.0, "VCC": -30.0, "VBND": -32.0}
TOP = 81.5
BOTTOM = -10.0


def top_via(cell, x, y):
    """TopVia1 from Metal5 up to TopMetal1, on pads that the kit's enclosures allow."""
    rect(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect(cell, "M5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    rect(cell, "TM1", x - 0.9, y - 0.9, x + 0.9, y + 0.9)


def collector(cell, x, y, top):
    rect(cell, "M1", x - 0.5, y + 1.02, x + 0.5, top)


def base(cell, x, y, bottom):
    rect(cell, "M1", x - 0.5, bottom, x + 0.5, y - 1.01)


def resistor(cell, x, y, width, length):
    """rppd with its body centred on x, from y to y + length; heads 0.13 to 0.43 um beyond."""
    place(cell, pcell("rppd", w=f"{width}u", l=f"{length}u"), x - width / 2, y)


def lying_resistor(cell, x, y, width, length):
    """rppd turned on its side, its body from x to x + length and centred on y; heads 0.13 to 0.43 um beyond."""
    place(cell, pcell("rppd", w=f"{width}u", l=f"{length}u"), x + length, y - width / 2, pya.DTrans.R90)


def nmos(cell, x, y, fingers=10):
    """nmosHV of 10 um fingers centred on x, Activ from y up: gates joined below, drains on a Metal2
    strap at y + 9.6, sources on one at y + 0.4 and down to the ground rail. Returns the drain strap's ends."""
    device = pcell("nmosHV", w=f"{10 * fingers}u", l="1u", ng=fingers)
    active = fingers * 1.38 + 0.3
    left = x - active / 2
    place(cell, device, left, y)

    # join the gates under the fingers, which the PCell leaves uncontacted
    gates = [left + 0.34 + 1.38 * i for i in range(fingers)]
    rect(cell, "GatPoly", gates[0], y - 0.68, gates[-1] + 1.0, y - 0.18)
    for g in gates:
        for cx in (g + 0.25, g + 0.75):
            rect(cell, "Cont", cx - 0.08, y - 0.51, cx + 0.08, y - 0.35)

    # strap drains on top, sources at the bottom
    columns = [left + 0.15 + 1.38 * i for i in range(fingers + 1)]
    for i, cx in enumerate(columns):
        vias(cell, cx, y + 9.6 if i % 2 else y + 0.4, 1, 2, 0.4, 0.4)
    hwire(cell, "M2", columns[1], columns[-2], y + 9.6)
    hwire(cell, "M2", columns[0], columns[-1], y + 0.4)
    for cx in columns[::2]:
        vwire(cell, "M2", cx, y + 0.4, y - 2.6)
    return columns[1], columns[-2]


top = layout.create_cell("lo_input")
ground_rails, vcc_rails = [], []


def rails(y, vcc, right=EDGE):
    """Ground rail with its substrate ties under a stage, the VBND gate line, and the VCC rail at vcc."""
    # ground rail, tied to the substrate along its length
    rect(top, "M1", SPINES["GND"] - 0.6, y - 4.0, right, y - 2.0)
    rect(top, "M2", SPINES["GND"] - 0.6, y - 4.0, right, y - 2.0)
    for x in range(-26, int(right) - 1, 4):
        vias(top, x + 0.5, y - 3.0, 1, 2, 1.2, 0.6)
    tap = pcell("ptap1", w="16u", l="1u")
    for x in range(-26, int(right) - 15, 18):
        place(top, tap, x, y - 3.5)
    vias(top, SPINES["GND"], y - 3.0, 2, 3, 0.6, 1.2)

    # gate line
    rect(top, "M1", SPINES["VBND"] - 0.3, y - 0.6, right - 0.2, y - 0.26)
    vias(top, SPINES["VBND"], y - 0.43, 1, 3)

    # VCC rail
    rect(top, "M1", SPINES["VCC"] - 0.6, vcc, EDGE, vcc + 1.2)
    rect(top, "M2", SPINES["VCC"] - 0.6, vcc, EDGE, vcc + 1.2)
    for x in range(-26, int(EDGE) - 1, 4):
        vias(top, x + 0.5, vcc + 0.6, 1, 2, 1.2, 0.6)
    vias(top, SPINES["VCC"], vcc + 0.6, 2, 3, 0.6, 1.2)
    ground_rails.append(y - 3.0)
    vcc_rails.append(vcc + 0.6)


def pair(y):
    """Two npn13G2 at +-PAIR with their emitters joined, over two tail halves joined on Metal2."""
    for side in (-1, 1):
        place(top, npn, side * PAIR, y + 5.0)
        inner = min(nmos(top, side * TAIL, y), key=abs)
    hwire(top, "M2", -PAIR, PAIR, y + 5.0)
    hwire(top, "M2", -inner, inner, y + 9.6)


def loads(y, length, sides=(-1, 1)):
    """Load resistors above the pair from y + 11.6 to the VCC rail, each with its collector riser foot."""
    for side in sides:
        x = side * PAIR
        resistor(top, x, y + 11.6, 4, length)
        collector(top, x, y + 5.0, y + 11.4)
        vias(top, x, y + 10.6, 1, 3)
    return y + 11.6 + length + 0.1


def bases(y, high=3):
    for side in (-1, 1):
        base(top, side * PAIR, y + 5.0, y + 2.7)
        vias(top, side * PAIR, y + 3.0, 1, high)


# Input pair. The LO-side device (xqp, right) has its collector on VCC and the unused side (xqn,
# left) its 500 ohm load, which the reference resistor over xqp mirrors. Each later stage puts the
# device that takes the left output on the left, so every output rises straight into the next
# stage and CKP leaves on the left.
y = STAGES["input"]
pair(y)
resistor(top, -PAIR, y + 11.6, 4, LOADS["input"])
collector(top, -PAIR, y + 5.0, y + 11.4)
vias(top, -PAIR, y + 10.6, 1, 3)
resistor(top, PAIR, y + 11.6, 4, LOADS["input"])
rect(top, "M1", PAIR - 0.5, y + 10.3, PAIR + 0.5, y + 11.4)
vias(top, PAIR, y + 10.6, 1, 3)
vcc = y + 11.6 + LOADS["input"] + 0.1
rails(y, vcc, 42.0)

# join the emitters to the tail halves
vwire(top, "M2", 0, y + 5.0, y + 9.6)

# take the LO-side collector round the reference resistor to VCC
collector(top, PAIR, y + 5.0, y + 8.1)
rect(top, "M1", PAIR - 0.5, y + 7.5, 10.3, y + 8.1)
rect(top, "M1", 9.7, y + 7.5, 10.3, vcc + 0.6)

# feed the reference resistor from its own tail
nmos(top, 34.1, y)
vias(top, 34.1, y + 9.6, 2, 3)
vwire(top, "M3", 34.1, y + 9.6, y + 13.0)
hwire(top, "M3", PAIR, 34.1, y + 13.0)
bases(y, 4)

# First limiting stage, with its tail behind 500 ohm at the centre
y = STAGES["first"]
pair(y)
resistor(top, 0, y + 1.89, 4, 7.43)
vwire(top, "M2", 0, y + 5.0, y + 1.61)
vias(top, 0, y + 1.61, 1, 2, 0.6, 0.4)
vias(top, 0, y + 9.6, 1, 2, 0.6, 0.4)
vcc = loads(y, LOADS["first"])
rails(y, vcc)
bases(y)

# Second limiting stage
y = STAGES["second"]
pair(y)
vwire(top, "M2", 0, y + 5.0, y + 9.6)
vcc = loads(y, LOADS["second"])
rails(y, vcc)
bases(y)

# Clock followers, each on its own tail, their emitters out to CKP and CKN
y = STAGES["followers"]
vcc = y + 10.5
rails(y, vcc)
for side in (-1, 1):
    x = side * PAIR
    place(top, npn, x, y + 5.0)
    collector(top, x, y + 5.0, vcc + 0.1)
    inner = min(nmos(top, side * TAIL, y), key=abs)
    vwire(top, "M2", inner, y + 5.0, y + 9.6)
    hwire(top, "M2", inner, side * 1.0, y + 5.0)
    vias(top, side * 1.0, y + 5.0, 2, 3)
    vwire(top, "M3", side * 1.0, y + 5.0, TOP - 0.3)
bases(y)

# Carry each stage's outputs straight up into the next stage's bases
for lower, upper in (("input", "first"), ("first", "second"), ("second", "followers")):
    for side in (-1, 1):
        vwire(top, "M3", side * PAIR, STAGES[lower] + 10.6, STAGES[upper] + 3.0)

# Join the rails and the gate lines on spines at the left
vwire(top, "M3", SPINES["GND"], min(ground_rails), max(ground_rails), 1.0)
vwire(top, "M3", SPINES["VCC"], min(vcc_rails), max(vcc_rails), 1.0)
vwire(top, "M3", SPINES["VBND"], BOTTOM + 0.3, STAGES["followers"] - 0.43)

# Bias the bases from VBLO through resistors lying under the input pair
ends = []
for side, width, length in ((-1, 2, 5.9), (1, 1, 15.1)):
    inner = side * (PAIR + 0.28)
    lying_resistor(top, inner if side > 0 else inner - length, -7.0, width, length)
    vias(top, side * PAIR, -7.0, 1, 3, 0.3, 1.0)
    vwire(top, "M3", side * PAIR, -7.0, STAGES["input"] + 3.0)

    # widen the VBLO head outward, away from the body
    outer = side * (PAIR + 0.56 + length + 0.15)
    rect(top, "M1", outer - 0.3, -9.7, outer + 0.3, -6.6)
    vias(top, outer, -9.4, 1, 2)
    ends.append(outer)
hwire(top, "M2", ends[0], ends[1], -9.4)

# Ground the unused base through 10 pF beside it, in two halves because the kit allows at most
# 5625 um2 in one MIM
half = pcell("cmim", w="40.8u", l="81.6u")
for x in (-118.6, -75.8):
    place(top, half, x, -8.6)
rect(top, "M5", -77.4, -9.2, -76.2, 73.6)
rect(top, "TM1", -117.0, 2.1, -30.1, 3.9)
top_via(top, -31.0, 3.0)
vias(top, -31.0, 3.0, 4, 5)
hwire(top, "M4", -31.0, -PAIR, 3.0)
for y in (30.0, 60.0):
    rect(top, "M5", -34.6, y - 0.5, SPINES["GND"], y + 0.5)
    vias(top, SPINES["GND"], y, 3, 5)

# Couple the LO through 2 pF, right of the limiting stages
place(top, pcell("cmim", w="36.5u", l="36.5u"), 29.5, 24.5)
hwire(top, "M4", PAIR, 27.5, 3.0)
vwire(top, "M4", 27.5, 3.0, 24.6)
rect(top, "M5", 27.2, 24.3, 29.2, 24.9)
vias(top, 27.5, 24.6, 4, 5)

# Terminate the LO pin in 50 ohm to the input stage's ground rail
resistor(top, 58.0, 10.0, 10, 1.65)
rect(top, "M1", 57.5, -3.5, 58.5, 9.8)
rect(top, "M2", 42.0, -4.0, 59.0, -2.0)
rect(top, "M1", 42.0, -4.0, 59.0, -2.0)
vias(top, 50.0, -3.0, 1, 2, 1.2, 0.6)
vias(top, 56.0, -3.0, 1, 2, 1.2, 0.6)
rect(top, "M1", 57.5, 11.9, 58.5, 13.3)
vias(top, 58.0, 13.0, 1, 3)
vwire(top, "M3", 58.0, 13.0, 17.0)
rect(top, "TM1", 56.0, 16.0, 60.0, 26.0)
top_via(top, 58.0, 17.0)
vias(top, 58.0, 17.0, 3, 5)
hwire(top, "M3", 58.0, 66.3, 17.0)

# Label the ports
for text, name, x, y in (("VCC", "M1.text", -20.0, max(vcc_rails)),
                         ("GND", "M1.text", -20.0, min(ground_rails)),
                         ("VBND", "M3.text", SPINES["VBND"], BOTTOM + 0.3), ("VBLO", "M2.text", 0.0, -9.4),
                         ("LO", "M3.text", 66.3, 17.0), ("CKP", "M3.text", -1.0, TOP - 0.3),
                         ("CKN", "M3.text", 1.0, TOP - 0.3)):
    label(top, name, text, x, y)

write(OUTPUT)
