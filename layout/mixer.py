# Mixer layout

import sys

from draw import hwire, label, layout, npn, pcell, place, pya, rect, vias, vwire, write

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer.gds"

# Rows (y of device edges, um)
Y_GND = (-2.4, -1.0)
Y_TAIL = 0.0              # bottom of the tail Activ, 100 um fingers above it
Y_DEGENERATION = 103.4    # centre line of the degeneration resistor
Y_PAIR = 111.0            # bottom of the pair Activ, 25 um fingers above it
Y_QUAD = 143.5
Y_CAPS = 156.0            # bottom of the three MIM plates
Y_SHIFT = 196.0           # bottom of the level-shift resistor bodies, above the VCC rail
Y_VCC = (189.0, 190.5)
HALF_WIDTH = 117.0

# Pair and tail nets inside the fingers
PAIR_RAILS = {"dp": Y_PAIR + 24.5, "dn": Y_PAIR + 23.5, "sp": Y_PAIR + 0.5, "sn": Y_PAIR + 1.5}
GATE_RAILS = {"gp": Y_PAIR - 1.7, "gn": Y_PAIR - 2.6}
TAIL_RAILS = {"sp": Y_TAIL + 99.5, "sn": Y_TAIL + 98.5}

# Quad tracks above the four npn13G2
QUAD_TRACKS = {"outp": Y_QUAD + 5.0, "outn": Y_QUAD + 6.4, "shield": Y_QUAD + 7.8, "qbp": Y_QUAD + 9.2, "qbn": Y_QUAD + 10.6}


def top_via(cell, x, y):
    """TopMetal1 down to Metal4 through an island of Metal5, 2 um square."""
    rect(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect(cell, "TM1", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    rect(cell, "M5", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    vias(cell, x, y, 4, 5, 1.2, 1.2)


top = layout.create_cell("mixer")


def nmos(x, y, width, length, fingers, pitch):
    """nmosHV with its Activ from (x, y); returns the x of each source or drain column."""
    place(top, pcell("nmosHV", w=f"{width}u", l=f"{length}u", ng=fingers), x, y)
    return [x + 0.15 + pitch * i for i in range(fingers + 1)]


def gate_bar(x, y, length, fingers, pitch, below):
    """Poly bar joining the gates above or below the fingers, contacted to Metal1; returns the Metal1 box."""
    gates = [x + 0.34 + pitch * i for i in range(fingers)]
    inner, outer = (y - 0.18, y - 0.68) if below else (y + 0.18, y + 0.68)
    rect(top, "GatPoly", gates[0], inner, gates[-1] + length, outer)
    middle = (inner + outer) / 2
    for g in gates:
        centre = g + length / 2
        rect(top, "Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
    box = (gates[0], middle - 0.17, gates[-1] + length, middle + 0.17)
    rect(top, "M1", *box)
    return box


def tap(x, y, width, length):
    place(top, pcell("ptap1", w=f"{width}u", l=f"{length}u"), x, y)


def resistor(x, y, width, length, orientation=pya.DTrans.R0):
    """rppd with its body from (x, y), heads 0.13 to 0.43 um beyond its two ends."""
    place(top, pcell("rppd", w=f"{width}u", l=f"{length}u"), x, y, orientation)


# Tail row
# The twelve VBNM units alternate P N N P three times, so both sides' centroids sit on the row's
# centre and a linear gradient of threshold or length along the row gives both sides the same
# current. A ptap1 column stands between every two units (latch-up distance), and a two-finger
# dummy closes each end.
TAIL_PITCH = 2.38
TAIL_UNIT = 6 * TAIL_PITCH + 0.3
DUMMY = 2 * TAIL_PITCH + 0.3
GAP = 0.8
order = ["dummy"] + ["sp", "sn", "sn", "sp"] * 3 + ["dummy"]
widths = [DUMMY if side == "dummy" else TAIL_UNIT for side in order]
row = sum(widths) + (len(order) + 1) * (1.0 + 2 * GAP)
x = -row / 2
tail_gates = []
for index, (side, width) in enumerate(zip(order, widths)):
    tap(x, Y_TAIL, 1.0, 100)
    rect(top, "M1", x + 0.08, Y_GND[1], x + 0.92, Y_TAIL + 1)
    x += 1.0 + GAP
    fingers = 2 if side == "dummy" else 6
    columns = nmos(x, Y_TAIL, 100 * fingers, 2, fingers, TAIL_PITCH)
    gate = gate_bar(x, Y_TAIL + 100, 2, fingers, TAIL_PITCH, below=False)
    if side == "dummy":
        # tie every terminal of the dummy to GND, the gate through the outer tap column
        for cx in columns:
            rect(top, "M1", cx - 0.08, Y_GND[1], cx + 0.08, Y_TAIL + 1)
        tie = x - GAP - 0.5 if index == 0 else x + width + GAP + 0.5
        rect(top, "M1", min(gate[0], tie - 0.42), gate[1], max(gate[2], tie + 0.42), gate[3])
        rect(top, "M1", tie - 0.42, Y_TAIL + 99, tie + 0.42, gate[3])
    else:
        # drop the sources into the GND rail, lift the drains onto their rail
        for i, cx in enumerate(columns):
            if i % 2 == 0:
                rect(top, "M1", cx - 0.08, Y_GND[1], cx + 0.08, Y_TAIL + 1)
            else:
                vias(top, cx, TAIL_RAILS[side], 1, 2, 0.4, 0.4)
        tail_gates.append(gate)
    x += width + GAP
tap(x, Y_TAIL, 1.0, 100)
rect(top, "M1", x + 0.08, Y_GND[1], x + 0.92, Y_TAIL + 1)

# join the unit gates into VBNM and the drains into their rails
rect(top, "M1", tail_gates[0][0], tail_gates[0][1], tail_gates[-1][2], tail_gates[0][3])
for net, y in TAIL_RAILS.items():
    hwire(top, "M2", tail_gates[0][0], tail_gates[-1][2], y)

# Pair row
# Both devices are split into two-finger units in the order A B B A, sixteen times over, so that
# each has its centroid on the row's centre (linear gradients cancel) and every unit has the same
# neighbours. A shorted two-finger dummy stands at each end.
PAIR_PITCH = 0.98
PAIR_UNIT = 2 * PAIR_PITCH + 0.3
PAIR_STEP = PAIR_UNIT + 0.44
units = ["dummy"] + ["a", "b", "b", "a"] * 16 + ["dummy"]
x0 = -(len(units) * PAIR_STEP - 0.44) / 2
for index, kind in enumerate(units):
    x = x0 + index * PAIR_STEP
    columns = nmos(x, Y_PAIR, 50, 0.6, 2, PAIR_PITCH)
    gate = gate_bar(x, Y_PAIR, 0.6, 2, PAIR_PITCH, below=True)
    centre = x + PAIR_UNIT / 2
    if kind == "dummy":
        # short the dummy to the taps above and below
        rect(top, "M1", x, Y_PAIR + 24.6, x + PAIR_UNIT, Y_PAIR + 26.5)
        rect(top, "M1", gate[0], Y_PAIR - 4.0, gate[2], gate[3])
        continue
    drain, source, gate_net = ("dp", "sp", "gp") if kind == "a" else ("dn", "sn", "gn")
    vias(top, columns[1], PAIR_RAILS[drain], 1, 2, 0.4, 0.4)
    for cx in (columns[0], columns[2]):
        vias(top, cx, PAIR_RAILS[source], 1, 2, 0.4, 0.4)
    rect(top, "M1", centre - 0.3, GATE_RAILS[gate_net] - 0.2, centre + 0.3, gate[3])
    vias(top, centre, GATE_RAILS[gate_net], 1, 2, 0.6, 0.4)
PAIR_EDGE = -x0
first, last = x0 + PAIR_STEP, x0 + (len(units) - 2) * PAIR_STEP + PAIR_UNIT
for net in ("dp", "dn", "sp", "sn"):
    hwire(top, "M2", first, last, PAIR_RAILS[net])

# tap the pair above and below, and join both tap rows to GND at the ends
for y in (Y_PAIR - 4.6, Y_PAIR + 26.0):
    tap(-PAIR_EDGE, y, 2 * PAIR_EDGE, 1.0)
for side in (-1, 1):
    x = side * (PAIR_EDGE + 2.0)
    rect(top, "M1", x - 0.5, Y_PAIR - 4.6, x + 0.5, Y_PAIR + 27.0)
    rect(top, "M1", side * (PAIR_EDGE - 0.6), Y_PAIR - 4.57, x, Y_PAIR - 3.63)
    rect(top, "M1", side * (PAIR_EDGE - 0.6), Y_PAIR + 26.03, x, Y_PAIR + 26.97)
    vias(top, x, Y_PAIR - 4.1, 1, 3, 0.6, 0.6)
    vwire(top, "M3", x, Y_PAIR - 4.1, sum(Y_GND) / 2, 1.0)
    vias(top, x, sum(Y_GND) / 2, 1, 3, 1.0, 1.0)

# Degeneration
# The resistor lies across the row's centre line, so that its two ends reach sp and sn over equal
# wires, and the source nets drop to the tails at mirrored places.
length = 24.5
resistor(length / 2, Y_DEGENERATION - 1.0, 2, length, pya.DTrans.R90)
for side, net in ((-1, "sp"), (1, "sn")):
    x = side * (length / 2 + 0.9)
    rect(top, "M1", side * (length / 2 + 0.13), Y_DEGENERATION - 1.0, x + side * 0.3, Y_DEGENERATION + 1.0)
    vias(top, x, Y_DEGENERATION, 1, 3, 0.6, 1.2)
    vwire(top, "M3", x, Y_DEGENERATION, PAIR_RAILS[net])
    vias(top, x, PAIR_RAILS[net], 2, 3, 0.6, 0.4)
for x in (-62.0, 38.0):
    for net, place_x in (("sp", x), ("sn", -x)):
        vwire(top, "M3", place_x, TAIL_RAILS[net], PAIR_RAILS[net])
        vias(top, place_x, TAIL_RAILS[net], 2, 3, 0.6, 0.4)
        vias(top, place_x, PAIR_RAILS[net], 2, 3, 0.6, 0.4)

# Quad
# Each LO pair sits side by side and the outputs alternate as OUTP OUTN OUTN OUTP, so both output
# pairs share one centroid, and a gradient along the row offsets both LO pairs alike, which moves
# no LO to the output.
QUAD = {"q1": (-12.0, "outp", "qbp", "dp", -14.2), "q2": (-4.0, "outn", "qbn", "dp", -1.8),
        "q4": (4.0, "outn", "qbp", "dn", 1.8), "q3": (12.0, "outp", "qbn", "dn", 14.2)}
for x, collector, base, _, riser in QUAD.values():
    place(top, npn, x, Y_QUAD)

    # lift the collector to its track
    rect(top, "M1", x - 0.5, Y_QUAD + 1.02, x + 0.5, QUAD_TRACKS[collector])
    vias(top, x, QUAD_TRACKS[collector], 1, 4)

    # jog the base out to its riser
    rect(top, "M1", x - 0.5, Y_QUAD - 2.3, x + 0.5, Y_QUAD - 1.01)
    rect(top, "M1", min(x, riser) - 0.3, Y_QUAD - 2.3, max(x, riser) + 0.3, Y_QUAD - 1.7)
    vias(top, riser, Y_QUAD - 2.0, 1, 3)
    vwire(top, "M3", riser, Y_QUAD - 2.0, QUAD_TRACKS[base])
    vias(top, riser, QUAD_TRACKS[base], 3, 4)

# join each LO pair's emitters and drop them midway to the pair's drain rail
for net in ("dp", "dn"):
    places = [x for x, _, _, emitter, _ in QUAD.values() if emitter == net]
    middle = sum(places) / len(places)
    hwire(top, "M2", min(places), max(places), Y_QUAD)
    vias(top, middle, Y_QUAD, 2, 3)
    vwire(top, "M3", middle, Y_QUAD, PAIR_RAILS[net])
    vias(top, middle, PAIR_RAILS[net], 2, 3, 0.6, 0.4)
for net in ("outp", "outn"):
    hwire(top, "M4", -13.0, 13.0, QUAD_TRACKS[net])

# Shield the output tracks from the base tracks with a VCC track. Without it the qbp track ran
# beside OUTN alone, and 0.7 fF of imbalance put 0.085 mV of LO on the output of the mixer alone.
hwire(top, "M4", -16.0, 16.0, QUAD_TRACKS["shield"])
vias(top, 0.0, QUAD_TRACKS["shield"], 4, 5, 1.0, 0.6)
rect(top, "M5", -1.0, QUAD_TRACKS["shield"] - 0.3, 1.0, Y_CAPS)

# LO coupling and VQB decoupling
# The two coupling capacitors and base resistors are mirror images about the quad's centre, and
# VQB's capacitor sits on that axis.
MIM = 25.5
for side, base, pin in ((-1, "qbp", "LOP"), (1, "qbn", "LON")):
    inner = side * 22.25
    place(top, pcell("cmim", w=f"{MIM}u", l=f"{MIM}u"), min(inner, inner + side * MIM), Y_CAPS)

    # reach the bottom plate from the base track
    plate = inner - side * 0.75
    rect(top, "M5", plate - 1.0, QUAD_TRACKS[base] - 0.6, plate + 1.0, Y_CAPS)
    vias(top, plate, QUAD_TRACKS[base], 4, 5, 1.0, 1.0)
    hwire(top, "M4", plate, -side * 1.8, QUAD_TRACKS[base])

    # take the top plate up to the pin
    centre = inner + side * MIM / 2
    rect(top, "TM1", centre - 1.0, Y_CAPS + MIM - 0.2, centre + 1.0, Y_CAPS + MIM + 3.0)
    top_via(top, centre, Y_CAPS + MIM + 3.5)
    label(top, "M4.text", pin, centre, Y_CAPS + MIM + 3.5)

    # bias the base from VQB
    x = side * 17.5
    resistor(x - 0.5, Y_QUAD + 11.0, 1, 30)
    rect(top, "M1", x - 0.49, QUAD_TRACKS[base] - 0.3, x + 0.49, Y_QUAD + 10.87)
    vias(top, x, QUAD_TRACKS[base], 1, 4)
    rect(top, "M1", x - 0.49, Y_QUAD + 41.13, x + 0.49, Y_QUAD + 41.8)
    vias(top, x, Y_QUAD + 41.5, 1, 2, 0.6, 0.6)
hwire(top, "M2", -17.5, 17.5, Y_QUAD + 41.5)
label(top, "M2.text", "VQB", 8.0, Y_QUAD + 41.5)

place(top, pcell("cmim", w=f"{MIM}u", l=f"{MIM}u"), -MIM / 2, Y_CAPS)
rect(top, "TM1", -1.0, Y_CAPS + MIM - 0.2, 1.0, Y_QUAD + 41.5)
top_via(top, 0.0, Y_QUAD + 41.5)
vias(top, 0.0, Y_QUAD + 41.5, 2, 4)
rect(top, "M5", 9.0, Y_CAPS + MIM, 13.0, Y_VCC[1])
vias(top, 11.0, sum(Y_VCC) / 2, 2, 5, 4.0, 1.2)
for label_name, net in (("OUTP", "outp"), ("OUTN", "outn")):
    label(top, "M4.text", label_name, 0.0, QUAD_TRACKS[net])

# Level shift
# The network sits above the VCC rail, whose full width its 8 um resistors need.
# The 2.5 kohm lifts are split into four segments each, and the ten segments stand in the order
# P N N P, S_P S_N, P N N P between two dummies: both lifts have their centroid between the two
# series resistors, which are mirror images about it, so a gradient leaves the two gates' lift
# equal (a mismatch there is an input offset, and carrier leakage).
SHIFT = ["dummy", "up", "un", "un", "up", "sp", "sn", "up", "un", "un", "up", "dummy"]
SHIFT_PITCH = 9.0
SHIFT_LEFT = -113.0
LIFT = 18.8
SERIES = 11.3
columns = [SHIFT_LEFT + SHIFT_PITCH * i + 4.0 for i in range(len(SHIFT))]
for index, kind in enumerate(SHIFT):
    length = SERIES if kind in ("sp", "sn") else LIFT
    resistor(columns[index] - 4.0, Y_SHIFT, 8, length)
    if kind == "dummy":
        # short the dummy onto VCC
        rect(top, "M1", columns[index] - 3.98, Y_SHIFT - 0.43, columns[index] + 3.98, Y_SHIFT + LIFT + 0.43)
        rect(top, "M1", columns[index] - 0.5, Y_VCC[0], columns[index] + 0.5, Y_SHIFT)

# string the segments together at their heads: below the bodies on four Metal2 levels, above on two
below = {"vcc": (1, 2), "jn_bottom": (3, 8), "jp_bottom": (4, 7), "gp": (5, 10), "gn": (6, 9)}
levels = {"vcc": 1.2, "jn_bottom": 1.2, "jp_bottom": 2.2, "gp": 3.2, "gn": 4.2}
for net, ends in below.items():
    y = Y_SHIFT - levels[net]
    for index in ends:
        rect(top, "M1", columns[index] - 0.5, y - 0.2, columns[index] + 0.5, Y_SHIFT - 0.13)
        vias(top, columns[index], y, 1, 2, 0.6, 0.4)
    hwire(top, "M2", columns[ends[0]], columns[ends[1]], y, 0.4)
above = {"jp_top_left": (1, 4, 1.2), "jn_top_left": (2, 3, 2.2), "jp_top_right": (7, 10, 1.2), "jn_top_right": (8, 9, 2.2)}
for net, (first_end, second_end, level) in above.items():
    y = Y_SHIFT + LIFT + level
    for index in (first_end, second_end):
        rect(top, "M1", columns[index] - 0.5, Y_SHIFT + LIFT + 0.13, columns[index] + 0.5, y + 0.2)
        vias(top, columns[index], y, 1, 2, 0.6, 0.4)
    hwire(top, "M2", columns[first_end], columns[second_end], y, 0.4)
for index, pin in ((5, "BBP"), (6, "BBN")):
    y = Y_SHIFT + SERIES + 1.0
    rect(top, "M1", columns[index] - 0.5, Y_SHIFT + SERIES + 0.13, columns[index] + 0.5, y + 0.3)
    vias(top, columns[index], y, 1, 2, 0.6, 0.6)
    label(top, "M2.text", pin, columns[index], y)

# carry VCC up to the rail and both gates down to the pair
drops = {"vcc": -116.4, "gp": -115.0, "gn": -113.6}
for net, x in drops.items():
    y = Y_SHIFT - levels[net]
    hwire(top, "M2", x, columns[below[net][0]], y, 0.4)
    vias(top, x, y, 2, 3, 0.6, 0.4)
    end = sum(Y_VCC) / 2 if net == "vcc" else GATE_RAILS[net]
    vwire(top, "M3", x, y, end)
    vias(top, x, end, 1 if net == "vcc" else 2, 3, 0.6, 0.4 if net != "vcc" else 1.2)
for net, y in GATE_RAILS.items():
    hwire(top, "M2", drops[net], last, y, 0.5)

# Rails
for rail in (Y_GND, Y_VCC):
    rect(top, "M1", -HALF_WIDTH, rail[0], HALF_WIDTH, rail[1])
    rect(top, "M2", -HALF_WIDTH, rail[0], HALF_WIDTH, rail[1])
    for x in range(-114, 115, 4):
        vias(top, x, (rail[0] + rail[1]) / 2, 1, 2, 1.2, 0.6)

# Label the remaining ports
label(top, "M1.text", "VCC", 0.0, sum(Y_VCC) / 2)
label(top, "M1.text", "GND", 0.0, sum(Y_GND) / 2)
label(top, "M1.text", "VBNM", tail_gates[0][0] + 0.5, (tail_gates[0][1] + tail_gates[0][3]) / 2)
label(top, "M3.text", "SP", -62.0, Y_DEGENERATION - 2.0)
label(top, "M3.text", "SN", 62.0, Y_DEGENERATION - 2.0)

write(OUTPUT)
