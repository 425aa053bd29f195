"""Column layout plot"""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

from layout import column  # noqa: E402
from layout.tech import LAYER  # noqa: E402

STYLE = [
    ("nwell", "#e8e0b0", 1.0),
    ("diff", "#3c9c3c", 0.8),
    ("tap", "#2f6f2f", 0.8),
    ("poly", "#d03030", 0.7),
    ("li", "#7fa7d8", 0.55),
    ("met1", "#3050c0", 0.45),
    ("met2", "#a040c0", 0.4),
    ("met3", "#e08020", 0.35),
    ("met4", "#20a0a0", 0.3),
]


def polygons_by_layer(cell):
    """Flattened polygons of the cell, grouped by the layers that the plot shows."""
    flat = cell.copy(cell.name + "_flat").flatten()
    found = {}
    for name, _, _ in STYLE:
        number, datatype = LAYER[name]
        found[name] = [p.points for p in flat.polygons if p.layer == number and p.datatype == datatype]
    return found


def draw(axis, shapes, window=None, title=""):
    for name, colour, alpha in STYLE:
        for points in shapes[name]:
            axis.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))
    if window:
        axis.set_xlim(window[0], window[2])
        axis.set_ylim(window[1], window[3])
    axis.set_aspect("equal")
    axis.set_title(title, fontsize=9)
    axis.tick_params(labelsize=7)
    axis.set_xlabel("um", fontsize=7)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=Path("build/gds/column.gds"))
    parser.add_argument("--out", type=Path, default=Path("doc/column_layout.png"))
    parser.add_argument("--bitcell", nargs=4, type=float, metavar=("X0", "Y0", "X1", "Y1"),
                        help="zoom window, default the top rows of the array")
    parser.add_argument("--senseamp", nargs=4, type=float, metavar=("X0", "Y0", "X1", "Y1"),
                        help="zoom window, default the senseamp and the writer above it")
    args = parser.parse_args()

    # Place the zooms from the column's own stack unless asked otherwise
    if args.bitcell is None:
        args.bitcell = [-0.3, column.HEIGHT - 4.6, 4.8, column.HEIGHT + 0.2]
    if args.senseamp is None:
        args.senseamp = [-0.3, column.SENSEAMP_Y - 0.3, 4.8, column.ARRAY_Y + 0.3]

    # Read the drawn column
    library = gdstk.read_gds(str(args.gds))
    top = [cell for cell in library.top_level() if cell.name == "column"]
    if not top:
        raise SystemExit(f"plot: no cell named column in {args.gds}")
    (x0, y0), (x1, y1) = top[0].bounding_box()
    shapes = polygons_by_layer(top[0])
    print(f"plot: column {x1 - x0:.2f} x {y1 - y0:.2f} um", flush=True)

    # Draw the whole column and the two zooms
    figure = plt.figure(figsize=(7.5, 7.5))
    grid = figure.add_gridspec(2, 2, width_ratios=[1, 2.2])
    draw(figure.add_subplot(grid[:, 0]), shapes, (x0, y0, x1, y1), "column")
    draw(figure.add_subplot(grid[0, 1]), shapes, args.bitcell, "bitcell")
    draw(figure.add_subplot(grid[1, 1]), shapes, args.senseamp, "sense amplifier and writer")
    handles = [plt.Rectangle((0, 0), 1, 1, facecolor=colour, alpha=alpha) for _, colour, alpha in STYLE]
    figure.legend(handles, [name for name, _, _ in STYLE], loc="lower center", ncol=len(STYLE), fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=110)
    print(f"plot: wrote {args.out}", flush=True)


if __name__ == "__main__":
    main()
