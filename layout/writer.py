"""Write driver and write pass gates"""

import argparse
import os

import gdstk

from layout import floorplan as fp
from layout import tech
from layout.periphery import (L, M1_HALF, bridge_implants, contact_span,
    gate_centre, gate_poly, li_column, mcons, met1_column, substrate_tap, vdd_drop,
    vdd_strip, vss_rails, well_tap)
from layout.tech import rect


HEIGHT = 9.0
WEN_Y = 0.9       # WEN row line centre
D_Y = 3.9         # D landing pad centre, at x = D_X


def draw_writer(library):
    cell = library.new_cell("writer")
    height = HEIGHT
    vss_rails(cell, height)
    vdd_strip(cell, height)

    # bitline through tracks
    for name, x in (("BL", fp.BL_X), ("BLB", fp.BLB_X)):
        rect(cell, "met1", x - fp.BITLINE_HALF, 0, x + fp.BITLINE_HALF, height)
        tech.label(cell, "met1", name, x, height - 0.35)

    # row A: pass gates, each bitline column under its track
    y_pass = 1.26
    pass_left = tech.mos(cell, "n", fp.BL_X - 0.145, y_pass, 1.0, L)
    pass_right = tech.mos(cell, "n", fp.BLB_X - 0.575, y_pass, 1.0, L)

    # row B and C: WD2 and WD3 share a source column; WD1 stands apart
    y_n = 3.09
    y_p = 5.87
    strip_x = 1.035
    wd1_x = 2.6
    strip_n = tech.mos(cell, "n", strip_x, y_n, 1.68, L, nf=2)
    strip_p = tech.mos(cell, "p", strip_x, y_p, 1.68, L, nf=2, well=False)
    wd1_n = tech.mos(cell, "n", wd1_x, y_n + 1.68 - 0.42, 0.42, L)
    wd1_p = tech.mos(cell, "p", wd1_x, y_p, 0.84, L, well=False)
    wbl_x, strip_source_x, wblb_x = strip_n["columns"]
    bridge_implants(cell, strip_n, wd1_n, "nsdm")
    bridge_implants(cell, strip_p, wd1_p, "psdm")
    dn_x, wd1_source_x = wd1_n["columns"]

    # taps
    ptap_y = substrate_tap(cell, 0.33, 4.17, 2.53, 2.82)
    ntap_y = well_tap(cell, 0.9, 3.6, 7.82, 8.11)
    rect(cell, "nwell", 0.7, y_p - tech.NWELL_ENCLOSE, 3.8, 8.11 + tech.NWELL_ENCLOSE)

    # sources to the taps
    n_top = y_n + 1.68
    p_top_strip = y_p + 1.68
    p_top_wd1 = y_p + 0.84
    li_column(cell, strip_source_x, ptap_y, y_n + 0.1)
    li_column(cell, wd1_source_x, ptap_y, n_top - 0.1)
    li_column(cell, strip_source_x, p_top_strip - 0.1, ntap_y)
    li_column(cell, wd1_source_x, p_top_wd1 - 0.1, ntap_y)
    vdd_drop(cell, fp.VDD_X, ntap_y)

    # gates across the N to P gap
    for k in range(2):
        gate_poly(cell, strip_n, k, n_top, y_p)
    gate_poly(cell, wd1_n, 0, n_top, y_p)

    # DN: WD1 drain straight through the gap, lane 1 to the WD2 gate
    lane_dn = n_top + 0.34
    lane_wbl = lane_dn + 0.42
    li_column(cell, dn_x, n_top - 0.1, y_p + 0.1)
    wd2_x = gate_centre(strip_n, 0)
    wd3_x = gate_centre(strip_n, 1)
    # the two pads lean apart to keep their corners 0.21 clear
    wd2_pad = wd2_x - 0.035
    wd3_pad = wd3_x + 0.05
    tech.poly_contact(cell, wd2_pad, lane_dn)
    rect(cell, "li", wd2_pad, lane_dn - 0.085, dn_x, lane_dn + 0.085)
    tech.poly_contact(cell, wd3_pad, lane_wbl)
    rect(cell, "npc", wd2_pad - 0.185, lane_dn - 0.185, wd3_pad + 0.185, lane_wbl + 0.185)

    # WBL: met1 from WD2's drains down to the left pass gate, lane 2 to the WD3 gate
    low, _ = contact_span(pass_left)
    _, high = contact_span(strip_p)
    mcons(cell, wbl_x, *contact_span(pass_left))
    mcons(cell, wbl_x, *contact_span(strip_n))
    mcons(cell, wbl_x, *contact_span(strip_p))
    met1_column(cell, wbl_x, low, high)
    tech.square(cell, "mcon", wbl_x, lane_wbl, tech.CONTACT)
    rect(cell, "li", wbl_x - 0.085, lane_wbl - 0.085, wd3_pad, lane_wbl + 0.085)

    # WBLB: met1 from WD3's drains, across the tap row, down to the right pass gate
    wblb_pass_x = pass_right["columns"][0]
    mcons(cell, wblb_x, *contact_span(strip_n))
    mcons(cell, wblb_x, *contact_span(strip_p))
    met1_column(cell, wblb_x, ptap_y - 0.13, high)
    rect(cell, "met1", wblb_x - M1_HALF, ptap_y - 0.13, wblb_pass_x + M1_HALF, ptap_y + 0.13)
    mcons(cell, wblb_pass_x, *contact_span(pass_right))
    met1_column(cell, wblb_pass_x, low, ptap_y + 0.13)

    # bitline columns of the pass gates
    for device, x in ((pass_left, fp.BL_X), (pass_right, fp.BLB_X)):
        bottom, top = mcons(cell, x, *contact_span(device))
        rect(cell, "met1", x - 0.13, bottom, x + 0.13, top)

    # WEN: both pass gate contacts step inboard of the tracks
    for device, x in ((pass_left, 1.15), (pass_right, 3.33)):
        left, right = device["gates"][0]
        rect(cell, "poly", left, WEN_Y, right, y_pass)
        rect(cell, "poly", min(left, x), WEN_Y - 0.135, max(right, x), WEN_Y + 0.135)
        tech.poly_contact(cell, x, WEN_Y)
        tech.via_stack(cell, x, WEN_Y, "li", "met2")
    rect(cell, "met2", 0, WEN_Y - fp.ROW_HALF, fp.PITCH, WEN_Y + fp.ROW_HALF)
    tech.label(cell, "met2", "WEN", 0.3, WEN_Y)

    # D: landing on the channel, met2 across to the WD1 gate below its N device
    d_contact_x = 2.83
    left, right = wd1_n["gates"][0]
    rect(cell, "poly", left, D_Y, right, wd1_n["box"][1])
    rect(cell, "poly", d_contact_x, D_Y - 0.135, right, D_Y + 0.135)
    tech.poly_contact(cell, d_contact_x, D_Y)
    tech.via_stack(cell, d_contact_x, D_Y, "li", "met2")
    tech.via_stack(cell, fp.D_X, D_Y, "met2", "met3")
    rect(cell, "met2", d_contact_x, D_Y - 0.1, fp.D_X, D_Y + 0.1)
    tech.label(cell, "met3", "D", fp.D_X, D_Y)
    return cell



def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    library = gdstk.Library()
    draw_writer(library)
    path = os.path.join(args.out, "writer.gds")
    library.write_gds(path)
    print(f"writer: {fp.PITCH} x {HEIGHT} um, wrote {path}")


if __name__ == "__main__":
    main()
