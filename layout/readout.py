"""Readout: SAEN chain, isolation gate, tail delay, output latch and Q buffer"""

from layout import floorplan as fp
from layout import tech
from layout.periphery import (END, L, M1_HALF, TAP, TAP_SPACE, centre, drain, gap_after,
    gap_poly, gate_tap, jog, lane_mcon, lanes, met1_column, met2_line, npc_cover,
    row_implant, strip, substrate_tap, supply, vdd_strip, vdd_drop, vss_rails, well_tap,
    write_alone)
from layout.tech import rect


HEIGHT = 15.86
DWLE_Y = 7.51     # DWLE row line centre, over the middle substrate tap
RISO_B_Y = 8.685  # RISO_B row line centre

# Readout
# Four gate groups stack as row pairs, mirrored so that neighbours share a tap:
# the output latch, the Q buffer with the first tail-delay stage, the SAEN
# driver with the isolation gate, then the set and reset inverters with the
# ISO_B and SAET drivers at the top. Each pair has its N and P runs on the same
# gates, with the gate contacts on two lanes in the gap between them.

NTAP_X = (0.83, 3.67)
NWELL_X = (0.65, 3.85)

# first contact column of each run
LATCH_X = (0.975, 2.5)
BUFFER_X = 1.2
DRIVER_X = (1.0, 2.515)
OUTPUT_X = (0.975, 2.615)

# metal-3 tracks, clear of D over the centre line
RST_TRACK_X = 0.5
Q_TRACK_X = 1.35
TD1_TRACK_X = 3.15
SET_TRACK_X = 4.0
TRACK_HALF = 0.15


# row pairs, bottom to top: name, polarity and width of the lower run, width of the upper run
PAIRS = [("l", "n", 0.42, 0.84), ("q", "p", 0.84, 0.42), ("d", "n", 0.42, 0.84), ("o", "p", 1.26, 0.84)]


def readout_plan():
    """y of every tap and row edge, and the lanes of each pair, bottom to top."""
    y = {}
    edge = fp.EDGE_KEEPOUT + tech.IMPLANT_ENCLOSE
    for index, (name, lower, lower_width, upper_width) in enumerate(PAIRS):
        upper = "p" if lower == "n" else "n"
        y[f"{'ptap' if lower == 'n' else 'ntap'}{index}"] = edge
        y[f"{name}_{lower}"] = edge + TAP + TAP_SPACE + lower_width
        y[f"{name}_lanes"] = lanes(y[f"{name}_{lower}"], 2)
        y[f"{name}_{upper}"] = gap_after(y[f"{name}_lanes"])
        edge = y[f"{name}_{upper}"] + upper_width + TAP_SPACE
    y[f"{'ptap' if upper == 'n' else 'ntap'}{len(PAIRS)}"] = edge
    y["top"] = edge + TAP + tech.IMPLANT_ENCLOSE + fp.EDGE_KEEPOUT
    return {name: [tech.snap(v) for v in value] if isinstance(value, list) else tech.snap(value)
            for name, value in y.items()}


def draw_readout(library):
    cell = library.new_cell("readout")
    y = readout_plan()
    assert y["top"] <= HEIGHT + 1e-6, y["top"]
    assert abs(y["ptap2"] + TAP / 2 - DWLE_Y) < 1e-6, y["ptap2"]
    assert abs(y["d_lanes"][0] - RISO_B_Y) < 1e-6, y["d_lanes"][0]

    vss_rails(cell, HEIGHT)
    vdd_strip(cell, HEIGHT)

    # taps and wells
    tap_y = {}
    for name in ("ptap0", "ptap2", "ptap4"):
        tap_y[name] = substrate_tap(cell, 0.33, 4.17, y[name], y[name] + TAP)
    for name in ("ntap1", "ntap3"):
        tap_y[name] = well_tap(cell, *NTAP_X, y[name], y[name] + TAP)
        vdd_drop(cell, fp.VDD_X, tap_y[name])
    enclose = tech.NWELL_ENCLOSE
    rect(cell, "nwell", NWELL_X[0], y["l_p"] - enclose, NWELL_X[1], y["q_p"] + enclose)
    rect(cell, "nwell", NWELL_X[0], y["d_p"] - enclose, NWELL_X[1], y["o_p"] + enclose)

    ql_x = draw_latch(cell, y, tap_y)
    draw_buffer(cell, y, tap_y, ql_x)
    draw_driver(cell, y, tap_y)
    draw_outputs(cell, y, tap_y)
    draw_tracks(cell, y, tap_y)
    return cell


def pair(cell, x0, n_edge, p_edge, n_widths, p_widths, n_away, wide=None, lengths=None):
    """N and P runs on the same gates, hanging away from the lane gap."""
    n = strip(cell, x0 - END, n_edge, n_widths, n_away, wide=wide, lengths=lengths)
    p = strip(cell, x0 - END, p_edge, p_widths, -n_away, wide=wide, lengths=lengths)
    return n, p


def drain_column(cell, n, p, k):
    """met1 from the N drain to the P drain of column k; returns its span."""
    n_low, n_high = drain(cell, n, k)
    p_low, p_high = drain(cell, p, k)
    low, high = min(n_low, p_low), max(n_high, p_high)
    met1_column(cell, n["columns"][k], low, high)
    return low, high


def draw_latch(cell, y, tap_y):
    """NOR latch: QL = nor(RST, QLB), QLB = nor(SET, QL)."""
    n_reset, p_reset = pair(cell, LATCH_X[0], y["l_n"], y["l_p"], [0.42] * 2, [0.84] * 2, -1)
    n_set, p_set = pair(cell, LATCH_X[1], y["l_n"], y["l_p"], [0.42] * 2, [0.84] * 2, -1)
    row_implant(cell, "n", [n_reset, n_set])
    row_implant(cell, "p", [p_reset, p_set])
    gap_poly(cell, [n_reset, n_set], y["l_n"], y["l_p"])
    lane_low, lane_high = y["l_lanes"]

    # supplies
    for n in (n_reset, n_set):
        supply(cell, n, 0, tap_y["ptap0"])
        supply(cell, n, 2, tap_y["ptap0"])
    supply(cell, p_reset, 0, tap_y["ntap1"])
    supply(cell, p_set, 2, tap_y["ntap1"])

    # QL: N column 1 steps to P column 2, then up over the well tap to the buffer
    n_x, p_x = n_reset["columns"][1], p_reset["columns"][2]
    low, _ = drain(cell, n_reset, 1)
    drain(cell, p_reset, 2)
    met1_column(cell, n_x, low, lane_low + M1_HALF)
    jog(cell, n_x, p_x, lane_low)
    met1_column(cell, p_x, lane_low - M1_HALF, tap_y["ntap1"] + M1_HALF)
    ql_x = BUFFER_X + 0.43
    jog(cell, ql_x, p_x, tap_y["ntap1"])
    gate_tap(cell, centre(n_set, 0), lane_low, p_x)
    lane_mcon(cell, p_x, lane_low)

    # QLB: P column 0 steps to N column 1 of the set half
    p_x, n_x = p_set["columns"][0], n_set["columns"][1]
    _, high = drain(cell, p_set, 0)
    low, _ = drain(cell, n_set, 1)
    met1_column(cell, p_x, lane_high - M1_HALF, high)
    jog(cell, p_x, n_x, lane_high)
    met1_column(cell, n_x, low, lane_high + M1_HALF)
    gate_tap(cell, centre(n_reset, 1), lane_high, p_x)
    lane_mcon(cell, p_x, lane_high)

    # RST and SET drop from their tracks
    gate_tap(cell, centre(n_reset, 0), lane_low, RST_TRACK_X)
    tech.via_stack(cell, RST_TRACK_X, lane_low, "li", "met3")
    gate_tap(cell, centre(n_set, 1), lane_high, SET_TRACK_X)
    tech.via_stack(cell, SET_TRACK_X, lane_high, "li", "met3")
    npc_cover(cell, [centre(n_reset, 0), centre(n_set, 1)], [lane_low, lane_high])
    return ql_x


def draw_buffer(cell, y, tap_y, ql_x):
    """QL -> QBUF -> Q, with Q folded in two, and SAEN -> TD1 on a long gate."""
    lengths = [L, L, L, 0.5]
    n, p = pair(cell, BUFFER_X, y["q_n"], y["q_p"], [0.42] * 4, [0.84] * 3 + [0.42], +1,
                wide={3}, lengths=lengths)
    row_implant(cell, "n", [n])
    row_implant(cell, "p", [p])
    gap_poly(cell, [n], y["q_p"], y["q_n"])
    lane_low, lane_high = y["q_lanes"]
    qbuf_x, source_x, q_x, shared_x, td1_x = n["columns"]

    # supplies
    for k in (1, 3):
        supply(cell, n, k, tap_y["ptap2"])
        supply(cell, p, k, tap_y["ntap1"])

    # QBUF to both Q gates, joined by a poly bar
    drain_column(cell, n, p, 0)
    rect(cell, "poly", n["gates"][1][0], lane_low - 0.135, n["gates"][2][1], lane_low + 0.135)
    gate_tap(cell, centre(n, 1), lane_low, qbuf_x)
    lane_mcon(cell, qbuf_x, lane_low)

    # QL rises over the source column
    assert abs(source_x - ql_x) < 1e-6
    met1_column(cell, ql_x, tap_y["ntap1"] - M1_HALF, lane_high)
    lane_mcon(cell, ql_x, lane_high)
    gate_tap(cell, centre(n, 0), lane_high, ql_x)

    # Q over to its track on metal 2
    drain_column(cell, n, p, 2)
    tech.via_stack(cell, q_x, lane_low, "met1", "met2")
    met2_line(cell, Q_TRACK_X, q_x, lane_low)
    tech.via_stack(cell, Q_TRACK_X, lane_low, "met2", "met3")

    # SAEN arrives from the driver over the shared source
    lane_mcon(cell, shared_x, lane_high)
    gate_tap(cell, centre(n, 3), lane_high, shared_x)

    # TD1 up to its track
    drain_column(cell, n, p, 4)
    tech.via_stack(cell, TD1_TRACK_X, lane_high, "met1", "met3")
    npc_cover(cell, [centre(n, 0), centre(n, 3)], [lane_low, lane_high])


def draw_driver(cell, y, tap_y):
    """ISO = nor(RISO_B, SAEN), DWLE -> SC1 -> SAEN, and the two row lines."""
    n_nor, p_nor = pair(cell, DRIVER_X[0], y["d_n"], y["d_p"], [0.42] * 2, [0.84] * 2, -1)
    n_chain, p_chain = pair(cell, DRIVER_X[1], y["d_n"], y["d_p"], [0.42] * 2, [0.84, 0.42],
                            -1, wide={1})
    row_implant(cell, "n", [n_nor, n_chain])
    row_implant(cell, "p", [p_nor, p_chain])
    gap_poly(cell, [n_nor, n_chain], y["d_n"], y["d_p"])
    lane_riso, lane_saen = y["d_lanes"]
    source_x, iso_x, p_iso_x = n_nor["columns"]
    saen_x, dwle_x, sc1_x = n_chain["columns"]

    # supplies
    supply(cell, n_nor, 0, tap_y["ptap2"])
    supply(cell, n_nor, 2, tap_y["ptap2"])
    supply(cell, p_nor, 0, tap_y["ntap3"])
    supply(cell, n_chain, 1, tap_y["ptap2"])
    supply(cell, p_chain, 1, tap_y["ntap3"])

    # ISO: N column 1 straight up to the ISO_B inverter, P column 2 steps over
    low, _ = drain(cell, n_nor, 1)
    _, high = drain(cell, p_nor, 2)
    met1_column(cell, iso_x, low, y["o_lanes"][0])
    jog(cell, iso_x, p_iso_x, lane_saen)
    met1_column(cell, p_iso_x, lane_saen - M1_HALF, high)

    # RISO_B row line
    gate_tap(cell, centre(n_nor, 0), lane_riso, source_x)
    tech.via_stack(cell, source_x, lane_riso, "li", "met2")
    rect(cell, "met2", 0, lane_riso - fp.ROW_HALF, fp.PITCH, lane_riso + fp.ROW_HALF)
    tech.label(cell, "met2", "RISO_B", 0.3, lane_riso)

    # SAEN: column 0 down to the tail stage, over to the NOR's SAEN gate
    _, high = drain_column(cell, n_chain, p_chain, 0)
    met1_column(cell, saen_x, y["q_lanes"][1], high)
    lane_mcon(cell, saen_x, lane_saen)
    gate_tap(cell, centre(n_nor, 1), lane_saen, saen_x)

    # SC1 back to the SAEN stage's gate
    drain_column(cell, n_chain, p_chain, 2)
    gate_tap(cell, centre(n_chain, 0), lane_riso, sc1_x)
    lane_mcon(cell, sc1_x, lane_riso)

    # DWLE row line over the substrate tap, up over the source column
    row_y = tap_y["ptap2"]
    tech.via_stack(cell, dwle_x, row_y, "met1", "met2")
    rect(cell, "met2", 0, row_y - fp.ROW_HALF, fp.PITCH, row_y + fp.ROW_HALF)
    tech.label(cell, "met2", "DWLE", 0.3, row_y)
    met1_column(cell, dwle_x, row_y, lane_saen)
    lane_mcon(cell, dwle_x, lane_saen)
    gate_tap(cell, centre(n_chain, 1), lane_saen, dwle_x)
    npc_cover(cell, [centre(n_nor, 0), centre(n_chain, 1)], [lane_riso, lane_saen])


def draw_outputs(cell, y, tap_y):
    """SAO -> RST, ISO -> ISO_B, TD1 -> SAET, SAOB -> SET, and the top stubs."""
    n_reset, p_reset = pair(cell, OUTPUT_X[0], y["o_n"], y["o_p"], [0.84, 0.42], [0.42, 1.26], +1)
    n_set, p_set = pair(cell, OUTPUT_X[1], y["o_n"], y["o_p"], [0.42, 0.84], [0.84, 0.42], +1)
    row_implant(cell, "n", [n_reset, n_set])
    row_implant(cell, "p", [p_reset, p_set])
    gap_poly(cell, [n_reset, n_set], y["o_p"], y["o_n"])
    lane_low, lane_high = y["o_lanes"]
    rst_x = n_reset["columns"][0]
    set_x = n_set["columns"][2]

    # supplies
    for n, p in ((n_reset, p_reset), (n_set, p_set)):
        supply(cell, n, 1, tap_y["ptap4"])
        supply(cell, p, 1, tap_y["ntap3"])

    # RST and SET over to their tracks
    drain_column(cell, n_reset, p_reset, 0)
    jog(cell, RST_TRACK_X, rst_x, lane_high)
    tech.via_stack(cell, RST_TRACK_X, lane_high, "met1", "met3")
    drain_column(cell, n_set, p_set, 2)
    jog(cell, set_x, SET_TRACK_X, lane_high)
    tech.via_stack(cell, SET_TRACK_X, lane_high, "met1", "met3")

    # ISO_B and SAET: the stubs land on their own drains
    for name, stub_x, n, p, k in (("ISO_B", fp.ISO_B_X, n_reset, p_reset, 2),
                                  ("SAET", fp.SAEN_X, n_set, p_set, 0)):
        drain_column(cell, n, p, k)
        bottom, _ = n["spans"][k]
        met1_column(cell, stub_x, bottom, HEIGHT, half=fp.STUB_HALF)
        tech.label(cell, "met1", name, stub_x, HEIGHT - 0.1)

    # SAO and SAOB come down over the source columns
    for name, stub_x, gate_x in (("SAO", fp.OUT_X, centre(n_reset, 0)),
                                 ("SAOB", fp.OUTB_X, centre(n_set, 1))):
        met1_column(cell, stub_x, lane_high, HEIGHT, half=fp.STUB_HALF)
        lane_mcon(cell, stub_x, lane_high)
        gate_tap(cell, gate_x, lane_high, stub_x)
        tech.label(cell, "met1", name, stub_x, HEIGHT - 0.1)

    # ISO from the driver below
    iso_x = DRIVER_X[0] + 0.43
    lane_mcon(cell, iso_x, lane_low)
    gate_tap(cell, centre(n_reset, 1), lane_low, iso_x)

    # TD1 drops from its track; the via sits left of it to clear the SET drain
    via_x = n_set["columns"][1]
    gate_tap(cell, centre(n_set, 0), lane_low, via_x)
    tech.via_stack(cell, via_x, lane_low, "li", "met2")
    tech.via_stack(cell, TD1_TRACK_X, lane_low, "met2", "met3")
    npc_cover(cell, [centre(n_reset, 0), centre(n_set, 1)], [lane_low, lane_high])


def draw_tracks(cell, y, tap_y):
    """Metal-3 tracks between the pairs, and Q down to its bottom stub."""
    for x, bottom, top in ((RST_TRACK_X, y["l_lanes"][0], y["o_lanes"][1]),
                           (SET_TRACK_X, y["l_lanes"][1], y["o_lanes"][1]),
                           (TD1_TRACK_X, y["q_lanes"][1], y["o_lanes"][0]),
                           (Q_TRACK_X, tap_y["ptap0"], y["q_lanes"][0])):
        rect(cell, "met3", x - TRACK_HALF, bottom, x + TRACK_HALF, top)

    # Q lands on the bottom stub over the substrate tap
    row_y = tap_y["ptap0"]
    tech.via_stack(cell, Q_TRACK_X, row_y, "met1", "met3")
    jog(cell, Q_TRACK_X, fp.Q_X, row_y, half=fp.STUB_HALF)
    met1_column(cell, fp.Q_X, 0, row_y + fp.STUB_HALF, half=fp.STUB_HALF)
    tech.label(cell, "met1", "Q", fp.Q_X, 0.1)


def main():
    write_alone(draw_readout, "readout", HEIGHT, __doc__)


if __name__ == "__main__":
    main()
