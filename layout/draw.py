# Drawing primitives of the layout scripts

import os
import sys

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [tech, os.path.join(tech, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "M2": (10, 0), "M3": (30, 0),
          "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0),
          "Via4": (66, 0), "TopVia1": (125, 0), "M1.text": (8, 25), "M2.text": (10, 25), "M3.text": (30, 25),
          "M4.text": (50, 25)}
TRACK = 0.6

layout = pya.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(cell, name, x1, x2, y, width=TRACK):
    rect(cell, name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(cell, name, x, y1, y2, width=TRACK):
    rect(cell, name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def vias(cell, x, y, low, high, width=0.6, height=0.6):
    """Stack of vias from metal low to metal high, with cuts filling a width by height pad."""
    count_x = max(1, int((width - 0.2 + 0.26) // 0.45))
    count_y = max(1, int((height - 0.2 + 0.26) // 0.45))
    for level in range(low, high):
        for i in range(count_x):
            for j in range(count_y):
                cx = x + (i - (count_x - 1) / 2) * 0.45
                cy = y + (j - (count_y - 1) / 2) * 0.45
                rect(cell, f"Via{level}", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    for level in range(low, high + 1):
        rect(cell, f"M{level}", x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, name, text, x, y):
    cell.shapes(layer[name]).insert(pya.DText(text, x, y))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def place(cell, device, x, y, orientation=pya.DTrans.R0):
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(orientation, float(x), float(y))))


def write(output):
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    print(f"wrote {output}")


# Read the kit's npn13G2
kit = pya.Layout()
kit.read(KIT_CELLS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))
