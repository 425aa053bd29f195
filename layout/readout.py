"""Readout: SAEN chain, isolation gate, tail delay, output latch and Q buffer"""

import argparse
import os

import gdstk

from layout import floorplan as fp
from layout import tech
from layout.periphery import (COLUMN_PITCH, END, JOG_PITCH, M1_HALF, TAP, TAP_SPACE,
    centre, drain, gap_after, gap_poly, gate_tap, jog, lane_mcon, lanes, met1_column,
    met2_line, narrow_via, npc_cover, row_implant, strip, substrate_tap, supply,
    vdd_drop, vdd_strip, vss_rails, well_tap)
from layout.tech import rect


HEIGHT = 26.85
DWLE_Y = 17.26   # DWLE row line centre
RISO_B_Y = 21.45  # RISO_B row line centre

# Readout
# Five gate groups stack as row pairs, mirrored so that neighbours share a tap:
# Q buffer, NOR latch, set and reset inverters, tail delay with the SC1
# inverter, then the SAEN driver with the isolation gate at the top. Each pair
# has its N and P runs on the same gates, with the gate contacts on lanes in
# the gap between them.

NTAP_X = (0.95, 3.55)
NWELL_X = (0.7, 3.8)

# tracks that cross the tail delay and the SAEN rows
SAO_TRACK_X = 0.42
SAOB_TRACK_X = 0.77
TRACK_HALF = 0.07

def readout_plan():
    """y of every tap, row edge, lane and stub step, bottom to top."""
    y = {}
    y["ptap0"] = 0.85
    y["q_n"] = y["ptap0"] + TAP + TAP_SPACE + 0.84
    y["q_lanes"] = lanes(y["q_n"], 2)
    y["q_p"] = gap_after(y["q_lanes"])
    y["ntap1"] = y["q_p"] + 1.68 + TAP_SPACE
    y["l_p"] = y["ntap1"] + TAP + TAP_SPACE + 1.68
    y["l_lanes"] = lanes(y["l_p"], 4)
    y["l_n"] = gap_after(y["l_lanes"])
    y["ptap2"] = y["l_n"] + 0.84 + TAP_SPACE
    y["s_n"] = y["ptap2"] + TAP + TAP_SPACE + 0.84
    y["s_lanes"] = lanes(y["s_n"], 2)
    y["s_p"] = gap_after(y["s_lanes"])
    y["ntap3"] = y["s_p"] + 0.42 + TAP_SPACE
    y["t_p"] = y["ntap3"] + TAP + TAP_SPACE + 1.68
    y["t_lanes"] = lanes(y["t_p"], 3)
    y["t_n"] = gap_after(y["t_lanes"])
    y["ptap4"] = y["t_n"] + 0.84 + TAP_SPACE
    y["i_n"] = y["ptap4"] + TAP + TAP_SPACE + 0.84
    y["i_lanes"] = lanes(y["i_n"], 4)
    y["i_p"] = gap_after(y["i_lanes"])
    y["ntap5"] = y["i_p"] + 1.68 + TAP_SPACE
    y["top_well"] = y["ntap5"] + TAP + tech.NWELL_ENCLOSE
    # SAET steps on met1, ISO_B and SAO on met2 side by side; SAOB crosses them
    y["saet_jog"] = y["ntap5"] + TAP / 2 + 0.51
    y["iso_b_jog"] = y["saet_jog"]
    y["sao_jog"] = y["saet_jog"]
    y["saob_jog"] = y["saet_jog"] + JOG_PITCH
    return {name: [tech.snap(v) for v in value] if isinstance(value, list) else tech.snap(value)
            for name, value in y.items()}


def draw_readout(library):
    cell = library.new_cell("readout")
    y = readout_plan()
    height = HEIGHT
    assert y["saob_jog"] + 0.185 + fp.EDGE_KEEPOUT <= height, y["saob_jog"]
    assert abs(y["t_lanes"][1] - DWLE_Y) < 1e-6, y["t_lanes"][1]
    assert abs(y["i_lanes"][1] - RISO_B_Y) < 1e-6, y["i_lanes"][1]

    vss_rails(cell, height)
    vdd_strip(cell, height)

    # taps and wells
    tap_y = {}
    for name, sides in (("ptap0", "both"), ("ptap2", "both"), ("ptap4", "right")):
        tap_y[name] = substrate_tap(cell, 0.33, 4.17, y[name], y[name] + TAP, sides)
    for name in ("ntap1", "ntap3", "ntap5"):
        tap_y[name] = well_tap(cell, *NTAP_X, y[name], y[name] + TAP)
        vdd_drop(cell, fp.VDD_X, tap_y[name])
    enclose = tech.NWELL_ENCLOSE
    rect(cell, "nwell", NWELL_X[0], y["q_p"] - enclose, NWELL_X[1], y["l_p"] + enclose)
    rect(cell, "nwell", NWELL_X[0], y["s_p"] - enclose, NWELL_X[1], y["t_p"] + enclose)
    rect(cell, "nwell", NWELL_X[0], y["i_p"] - enclose, NWELL_X[1], y["top_well"])

    ql_x = draw_q_buffer(cell, y, tap_y)
    rst_x, set_x = draw_latch(cell, y, tap_y, ql_x)
    draw_set_reset(cell, y, tap_y, rst_x, set_x)
    sc1_x, saen_x = draw_tail_delay(cell, y, tap_y)
    draw_saen_driver(cell, y, tap_y, sc1_x, saen_x, height)
    return cell


def draw_q_buffer(cell, y, tap_y):
    """QL -> QBUF -> Q, with Q's drain column on Q_X."""
    x0 = fp.Q_X - END - 2 * COLUMN_PITCH
    n = strip(cell, x0, y["q_n"], [0.84] * 3, -1)
    p = strip(cell, x0, y["q_p"], [1.68] * 3, +1)
    row_implant(cell, "n", [n])
    row_implant(cell, "p", [p])
    gap_poly(cell, [n], y["q_n"], y["q_p"])
    lane_ql, lane_qbuf = y["q_lanes"]

    # supplies
    for k in (1, 3):
        supply(cell, n, k, tap_y["ptap0"])
        supply(cell, p, k, tap_y["ntap1"])

    # QBUF: column 0 to both Q gates, joined by a poly bar
    x = n["columns"][0]
    low, _ = drain(cell, n, 0)
    _, high = drain(cell, p, 0)
    met1_column(cell, x, low, high)
    rect(cell, "poly", n["gates"][1][0], lane_qbuf - 0.135, n["gates"][2][1], lane_qbuf + 0.135)
    gate_tap(cell, centre(n, 1), lane_qbuf, x)
    tech.square(cell, "mcon", x, lane_qbuf, tech.CONTACT)

    # Q: column 2 down to the bottom edge
    x = n["columns"][2]
    drain(cell, n, 2)
    _, high = drain(cell, p, 2)
    met1_column(cell, x, fp.EDGE_KEEPOUT, high)
    met1_column(cell, x, 0, fp.EDGE_KEEPOUT, half=fp.STUB_HALF)
    tech.label(cell, "met1", "Q", x, 0.1)

    # QL arrives from the latch on a track left of the strip
    ql_x = x0 - 0.45
    gate_tap(cell, centre(n, 0), lane_ql, ql_x)
    lane_mcon(cell, ql_x, lane_ql)
    npc_cover(cell, [centre(n, 0), centre(n, 1)], [lane_ql, lane_qbuf])
    return ql_x


def draw_latch(cell, y, tap_y, ql_x):
    """NOR latch: QL = nor(RST, QLB), QLB = nor(SET, QL)."""
    x0 = ql_x - END
    p = strip(cell, x0, y["l_p"], [1.68] * 4, -1, wide={1, 3})
    n = strip(cell, x0, y["l_n"], [0.42, 0.84, 0.84, 0.42], +1)
    row_implant(cell, "n", [n])
    row_implant(cell, "p", [p])
    gap_poly(cell, [n], y["l_p"], y["l_n"])
    lane1, lane2, lane3, lane4 = y["l_lanes"]
    columns = n["columns"]

    # supplies
    supply(cell, p, 2, tap_y["ntap1"])
    for k in (0, 2, 4):
        supply(cell, n, k, tap_y["ptap2"])

    # QL: P column 0 and N column 1, down to the Q buffer, over to the QL gate
    drain(cell, p, 0)
    _, high = drain(cell, n, 1)
    met1_column(cell, columns[0], y["q_lanes"][0] - 0.145, lane1 + M1_HALF)
    jog(cell, columns[0], columns[1], lane1, end=0.145)
    met1_column(cell, columns[1], lane1 - M1_HALF, high)
    gate_tap(cell, centre(n, 3), lane1, columns[1])
    tech.square(cell, "mcon", columns[1], lane1, tech.CONTACT)

    # QLB: P column 4 and N column 3, over to the QLB gate
    low, _ = drain(cell, p, 4)
    _, high = drain(cell, n, 3)
    met1_column(cell, columns[4], low, lane1 + M1_HALF)
    jog(cell, columns[3], columns[4], lane1)
    met1_column(cell, columns[3], lane1 - M1_HALF, high)
    gate_tap(cell, centre(n, 0), lane2, columns[3])
    tech.square(cell, "mcon", columns[3], lane2, tech.CONTACT)

    # RST comes down over the middle source column, SET right of the strip
    rst_x = columns[2]
    set_x = columns[4] + 0.335
    gate_tap(cell, centre(n, 1), lane3, rst_x)
    lane_mcon(cell, rst_x, lane3)
    gate_tap(cell, centre(n, 2), lane4, set_x)
    lane_mcon(cell, set_x, lane4)
    met1_column(cell, rst_x, lane3, tap_y["ptap2"])
    met1_column(cell, set_x, lane4, tap_y["ptap2"] + M1_HALF)
    npc_cover(cell, [centre(n, 0), centre(n, 3)], [lane1, lane4])
    return rst_x, set_x


def draw_set_reset(cell, y, tap_y, rst_x, set_x):
    """SAO -> RST and SAOB -> SET, sharing a source."""
    x0 = rst_x - END
    n = strip(cell, x0, y["s_n"], [0.84, 0.84], -1)
    p = strip(cell, x0, y["s_p"], [0.42, 0.42], +1)
    row_implant(cell, "n", [n])
    row_implant(cell, "p", [p])
    gap_poly(cell, [n], y["s_n"], y["s_p"])
    lane_sao, lane_saob = y["s_lanes"]
    columns = n["columns"]

    supply(cell, n, 1, tap_y["ptap2"])
    supply(cell, p, 1, tap_y["ntap3"])

    # RST straight down to the latch
    drain(cell, n, 0)
    _, high = drain(cell, p, 0)
    met1_column(cell, columns[0], tap_y["ptap2"], high)

    # SET steps right over the tap row
    drain(cell, n, 2)
    _, high = drain(cell, p, 2)
    met1_column(cell, columns[2], tap_y["ptap2"], high)
    jog(cell, columns[2], set_x, tap_y["ptap2"])

    # SAO and SAOB from the tracks on metal 2
    sao_x = columns[0] - 0.425
    gate_tap(cell, centre(n, 0), lane_sao, sao_x)
    tech.via_stack(cell, sao_x, lane_sao, "li", "met2")
    met2_line(cell, SAO_TRACK_X, sao_x, lane_sao)
    narrow_via(cell, SAO_TRACK_X, lane_sao)
    saob_x = columns[1]
    gate_tap(cell, centre(n, 1), lane_saob, saob_x)
    tech.via_stack(cell, saob_x, lane_saob, "li", "met2")
    met2_line(cell, SAOB_TRACK_X, saob_x, lane_saob)
    narrow_via(cell, SAOB_TRACK_X, lane_saob)
    npc_cover(cell, [centre(n, 0), centre(n, 1)], [lane_sao, lane_saob])


def draw_tail_delay(cell, y, tap_y):
    """DWLE -> SC1, SAEN -> TD1 -> SAET."""
    p_a = strip(cell, 1.01, y["t_p"], [0.42, 0.42], -1)
    n_a = strip(cell, 1.01, y["t_n"], [0.42, 0.42], +1)
    p_b = strip(cell, 2.43, y["t_p"], [1.68], -1)
    n_b = strip(cell, 2.43, y["t_n"], [0.84], +1)
    row_implant(cell, "n", [n_a, n_b])
    row_implant(cell, "p", [p_a, p_b])
    gap_poly(cell, [n_a, n_b], y["t_p"], y["t_n"])
    lane_td1, lane_dwle, lane_saen = y["t_lanes"]
    td1_x, source_x, sc1_x = n_a["columns"]

    supply(cell, n_a, 1, tap_y["ptap4"])
    supply(cell, n_b, 0, tap_y["ptap4"])
    supply(cell, p_a, 1, tap_y["ntap3"])
    supply(cell, p_b, 0, tap_y["ntap3"])

    # TD1
    low, _ = drain(cell, p_a, 0)
    _, high = drain(cell, n_a, 0)
    met1_column(cell, td1_x, low, high)
    gate_tap(cell, centre(n_b, 0), lane_td1, td1_x)
    tech.square(cell, "mcon", td1_x, lane_td1, tech.CONTACT)

    # SC1 up to the SAEN driver, stepping right over the tap row
    low, _ = drain(cell, p_a, 2)
    drain(cell, n_a, 2)
    met1_column(cell, sc1_x, low, tap_y["ptap4"] + M1_HALF)
    sc1_track = sc1_x + COLUMN_PITCH
    jog(cell, sc1_x, sc1_track, tap_y["ptap4"])

    # DWLE row line
    dwle_x = 2.5
    gate_tap(cell, centre(n_a, 1), lane_dwle, dwle_x)
    tech.via_stack(cell, dwle_x, lane_dwle, "li", "met2")
    rect(cell, "met2", 0, lane_dwle - fp.ROW_HALF, fp.PITCH, lane_dwle + fp.ROW_HALF)
    tech.label(cell, "met2", "DWLE", 0.3, lane_dwle)

    # SAEN down from the driver over the source column
    gate_tap(cell, centre(n_a, 0), lane_saen, source_x)
    lane_mcon(cell, source_x, lane_saen)
    met1_column(cell, source_x, lane_saen, tap_y["ptap4"] + M1_HALF)
    saen_track = td1_x
    jog(cell, source_x, saen_track, tap_y["ptap4"])

    # SAET up to its stub
    saet_x = n_b["columns"][1]
    low, _ = drain(cell, p_b, 1)
    drain(cell, n_b, 1)
    met1_column(cell, saet_x, low, y["saet_jog"] + 0.1)
    jog(cell, fp.SAEN_X, saet_x, y["saet_jog"], half=0.1)
    met1_column(cell, fp.SAEN_X, y["saet_jog"], HEIGHT, half=fp.STUB_HALF)
    tech.label(cell, "met1", "SAET", fp.SAEN_X, HEIGHT - 0.1)
    npc_cover(cell, [centre(n_a, 0), centre(n_b, 0)], [lane_td1, lane_saen])
    return sc1_track, saen_track


def draw_saen_driver(cell, y, tap_y, sc1_x, saen_x, height):
    """SC1 -> SAEN, ISO = nor(RISO_B, SAEN), ISO -> ISO_B, and the top stubs."""
    n_b = strip(cell, 1.01, y["i_n"], [0.84] * 3, -1)
    p_b = strip(cell, 1.01, y["i_p"], [1.68] * 3, +1)
    n_a = strip(cell, 2.86, y["i_n"], [0.84], -1)
    p_a = strip(cell, 2.86, y["i_p"], [1.68], +1)
    row_implant(cell, "n", [n_b, n_a])
    row_implant(cell, "p", [p_b, p_a])
    gap_poly(cell, [n_b, n_a], y["i_n"], y["i_p"])
    lane_sc1, lane_riso, lane_saen, lane_iso = y["i_lanes"]
    columns = n_b["columns"]
    assert abs(columns[0] - saen_x) < 1e-6

    for k in (1, 3):
        supply(cell, n_b, k, tap_y["ptap4"])
    supply(cell, n_a, 0, tap_y["ptap4"])
    supply(cell, p_b, 1, tap_y["ntap5"])
    supply(cell, p_a, 0, tap_y["ntap5"])

    # SAEN: column 0, down to the tail delay, over to the SAEN gate
    drain(cell, n_b, 0)
    _, high = drain(cell, p_b, 0)
    met1_column(cell, columns[0], tap_y["ptap4"] - M1_HALF, high)
    gate_tap(cell, centre(n_b, 2), lane_saen, columns[0])
    tech.square(cell, "mcon", columns[0], lane_saen, tech.CONTACT)

    # SC1 from below over the middle source column
    gate_tap(cell, centre(n_b, 0), lane_sc1, sc1_x)
    lane_mcon(cell, sc1_x, lane_sc1)
    met1_column(cell, sc1_x, tap_y["ptap4"] - M1_HALF, lane_sc1)

    # RISO_B row line
    gate_tap(cell, centre(n_b, 1), lane_riso, columns[1])
    tech.via_stack(cell, columns[1], lane_riso, "li", "met2")
    rect(cell, "met2", 0, lane_riso - fp.ROW_HALF, fp.PITCH, lane_riso + fp.ROW_HALF)
    tech.label(cell, "met2", "RISO_B", 0.3, lane_riso)

    # ISO: N column 2 and P column 3, over to the ISO_B inverter's gate
    low, _ = drain(cell, n_b, 2)
    _, high = drain(cell, p_b, 3)
    met1_column(cell, columns[2], low, lane_riso + M1_HALF)
    jog(cell, columns[2], columns[3], lane_riso)
    met1_column(cell, columns[3], lane_riso - M1_HALF, high)
    gate_tap(cell, centre(n_a, 0), lane_iso, columns[3])
    tech.square(cell, "mcon", columns[3], lane_iso, tech.CONTACT)
    npc_cover(cell, [centre(n_b, 0), centre(n_a, 0)], [lane_sc1, lane_iso])

    # ISO_B up to its stub on metal 2
    x = n_a["columns"][1]
    low, _ = drain(cell, n_a, 1)
    drain(cell, p_a, 1)
    met1_column(cell, x, low, y["iso_b_jog"])
    tech.via_stack(cell, x, y["iso_b_jog"], "met1", "met2")
    met2_line(cell, fp.ISO_B_X, x, y["iso_b_jog"])
    tech.via_stack(cell, fp.ISO_B_X, y["iso_b_jog"], "met1", "met2")
    met1_column(cell, fp.ISO_B_X, y["iso_b_jog"], height, half=fp.STUB_HALF)
    tech.label(cell, "met1", "ISO_B", fp.ISO_B_X, height - 0.1)

    # SAO and SAOB: stubs down to metal 2, across to the tracks
    for name, stub_x, track_x, jog_y, lane in (
            ("SAO", fp.OUT_X, SAO_TRACK_X, y["sao_jog"], y["s_lanes"][0]),
            ("SAOB", fp.OUTB_X, SAOB_TRACK_X, y["saob_jog"], y["s_lanes"][1])):
        met1_column(cell, stub_x, jog_y, height, half=fp.STUB_HALF)
        narrow_via(cell, stub_x, jog_y)
        met2_line(cell, track_x, stub_x, jog_y)
        narrow_via(cell, track_x, jog_y)
        met1_column(cell, track_x, lane, jog_y, half=TRACK_HALF)
        tech.label(cell, "met1", name, stub_x, height - 0.1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    library = gdstk.Library()
    draw_readout(library)
    path = os.path.join(args.out, "readout.gds")
    library.write_gds(path)
    print(f"readout: {fp.PITCH} x {HEIGHT} um, wrote {path}")


if __name__ == "__main__":
    main()
