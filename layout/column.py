"""maysram16 column layout"""

import argparse
import os

import gdstk

from . import array, bitcell, readout, senseamp, writer
from . import floorplan as fp
from .tech import label, rect

# Stack, bottom to top
READOUT_Y = 0.0
SENSEAMP_Y = READOUT_Y + readout.HEIGHT
WRITER_Y = SENSEAMP_Y + senseamp.HEIGHT
ARRAY_Y = WRITER_Y + writer.HEIGHT
HEIGHT = round(ARRAY_Y + array.ARRAY_HEIGHT, 3)

# D runs in metal 4 from the bottom edge up to the writer's landing
D_TOP = WRITER_Y + writer.D_Y
PRE_B_Y = SENSEAMP_Y + senseamp.PRE_B_Y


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

    # Draw the D route
    rect(column, "met4", fp.D_X - fp.THROUGH_HALF, 0, fp.D_X + fp.THROUGH_HALF, D_TOP)

    # Label the ports
    for row, y in enumerate(array.WL_Y):
        label(column, "met2", f"WL{row}", fp.PITCH / 2, ARRAY_Y + y)
    label(column, "met2", "DWL", fp.PITCH / 2, ARRAY_Y + array.DWL_Y)
    label(column, "met2", "DWLE", fp.PITCH / 2, READOUT_Y + readout.DWLE_Y)
    label(column, "met2", "RISO_B", fp.PITCH / 2, READOUT_Y + readout.RISO_B_Y)
    label(column, "met2", "WEN", fp.PITCH / 2, WRITER_Y + writer.WEN_Y)
    label(column, "met2", "PRE_B", fp.PITCH / 2, PRE_B_Y)
    label(column, "met4", "D", fp.D_X, 0.2)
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
