"""Sense amplifier layout"""

import argparse
import math
import os

import gdstk

from layout import floorplan as fp
from layout import tech
from layout.tech import rect, snap

NAME = "senseamp"
CENTRE = fp.PITCH / 2

# Device columns
# The tail and the NMOS pair share one set of contact columns, so that the tail
# node runs straight up on li. The OUTB drain in the middle is drawn 0.56 long and
# the two OUT drains at the row ends only 0.04 past their licons: A B B A gives OUT
# two unshared drains, and without this its junction alone held the latch 12 mV
# towards OUT.
NCOLUMNS = [0.55, 1.33, 2.25, 3.17, 3.95]
NMOS_ENDS = (0.04, 0.04)
DUMMY_GAP = 0.075
PCOLUMNS = [0.97, 2.25, 3.53]
ISO_COLUMNS = [0.975, 1.405]
EQ_COLUMNS = [2.035, 2.465]
PC_COLUMNS = [1.82, 2.25, 2.68]

# Metal-1 tracks
OUT_TRACK = fp.OUT_X
OUTB_TRACK = fp.OUTB_X
TRACK_HALF = 0.07

# Rows, bottom to top
# Poly contacts keep 0.235 from p diff and p tap (licon.9 with psdm.5a), 0.19
# from n diff; gates of different nets that face each other keep 0.21.
PTAP_Y = (0.83, 1.12)
SAEN_Y = 1.44
TAIL_Y = 1.715
TAIL_WIDTH = 0.5
TAIL_BAR_Y = 2.475
NGATE_Y = 2.815
NROW_Y = 3.29
OUT_STRIP_Y = 4.565
PROW_Y = 5.04
ISO_B_Y = 6.515
ISO_Y = 6.66
ISO_WIDTH = 0.84
EQ_Y = ISO_Y + ISO_WIDTH - 0.42
PC_Y = 7.8
PRE_B_CONTACT_Y = 8.54
HEIGHT = 9.45
PRE_B_Y = round(HEIGHT - fp.PRE_B_DEPTH, 3)

# ISO_B leaves its stub on metal 2 just above the edge band
ISO_B_VIA_Y = fp.EDGE_KEEPOUT + 0.16

# SAEN contacts the comb at its stub and at the mirror image
SAEN_MIRROR_X = round(fp.PITCH - fp.SAEN_X, 3)
SPUR_TOP = 2.6

# Port stubs: bottom edge (y = 0) and top edge (y = HEIGHT), metal 1
PORTS_BOTTOM = {"OUT": fp.OUT_X, "ISO_B": fp.ISO_B_X, "SAEN": fp.SAEN_X, "OUTB": fp.OUTB_X}
PORTS_TOP = {"BL": fp.BL_X, "BLB": fp.BLB_X}

HALF_CONTACT = tech.CONTACT / 2
GATE_OFFSET = HALF_CONTACT + tech.GATE_TO_CONTACT


def mirror(x):
    return snap(fp.PITCH - x)


def snap_down(value):
    """Round down to the grid, for middles that fall between two grid points."""
    return snap(tech.GRID * math.floor(value / tech.GRID + 1e-6))


def mirrored(cell, layer, x0, y0, x1, y1):
    """A rectangle and its mirror image about the centre line."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, layer, mirror(x0), y0, mirror(x1), y1)


def row(cell, y0, width, columns, gates, ends=(0.06, 0.06)):
    """Diff row with licon columns; gates are (x0, y0, x1, y1) poly boxes.

    Returns the licon centres in y. The caller draws the li.
    """
    x0 = columns[0] - HALF_CONTACT - ends[0]
    x1 = columns[-1] + HALF_CONTACT + ends[1]
    rect(cell, "diff", x0, y0, x1, y0 + width)
    centres = [snap_down(y0 + yc) for yc in tech.contact_centres(width)]
    for xc in columns:
        for yc in centres:
            tech.square(cell, "licon", xc, yc, tech.CONTACT)
    for gate in gates:
        rect(cell, "poly", *gate)
    return centres


def dummy_poly(cell, diff_x0, diff_x1, y0, y1):
    """Poly stripes on field just outside both ends of a row."""
    for x in (diff_x0 - DUMMY_GAP - 0.15, diff_x1 + DUMMY_GAP):
        rect(cell, "poly", x, y0, x + 0.15, y1)


def li_column(cell, x, y0, y1):
    rect(cell, "li", x - HALF_CONTACT, y0, x + HALF_CONTACT, y1)


def li_bar(cell, x0, x1, y):
    rect(cell, "li", min(x0, x1) - HALF_CONTACT, y - HALF_CONTACT,
         max(x0, x1) + HALF_CONTACT, y + HALF_CONTACT)


def m1_jog(cell, x0, x1, y):
    rect(cell, "met1", min(x0, x1) - TRACK_HALF, y - TRACK_HALF, max(x0, x1) + TRACK_HALF, y + TRACK_HALF)


def mcon(cell, x, y):
    """mcon with a metal-1 pad that meets the 0.03 and 0.06 enclosures."""
    tech.square(cell, "mcon", x, y, tech.CONTACT)
    rect(cell, "met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


def via1(cell, x, y):
    """via with pads 0.32 wide and 0.26 tall on metal 1 and metal 2."""
    tech.square(cell, "via", x, y, 0.15)
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def gate_contact(cell, x, y, li_vertical):
    """licon on a poly pad already drawn by the caller, with its npc and li."""
    tech.square(cell, "licon", x, y, tech.CONTACT)
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    if li_vertical:
        rect(cell, "li", x - HALF_CONTACT, y - 0.165, x + HALF_CONTACT, y + 0.165)
    else:
        rect(cell, "li", x - 0.165, y - HALF_CONTACT, x + 0.165, y + HALF_CONTACT)


def draw_tail(cell):
    top = TAIL_Y + TAIL_WIDTH
    middles = [(left + right) / 2 for left, right in zip(NCOLUMNS, NCOLUMNS[1:])]
    gates = [(x - 0.075, SAEN_Y - 0.135, x + 0.075, top + tech.POLY_ENDCAP) for x in middles]
    row(cell, TAIL_Y, TAIL_WIDTH, NCOLUMNS, gates)

    # join the gates in a SAEN comb under the row
    # Contact it at the stub and at the stub's mirror image, so that SAEN couples
    # into OUT and OUTB alike.
    rect(cell, "poly", gates[0][0], SAEN_Y - 0.135, gates[-1][2], SAEN_Y + 0.135)
    for x in (fp.SAEN_X, SAEN_MIRROR_X):
        gate_contact(cell, x, SAEN_Y, li_vertical=True)
        mcon(cell, x, SAEN_Y)
    spur_y0 = ISO_B_VIA_Y + 0.16 + 0.14
    rect(cell, "met1", SAEN_MIRROR_X - TRACK_HALF, spur_y0, SAEN_MIRROR_X + TRACK_HALF, SAEN_Y)

    # run a SAEN spur up beside the OUT track
    # The OUTB gate bridge faces the tail gates, which the mirror cannot give OUT;
    # the spur makes that up, so that SAEN kicks both nodes alike when it fires.
    spur_x = OUT_TRACK + 2 * TRACK_HALF + 0.14
    rect(cell, "met1", spur_x - TRACK_HALF, SAEN_Y - 0.145, SAEN_MIRROR_X, SAEN_Y + 0.145)
    rect(cell, "met1", spur_x - TRACK_HALF, SAEN_Y, spur_x + TRACK_HALF, SPUR_TOP)

    # take the sources down to the substrate tap, across the comb on li
    tap_mid = sum(PTAP_Y) / 2
    for x in NCOLUMNS[0::2]:
        li_column(cell, x, tap_mid - HALF_CONTACT, top + 0.005)


def draw_nmos_pair(cell):
    width = 1.0
    length = 0.5
    top = NROW_Y + width
    left = [(x + GATE_OFFSET, x + GATE_OFFSET + length) for x in NCOLUMNS[:2]]
    spans = left + [(mirror(x1), mirror(x0)) for x0, x1 in reversed(left)]

    # one row A B B A, A is XN1 (drain OUT, gate OUTB)
    # Drains sit at the ends (OUT) and in the middle (OUTB), the tail between them;
    # the outer gates are bridged below the row, the inner ones above.
    low = (NGATE_Y - 0.135, NGATE_Y + 0.135)
    high = (OUT_STRIP_Y - 0.135, OUT_STRIP_Y + 0.135)
    outer = [(x0, low[0], x1, top + tech.POLY_ENDCAP) for x0, x1 in (spans[0], spans[3])]
    inner = [(x0, NROW_Y - tech.POLY_ENDCAP, x1, high[1]) for x0, x1 in (spans[1], spans[2])]
    centres = row(cell, NROW_Y, width, NCOLUMNS, outer + inner, NMOS_ENDS)
    rect(cell, "poly", spans[0][0], low[0], spans[3][1], low[1])
    rect(cell, "poly", spans[1][0], high[0], spans[2][1], high[1])
    gate_contact(cell, CENTRE, NGATE_Y, li_vertical=False)
    gate_contact(cell, CENTRE, OUT_STRIP_Y, li_vertical=False)

    # run the tail up from the tail row, joined under the outer gates' contact
    for x in (NCOLUMNS[1], NCOLUMNS[3]):
        li_column(cell, x, TAIL_Y - 0.005, top + 0.005)
    li_bar(cell, NCOLUMNS[1], NCOLUMNS[3], TAIL_BAR_Y)

    # tie OUTB drain to the outer gates below
    li_column(cell, CENTRE, NGATE_Y - HALF_CONTACT, top + 0.005)
    middle = centres[len(centres) // 2]
    mcon(cell, CENTRE, middle)
    m1_jog(cell, CENTRE, OUTB_TRACK, middle)

    # join the OUT drains and the inner gates on an li strip above the row
    for x in (NCOLUMNS[0], NCOLUMNS[4]):
        li_column(cell, x, NROW_Y - 0.005, OUT_STRIP_Y)
    li_bar(cell, NCOLUMNS[0], NCOLUMNS[4], OUT_STRIP_Y)
    mcon(cell, OUT_TRACK, OUT_STRIP_Y)

    # add dummy poly at both ends of the pair
    dummy_poly(cell, NCOLUMNS[0] - HALF_CONTACT - NMOS_ENDS[0],
               NCOLUMNS[-1] + HALF_CONTACT + NMOS_ENDS[1],
               NROW_Y - tech.POLY_ENDCAP, top + tech.POLY_ENDCAP)

    # cover tail and pair with one n implant
    diff_x0 = NCOLUMNS[0] - HALF_CONTACT - 0.06
    diff_x1 = NCOLUMNS[-1] + HALF_CONTACT + 0.06
    rect(cell, "nsdm", diff_x0 - tech.IMPLANT_ENCLOSE, TAIL_Y - tech.IMPLANT_ENCLOSE,
         diff_x1 + tech.IMPLANT_ENCLOSE, top + tech.IMPLANT_ENCLOSE)
    return spans, top


def draw_pmos_pair(cell, nspans, nrow_top):
    width = 1.0
    length = 1.0
    top = PROW_Y + width
    spans = [(x + GATE_OFFSET, x + GATE_OFFSET + length) for x in PCOLUMNS[:2]]
    # Trim the diff ends to 0.04 past the licons (0.06 stays top and bottom):
    # the well keepouts leave 2.84 um for p diff and the row needs 2.81.
    ends = (0.04, 0.04)

    # OUT, XP1, VDD, XP2, OUTB
    gates = [(x0, PROW_Y - tech.POLY_ENDCAP, x1, top + tech.POLY_ENDCAP) for x0, x1 in spans]
    centres = row(cell, PROW_Y, width, PCOLUMNS, gates, ends)

    # carry the NMOS gates up into the PMOS gates
    # XP1 takes OUTB from the left outer NMOS gate through a neck beside the inner
    # bridge; XP2 sits straight over the right inner gate.
    outer_x1 = nspans[0][1]
    neck = (min(outer_x1 - 0.15, spans[0][0]), max(outer_x1, spans[0][0] + 0.15))
    rect(cell, "poly", neck[0], nrow_top + 0.075, neck[1], PROW_Y - tech.POLY_ENDCAP)
    rect(cell, "poly", nspans[2][0], OUT_STRIP_Y, nspans[2][1], PROW_Y)

    # contact the drains and the VDD column
    li_column(cell, PCOLUMNS[0], OUT_STRIP_Y, top + 0.005)
    for x in PCOLUMNS[1:]:
        li_column(cell, x, PROW_Y - 0.005, top + 0.005)
    tech.via_stack(cell, CENTRE, centres[1], "li", "met3")
    mcon(cell, PCOLUMNS[2], centres[1])
    m1_jog(cell, OUTB_TRACK, PCOLUMNS[2], centres[1])


def draw_isolation(cell):
    top = ISO_Y + ISO_WIDTH
    bar = (ISO_B_Y - 0.135, ISO_B_Y + 0.015)
    left = (ISO_COLUMNS[0] + GATE_OFFSET, ISO_COLUMNS[0] + GATE_OFFSET + 0.15)
    right = (mirror(left[1]), mirror(left[0]))
    gates = [(x0, bar[0], x1, top + tech.POLY_ENDCAP) for x0, x1 in (left, right)]
    centres = row(cell, ISO_Y, ISO_WIDTH, ISO_COLUMNS, gates[:1])
    row(cell, ISO_Y, ISO_WIDTH, [mirror(x) for x in reversed(ISO_COLUMNS)], gates[1:])

    # join both gates in an ISO_B bar under the row, contacted on the centre line
    rect(cell, "poly", left[0], bar[0], right[1], bar[1])
    rect(cell, "poly", CENTRE - 0.165, ISO_B_Y - 0.135, CENTRE + 0.165, ISO_B_Y + 0.135)
    gate_contact(cell, CENTRE, ISO_B_Y, li_vertical=False)
    mcon(cell, CENTRE, ISO_B_Y)
    via1(cell, CENTRE, ISO_B_Y)

    # contact both sides; bitlines at the top licon, latch nodes at the bottom one
    for x in ISO_COLUMNS:
        for column in (x, mirror(x)):
            li_column(cell, column, ISO_Y - 0.005, top + 0.005)
    mcon(cell, ISO_COLUMNS[0], centres[-1])
    mcon(cell, mirror(ISO_COLUMNS[0]), centres[-1])
    mcon(cell, ISO_COLUMNS[1], centres[0])
    mcon(cell, mirror(ISO_COLUMNS[1]), centres[0])
    return centres


def draw_precharge(cell):
    eq_top = EQ_Y + 0.42
    pc_top = PC_Y + 0.42
    bar = (eq_top + 0.075, eq_top + 0.225)
    pad = (PRE_B_CONTACT_Y - 0.135, PRE_B_CONTACT_Y + 0.135)

    # draw the equaliser between the isolation devices: OUT, gate, OUTB
    eq_gate = (CENTRE - 0.075, EQ_Y - tech.POLY_ENDCAP, CENTRE + 0.075, bar[1])
    eq_centres = row(cell, EQ_Y, 0.42, EQ_COLUMNS, [eq_gate])

    # draw the node precharge above it: OUT, gate, VDD, gate, OUTB
    pc_gates = [(x0, bar[0], x0 + 0.15, pad[1])
                for x0 in (CENTRE - GATE_OFFSET - 0.15, CENTRE + GATE_OFFSET)]
    pc_centres = row(cell, PC_Y, 0.42, PC_COLUMNS, pc_gates)

    # join the three PRE_B gates below the precharge and contact them above it
    rect(cell, "poly", pc_gates[0][0], bar[0], pc_gates[1][2], bar[1])
    rect(cell, "poly", pc_gates[0][0], pad[0], pc_gates[1][2], pad[1])
    gate_contact(cell, CENTRE, PRE_B_CONTACT_Y, li_vertical=False)
    mcon(cell, CENTRE, PRE_B_CONTACT_Y)
    via1(cell, CENTRE, PRE_B_CONTACT_Y)
    rect(cell, "met2", CENTRE - fp.ROW_HALF, PRE_B_CONTACT_Y, CENTRE + fp.ROW_HALF, PRE_B_Y)

    # join OUT and OUTB of isolation, equaliser and precharge on li
    # The filler closes the notch between the riser and the equaliser's column.
    eq_mid = eq_centres[0]
    for flip in (False, True):
        place = mirror if flip else snap
        iso, eq, pc = place(ISO_COLUMNS[1]), place(EQ_COLUMNS[0]), place(PC_COLUMNS[0])
        li_column(cell, eq, EQ_Y - 0.005, eq_top + 0.005)
        li_column(cell, pc, eq_mid - HALF_CONTACT, pc_top + 0.005)
        li_bar(cell, iso, eq, eq_mid)
        rect(cell, "li", pc - HALF_CONTACT, eq_mid - HALF_CONTACT, eq + HALF_CONTACT, eq_top + 0.005)
    li_column(cell, CENTRE, PC_Y - 0.005, pc_top + 0.005)
    tech.via_stack(cell, CENTRE, pc_centres[0], "li", "met3")


def draw_supplies(cell):
    # tie the substrate tap to both VSS rails
    tech.tap(cell, "p", 0.33, PTAP_Y[0], fp.PITCH - 0.33, PTAP_Y[1])
    tap_mid = sum(PTAP_Y) / 2
    for x in (0.55, mirror(0.55)):
        mcon(cell, x, tap_mid)
    mirrored(cell, "met1", 0.0, tap_mid - 0.145, 0.665, tap_mid + 0.145)
    for x in (0.0, fp.PITCH):
        rect(cell, "met1", x - fp.VSS_RAIL_HALF, 0, x + fp.VSS_RAIL_HALF, HEIGHT)

    # put n taps beside the precharge and take them up to the VDD strip
    ntap = (0.83, 1.4)
    stack_x = 1.2
    pc_mid = PC_Y + 0.21
    for x0, x1, x in ((*ntap, stack_x), (mirror(ntap[1]), mirror(ntap[0]), mirror(stack_x))):
        tech.tap(cell, "n", x0, PC_Y, x1, PC_Y + 0.42)
        tech.via_stack(cell, x, pc_mid, "li", "met3")
    mirrored(cell, "met3", stack_x, pc_mid - 0.15, fp.VDD_X, pc_mid + 0.15)
    rect(cell, "met3", fp.VDD_X - fp.VDD_HALF, 0, fp.VDD_X + fp.VDD_HALF, HEIGHT)

    # cover the p devices with p implant, clear of the ISO_B contact, and one well
    # Rows closer than the 0.38 implant spacing share one shape.
    enclose = tech.IMPLANT_ENCLOSE
    x0 = 0.83 - enclose
    iso_top = ISO_Y + ISO_WIDTH + enclose
    rect(cell, "psdm", x0, PROW_Y - enclose, mirror(x0), PROW_Y + 1.0 + enclose)
    mirrored(cell, "psdm", x0, PROW_Y + 1.0, ISO_COLUMNS[1] + HALF_CONTACT + 0.06 + enclose, iso_top)
    rect(cell, "psdm", x0, EQ_Y - enclose, mirror(x0), iso_top)
    pc_x0 = PC_COLUMNS[0] - HALF_CONTACT - 0.06 - enclose
    rect(cell, "psdm", pc_x0, iso_top, mirror(pc_x0), PC_Y + 0.42 + enclose)
    rect(cell, "nwell", fp.NWELL_SIDE_KEEPOUT, PROW_Y - tech.NWELL_ENCLOSE,
         fp.PITCH - fp.NWELL_SIDE_KEEPOUT, PC_Y + 0.42 + tech.NWELL_ENCLOSE)


def draw_tracks(cell, iso_centres):
    band = fp.EDGE_KEEPOUT

    # draw the bottom stubs and run OUT, OUTB and SAEN up to their rows
    tops = {"OUT": iso_centres[0], "OUTB": iso_centres[0], "ISO_B": ISO_B_VIA_Y, "SAEN": SAEN_Y}
    for name, x in PORTS_BOTTOM.items():
        rect(cell, "met1", x - fp.STUB_HALF, 0, x + fp.STUB_HALF, band)
        rect(cell, "met1", x - TRACK_HALF, band, x + TRACK_HALF, tops[name])
        tech.label(cell, "met1", name, x, 0.1)

    # take ISO_B up to its contact on two metal-2 tracks, mirror images of each other
    # One track at the stub would couple into OUT twice as much as into OUTB.
    via1(cell, fp.ISO_B_X, ISO_B_VIA_Y)
    mirrored(cell, "met2", fp.ISO_B_X - 0.16, ISO_B_VIA_Y - 0.13, fp.ISO_B_X + 0.16, ISO_B_VIA_Y + 0.13)
    for y in (ISO_B_VIA_Y, ISO_B_Y):
        rect(cell, "met2", fp.ISO_B_X - TRACK_HALF, y - TRACK_HALF, mirror(fp.ISO_B_X) + TRACK_HALF, y + TRACK_HALF)
    mirrored(cell, "met2", fp.ISO_B_X - TRACK_HALF, ISO_B_VIA_Y, fp.ISO_B_X + TRACK_HALF, ISO_B_Y)

    # bring the bitlines down to the isolation row
    half = fp.BITLINE_HALF
    y = iso_centres[-1]
    for name, x_port in PORTS_TOP.items():
        x_column = ISO_COLUMNS[0] if name == "BL" else mirror(ISO_COLUMNS[0])
        rect(cell, "met1", x_port - half, y - 0.145, x_port + half, HEIGHT)
        rect(cell, "met1", x_port, y - 0.145, x_column, y + 0.145)
        tech.label(cell, "met1", name, x_port, HEIGHT - 0.1)

    # draw the PRE_B row line
    rect(cell, "met2", 0, PRE_B_Y - fp.ROW_HALF, fp.PITCH, PRE_B_Y + fp.ROW_HALF)


def draw(library):
    cell = gdstk.Cell(NAME)
    draw_supplies(cell)
    draw_tail(cell)
    draw_pmos_pair(cell, *draw_nmos_pair(cell))
    iso_centres = draw_isolation(cell)
    draw_precharge(cell)
    draw_tracks(cell, iso_centres)

    # label the supplies and PRE_B
    tech.label(cell, "met1", "VSS", 0.0, HEIGHT / 2)
    tech.label(cell, "met3", "VDD", fp.VDD_X, HEIGHT / 2)
    tech.label(cell, "met2", "PRE_B", CENTRE, PRE_B_Y)
    library.add(cell)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    library = gdstk.Library("maysram16", unit=1e-6, precision=1e-9)
    cell = draw(library)
    path = os.path.join(args.out, NAME + ".gds")
    library.write_gds(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{NAME}: {fp.PITCH} x {HEIGHT} um, PRE_B at y {PRE_B_Y}, "
          f"drawn extent ({x0}, {y0}) to ({x1}, {y1})")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
