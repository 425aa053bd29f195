# Wire resistance of the drawn column

The column's extraction holds capacitance only, so no wire resistance is simulated.
The long wires therefore run in metal, and their resistance is estimated here from
the drawn lengths (the column script's constants) and the sheet resistances of the
kit's Magic technology file: poly 48.2, li1 12.8, metal 1 and metal 2 0.125, metal 3
and metal 4 0.047 ohm/sq. Contacts and vias are left out.

| Wire | Layer, width | Drawn length | Resistance |
|---|---|---|---|
| WL0 to WL15, DWL, across 16 columns | metal 2, 0.2 um | 72 um (4.5 um a column) | 45 ohm (2.8 ohm a column) |
| DWLE, RISO_B, WEN, PRE_B, across 16 columns | metal 2, 0.2 um | 72 um | 45 ohm |
| Pass-gate poly stub, strap contact to gate | poly, 0.15 um | 0.66 um | 0.21 kohm |
| BL, BLB, isolation devices to the far cell | metal 1, 0.2 um | 35.5 um | 22 ohm |
| D, column edge to the writer's landing, on the centre line over the VDD strip | metal 4, 0.3 um | 30.1 um | 4.7 ohm |
| VDD strip | metal 3, 0.6 um | 59.2 um | 4.6 ohm |
| VSS rail, each side | metal 1, 0.28 um | 59.2 um | 26 ohm |

The largest time constant is the wordline's: 45 ohm into about 16 columns of two pass
gates and 0.5 um of strap each, some 25 fF, gives about 1 ps, against the 0.15 ns
edges of the row drivers. A wordline drawn in poly across the same 72 um would be
about 23 kohm, some 0.6 ns, which the capacitance-only extraction would not show.
The bitline's 22 ohm into the 20 fF that a read discharges is under 1 ps.
