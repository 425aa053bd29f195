"""Column floorplan shared by every block"""

# Every block of the column spans x = 0 to PITCH and y = 0 to its own height, and
# blocks stack bottom to top: readout, senseamp, writer (with the bitline precharge
# and equaliser), array (bitcells and dummy row). Columns abut side by side into the
# array of 16.
PITCH = 4.5

# Keep-outs
# Within EDGE_KEEPOUT of a block's top or bottom edge only the through tracks,
# the rails, the row lines and the agreed stubs may be drawn, so that two blocks'
# wells and implants never come closer than the 1.27 um well spacing. The side
# edges keep every shape SIDE_KEEPOUT away (nwell NWELL_SIDE_KEEPOUT), except the
# VSS rails and the row lines, which abut into the next column.
EDGE_KEEPOUT = 0.7
SIDE_KEEPOUT = 0.2
NWELL_SIDE_KEEPOUT = 0.65

# VSS rails, metal 1, centred on both side edges, full height of every block
VSS_RAIL_HALF = 0.14

# VDD strip, metal 3, full height of every block
VDD_X = 2.25
VDD_HALF = 0.3

# Bitlines, metal 1, from the array down into the senseamp's top edge
BL_X = 0.75
BLB_X = 3.75
BITLINE_HALF = 0.1

# D through route
# D runs in metal 4 on the centre line, over the VDD strip, from the column's bottom
# edge up to the writer, so that the strip shields it from the blocks below and it
# couples to both halves alike. Blocks draw no metal 4; the writer lands D from it.
D_X = VDD_X
THROUGH_HALF = 0.15

# Row lines, metal 2, from side edge to side edge
ROW_HALF = 0.1

# PRE_B row line, metal 2, drawn by the senseamp PRE_B_DEPTH below its top edge. The
# writer above reaches it with metal-2 stubs that cross the edge, so the senseamp keeps
# its top band clear of other metal 2.
PRE_B_DEPTH = 0.35

# Readout to senseamp stubs, metal 1, 0.2 um wide, crossing their shared edge
OUT_X = 1.35
ISO_B_X = 1.85
SAEN_X = 2.65
OUTB_X = 3.15
STUB_HALF = 0.1

# Q leaves the readout's bottom edge on metal 1
Q_X = 2.9
