"""6T bitcell"""

import argparse
import os

import gdstk

from . import floorplan as fp
from .tech import IMPLANT_ENCLOSE, label, rect, square, via_stack

# Rows are stacked with alternate ones mirrored top to bottom. Each cell has a
# bitline line (BL contacts) and a supply line (VSS contacts and taps, VDD stack),
# both shared with the mirrored neighbour, and MARGIN of shared shapes past each.
ROW_PITCH = 1.415
MARGIN = 0.31
OVERLAP = 2 * MARGIN
HEIGHT = ROW_PITCH + OVERLAP

# y in the cell, from its lower edge
BITLINE_Y = MARGIN              # BL and BLB contacts
SUPPLY_Y = MARGIN + ROW_PITCH   # VSS contacts, p and n taps, VSS strap
WL_Y = MARGIN + 0.425           # WL row line centre
VSS_STRAP_HALF = 0.16

# x of the devices in the left half; the right half is their mirror image
NMOS_X0, NMOS_X1 = 0.33, 1.17   # pull-down diffusion
PASS_X1 = 0.75                  # pass gate diffusion, flush with the pull-down's outer edge
PMOS_X0, PMOS_X1 = 1.695, 2.805  # both pull-ups, one diffusion
NWELL_X0, NWELL_X1 = 1.515, 2.985


class Half:
    """Draws left-half shapes and their mirror about the cell's vertical axis."""

    def __init__(self, cell, base):
        self.cell = cell
        self.base = base

    def rect(self, layer, x0, y0, x1, y1, mirror=True):
        rect(self.cell, layer, x0, self.base + y0, x1, self.base + y1)
        if mirror:
            rect(self.cell, layer, fp.PITCH - x0, self.base + y0, fp.PITCH - x1, self.base + y1)

    def square(self, layer, x, y, side, mirror=True):
        square(self.cell, layer, x, self.base + y, side)
        if mirror:
            square(self.cell, layer, fp.PITCH - x, self.base + y, side)


def draw_pass_gate(half):
    """Pass gate poly stub, its contact and the strap up to the metal-2 row line.

    y runs from the bitline line; the gate spans 0.14 to 0.29 above it.
    """
    # Gate stub and poly contact
    half.rect("poly", 0.2, 0.14, 0.86, 0.29)
    half.rect("poly", 0.86, 0.105, 1.19, 0.375)
    half.square("licon", 1.025, 0.24, 0.17)
    # npc runs to the bitline line so that the mirrored row's merges with it
    half.rect("npc", 0.84, -0.05, 1.21, 0.425)

    # Strap to metal 2
    half.rect("li", 0.86, 0.155, 1.335, 0.325)
    half.square("mcon", 1.25, 0.24, 0.17)
    half.rect("met1", 1.09, 0.105, 1.41, 0.375)
    half.square("via", 1.25, 0.24, 0.15)
    half.rect("met2", 1.09, 0.11, 1.41, 0.37)


def draw_rails(cell, y0, y1, bitlines=True):
    """VSS rails, VDD strip and the bitlines between y0 and y1."""
    rect(cell, "met1", -fp.VSS_RAIL_HALF, y0, fp.VSS_RAIL_HALF, y1)
    rect(cell, "met1", fp.PITCH - fp.VSS_RAIL_HALF, y0, fp.PITCH + fp.VSS_RAIL_HALF, y1)
    if bitlines:
        for x in (fp.BL_X, fp.BLB_X):
            rect(cell, "met1", x - fp.BITLINE_HALF, y0, x + fp.BITLINE_HALF, y1)
    rect(cell, "met3", fp.VDD_X - fp.VDD_HALF, y0, fp.VDD_X + fp.VDD_HALF, y1)


def draw_row_frame(cell, row_line_y):
    """Full-height shapes of a row cell: rails, bitlines, VDD strip, nwell, row line."""
    draw_rails(cell, 0, HEIGHT)
    rect(cell, "nwell", NWELL_X0, 0, NWELL_X1, HEIGHT)
    rect(cell, "met2", 0, row_line_y - fp.ROW_HALF, fp.PITCH, row_line_y + fp.ROW_HALF)


def draw_vss_strap(cell, y):
    """Metal-2 strap between tabs on the two rails, clear of the side edges.

    Without it the two rails of a lone cell meet only through the substrate.
    """
    for x0, x1, xv in ((0, 0.48, 0.33), (fp.PITCH - 0.48, fp.PITCH, fp.PITCH - 0.33)):
        rect(cell, "met1", x0, y - VSS_STRAP_HALF, x1, y + VSS_STRAP_HALF)
        square(cell, "via", xv, y, 0.15)
    rect(cell, "met2", fp.SIDE_KEEPOUT, y - VSS_STRAP_HALF,
         fp.PITCH - fp.SIDE_KEEPOUT, y + VSS_STRAP_HALF)


def draw_supply_line(half, vss_li_bottom, near_butted=True, far_butted=True):
    """Shared supply line: butted p tap, VSS li and strap, n tap, VDD li and stack.

    The p tap's near edge butts this row's pull-down source and its far edge the
    mirrored row's. An edge that no diffusion butts (near_butted or far_butted
    False, at the ends of the array and in a cell drawn alone) gets psdm
    IMPLANT_ENCLOSE past it.
    """
    cell = half.cell
    top = ROW_PITCH

    # P tap butted to the pull-down source: 0.3 from the gate, and 0.4 tall
    # because the mirrored row butts it from the other side too. With no row
    # there it stops 0.08 past the licons (0.165 on their sides), so that its
    # psdm stays 0.02 inside the cell's outline.
    tap_y0, tap_y1 = 1.215, (top + 0.2 if far_butted else top + 0.165)
    half.rect("tap", NMOS_X0, tap_y0, NMOS_X1, tap_y1)
    half.rect("psdm", 0.205, tap_y0 if near_butted else tap_y0 - IMPLANT_ENCLOSE,
              1.295, tap_y1 if far_butted else tap_y1 + IMPLANT_ENCLOSE)
    for x in (0.58, 0.92):
        half.square("licon", x, top, 0.17)

    # VSS li onto a tab from the rail
    half.rect("li", 0.215, vss_li_bottom, 1.005, top + 0.165)
    half.square("mcon", 0.3, top, 0.17)
    draw_vss_strap(cell, SUPPLY_Y)

    # N tap
    rect(cell, "tap", 2.045, SUPPLY_Y - 0.125, 2.455, SUPPLY_Y + 0.125)
    rect(cell, "nsdm", 1.92, SUPPLY_Y - 0.25, 2.58, SUPPLY_Y + 0.25)
    square(cell, "licon", fp.VDD_X, SUPPLY_Y, 0.17)

    # VDD li down the middle to a stack on the bitline line
    rect(cell, "li", 2.165, BITLINE_Y - 0.165, 2.335, SUPPLY_Y + 0.165)
    via_stack(cell, fp.VDD_X, BITLINE_Y, "li", "met3")


def draw_cell(name, ports=True, far_butted=True):
    """A bitcell; far_butted False for one with no mirrored row past its supply line."""
    print(f"{name}: drawing bitcell")
    cell = gdstk.Cell(name)
    half = Half(cell, BITLINE_Y)

    draw_row_frame(cell, WL_Y)

    # NMOS diffusion, pass gate narrow below the notch, pull-down wide above it.
    # The notch stays 0.19 clear of the WL contact and the pull-down gate 0.25
    # above the notch, which sets the gate's height.
    half.rect("diff", NMOS_X0, -0.145, PASS_X1, 0.515)
    half.rect("diff", NMOS_X0, 0.515, NMOS_X1, 1.215)
    half.rect("nsdm", 0.205, -0.27, 1.295, 1.215)

    draw_pass_gate(half)

    # Pull-down gate, continued into the pull-up gate
    half.rect("poly", 0.2, 0.765, 2.11, 0.915)
    half.rect("poly", 1.96, 0.105, 2.11, 0.915)

    # Cross-coupling poly contact on the gate's own side, 0.235 from the pull-up
    # diffusion and the p tap
    half.rect("poly", 1.28, 0.825, 1.61, 1.095)
    half.square("licon", 1.445, 0.96, 0.17)
    half.rect("npc", 1.26, 0.775, 1.63, 1.145)
    half.rect("li", 1.28, 0.865, 1.61, 1.055)

    # Pull-ups, one diffusion with VDD in the middle
    rect(cell, "diff", PMOS_X0, BITLINE_Y + 0.235, PMOS_X1, BITLINE_Y + 0.655)
    rect(cell, "psdm", 1.57, BITLINE_Y - 0.05, 2.93, BITLINE_Y + 0.78)
    for x in (1.82, 2.25, 2.68):
        square(cell, "licon", x, BITLINE_Y + 0.445, 0.17)

    # Diffusion contacts: bitline, storage node, VSS
    half.square("licon", 0.54, 0.0, 0.17)
    half.square("licon", 0.54, 0.5, 0.17)
    for x in (0.58, 0.92):
        half.square("licon", x, 1.055, 0.17)

    # Bitline contact
    half.rect("li", 0.455, -0.165, 0.625, 0.165)
    half.square("mcon", 0.54, 0.0, 0.17)
    half.rect("met1", 0.425, -0.145, fp.BL_X + fp.BITLINE_HALF, 0.145)

    # Storage node li, NMOS to PMOS
    half.rect("li", 0.455, 0.335, 0.625, 0.665)
    half.rect("li", 0.455, 0.495, 1.985, 0.665)
    half.rect("li", 1.735, 0.28, 1.985, 0.665)

    draw_supply_line(half, 0.89, far_butted=far_butted)

    # Q over to the right-hand gate contact on metal 1
    half.square("mcon", 1.9, 0.58, 0.17, mirror=False)
    half.rect("met1", 1.785, 0.435, 2.015, 1.245, mirror=False)
    half.rect("met1", 1.785, 1.105, 3.2, 1.245, mirror=False)
    half.square("mcon", 3.055, 0.96, 0.17, mirror=False)
    half.rect("met1", 2.91, 0.815, 3.2, 1.245, mirror=False)

    # QB over to the left-hand gate contact on metal 2
    half.rect("li", 2.515, 0.28, 2.685, 0.915, mirror=False)
    half.square("mcon", 2.6, 0.83, 0.17, mirror=False)
    half.rect("met1", 2.44, 0.695, 2.76, 0.965, mirror=False)
    half.square("via", 2.6, 0.83, 0.15, mirror=False)
    half.rect("met2", 2.44, 0.70, 2.76, 0.96, mirror=False)
    half.rect("met2", 1.285, 0.76, 2.76, 0.90, mirror=False)
    half.square("mcon", 1.445, 0.96, 0.17, mirror=False)
    half.rect("met1", 1.285, 0.825, 1.605, 1.095, mirror=False)
    half.square("via", 1.445, 0.96, 0.15, mirror=False)
    half.rect("met2", 1.285, 0.83, 1.605, 1.09, mirror=False)

    if ports:
        label_row(cell, "WL")
    return cell


def label_row(cell, row_line):
    middle = HEIGHT / 2
    label(cell, "met2", row_line, 0.5, WL_Y)
    label(cell, "met1", "BL", fp.BL_X, middle)
    label(cell, "met1", "BLB", fp.BLB_X, middle)
    label(cell, "met1", "VSS", 0.0, middle)
    label(cell, "met3", "VDD", fp.VDD_X, middle)


def draw(library):
    """The bitcell drawn alone, with no mirrored row to butt its p tap."""
    cell = draw_cell("bitcell", far_butted=False)
    library.add(cell)
    return cell


def write(cell, out):
    library = gdstk.Library("maysram16", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = os.path.join(out, cell.name + ".gds")
    library.write_gds(path)
    print(f"{cell.name}: wrote {path}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    scratch = gdstk.Library("maysram16", unit=1e-6, precision=1e-9)
    write(draw(scratch), args.out)
