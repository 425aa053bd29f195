"""maysram16 column layout"""

import argparse
import os

import gdstk

from . import array, bitcell, readout, senseamp, writer
from . import floorplan as fp
from .tech import label, rect, via_stack

# Stack, bottom to top
READOUT_Y = 0.0
SENSEAMP_Y = READOUT_Y + readout.HEIGHT
WRITER_Y = SENSEAMP_Y + senseamp.HEIGHT
ARRAY_Y = WRITER_Y + writer.HEIGHT
HEIGHT = round(ARRAY_Y + array.ARRAY_HEIGHT, 3)

# Through routes
D_TOP = WRITER_Y + writer.D_Y
PRE_B_BOTTOM = SENSEAMP_Y + senseamp.PRE_B_Y
PRE_B_TOP = ARRAY_Y + array.PRE_B_Y

# PRE_B runs in metal 4 on the centre line, over the VDD strip, so that it couples into BL
# and BLB alike and is shielded from the substrate; a bar at each end reaches the
# landing at PRE_B_X and stands out as far on the other side
PRE_B_BAR = (fp.PRE_B_X - fp.THROUGH_HALF, fp.PITCH - fp.PRE_B_X + fp.THROUGH_HALF)


def unlabelled(cell, name):
    """A copy of a block without its labels, so that only the column's own ports are named."""
    copy = cell.copy(name)
    copy.remove(*copy.labels)
    return copy


def draw(library):
    """Add the column and its blocks to the library and return the column."""
    blocks = [
        (readout.draw_readout(library), READOUT_Y),
        (senseamp.draw(library), SENSEAMP_Y),
        (writer.draw_writer(library), WRITER_Y),
        (array.draw(library), ARRAY_Y),
    ]
    column = library.new_cell("column")

    # Place the blocks
    for block, y in blocks:
        placed = unlabelled(block, "column_" + block.name)
        library.add(placed)
        column.add(gdstk.Reference(placed, (0, y)))

    # Draw the through routes
    rect(column, "met3", fp.D_X - fp.THROUGH_HALF, 0, fp.D_X + fp.THROUGH_HALF, D_TOP)
    rect(column, "met4", fp.VDD_X - fp.THROUGH_HALF, PRE_B_BOTTOM,
         fp.VDD_X + fp.THROUGH_HALF, PRE_B_TOP)
    for y in (PRE_B_BOTTOM, PRE_B_TOP):
        rect(column, "met4", PRE_B_BAR[0], y - fp.THROUGH_HALF, PRE_B_BAR[1], y + fp.THROUGH_HALF)
        via_stack(column, fp.PRE_B_X, y, "met3", "met4")

    # Label the ports
    for row, y in enumerate(array.WL_Y):
        label(column, "met2", f"WL{row}", fp.PITCH / 2, ARRAY_Y + y)
    label(column, "met2", "DWL", fp.PITCH / 2, ARRAY_Y + array.DWL_Y)
    label(column, "met2", "DWLE", fp.PITCH / 2, READOUT_Y + readout.DWLE_Y)
    label(column, "met2", "RISO_B", fp.PITCH / 2, READOUT_Y + readout.RISO_B_Y)
    label(column, "met2", "WEN", fp.PITCH / 2, WRITER_Y + writer.WEN_Y)
    label(column, "met4", "PRE_B", fp.VDD_X, (PRE_B_BOTTOM + PRE_B_TOP) / 2)
    label(column, "met3", "D", fp.D_X, 0.2)
    label(column, "met1", "Q", fp.Q_X, 0.1)
    label(column, "met3", "VDD", fp.VDD_X, HEIGHT / 2)
    label(column, "met1", "VSS", 0.0, HEIGHT / 2)
    return column


def write(cell, out):
    library = gdstk.Library("maysram16", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path = os.path.join(out, cell.name + ".gds")
    library.write_gds(path)
    print(f"column: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    # Draw the bitcell and the senseamp alone, for their own sign-off
    for module in (bitcell, senseamp):
        alone = gdstk.Library("maysram16", unit=1e-6, precision=1e-9)
        write(module.draw(alone), args.out)

    # Draw the column
    library = gdstk.Library("maysram16", unit=1e-6, precision=1e-9)
    column = draw(library)
    write(column, args.out)
    print(f"column: {fp.PITCH} x {HEIGHT} um, {fp.PITCH * HEIGHT:.1f} um2, "
          f"{fp.PITCH * HEIGHT / array.ROWS:.2f} um2 a bit", flush=True)


if __name__ == "__main__":
    main()
