# Divider layout

import sys

from draw import hwire, label, layout, npn, pcell, place, pya, rect, vias, vwire, write

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/divider.gds"

# Rows (y of device centres and edges, um)
Y_UPPER = 0.0
Y_LOWER = -12.0
Y_NMOS = -32.0            # bottom of the tail and follower Activ, 10 um fingers above it
Y_VCC = (9.3, 10.5)
Y_GND = (-36.0, -34.0)
Y_RISERS = 11.4           # risers of the latch cells end here, the bus starts above
BUS = {"m_p": 12.2, "m_n": 13.6, "s2p": 15.0, "s2n": 16.4, "s1n": 17.8, "s1p": 19.2}
CLOCK = {"branch_ckp": -17.2, "branch_ckn": -18.6, "trunk_ckp": -20.0, "trunk_ckn": -21.4}
LATCH_PITCH = 32.0
HALF_WIDTH = 102.0


def mirrored(cell):
    """Mirror image of a cell about x = 0, with each npn13G2 upright at its mirrored place.

    The kit's deck refuses a mirrored npn13G2 (CntB.h1, CntB.g2); the device is symmetric in x,
    so an upright one at the mirrored place is its true mirror image.
    """
    image = layout.create_cell(cell.name)
    flip = pya.DTrans(pya.DTrans.M90, 0.0, 0.0)
    for index in layout.layer_indexes():
        image.shapes(index).insert(cell.shapes(index), flip.to_itype(layout.dbu))
    for instance in cell.each_inst():
        where = instance.dcplx_trans
        if instance.cell.name == "npn13G2":
            place(image, instance.cell, -where.disp.x, where.disp.y)
        else:
            image.insert(pya.DCellInstArray(instance.cell_index, flip * where.s_trans()))
    name = cell.name
    layout.delete_cell(cell.cell_index())
    image.name = name
    return image


def place_npn(cell, x, y):
    """npn13G2 at (x, y): collector bar above, base bar below, emitter on Metal2 at the centre."""
    place(cell, npn, x, y)


def collector(cell, x, y, top):
    rect(cell, "M1", x - 0.5, y + 1.02, x + 0.5, top)


def base(cell, x, y, bottom):
    rect(cell, "M1", x - 0.5, bottom, x + 0.5, y - 1.01)


def resistor(cell, x, y, width, length):
    """rppd with its body centred on x, from y to y + length; heads 0.13 to 0.43 um beyond."""
    device = pcell("rppd", w=f"{width}u", l=f"{length}u")
    place(cell, device, x - width / 2, y)


def nmos(cell, x, fingers):
    """nmosHV of 10 um fingers centred on x, gates joined below, drains and sources on Metal2 straps."""
    device = pcell("nmosHV", w=f"{10 * fingers}u", l="1u", ng=fingers)
    active = fingers * 1.38 + 0.3
    left = x - active / 2
    place(cell, device, left, Y_NMOS)

    # join the gates under the fingers, which the PCell leaves uncontacted
    gates = [left + 0.34 + 1.38 * i for i in range(fingers)]
    rect(cell, "GatPoly", gates[0], Y_NMOS - 0.68, gates[-1] + 1.0, Y_NMOS - 0.18)
    for g in gates:
        for cx in (g + 0.25, g + 0.75):
            rect(cell, "Cont", cx - 0.08, Y_NMOS - 0.51, cx + 0.08, Y_NMOS - 0.35)
    rect(cell, "M1", gates[0], Y_NMOS - 0.6, gates[-1] + 1.0, Y_NMOS - 0.26)

    # strap drains on top, sources at the bottom
    columns = [left + 0.15 + 1.38 * i for i in range(fingers + 1)]
    for i, cx in enumerate(columns):
        cy = Y_NMOS + 9.6 if i % 2 else Y_NMOS + 0.4
        vias(cell, cx, cy, 1, 2, 0.4, 0.4)
    hwire(cell, "M2", columns[1], columns[-2], Y_NMOS + 9.6)
    hwire(cell, "M2", columns[0], columns[-1], Y_NMOS + 0.4)
    for cx in (columns[0], columns[len(columns) // 2], columns[-1]):
        vwire(cell, "M2", cx, Y_NMOS + 0.4, Y_GND[1] - 0.6, 0.6)
    return Y_NMOS + 9.6


# Matching, as drawn. Each load of a latch is split into two parallel halves (w = 1u each) in the
# order dummy, OUTP, OUTN, OUTN, OUTP, dummy, so the two loads are common-centroid. The sample,
# hold and clock pairs have one device per side and are only mirror-symmetric about the latch
# centre, as are the hold pair's cross-coupling wires (both on Metal4, 1 um apart in y). The HBT
# pairs get no dummies, because their match is set by the emitter area more than by neighbours.
def latch(name):
    """One asymmetric latch, centred on x = 0: pins DP, DN, OUTP, OUTN end at Y_RISERS, clocks at y = -16.4."""
    cell = layout.create_cell(f"latch_{name}")

    # place hold, sample | sample, hold above the clock pair
    for x in (-12, -4, 4, 12):
        place_npn(cell, x, Y_UPPER)
    for x in (-4, 4):
        place_npn(cell, x, Y_LOWER)

    # join the collectors in the output bars
    for x in (-12, -4, 4, 12):
        collector(cell, x, Y_UPPER, 4.8)
    rect(cell, "M1", -12.5, 4.2, -0.6, 4.8)
    rect(cell, "M1", 0.6, 4.2, 12.5, 4.8)

    # split the loads into halves
    for x in (-5, -3, -1, 1, 3, 5):
        resistor(cell, x, 6.6, 1, 2.7)
    rect(cell, "M1", -6.1, Y_VCC[0], 6.1, Y_VCC[1])

    # tie both ends of the dummies to VCC
    for side in (-1, 1):
        rect(cell, "M1", side * 5.48, 6.17, side * 6.1, 6.47)
        rect(cell, "M1", side * 5.8, 6.17, side * 6.1, Y_VCC[0] + 0.1)

    # bring each half down to its output, the far ones over Metal2 and Metal3
    rect(cell, "M1", -1.45, 4.6, -0.6, 6.4)
    rect(cell, "M1", 2.55, 4.6, 3.45, 6.4)
    vias(cell, 1.0, 5.9, 1, 2, 0.9, 0.5)
    vias(cell, -1.0, 5.2, 1, 2, 0.85, 0.5)
    hwire(cell, "M2", -1.0, 1.0, 5.55, 0.4)
    rect(cell, "M2", -1.45, 5.2, -0.55, 5.75)
    rect(cell, "M2", 0.55, 5.35, 1.45, 6.15)
    rect(cell, "M1", 0.55, 5.6, 1.45, 6.4)
    rect(cell, "M1", -3.45, 5.6, -2.55, 6.4)
    vias(cell, -3.0, 5.9, 1, 3, 0.9, 0.5)
    vias(cell, 3.0, 5.2, 1, 3, 0.9, 0.5)
    hwire(cell, "M3", -3.0, 3.0, 5.55, 0.4)
    rect(cell, "M3", -3.45, 5.35, -2.55, 6.15)
    rect(cell, "M3", 2.55, 4.95, 3.45, 5.75)

    # jog the sample bases out to the data risers
    for side in (-1, 1):
        base(cell, side * 4, Y_UPPER, -2.3)
        rect(cell, "M1", side * 3.5, -2.3, side * 6.5, -1.7)
        vias(cell, side * 6.2, -2.0, 1, 3)
        vwire(cell, "M3", side * 6.2, -2.0, Y_RISERS)

    # drop the output risers to the hold pair
    for side in (-1, 1):
        vias(cell, side * 8, 4.5, 1, 3)
        vwire(cell, "M3", side * 8, -5.6, Y_RISERS)

    # cross the hold bases over to the far output
    for side, y in ((-1, -4.6), (1, -5.6)):
        x = side * 12
        rect(cell, "M1", x + side * 0.925, y - 0.3, x + side * 0.325, Y_UPPER - 1.01)
        rect(cell, "M1", x + side * 1.9, y - 0.3, x + side * 0.325, y + 0.3)
        vias(cell, x + side * 1.6, y, 1, 4)
        hwire(cell, "M4", x + side * 1.6, -side * 8, y)
        vias(cell, -side * 8, y, 3, 4)

    # degenerate the hold emitters
    for side in (-1, 1):
        x = side * 12
        vwire(cell, "M2", x - side * 0.6, Y_UPPER, -7.92, 0.6)
        vias(cell, x - side * 0.6, -7.92, 1, 2, 0.4, 0.3)
        resistor(cell, side * 11.3, -9.1, 2, 0.9)
        rect(cell, "M1", side * 11.3 - 0.98, -10.1, side * 11.3 + 0.98, -9.2)
        vias(cell, side * 11.3, -9.8, 1, 2, 1.2, 0.5)
    hwire(cell, "M2", -11.3, 11.3, -9.8, 0.5)

    # tie the sample emitters to their clock device
    hwire(cell, "M2", -4, 4, Y_UPPER, 0.6)
    vias(cell, -2.0, Y_UPPER, 2, 3)
    vwire(cell, "M3", -2.0, Y_UPPER, -8.5)
    vias(cell, -2.0, -8.5, 1, 3)
    collector(cell, -4, Y_LOWER, -8.3)
    rect(cell, "M1", -4.5, -8.8, -1.7, -8.2)

    # tie the hold resistors to their clock device
    collector(cell, 4, Y_LOWER, -9.45)
    vias(cell, 4, -9.8, 1, 2, 0.8, 0.5)

    # take the clock bases down to the clock channel
    for x in (-4, 4):
        base(cell, x, Y_LOWER, -16.4)

    # feed the tail
    hwire(cell, "M2", -4, 4, Y_LOWER, 0.6)
    vias(cell, 0, Y_LOWER, 2, 3)
    drain = nmos(cell, 0, 16)
    vwire(cell, "M3", 0, Y_LOWER, drain)
    vias(cell, 0, drain, 2, 3)
    return cell


def followers(name):
    """Two LO emitter followers centred on x = 0: bases end at Y_RISERS, emitters on Metal3 above their tails."""
    cell = layout.create_cell(f"followers_{name}")
    for side in (-1, 1):
        x = side * 9.5
        place_npn(cell, x, Y_UPPER)
        collector(cell, x, Y_UPPER, Y_VCC[0] + 0.1)

        # take the base out to its riser
        base(cell, x, Y_UPPER, -2.3)
        rect(cell, "M1", x - side * 0.5, -2.3, x + side * 2.5, -1.7)
        vias(cell, x + side * 2.2, -2.0, 1, 3)
        vwire(cell, "M3", x + side * 2.2, -2.0, Y_RISERS)

        # drop the emitter to its tail
        vias(cell, x, Y_UPPER, 2, 3)
        drain = nmos(cell, x, 12)
        vwire(cell, "M3", x, Y_UPPER, drain)
        vias(cell, x, drain, 2, 3)
    return cell


# Assembly
# The latches stand in a mirror-symmetric row M1 S1 | S2 M2, so the two flip-flops are mirror
# images, and the I and Q followers sit at the two ends.
top = layout.create_cell("divider")
for name, x in (("m1", -48), ("s1", -16), ("s2", 16), ("m2", 48)):
    place(top, mirrored(latch(name)) if name in ("s1", "m2") else latch(name), x, 0)
place(top, followers("i"), -84, 0)
place(top, mirrored(followers("q")), 84, 0)

# Draw the rails, the VBND line and the substrate ties
rect(top, "M1", -HALF_WIDTH, Y_VCC[0], HALF_WIDTH, Y_VCC[1])
rect(top, "M1", -HALF_WIDTH, Y_GND[0], HALF_WIDTH, Y_GND[1])
rect(top, "M1", -HALF_WIDTH, Y_NMOS - 0.6, HALF_WIDTH, Y_NMOS - 0.26)
for rail in (Y_VCC, Y_GND):
    rect(top, "M2", -HALF_WIDTH, rail[0], HALF_WIDTH, rail[1])
    for x in range(-100, 101, 4):
        vias(top, x, (rail[0] + rail[1]) / 2, 1, 2, 1.2, 0.6)
tap = pcell("ptap1", w="18u", l="1u")
for x in range(-100, 100, 20):
    place(top, tap, x + 1, Y_GND[0] + 0.5)

# Route the bus on Metal4. Every flip-flop output track reaches out to +-54.2 um, so the I and Q
# outputs drive equal lengths, and M1's data risers land on the inverted Q tracks, which makes the
# Johnson counter's crossing.
taps = {"m_p": [(-40, -9.8), (9.8, 40)], "m_n": [(-56, -22.2), (22.2, 56)],
        "s1p": [(-95.7, -24, 54.2)], "s1n": [(-72.3, -8, 41.8, 54.2)],
        "s2p": [(-54.2, -41.8, 24, 95.7)], "s2n": [(-54.2, 8, 72.3)]}
for net, groups in taps.items():
    level = BUS[net]
    for group in groups:
        hwire(top, "M4", min(group), max(group), level)
        for x in group:
            if abs(x) == 54.2 and net in ("s1n", "s2p"):
                continue
            vwire(top, "M3", x, Y_RISERS, level)
            vias(top, x, level, 3, 4)

# Feed the clock H from the centre, one branch a flip-flop. The CKP and CKN feeds sit 1.4 um apart
# so that their risers do not touch.
clock_pins = {"ckp": ((44, 12), 32.7, -1.0), "ckn": ((52, 20), 31.3, 1.0)}
for net, (pins, feed, port) in clock_pins.items():
    branch, trunk = CLOCK[f"branch_{net}"], CLOCK[f"trunk_{net}"]
    for side in (-1, 1):
        hwire(top, "M4", side * pins[0], side * pins[1], branch)
        for x in pins:
            rect(top, "M1", side * x - 0.5, branch, side * x + 0.5, -16.4)
            vias(top, side * x, branch, 1, 4)
        vwire(top, "M3", side * feed, branch, trunk)
        vias(top, side * feed, branch, 3, 4)
        vias(top, side * feed, trunk, 3, 4)
    hwire(top, "M4", -feed, feed, trunk)
    vwire(top, "M3", port, Y_GND[0] - 0.5, trunk)
    vias(top, port, trunk, 3, 4)

# Label the ports
for text, name, x, y in (("VCC", "M1.text", 0, 9.9), ("GND", "M1.text", 0, -35.6), ("VBND", "M1.text", -101, Y_NMOS - 0.43),
                         ("CKP", "M3.text", -1.0, Y_GND[0] - 0.5), ("CKN", "M3.text", 1.0, Y_GND[0] - 0.5),
                         ("LOIP", "M3.text", -93.5, -6), ("LOIN", "M3.text", -74.5, -6),
                         ("LOQP", "M3.text", 93.5, -6), ("LOQN", "M3.text", 74.5, -6)):
    label(top, name, text, x, y)

write(OUTPUT)
