"""Bitcell array and dummy row"""

import argparse
import os

import gdstk

from . import bitcell as bc
from . import floorplan as fp
from .tech import label, rect

ROWS = 16

# Dummy row: a bitcell outline with the pass gates only, y from its lower edge
DUMMY_HEIGHT = bc.HEIGHT
DUMMY_DWL_Y = bc.WL_Y

# Array
# Row 0 is mirrored so that row 15 ends on a supply line, which the dummy row
# shares; the dummy's pass gates must not share a row's bitline contacts.
FIRST_SUPPLY_Y = fp.EDGE_KEEPOUT + bc.MARGIN    # row 0's supply line


def row_origin(row):
    """y of a row cell's origin and whether it is mirrored; the dummy is row 16."""
    line = FIRST_SUPPLY_Y + row * bc.ROW_PITCH
    if row % 2 == 0:
        return line + bc.ROW_PITCH + bc.MARGIN, True
    return line - bc.MARGIN, False


def row_line_y(row):
    """y of a row's WL (or, for row 16, DWL) in the array."""
    origin, mirrored = row_origin(row)
    return origin - bc.WL_Y if mirrored else origin + bc.WL_Y


WL_Y = [round(row_line_y(row), 3) for row in range(ROWS)]
DWL_Y = round(row_line_y(ROWS), 3)
DUMMY_Y = round(row_origin(ROWS)[0] - DUMMY_HEIGHT, 3)    # dummy row's lower edge
DUMMY_TOP = round(FIRST_SUPPLY_Y + (ROWS + 1) * bc.ROW_PITCH + bc.MARGIN, 3)
ARRAY_HEIGHT = round(DUMMY_TOP + fp.EDGE_KEEPOUT, 3)
# Shared supply lines, each with a metal-2 VSS strap from x = 0.2 to 4.3
VSS_STRAP_Y = [round(FIRST_SUPPLY_Y + row * bc.ROW_PITCH, 3) for row in range(0, ROWS + 1, 2)]


def draw_dummy_cell(name, ports=True):
    print(f"{name}: drawing dummy row")
    cell = gdstk.Cell(name)
    half = bc.Half(cell, bc.BITLINE_Y)

    bc.draw_row_frame(cell, DUMMY_DWL_Y)

    # Pass gate diffusions, both ends contacted, the bitcell's gates and straps
    half.rect("diff", bc.NMOS_X0, -0.145, bc.PASS_X1, 0.645)
    half.rect("nsdm", 0.205, -0.27, 1.295, 0.77)
    half.square("licon", 0.54, 0.0, 0.17)
    half.square("licon", 0.54, 0.5, 0.17)
    bc.draw_pass_gate(half)

    # no pull-down butts the p tap from the dummy's side
    bc.draw_supply_line(half, bc.ROW_PITCH - 0.165, near_butted=False)

    # Left device tied to VSS up at the supply li, right device to the VDD li
    half.rect("li", 0.455, -0.165, 0.625, bc.ROW_PITCH - 0.165, mirror=False)
    half.rect("li", 3.875, -0.165, 4.045, 0.665, mirror=False)
    half.rect("li", 2.165, 0.495, 4.045, 0.665, mirror=False)

    if ports:
        bc.label_row(cell, "DWL")
    return cell


def draw_array_cell(name, bitcell, end_bitcell, dummy):
    """Row 0's supply line ends the array, so row 0 is the bitcell with a closed p tap."""
    print(f"{name}: placing {ROWS} rows and the dummy row")
    cell = gdstk.Cell(name)
    for row in range(ROWS + 1):
        origin, mirrored = row_origin(row)
        child = dummy if row == ROWS else end_bitcell if row == 0 else bitcell
        cell.add(gdstk.Reference(child, (0, origin), x_reflection=mirrored))

    # Rails and bitlines through the bottom keep-out
    bc.draw_rails(cell, 0, ARRAY_HEIGHT, bitlines=False)
    for x in (fp.BL_X, fp.BLB_X):
        rect(cell, "met1", x - fp.BITLINE_HALF, 0, x + fp.BITLINE_HALF, FIRST_SUPPLY_Y)

    for row, y in enumerate(WL_Y):
        label(cell, "met2", f"WL{row}", 0.5, y)
    label(cell, "met2", "DWL", 0.5, DWL_Y)
    label(cell, "met1", "BL", fp.BL_X, 0.35)
    label(cell, "met1", "BLB", fp.BLB_X, 0.35)
    label(cell, "met1", "VSS", 0.0, 0.35)
    label(cell, "met3", "VDD", fp.VDD_X, 0.35)
    return cell


def draw_dummyrow(library):
    cell = draw_dummy_cell("dummyrow")
    library.add(cell)
    return cell


def draw(library):
    """The array, with unlabelled copies of the row cells.

    Labels in the copies would name every row's WL alike in the flattened netlist.
    """
    bitcell = bc.draw_cell("array_bitcell", ports=False)
    end_bitcell = bc.draw_cell("array_bitcell_end", ports=False, far_butted=False)
    dummy = draw_dummy_cell("array_dummyrow", ports=False)
    cell = draw_array_cell("array", bitcell, end_bitcell, dummy)
    library.add(bitcell, end_bitcell, dummy, cell)
    return cell


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    scratch = gdstk.Library("maysram16", unit=1e-6, precision=1e-9)
    for cell in (draw_dummyrow(scratch), draw(scratch)):
        bc.write(cell, args.out)
    print(f"array: {fp.PITCH} x {ARRAY_HEIGHT} um")
