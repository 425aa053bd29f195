"""Write driver and write pass gates"""

from layout import floorplan as fp
from layout import tech
from layout.periphery import (L, M1_HALF, bridge_implants, contact_span,
    gate_centre, gate_poly, li_column, mcons, met1_column, substrate_tap, vdd_drop,
    vdd_strip, vss_rails, well_tap, write_alone)
from layout.tech import rect


# Rows, bottom to top: the bitline precharge and equaliser beside the senseamp's PRE_B
# line, the write driver's PMOS and NMOS on shared gates, the write pass gates under WEN
HEIGHT = 7.8
PRE_B_CONTACT_Y = 0.95   # PRE_B gate contact, stubbed down to the senseamp's row line
PRECHARGE_Y = 1.4        # precharge and equaliser diffusion, bottom edge
NTAP_Y = 2.09
DRIVER_P_Y = 2.65
LANES_Y = (3.4, 3.82)    # DN and WBL gate contacts in the gap
DRIVER_N_Y = 4.1
D_Y = 4.82               # D landing, where the metal-4 route ends
PTAP_Y = 5.21
PASS_Y = 5.77
WEN_Y = 6.9              # WEN row line centre

PRECHARGE_W = 0.42
DRIVER_N_W = 0.84
DRIVER_P_W = 0.42
PASS_W = 0.84

# D drops from metal 4 beside the VDD strip, where metal 3 is free
D_DROP_X = 3.6
D_CONTACT_X = 2.83


def draw_writer(library):
    cell = library.new_cell("writer")
    height = HEIGHT
    vss_rails(cell, height)
    vdd_strip(cell, height)

    # bitline through tracks
    for name, x in (("BL", fp.BL_X), ("BLB", fp.BLB_X)):
        rect(cell, "met1", x - fp.BITLINE_HALF, 0, x + fp.BITLINE_HALF, height)
        tech.label(cell, "met1", name, x, height - 0.35)

    draw_precharge(cell)

    # write driver: WD2 and WD3 share a source column, WD1 stands apart
    strip_x = 1.035
    wd1_x = 2.6
    strip_p = tech.mos(cell, "p", strip_x, DRIVER_P_Y, DRIVER_P_W, L, nf=2, well=False)
    strip_n = tech.mos(cell, "n", strip_x, DRIVER_N_Y, DRIVER_N_W, L, nf=2)
    wd1_p = tech.mos(cell, "p", wd1_x, DRIVER_P_Y, DRIVER_P_W, L, well=False)
    wd1_n = tech.mos(cell, "n", wd1_x, DRIVER_N_Y, 0.42, L)
    wbl_x, strip_source_x, wblb_x = strip_n["columns"]
    bridge_implants(cell, strip_n, wd1_n, "nsdm")
    bridge_implants(cell, strip_p, wd1_p, "psdm")
    dn_x, wd1_source_x = wd1_n["columns"]

    # pass gates, each bitline column under its track
    pass_left = tech.mos(cell, "n", fp.BL_X - 0.145, PASS_Y, PASS_W, L)
    pass_right = tech.mos(cell, "n", fp.BLB_X - 0.575, PASS_Y, PASS_W, L)

    # taps and the well, which the precharge shares
    ntap_y = well_tap(cell, 0.9, 3.6, NTAP_Y, NTAP_Y + 0.29)
    ptap_y = substrate_tap(cell, 0.33, 4.17, PTAP_Y, PTAP_Y + 0.29)
    rect(cell, "nwell", 0.7, PRECHARGE_Y - tech.NWELL_ENCLOSE, 3.8,
         DRIVER_P_Y + DRIVER_P_W + tech.NWELL_ENCLOSE)
    vdd_drop(cell, fp.VDD_X, ntap_y)

    # sources to the taps
    n_top = DRIVER_N_Y + DRIVER_N_W
    p_top = DRIVER_P_Y + DRIVER_P_W
    li_column(cell, strip_source_x, DRIVER_N_Y + 0.1, ptap_y)
    li_column(cell, wd1_source_x, DRIVER_N_Y + 0.1, ptap_y)
    li_column(cell, strip_source_x, ntap_y, p_top - 0.1)
    li_column(cell, wd1_source_x, ntap_y, p_top - 0.1)

    # gates across the P to N gap
    for k in range(2):
        gate_poly(cell, strip_n, k, p_top, DRIVER_N_Y)
    gate_poly(cell, wd1_n, 0, p_top, DRIVER_N_Y)

    # DN: WD1 drain straight through the gap, lane 1 to the WD2 gate
    lane_dn, lane_wbl = LANES_Y
    li_column(cell, dn_x, p_top - 0.1, DRIVER_N_Y + 0.1)
    wd2_x = gate_centre(strip_n, 0)
    wd3_x = gate_centre(strip_n, 1)
    # the two pads lean apart to keep their corners 0.21 clear
    wd2_pad = wd2_x - 0.035
    wd3_pad = wd3_x + 0.05
    tech.poly_contact(cell, wd2_pad, lane_dn)
    rect(cell, "li", wd2_pad, lane_dn - 0.085, dn_x, lane_dn + 0.085)
    tech.poly_contact(cell, wd3_pad, lane_wbl)
    rect(cell, "npc", wd2_pad - 0.185, lane_dn - 0.185, wd3_pad + 0.185, lane_wbl + 0.185)

    # WBL: met1 from WD2's drains up to the left pass gate, lane 2 to the WD3 gate
    low, _ = contact_span(strip_p)
    _, high = contact_span(pass_left)
    mcons(cell, wbl_x, *contact_span(strip_p))
    mcons(cell, wbl_x, *contact_span(strip_n))
    mcons(cell, wbl_x, *contact_span(pass_left))
    met1_column(cell, wbl_x, low, high)
    tech.square(cell, "mcon", wbl_x, lane_wbl, tech.CONTACT)
    rect(cell, "li", wbl_x - 0.085, lane_wbl - 0.085, wd3_pad, lane_wbl + 0.085)

    # WBLB: met1 from WD3's drains, across the tap row, up to the right pass gate
    wblb_pass_x = pass_right["columns"][0]
    mcons(cell, wblb_x, *contact_span(strip_p))
    mcons(cell, wblb_x, *contact_span(strip_n))
    met1_column(cell, wblb_x, low, ptap_y + 0.13)
    rect(cell, "met1", wblb_x - M1_HALF, ptap_y - 0.13, wblb_pass_x + M1_HALF, ptap_y + 0.13)
    mcons(cell, wblb_pass_x, *contact_span(pass_right))
    met1_column(cell, wblb_pass_x, ptap_y - 0.13, high)

    # bitline columns of the pass gates
    for device, x in ((pass_left, fp.BL_X), (pass_right, fp.BLB_X)):
        bottom, top = mcons(cell, x, *contact_span(device))
        rect(cell, "met1", x - 0.13, bottom, x + 0.13, top)

    # WEN: both pass gate contacts step inboard of the tracks
    pass_top = PASS_Y + PASS_W
    for device, x in ((pass_left, 1.15), (pass_right, 3.33)):
        left, right = device["gates"][0]
        rect(cell, "poly", left, pass_top, right, WEN_Y)
        rect(cell, "poly", min(left, x), WEN_Y - 0.135, max(right, x), WEN_Y + 0.135)
        tech.poly_contact(cell, x, WEN_Y)
        tech.via_stack(cell, x, WEN_Y, "li", "met2")
    rect(cell, "met2", 0, WEN_Y - fp.ROW_HALF, fp.PITCH, WEN_Y + fp.ROW_HALF)
    tech.label(cell, "met2", "WEN", 0.3, WEN_Y)

    # D: from the metal-4 route down beside the VDD strip, met2 across to the WD1 gate
    left, right = wd1_n["gates"][0]
    rect(cell, "poly", left, DRIVER_N_Y + 0.42, right, D_Y)
    rect(cell, "poly", D_CONTACT_X, D_Y - 0.135, right, D_Y + 0.135)
    tech.poly_contact(cell, D_CONTACT_X, D_Y)
    tech.via_stack(cell, D_CONTACT_X, D_Y, "li", "met2")
    rect(cell, "met2", D_CONTACT_X, D_Y - 0.1, D_DROP_X, D_Y + 0.1)
    tech.via_stack(cell, D_DROP_X, D_Y, "met2", "met4")
    rect(cell, "met4", fp.D_X - fp.THROUGH_HALF, D_Y - fp.THROUGH_HALF, D_DROP_X, D_Y + fp.THROUGH_HALF)
    tech.label(cell, "met4", "D", fp.D_X, D_Y)
    return cell


def draw_precharge(cell):
    """Both bitlines to VDD and to each other, in one run: VDD, BL, BLB, VDD."""
    run = tech.mos(cell, "p", fp.VDD_X - 0.79, PRECHARGE_Y, PRECHARGE_W, L, nf=3, well=False)
    vdd_left, bl_x, blb_x, vdd_right = run["columns"]
    low, high = contact_span(run)
    middle = (low + high) / 2

    # gates joined in a comb below the run, stubbed down to the senseamp's PRE_B line
    gate_low = PRECHARGE_Y - tech.POLY_ENDCAP
    rect(cell, "poly", run["gates"][0][0], PRE_B_CONTACT_Y - 0.075, run["gates"][2][1], gate_low)
    tech.poly_contact(cell, fp.VDD_X, PRE_B_CONTACT_Y, li_vertical=False)
    tech.via_stack(cell, fp.VDD_X, PRE_B_CONTACT_Y, "li", "met2")
    rect(cell, "met2", fp.VDD_X - 0.1, -fp.PRE_B_DEPTH - fp.ROW_HALF, fp.VDD_X + 0.1, PRE_B_CONTACT_Y)
    tech.label(cell, "met2", "PRE_B", fp.VDD_X, PRE_B_CONTACT_Y)

    # bitline columns out to the tracks on met1, over the VDD columns
    for x, track in ((bl_x, fp.BL_X), (blb_x, fp.BLB_X)):
        tech.square(cell, "mcon", x, middle, tech.CONTACT)
        rect(cell, "met1", min(x, track) - M1_HALF, middle - 0.145, max(x, track) + M1_HALF, middle + 0.145)

    # VDD columns up to the well tap
    for x in (vdd_left, vdd_right):
        li_column(cell, x, high - 0.1, NTAP_Y + 0.145)


def main():
    write_alone(draw_writer, "writer", HEIGHT, __doc__)


if __name__ == "__main__":
    main()
