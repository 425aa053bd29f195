# Crossings of the specification's ranges

The locked corners hold each process at one supply and temperature. This record runs the
shortest benches where the ranges cross: ss at -40 C and 1.62 V (the same point as the
locked ss_cold), ff at 85 C and 1.62 V (most leakage against the weakest drive), ff at
-40 C and 1.98 V (the fastest edges, for races and hold), and the column's wiring against
the transistors. It is run by hand, never in CI.

All figures below come from one `make -j4 crossings` on 2026-12-25 (39.3 min wall), in the
design of commit f358714 with the controller's routed gate netlist: the column, the bitcell
and the senseamp are their extracted layouts (capacitance only); the decoder is a schematic.
Each run is `signoff sim CONFIG BENCH --corner CORNER --at vdd=V --at temp=T -j 1`, with the
configuration runs/crossings.toml (which includes signoff/maysram16.toml and adds the corners
ff_hot_low and ff_cold_high) unless the table says otherwise. Every run's log is
build/crossings/BENCH.CORNER.log. Every figure met its row; nothing was mended because of
this run. A power breakdown ran beside the last 10 minutes of it. The access bench is the one
of that commit: it starts at its first read after the reset, with every word set by `.ic`.

## Blocks at the crossings

| Bench | Row or figure | ss, 1.62 V, -40 C | ff, 1.62 V, 85 C | ff, 1.98 V, -40 C | Limit |
|---|---|---|---|---|---|
| snm | read_snm, mV | not run here (the locked ss_cold) | 348.5 | 432.4 | at least 140 |
| snm | write_snm, mV | not run here | 611.6 | 760.4 | at least 300 |
| snm | read_snm_3sigma, 50 samples, mV | not run here | 272.4 | 360.5 | at least 80 (stretch) |
| sa_offset | sa_offset_sigma, 50 samples, mV | 5.58 | 6.42 | 6.28 | at most 10 |
| column_read | column_split, no mismatch, mV | 1088.7 | 728.5 | 1144.1 | at least 100 |
| column_read | column_read_mismatch: read errors, 50 samples | 0 | 0 | 0 | 0 |
| column_read | least split over the 50 samples, mV | 770.7 | 519.1 | 894.3 | (figure only) |
| access | read_access, ns | 2.839 | 1.780 | 1.258 | at most 5.0 (stretch 3.5) |
| access | split, least of 16 columns, mV | 1375.0 | 1069.9 | 1536.1 | at least 100 |
| access | wl_to_saen, ns | 0.444 | 0.261 | 0.192 | (figure only) |
| access | precharge_release, ns | 0.275 | 0.175 | 0.109 | at least 0 |
| access | input_setup: wrong read bits, inputs arriving 3.4 ns before the edge | 0 | 0 | 0 | 0 |
| access | input_hold: wrong read bits, inputs changing 0.1 ns after the edge | 0 | 0 | 0 | 0 |

The column read's split is smaller than the access bench's because SAEN follows the row
later in the access bench (wl_to_saen 0.444 ns at ss, -40 C, against 0.257 ns in the column
read). The column read drives its wordline and DWL from a copy of one row driver; the access
bench drives DWL through the decoder's RDEN line and dummy row and the SAEN chains of 16
columns. The difference was not traced further; the column read is the smaller split, so the
mismatch row judges the harder case.

The read SNM figures of the snm bench did not change, because the bitcell did not. An earlier
record of this table, on the column as first drawn, is in the git history of this file.

## Wiring against transistors

signoff's corner settings res and cap choose the kit's resistor and capacitor parameters and
do not reach the extracted wiring, so `signoff sim` cannot cross the column's wiring with the
transistors (the 'tool:' row crossing-wire-capacitance in signoff/pending). The stand-in
scales every capacitor of the column's extraction (`signoff extract signoff/column.toml
column`, 584 capacitors) by 1.2 or 0.8 with scripts/scale_wires.py, and judges the column read
and access on it through the configurations runs/crossings_wire_high.toml and
runs/crossings_wire_low.toml. Those configurations are of kind analog, so signoff simulates the
kit's standard cells of the controller and the benches from their extracted layouts there,
where signoff/maysram16.toml (kind models) uses their schematics; their access figures
therefore compare with each other, not with the table above.

| Run | column_split, mV (read 0 / read 1) | column read errors | access t_access, ns | access split, mV | wl_to_saen, ns | precharge_release, ns | setup and read errors |
|---|---|---|---|---|---|---|---|
| wiring x1.2, ff, 1.98 V, 85 C | 863.1 / 843.6 | 0 | 1.557 | 1216.9 | 0.214 | 0.118 | 0 |
| wiring x0.8, ss, 1.62 V, -40 C | 1190.0 / 1180.8 | 0 | 3.176 | 1423.2 | 0.417 | 0.279 | 0 |
| wiring x0.8, fs, 1.62 V, -40 C | 783.9 / 764.5 | 0 | 2.395 | 1138.8 | 0.321 | 0.235 | 0 |

Wire resistance is not in the extraction at all; layout/wires.md estimates it from the drawn
lengths (the largest time constant, the wordline's, is about 1 ps).

## Not run

- snm at ss, 1.62 V, -40 C: that point is the locked ss_cold corner, judged in every CI run.
- The mismatch samples of the access bench: the access bench has no mismatch row; the read
  path's mismatch is run by the column read above.
- The power bench: its row is at tt alone.
- The macro (checkerboard) bench at the crossings: it is the longest bench, and the access
  bench covers the input flip-flops, the decoder, the precharge release and Q.
