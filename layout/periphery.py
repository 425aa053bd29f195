"""Column periphery drawing helpers"""

import argparse
import os

import gdstk

from layout import floorplan as fp
from layout import tech
from layout.tech import rect

L = 0.15
MCON_PITCH = 0.38
M1_HALF = 0.115          # met1 over a column of mcons, 0.03 past the cut
RAIL_PAD = 0.475         # met1 from the side edge that lands a VSS mcon


# Small drawing helpers

def mcons(cell, x, y0, y1):
    """A column of mcons from y0 to y1 under a met1 strip, over an li strip."""
    count = max(1, int((y1 - y0 - tech.CONTACT) / MCON_PITCH + 1e-9) + 1)
    span = tech.CONTACT + (count - 1) * MCON_PITCH
    first = (y0 + y1) / 2 - span / 2 + tech.CONTACT / 2
    for k in range(count):
        tech.square(cell, "mcon", x, first + k * MCON_PITCH, tech.CONTACT)
    bottom = first - tech.CONTACT / 2
    top = first + span - tech.CONTACT / 2
    rect(cell, "met1", x - M1_HALF, bottom - 0.06, x + M1_HALF, top + 0.06)
    rect(cell, "li", x - 0.085, bottom, x + 0.085, top)
    return bottom - 0.06, top + 0.06


def li_column(cell, x, y0, y1):
    rect(cell, "li", x - 0.085, y0, x + 0.085, y1)


def met1_column(cell, x, y0, y1, half=M1_HALF):
    rect(cell, "met1", x - half, y0, x + half, y1)


def contact_span(device):
    """Lowest and highest licon edge of a device's columns."""
    x0, y0, x1, y1 = device["box"]
    centres = tech.contact_centres(y1 - y0)
    return y0 + centres[0] - tech.CONTACT / 2, y0 + centres[-1] + tech.CONTACT / 2


def gate_centre(device, k=0):
    left, right = device["gates"][k]
    return (left + right) / 2


def gate_poly(cell, device, k, y0, y1):
    left, right = device["gates"][k]
    rect(cell, "poly", left, y0, right, y1)


def vss_rails(cell, height):
    rect(cell, "met1", -fp.VSS_RAIL_HALF, 0, fp.VSS_RAIL_HALF, height)
    rect(cell, "met1", fp.PITCH - fp.VSS_RAIL_HALF, 0, fp.PITCH + fp.VSS_RAIL_HALF, height)
    tech.label(cell, "met1", "VSS", 0.05, height / 2)


def vdd_strip(cell, height):
    rect(cell, "met3", fp.VDD_X - fp.VDD_HALF, 0, fp.VDD_X + fp.VDD_HALF, height)
    tech.label(cell, "met3", "VDD", fp.VDD_X, height / 2)


def rail_landing(cell, side, y):
    """VSS mcon next to a side rail, with met1 merged into the rail."""
    if side == "left":
        x = RAIL_PAD - 0.03 - 0.085
        rect(cell, "met1", 0, y - 0.145, RAIL_PAD, y + 0.145)
    else:
        x = fp.PITCH - RAIL_PAD + 0.03 + 0.085
        rect(cell, "met1", fp.PITCH - RAIL_PAD, y - 0.145, fp.PITCH, y + 0.145)
    tech.square(cell, "mcon", x, y, tech.CONTACT)
    rect(cell, "li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return x


def substrate_tap(cell, x0, x1, y0, y1, sides="both"):
    """Substrate tap row with li carried out to the VSS rails."""
    tech.tap(cell, "p", x0, y0, x1, y1)
    yc = (y0 + y1) / 2
    left = x0 + 0.12
    right = x1 - 0.12
    if sides in ("both", "left"):
        left = rail_landing(cell, "left", yc)
    if sides in ("both", "right"):
        right = rail_landing(cell, "right", yc)
    rect(cell, "li", left - 0.085, yc - 0.085, right + 0.085, yc + 0.085)
    rect(cell, "li", x0 + 0.12, yc - 0.165, x1 - 0.12, yc + 0.165)
    return yc


def well_tap(cell, x0, x1, y0, y1):
    tech.tap(cell, "n", x0, y0, x1, y1)
    yc = (y0 + y1) / 2
    rect(cell, "li", x0 + 0.12, yc - 0.165, x1 - 0.12, yc + 0.165)
    return yc


def bridge_implants(cell, left, right, layer):
    """Fill the implant notch between two neighbouring devices."""
    enclose = tech.IMPLANT_ENCLOSE
    bottom = max(left["box"][1], right["box"][1]) - enclose
    top = min(left["box"][3], right["box"][3]) + enclose
    rect(cell, layer, left["box"][2], bottom, right["box"][0], top)


def vdd_drop(cell, x, y):
    """li to the VDD strip at its own x."""
    tech.via_stack(cell, x, y, "li", "met3")


# Writer

# Gate strips
# Runs of devices on shared gates, with the gate contacts on lanes in the gap between
# an N and a P run.

END = tech.DIFF_ENCLOSE_END + tech.CONTACT / 2
LANE_PITCH = 0.5
STEP_SD = 0.33
LANE_CLEAR = 0.34
TAP = 0.29
TAP_SPACE = 0.27




def strip(cell, x0, edge, widths, away, wide=None, lengths=None):
    """Devices in one diff run with a gate per width, stepping where widths differ.

    The run hangs from edge (the side that faces the gap) and grows by away (+1
    up, -1 down). Where the width steps, the shared column opens to STEP_SD so
    that the taller diff can pass its gate by 0.25 and still clear the shorter
    gate's poly by 0.08, with every edge on the grid; wide lists those columns
    for a run that must line up.
    """
    count = len(widths)
    lengths = lengths or [L] * count
    if wide is None:
        wide = {k for k in range(1, count) if widths[k - 1] != widths[k]}
    columns, gates = [x0 + END], []
    offset = tech.CONTACT / 2 + tech.GATE_TO_CONTACT
    for k in range(count):
        left = columns[k] + (STEP_SD / 2 if k in wide else offset)
        gates.append((left, left + lengths[k]))
        half = STEP_SD / 2 if k + 1 in wide else offset
        columns.append(left + lengths[k] + half)
    for k, width in enumerate(widths):
        gate = gates[k]
        shorter_left = k > 0 and widths[k - 1] < width
        shorter_right = k < count - 1 and widths[k + 1] < width
        left = gate[0] - 0.25 if shorter_left else columns[k] - END
        right = gate[1] + 0.25 if shorter_right else columns[k + 1] + END
        rect(cell, "diff", left, edge, right, edge + away * width)
        rect(cell, "poly", gate[0], edge - away * tech.POLY_ENDCAP,
             gate[1], edge + away * (width + tech.POLY_ENDCAP))
    spans = []
    for k, x in enumerate(columns):
        height = min(widths[max(k - 1, 0)], widths[min(k, count - 1)])
        ys = [edge + away * centre for centre in tech.contact_centres(height)]
        for y in ys:
            tech.square(cell, "licon", x, y, tech.CONTACT)
        low, high = min(ys) - tech.CONTACT / 2, max(ys) + tech.CONTACT / 2
        rect(cell, "li", x - 0.085, low - tech.LI_ENCLOSE_END, x + 0.085, high + tech.LI_ENCLOSE_END)
        spans.append((low, high))
    far = edge + away * max(widths)
    return {"columns": columns, "gates": gates, "spans": spans,
            "x0": x0, "x1": columns[-1] + END, "edge": edge, "far": far}


def row_implant(cell, kind, strips):
    layer = "nsdm" if kind == "n" else "psdm"
    enclose = tech.IMPLANT_ENCLOSE
    x0 = min(s["x0"] for s in strips) - enclose
    x1 = max(s["x1"] for s in strips) + enclose
    ys = [s["edge"] for s in strips] + [s["far"] for s in strips]
    rect(cell, layer, x0, min(ys) - enclose, x1, max(ys) + enclose)


def gap_poly(cell, strips, y0, y1):
    for device in strips:
        for left, right in device["gates"]:
            rect(cell, "poly", left, y0, right, y1)


def centre(device, k):
    left, right = device["gates"][k]
    return (left + right) / 2


def drain(cell, device, k):
    """mcons on a drain column; returns the met1 span."""
    return mcons(cell, device["columns"][k], *device["spans"][k])


def supply(cell, device, k, tap_y):
    """li from a source column out to its tap row."""
    low, high = device["spans"][k]
    x = device["columns"][k]
    if tap_y > high:
        li_column(cell, x, low, tap_y)
    else:
        li_column(cell, x, tap_y, high)


def lane_mcon(cell, x, y):
    tech.square(cell, "mcon", x, y, tech.CONTACT)
    rect(cell, "met1", x - M1_HALF, y - 0.145, x + M1_HALF, y + 0.145)
    rect(cell, "li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def lane_li(cell, xa, xb, y):
    rect(cell, "li", min(xa, xb) - 0.085, y - 0.085, max(xa, xb) + 0.085, y + 0.085)


def gate_tap(cell, x, y, source_x):
    """Poly contact at a lane with li over to source_x."""
    tech.poly_contact(cell, x, y)
    lane_li(cell, x, source_x, y)
    # a short hop runs at full pad height, so no li notch is left between pads
    if abs(source_x - x) < 0.6:
        rect(cell, "li", min(x, source_x) - 0.085, y - 0.165, max(x, source_x) + 0.085, y + 0.165)


def narrow_via(cell, x, y):
    """via1 with pads only 0.26 wide, for tracks that run close together."""
    tech.square(cell, "via", x, y, 0.15)
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def jog(cell, x0, x1, y, half=M1_HALF, end=None):
    """met1 step between two columns; end 0.145 clears an mcon by 0.06."""
    end = half if end is None else end
    rect(cell, "met1", min(x0, x1) - end, y - half, max(x0, x1) + end, y + half)


def met2_line(cell, x0, x1, y, half=0.1):
    rect(cell, "met2", min(x0, x1), y - half, max(x0, x1), y + half)


def npc_cover(cell, xs, ys):
    rect(cell, "npc", min(xs) - 0.185, min(ys) - 0.185, max(xs) + 0.185, max(ys) + 0.185)


def lanes(first, count):
    return [first + LANE_CLEAR + k * LANE_PITCH for k in range(count)]


def gap_after(lane_list):
    return lane_list[-1] + LANE_CLEAR


# Command line

def write_alone(draw, name, height, description):
    """Draw one periphery block alone into --out/NAME.gds, for its own checks."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    library = gdstk.Library("maysram16", unit=1e-6, precision=1e-9)
    draw(library)
    path = os.path.join(args.out, f"{name}.gds")
    library.write_gds(path)
    print(f"{name}: {fp.PITCH} x {height} um, wrote {path}")
