"""Bitcell static noise margins"""

import argparse
import bisect
import math
import os
import sys

SQRT2 = math.sqrt(2.0)
CONDITIONS = ("hold", "read", "write")
Q_COLUMN = "v(xc.q)"
QB_COLUMN = "v(xc.qb)"
MIN_POINTS = 20


class SnmDataError(Exception):
    """A data file is missing, garbled or not a butterfly half-curve."""


def curve_path(directory, cond, forced):
    """Path of a half-curve file; forced is "q" (curve A) or "qb" (curve B)."""
    return os.path.join(directory, "snm_%s_%s.dat" % (cond, forced))


def load_curve(path, forced):
    """Read one wrdata file; return its (V(Q), V(QB)) points in sweep order.

    forced names the node that the sweep drives ("q" or "qb"): it must rise
    monotonically, which catches a swapped or foreign file.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise SnmDataError("cannot read %s: %s" % (path, err.strerror or err))
    if not lines:
        raise SnmDataError("%s is empty" % path)
    header = [name.lower() for name in lines[0]]
    if Q_COLUMN not in header or QB_COLUMN not in header:
        raise SnmDataError("%s: header %r lacks the columns %s and %s"
                           % (path, " ".join(lines[0]), Q_COLUMN, QB_COLUMN))
    iq, iqb = header.index(Q_COLUMN), header.index(QB_COLUMN)
    points = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SnmDataError("%s line %d: %d fields, the header has %d"
                               % (path, number, len(fields), len(header)))
        try:
            q, qb = float(fields[iq]), float(fields[iqb])
        except ValueError:
            raise SnmDataError("%s line %d: not a number: %s"
                               % (path, number, " ".join(fields)))
        if not (math.isfinite(q) and math.isfinite(qb)):
            raise SnmDataError("%s line %d: not finite: %s"
                               % (path, number, " ".join(fields)))
        points.append((q, qb))
    if len(points) < MIN_POINTS:
        raise SnmDataError("%s: %d points, at least %d expected"
                           % (path, len(points), MIN_POINTS))
    sweep = [p[0] if forced == "q" else p[1] for p in points]
    if any(b < a for a, b in zip(sweep, sweep[1:])) or sweep[-1] <= sweep[0]:
        raise SnmDataError("%s: the forced node %s does not rise along the sweep"
                           % (path, Q_COLUMN if forced == "q" else QB_COLUMN))
    return points


def load_butterfly(directory, cond):
    """Curves A (Q forced) and B (QB forced) of one condition."""
    return (load_curve(curve_path(directory, cond, "q"), "q"),
            load_curve(curve_path(directory, cond, "qb"), "qb"))


def rotate(points):
    """(x, y) points to (u, v) by 45 degrees, sorted by u."""
    return sorted(((x - y) / SQRT2, (x + y) / SQRT2) for x, y in points)


def unrotate(u, v):
    """(u, v) back to (x, y) = (V(Q), V(QB))."""
    return (v + u) / SQRT2, (v - u) / SQRT2


def _interp(curve, u, us=None):
    """Linear interpolation of v at u on a rotated curve sorted by u."""
    if us is None:
        us = [p[0] for p in curve]
    i = bisect.bisect_left(us, u)
    if i < len(curve) and us[i] == u:
        return curve[i][1]
    if i == 0 or i == len(curve):
        raise ValueError("u outside the curve")
    (u0, v0), (u1, v1) = curve[i - 1], curve[i]
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


def diagonal_gap(curve_a, curve_b):
    """D(u) = vA(u) - vB(u) on the rotated curves, as a list of (u, D).

    Curve A is QB = f(Q) with Q forced, curve B is Q = f(QB) with QB forced, both in the
    plane x = V(Q), y = V(QB). Rotated by 45 degrees, D is the diagonal of the largest
    square with a corner on each curve: D > 0 in the Q = 0 lobe, D < 0 in the Q = 1 lobe.
    Taken at every breakpoint of either curve where both are defined, so the
    extremes of the piecewise-linear D are exact.
    """
    ra, rb = rotate(curve_a), rotate(curve_b)
    lo, hi = max(ra[0][0], rb[0][0]), min(ra[-1][0], rb[-1][0])
    if hi <= lo:
        raise SnmDataError("the two half-curves do not overlap in the rotated frame")
    grid = sorted({u for u, _ in ra + rb if lo <= u <= hi})
    ua, ub = [p[0] for p in ra], [p[0] for p in rb]
    return [(u, _interp(ra, u, ua) - _interp(rb, u, ub)) for u in grid]


def lobe_sides(curve_a, curve_b):
    """Sides (V) of the largest squares in the Q = 0 lobe and in the Q = 1 lobe.

    Q = 0 lobe: largest D, over D > 0; Q = 1 lobe: largest -D, over D < 0.
    A lobe that is absent gives 0 (or slightly below, from rounding).
    """
    gap = diagonal_gap(curve_a, curve_b)
    return (max(d for _, d in gap) / SQRT2, max(-d for _, d in gap) / SQRT2)


def static_snm(curve_a, curve_b):
    """Hold or read SNM (V): the smaller of the two lobes' squares."""
    return min(lobe_sides(curve_a, curve_b))


def write_margin(curve_a, curve_b):
    """Write SNM (V) of a write of 0 into Q, with its place (u, D).

    Definition: past the peak of the Q = 0 lobe (largest D on the Q-low side,
    u <= 0), the curves enclose the channel where the Q = 1 lobe was. The
    write SNM is the side of the largest square that fits between the curves
    all along that channel: min D / sqrt2 there. It is positive when the cell
    has one stable point (the write succeeds); when a Q = 1 lobe remains
    (D < 0), it is minus the side of the largest square in that lobe. Both
    cases are the same formula, so the figure passes through 0 smoothly.
    The channel ends where curve B does (QB = 0): a minimum found there is
    bounded by the sweep range, which stops at the rails.
    """
    gap = diagonal_gap(curve_a, curve_b)
    left = [p for p in gap if p[0] <= 0.0] or gap[:1]
    peak_u = max(left, key=lambda p: p[1])[0]
    u, d = min((p for p in gap if p[0] >= peak_u), key=lambda p: p[1])
    return d / SQRT2, (u, d)


def compute(directory):
    """The three figures in mV, as a dict; raises SnmDataError."""
    curves = {cond: load_butterfly(directory, cond) for cond in CONDITIONS}
    return {
        "hold_snm_mv": 1e3 * static_snm(*curves["hold"]),
        "read_snm_mv": 1e3 * static_snm(*curves["read"]),
        "write_snm_mv": 1e3 * write_margin(*curves["write"])[0],
    }, curves


def _square(curve_a, curve_b, u, d):
    """Lower-left corner (x, y) and side of the square whose diagonal is at u."""
    lower = curve_b if d >= 0 else curve_a
    x, y = unrotate(u, _interp(rotate(lower), u))
    return (x, y), abs(d) / SQRT2


def _matplotlib():
    """pyplot and Rectangle; matplotlib is needed for --plot alone."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        from matplotlib.patches import Rectangle
    except ImportError:
        raise SnmDataError("--plot needs matplotlib, which is not installed "
                           "(pip install matplotlib)")
    return plt, Rectangle


def plot(curves, figures, path):
    """Draw the three butterflies with their squares into path (matplotlib)."""
    plt, Rectangle = _matplotlib()
    fig, axes = plt.subplots(1, 3, figsize=(13.5, 4.8))
    for ax, cond in zip(axes, CONDITIONS):
        a, b = curves[cond]
        ax.plot([p[0] for p in a], [p[1] for p in a], label="A: QB(Q), Q forced")
        ax.plot([p[0] for p in b], [p[1] for p in b], label="B: Q(QB), QB forced")
        gap = diagonal_gap(a, b)
        if cond == "write":
            u, d = write_margin(a, b)[1]
            marks = [(u, d, "tab:green" if d > 0 else "tab:red")]
        else:
            marks = [max(gap, key=lambda p: p[1]) + ("tab:gray",),
                     min(gap, key=lambda p: p[1]) + ("tab:gray",)]
        for u, d, colour in marks:
            corner, side = _square(a, b, u, d)
            ax.add_patch(Rectangle(corner, side, side, fill=False,
                                   edgecolor=colour, linewidth=1.5))
        ax.set_title("%s: %s_snm = %.1f mV" % (cond, cond, figures[cond + "_snm_mv"]))
        ax.set_xlabel("V(Q) [V]")
        ax.set_ylabel("V(QB) [V]")
        ax.set_aspect("equal")
        ax.grid(True, linewidth=0.3)
        ax.legend(loc="upper right", fontsize=7)
    fig.tight_layout()
    try:
        fig.savefig(path, dpi=120)
    except OSError as err:
        raise SnmDataError("cannot write %s: %s" % (path, err))
    finally:
        plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m maysram16.snm",
        description="Hold, read and write SNM (mV) from the snm bench's data files.")
    parser.add_argument("--dir", required=True,
                        help="run folder that holds snm_<cond>_q.dat and snm_<cond>_qb.dat")
    parser.add_argument("--plot", metavar="FILE.png",
                        help="also draw the three butterflies into this file")
    args = parser.parse_args(argv)
    try:
        if args.plot:
            _matplotlib()  # fail before any figure is printed
        figures, curves = compute(args.dir)
    except SnmDataError as err:
        print("snm: error: %s" % err, file=sys.stderr)
        return 2
    for name in ("hold_snm_mv", "read_snm_mv", "write_snm_mv"):
        print("%s = %.1f" % (name, figures[name]))
    if args.plot:
        try:
            plot(curves, figures, args.plot)
        except SnmDataError as err:
            print("snm: error: %s" % err, file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
