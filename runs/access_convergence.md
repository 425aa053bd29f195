# Access bench time-step convergence

The access bench reads read access and the split at SAEN on edges of about 0.15 ns, so it
caps the time step at 10 ps (`tran 10p 45.0n 0 10p`). This record compares that step with
5 ps at the slowest corner point of read access, on the extracted column with the schematic
decoder and the controller's routed gate netlist. The bench starts at its first read after the
reset (word 15 with its inputs one setup time before the edge, then word 0), with every word
set by `.ic`.

| Step | Command | t_access_ns | split_mv | wl_to_saen_ns | pre_to_wl_ns | setup and read errors | Wall time |
|---|---|---|---|---|---|---|---|
| 10 ps | `signoff run --release signoff/maysram16.toml` of 2026-12-25 on commit f358714, the access point ss_cold temp=-40 vdd=1.62 | 2.83933 | 1375.01 | 0.44374 | 0.27539 | 0, 0 | not recorded |
| 5 ps | ngspice on a copy of that run's deck with `tran 5p 45.0n 0 5p`, 2026-12-25 | 2.8386 | 1374.71 | 0.44344 | 0.27591 | 0, 0 | 17 min 15 s |

The two steps agree within 0.03% on read access and 0.02% on the split. The 5 ps run shared
the machine with one other whole-macro run.

## Earlier bench

The records below are of the access bench as it was before the reset synchroniser, which
wrote word 15 in a first cycle and stopped at 71 ns (`tran 10p 71.0n 0 10p`). Its
controller was the latch design, simulated from its synthesised netlist. Both runs are of
the three-cycle bench (write of word 15, then reads of words 15 and 0), on 2026-12-24.

| Step | Command | t_access_ns | split_mv | wl_to_saen_ns | pre_to_wl_ns | read_errors | Wall time |
|---|---|---|---|---|---|---|---|
| 10 ps | `signoff sim signoff/maysram16.toml access --corner ss_cold`, the point ss_cold temp=-40 vdd=1.62 | 2.6948 | 1105.11 | 0.4442 | 0.29671 | 0 | 10 min 34 s |
| 5 ps | ngspice on a copy of that run's deck with `tran 5p 71.0n 0 5p` | 2.69405 | 1105.03 | 0.44414 | 0.29668 | 0 | 17 min 57 s |

The two steps agree within 0.03% on read access and 0.01% on the split. The 10 ps run
shared the machine with five other whole-macro runs, the 5 ps run with one.

An earlier record of the four-cycle bench (two writes, then the two reads) on the schematic
column gave 2.00823 and 2.00734 ns, and 971.654 and 970.844 mV, with the same two steps.
