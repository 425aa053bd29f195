# maysram16

maysram16 is a 16-word by 16-bit single-port 6T SRAM macro for a microcontroller's
scratchpad, built from the SKY130 PDK's nfet_01v8 and pfet_01v8 devices at 1.8 V
(1.62 to 1.98 V, -40 to 85 C). Each word is one row, so every access reads or writes
all 16 columns. A latch sense amplifier in each column is fired by a self-timed SAEN
that starts at the far end of a dummy wordline, and a SystemVerilog controller turns a
clock at four times the access rate into the precharge, wordline, isolation and write
phases.

```
  CLK4 RST_N  WE  A[3:0]  D[15:0]
    |    |     |    |       |
  +-v----v-----v----v-------v--+  VDDC
  | ctrl (kit cells)           |  clock buffer, reset synchroniser, phase
  +--+-----+------+----+----+--+  counter, input and phase flip-flops
   PRE_BC WLENC RDENC RISO_BC WENC PAC PBC DC[15:0]
     |     |      |     |    |     |   |     |
  +--v-----v------v-----v----v-----v---v-----v--+
  | decoder (VDD): line drivers, 16 NAND3-INV   |
  | rows, dummy row on RDEN                     |
  +--+--------------------+---------------------+
    WL[15:0]  PRE_B RISO_B WEN DL[15:0]   DWL
  +--v--------------------v---------------------v--+
  | column x16: 16 bitcells on BL/BLB, precharge   |  VDD
  | and equaliser, PMOS read isolation, latch SA,  |
  | two-stage SAEN chain from DWL, SR output latch |
  | and Q buffer, write driver and NMOS pass gates |
  +-----------------------+------------------------+
                          Q[15:0]
```

## Results

Every figure below comes from `signoff run --release` of 2026-12-25 on the four
configurations in `signoff/`, run in a clean clone of commit f358714 (the design that this
README describes, before these figures were typed in) right after that clone's `.ci/run`, which
gave the same figure in every row. `runs/release.md` keeps the release run's verdicts. That
commit holds the reworked controller (input flip-flops in mid P3 and a reset synchroniser);
the figures of the latch controller and of the column as first drawn are in the git history
of this file. The corners are those of the
specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 85 C), sf_hot
(1.62 V, 85 C) and fs_cold (1.62 V, -40 C).

The netlist column says what was simulated. "Column extracted" is the Magic extraction of
the drawn column (capacitance only, wire resistance estimated in `layout/wires.md`) with the
decoder, the controller's kit cells and the bench drivers from their SPICE netlists, because
those have no layout. The controller's netlist is the final gate netlist of its routed flow
run, with the flow's own cells and sizes, and without the wire capacitance of its routing.
signoff's own table calls these rows "met on the schematic" for that reason. "Bitcell
extracted" and "senseamp extracted" are the drawn cells alone. The PDK's SPICE netlists of
its standard cells carry no junction areas and no layout capacitance, so the controller's
delay, read access and the VDDC power in these runs are lower than the drawn cells give.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Netlist | Bench |
|---|---|---|---|---|---|---|---|---|
| function: checkerboard errors over 256 bits | 0 | 0 | 0 | 0 | 0 | 0 | column extracted | macro |
| wordline_select: cycles with a wrong row | 0 | 0 | 0 | 0 | 0 | 0 | column extracted | macro |
| read_access: CLK4 edge to last Q, ns, optimistic (see below) | at most 5.0 (stretch 3.5) | (1.767) | 2.839 at -40 C, 2.681 at 85 C | (1.329) | (2.163) | (2.173) | column extracted | access |
| split: least of 16 columns at SAEN, mV | at least 100 | 1211.0 | 1375.0 | 1234.0 | 1238.3 | 1066.8 | column extracted | access |
| precharge_release: PRE_B 90% to row 10%, ns | at least 0 | 0.175 | 0.275 | 0.120 | 0.211 | 0.233 | column extracted | access |
| input_setup: wrong read bits, inputs arriving 3.4 ns before the edge | 0 | 0 | 0 | 0 | 0 | 0 | column extracted | access |
| input_hold: wrong read bits, inputs changing 0.1 ns after the edge | 0 | 0 | 0 | 0 | 0 | 0 | column extracted | access |
| read_snm at 1.62 V, worst of -40 and 85 C, mV | at least 140 | 375.3 | 403.8 | 348.5 | 311.0 | 426.0 | bitcell extracted | snm |
| write_snm at 1.62 V, worst of -40 and 85 C, mV | at least 300 | 610.4 | 600.7 | 611.6 | 643.0 | 571.7 | bitcell extracted | snm |
| read_snm_3sigma: mean - 3 sigma, 50 samples, 1.62 V, mV | at least 80 (stretch) | 311.0 | | | | | bitcell extracted | snm |
| sa_offset_sigma: 50 samples, mV | at most 10 | 6.33 | | | | | senseamp extracted | sa_offset |
| column_read_mismatch: read errors over 50 samples | 0 | | 0 | | | 0 | column extracted | column_read |
| column_split: least split of the far cell's two reads, mV | at least 100 | 918.5 | 1147.2 | 859.1 | 1003.1 | 761.9 | column extracted | column_read, column configuration |
| power: VDD alone, alternating read and write, uW | at most 300 (aim 250) | 229.3 | | | | | column extracted | power |
| power_errors: wrong reads or Q moving in a write | 0 | 0 | | | | | column extracted | power |
| model_split: model's split against the column read, % | at most 15 | 10.85 | (16.67) | (5.70) | (13.41) | (5.83) | model on column and bitcell extracted | model |
| model_margin: slowest cell's split over the offset sigma | at least 10 | 96.2 | 83.2 | 110.3 | 95.8 | 63.1 | model on column and bitcell extracted | model |
| logic_bench: controller bench failures | 0 | 0 | | | | | RTL in Icarus | logic |
| logic_reset: unknown outputs after reset | 0 | 0 | | | | | RTL in Icarus | logic |
| flow_violations: routing, antenna, DRC and electrical violations | 0 | 0 | | | | | routed controller | flow |
| flow_slack_slow: worst slack at ss_n40C_1v60, 5% derate, ns | at least 0 | 0.060 | | | | | routed controller | flow |
| flow_slack_fast: worst slack at ff_n40C_1v95, 5% derate, ns | at least 0 | 0.185 | | | | | routed controller | flow |
| ctrl_netlist: routed cells unlike the decks' netlist | 0 | 0 | | | | | routed controller | flow |

The read access figures were taken with each Q loaded by a kit flip-flop's D input and 5 fF,
and with the controller's kit cells lacking junction areas and layout capacitance (see
above), so they are optimistic: the drawn controller gives a longer access.
The read_access row judges only ss_cold at 1.62 V and both temperatures. The figures in
parentheses are the same bench's read access at the other corners' own points, printed by
the split row's runs and judged by no row. In the same way model_split judges tt alone, and
the figures in parentheses are the model bench's error at the other corners, printed by the
model_margin row's runs. The logic and flow rows run once, whatever the corner, and the flow
times its own slow and fast corners. The SNM rows list the worst of -40 and 85 C at
each corner. The senseamp configuration, which also extracts the bench's kit buffers, gives
6.29 mV for sa_offset_sigma. An empty cell is a corner that the row does not judge. The
shortest benches were also run at the crossings of the ranges (fast and hot at 1.62 V, fast
and cold at 1.98 V, slow and cold at 1.62 V, and the column's wiring capacitance scaled by
1.2 and 0.8); `runs/crossings.md` holds those figures from one `make -j4 crossings` on commit
f358714, all of which met their rows. The precharge release is least at ff, 1.98 V, -40 C
(0.109 ns), and the access bench's own ff_hot point gives 0.120 ns above.

Every row is met, and the only open item is the wiring-capacitance crossing, which signoff
cannot run (see `signoff/pending`). The controller with input flip-flops made read access at
ss_cold 0.16 ns slower than the latch controller (2.677 ns). Its one clock buffer drives all
36 flip-flops with 0.64 ns of slew at the flow's slow corner, and the access bench puts 0.64 ns
between the CLK4 edge and WLEN at ss_cold. The latch controller's stage times were not
recorded, so the split of the 0.16 ns among the stages is not known. The precharge release
gained 0.04 to 0.07 ns at every corner.

The power row is met at 229.3 uW, under the project's aim of 250 uW (see "Power" below). The
column as first drawn gave 335.4 uW. The controller draws a further 207.6 uW from VDDC in the
same run, with its kit cells from the PDK's netlists, which have no junction areas or layout
capacitance, so the drawn controller draws more. The row excludes it. The latch controller
drew 119.8 uW. The new one clocks 36 flip-flops at 200 MHz instead of 8, and 25 of them hold
their data through a multiplexer in three of every four periods. No breakdown of VDDC was
run.

The split is far above the plan's 150 to 250 mV target because the read current of the
slowest cell (96 to 200 uA over the corners, `make size`) is several times the plan's
estimate, and the SAEN chain cannot be shorter than two stages.

The whole-macro runs take six at a time on 8 cores, one thread each, and the run times of
single benches were not recorded in this run. `make tables size` takes about 1 min, and
`make ctrl` (synthesis, the controller's flow and the SPICE conversion) about 1.3 min. The
access bench's time-step record is in `runs/access_convergence.md`, where 5 ps agrees with its
10 ps step within 0.03% at ss_cold.

The macro has no feedback amplifier and no self-biased block: the sense amplifier is a
clocked latch with no bias current, and every other block is static CMOS logic. The
specification's stability check for feedback amplifiers and its start-up check for
self-biased blocks therefore have no block to apply to.

## Power

The power row takes the VDD energy of the power bench, which alternates reads and writes at
50 MHz, at tt. `make power-breakdown` reruns that bench on the extracted column with a 0 V
ammeter in the VDD terminal of every device, groups the devices by function, and checks that
the groups add up to the bench's own figure within 2%. The table below gives each group's
power before the column's periphery was redrawn (`runs/power_breakdown_before.md`, commit
d248268) and after it (`runs/power_breakdown.md`, the deck of the clean-clone CI run of
0c88a17). The ammeters move the time steps a little, so the second run sums to 233.1 uW
against the CI run's 234.5 uW. One breakdown takes about 36 minutes of ngspice on its own.
The breakdown of the power deck of the release run on commit f358714 (229.3 uW) ran past the
runner's 40-minute limit twice and gave no table, so the table is still that of 0c88a17, with
the latch controller. The controller draws from VDDC, which no group holds, and the VDD power
of the two runs differs by 5.2 uW.

| Group, 16 columns | Before (uW) | After (uW) | Change (uW) |
|---|---|---|---|
| sense amplifier, isolation pair and its precharge | 62.9 | 29.9 | -33.1 |
| bitline precharge and equaliser | 51.2 | 43.3 | -7.9 |
| SAEN chain and tail delay | 46.8 | 32.0 | -14.8 |
| isolation gate (ISO_B = RISO_B or SAEN) | 26.6 | 17.0 | -9.6 |
| output latch and Q buffer | 37.1 | 28.1 | -9.0 |
| write driver | 11.7 | 6.8 | -4.9 |
| bitcells and their rows | 7.6 | 6.4 | -1.1 |
| decoder rows and dummy row driver | 16.0 | 16.3 | +0.3 |
| PRE_B line driver | 38.8 | 21.0 | -17.7 |
| WLEN and RDEN line drivers | 15.5 | 14.0 | -1.5 |
| RISO_B, WEN, predecode and data line drivers | 21.3 | 18.3 | -2.9 |
| sum | 335.4 | 233.1 | -102.3 |

The plan's estimate of the column as first drawn, made by net group from C V^2 f, came to
318 uW against the 335.4 uW measured. It was close for the SA nodes (60 against 62.9 uW)
and for PRE_B (40 against 38.8 uW). It overstated the bitlines (80 against 51.2 uW drawn
through the precharge), since a read swings the falling bitline by about 1 V and not by the
whole supply, and the write driver with the D lines (28 against 18.2 uW). It understated the
SAEN chain with the isolation gate (50 against 73.4 uW), the output latch and Q buffer (30
against 37.1 uW) and the decoder's rows and line drivers (30 against 46.3 uW), in which the
drivers' own capacitance and the crowbar current of the slow L 0.3 and L 0.5 stages were left
out.

The redraw saved more than the plan's levers foresaw. The SA pair at 2.0/0.5 and 1.0/1.0 with
short node wires saved 33 uW (25 to 30 estimated), PRE_B as a row line 18 uW on its driver
(20 estimated), the sizing of the SAEN chain, isolation gate, latch, Q buffer and write driver
to their loads 38 uW (30 estimated), and the shorter bitline 9 uW (10 estimated). Two of the
four L 0.3 delay stages on WLEN and RDEN had to stay for the precharge release, so that lever
gave 1.5 uW of its estimated 5.

## Layout and area

The bitcell, the senseamp and the column are drawn by one gdstk script (`layout/`, `make gds`)
and judged by `make column`: DRC with Magic and the kit's KLayout deck, netgen LVS and a
capacitance-only extraction, all run by `signoff run` on `signoff/bitcell.toml`,
`signoff/senseamp.toml` and `signoff/column.toml`. The kit's KLayout deck has no rule for
the enclosure of diffusion and tap by psdm (psd.5a, 0.125 um except at a butting edge), so
`tests/psd_enclosure.drc` holds the three drawn blocks to it in `make test`. The p tap of a
bitcell's supply line is butted on both sides by pull-down sources, the mirrored row's on
the far side; row 0 of the array, the dummy row and the bitcell drawn alone each have one
side with no diffusion, and there psdm reaches 0.125 um past the tap. The column is stacked from its bottom
edge: the readout (SAEN chain, isolation gate, tail delay, output latch and Q buffer, 15.86 um),
the senseamp with the isolation pair and the PRE_B row line (9.45 um), the writer with the
bitline precharge and equaliser, the write driver and the pass gates (7.8 um), and the array of
16 bitcells in mirrored rows that share contacts, with the dummy row on DWL (26.075 um). The
bitlines therefore end at the last cell, and PRE_B crosses each column once. D runs in metal 4
on the centre line over the VDD strip from the bottom edge to the writer. The column's pitch is
the bitcell's width, so 16 columns abut into the array; every row line (WL0 to WL15, DWL, DWLE,
PRE_B, RISO_B, WEN) crosses it in metal 2 from edge to edge. The layout's wire resistances are
estimated in `layout/wires.md`. The decoder and the controller are not drawn.

| Drawn block | Size | Area |
|---|---|---|
| bitcell, at its row pitch in the array | 4.5 x 1.415 um | 6.37 um2 a bit |
| column: 16 bitcells and the whole column periphery | 4.5 x 59.185 um | 266.3 um2, 16.6 um2 a bit |

signoff's LVS check reports each cell's bounding box, which includes the VSS rails that reach
past the abutment pitch: 4.78 x 59.185 um (282.9 um2, `column.area_um2`) for the column and
4.78 x 2.035 um (9.73 um2) for the bitcell drawn alone. Before the periphery was redrawn the
column was 4.78 x 79.005 um (377.6 um2).

The kit's 1 kB OpenRAM macro (sky130_sram_1kbyte_1rw1r_32x256_8, 479.78 x 397.5 um in its
LEF) takes 23.3 um2 a bit, with its decoder and control; the column's 16.6 um2 a bit leaves
out maysram16's decoder and controller.

![Drawn column, with zooms on the top bitcell rows and on the sense amplifier and writer](doc/column_layout.png)

`make plot` draws that picture from the GDS.

## Read-failure model

`maysram16/model.py` estimates how often a read fails because the sense amplifier's
offset beats the bitline split that the self-timed SAEN allows. It takes every parameter
from short block runs at the corner asked for:

| Parameter | Block run |
|---|---|
| C_eff, the charge that the cell removes over the swing, and its bitline part | `benches/model_column.sp`: the column with BL ramped from VDD at the read's rate, isolation on and off |
| BLB's share of BL's fall | the same run, BLB floating |
| I_read, averaged over the swing | the same run with row 15 reading its 0 |
| t_s, the cell current integrated over the row's rise until SAEN, over its full value | `benches/column_read.sp` (row and SAEN waveforms of the far cell's read) and the wordline sweep of `benches/model_cell.sp` |
| read-current spread | `benches/model_cell.sp`: the lone bitcell's sensitivity to its pass gate and pull-down, times their sigma(Vt) from the PDK's expression |
| SA offset sigma | the pair sizes in `cells/senseamp.sp`, sigma(Vt) from the PDK's expression and gm_p/gm_n from `benches/model_sense.sp` |

The bitline falls by dV = I_read t_s / C_eff, and the split at SAEN is the part of that fall
that BLB does not follow. The margin is the split of the slowest of the 256 cells over the
offset sigma, and the failure estimate is the chance that a Gaussian offset beats a Gaussian
split, printed as its log10 because it underflows to 0 long before the margin reaches 140.
`--rows` scales the bitline part of C_eff and the leakage of the unselected rows. At the
design's SAEN delay the estimate is set by the read-current spread and not by the offset:
the split and its spread both grow with the delay, so at ss_cold the estimate falls steeply
up to about 140 ps and then stays near 10^-33 a bit (`doc/model_failure.png`).

```
python3 -m maysram16.model --corner ss --temp -40 --rows 16
python3 -m maysram16.model --corner ss,fs
```

The model simulates the extracted column and bitcell in `build/extracted/`. When that folder
holds no extraction, the model runs `make extract` first, which also draws the layout if
needed, and it stops with an error if the extraction cannot be built. `--extracted DIR` reads
another folder, which the model does not build. `--schematic` runs the model on the
schematics instead, which carry no wiring and read the split high. The model prints the
netlists that it simulates. It takes its row and SAEN timing from the column read on
transistors, and prints that read's split and the model's error beside its own figures.
In `signoff run` the `model` bench does the same on the extracted column at every corner.

| Corner | Model split (mV) | Transistor split (mV) | Error | Margin | log10 failure, one bit |
|---|---|---|---|---|---|
| tt | 624.7 | 670.9 | 6.9% | 110.5 | -67.0 |
| ss_cold | 707.0 | 749.6 | 5.7% | 94.6 | -32.7 |
| ff_hot | 633.6 | 709.7 | 10.7% | 128.4 | -122.1 |
| sf_hot | 645.0 | 716.0 | 9.9% | 107.2 | -62.1 |
| fs_cold | 566.2 | 560.8 | 1.0% | 73.5 | -29.1 |

These figures come from the model bench of the clean-clone CI run of 2026-12-25 (commit
cab627f) on the extracted column and bitcell, and `signoff sim signoff/maysram16.toml model
--corner NAME` of 2026-12-24 gave the same. The transistor split is the column read's
read of 0 at the same corner. The specification holds the error to 15% at tt (row
model_split), and the project's row model_margin holds the margin at 10 or more at every
corner.

## Controller verification

The controller is checked apart from the transistor-level benches in two ways.

`make logic` runs two Icarus testbenches around `rtl/ctrl.sv`, the PDK's Verilog models of
its kit cells, and a behavioural model of the array and columns
(`benches/logic/macro_model.sv`), which writes a word on WEN, reads on RDEN with SAEN, and
holds Q between reads. The main testbench writes and reads the checkerboard and its inverse,
a March C- sequence, back-to-back reads and writes of one word and a mix of random accesses,
with inputs launched one hold time after the cycle's rising edge and others valid only from
exactly the setup time before that edge to exactly the hold time after it. Both times are read
from the `input_setup` and `input_hold` lines of `flow/ctrl/constraint.sdc`, and the bench
fails if either is missing or garbled. It checks every read and the captured PA, PB and D_L in
P0 to P2, and asserts the phase rules that the circuits rely on: no wordline enable while PRE_B
is low, RISO_B low only in P0 of reads, WEN only in writes, PA and PB steady while WLEN is
high, D_L steady while WEN is high, and every phase output changing only at a CLK4 rising edge.

The reset testbench asserts RST_N at power-up and in P0, P1 and P2 of accesses, and releases
it at four points a quarter period apart, 0.625, 1.875, 3.125 and 4.375 ns after a CLK4 rising
edge. The outputs must be parked in P3 with PA, PB and D_L cleared as soon as RST_N falls. They
must stay parked until the second rising edge after a release while CLK4 is high, or the third
after a release while it is low, where the first access starts with the inputs presented before
the release. Every output bit that is unknown once RST_N has fallen is counted. The PDK's cell
models carry no delays in Icarus, so the setup and hold cases check which edge captures the
inputs, not the margins of the gates.

`make flow` runs the controller through the PDK's stock OpenROAD flow for sky130hd
(`flow/ctrl/`, `scripts/flow_ctrl.py`) as the flow bench does, then times the routed design
at the slow (ss_n40C_1v60, maximum RC) and fast (ff_n40C_1v95, minimum RC) corners one at a
time with a 5% derate. The flow places the netlist of `scripts/synth_ctrl.tcl`, whose cell-set
checks gate it, with no port buffers and no delay cells. Clock tree synthesis builds nothing,
because the netlist's one clock buffer drives all 36 flip-flops, and the flow's `make lvs`,
which fails as installed, is not run. The constraints launch A, WE and D from a host clock at
the access rate, aligned with P0, and check them against the CLK4 falling edge in mid P3
(setup) and the one an access earlier (hold). The bench prints the worst setup and hold path
at each corner, the setup and hold that A, WE and D need at the cycle's edge at each corner
(`input_setup_slow_ns` and so on), and the number of instances in which its final netlist
differs from `build/ctrl/ctrl_final.v`, the netlist that the whole-macro decks simulate
(`netlist_differences`).

| Check | Result |
|---|---|
| logic bench failures | 0 |
| unknown outputs after reset | 0 |
| flow routing, antenna, DRC, slew, capacitance and fanout violations | 0 |
| worst setup slack, slow corner | +0.060 ns, A[3] to PB_2__reg/D |
| worst hold slack, slow corner | +0.328 ns, removal of run_reg/Q at riso_q_reg/RESET_B |
| worst setup slack, fast corner | +0.796 ns, A[3] to PB_2__reg/D |
| worst hold slack, fast corner | +0.185 ns, removal of run_reg/Q at riso_q_reg/RESET_B |
| setup that A, WE and D need, slow and fast corner | 3.341 ns, 2.604 ns |
| hold that A, WE and D need, slow and fast corner | -1.866 ns, -2.251 ns |
| routed cells unlike `build/ctrl/ctrl_final.v` | 0 of 90 |

These come from the logic and flow benches of the release run of 2026-12-25 on commit
f358714. A negative hold means that the inputs may change that long before the cycle's edge. The constraints' setup of 3.4 ns
is the smallest 0.1 ns step that the slow corner meets, and the access bench presents the
inputs exactly that long before the edge at every corner, through kit buffers that leave
3.29 to 3.33 ns of it at the macro's pins (`pin_setup_ns`). `doc/design_failures.rst` holds
the latch controller's slow-corner miss and how it was fixed.

## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys, Magic, Netgen,
KLayout, Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`,
Python 3 with numpy, matplotlib, pytest and gdstk, and the sign-off command
`signoff`, which judges every row of the specification and runs the DRC, LVS and
extraction of the drawn blocks. Only a run whose last line reads `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

On a fresh machine, these two commands draw the layout, run the controller through its flow
into a gate netlist, run the checkerboard at the typical corner, and then run the whole test:

```
make macro
make test
```

`make test` runs the pytest cases and then `signoff run` on every configuration in
`signoff/`. One pytest case runs the model at tt in a copy of the tree with no `build/`
folder, which draws, extracts and simulates in about half a minute. Each whole-macro
ngspice run holds about 3.2 GB, so the number of jobs (`JOBS`) is the smaller of the core
count and the free memory divided by 3.5 GB. The test therefore needs at least 4 GB of
free memory, and it runs six jobs at once with 24 GB free on 8 cores. Start nothing else
beside it.

The `.ci/run` of 2026-12-25 (commit f358714) on 8 cores and 24 GB took 30.4 minutes and
164.2 CPU-minutes (161.9 user, 2.3 system), measured with `/usr/bin/time -v` around
`.ci/run` with nothing else running. That is under the project's aim of about 200
CPU-minutes and at its aim of 30 minutes. The run of 014a127, whose circuits and benches are
the same and which gave the same figure in every row, took 33.9 minutes and 185.5
CPU-minutes (183.2 user, 2.4 system); the cause of the difference was not measured.
The clean-clone `.ci/run` of 2026-12-26 on commit c56f1a8, on the same 8 cores and 24 GB,
passed in 64.2 minutes and 335.8 CPU-minutes (332.3 user, 3.4 system). Its checkerboard
runs took 26.3 to 28.6 minutes, and 44.4 at fs_cold, six at once, so the macro bench's
time-out is 90 minutes; a run of that day with 40 minutes was ended by it at fs_cold. The
whole-macro decks are those of f358714 but for extracted wiring under 0.01% apart, and why
they ran slower that day was not measured. The runs of 0c88a17 and a73bdf5, with the latch
controller, took 38.7 and 40.7 minutes and 208.9 and 226.6 CPU-minutes. The access bench now
starts at its first read, 10 ns after the start of the deck, with every word set by `.ic`,
and stops at 45 ns instead of 71 ns. The whole-macro runs dominate, and the twelve of them run
six at a time in three waves. The model bench takes about half a minute a corner, the flow
bench about 2 CPU-minutes, the logic bench a few seconds, and the model fault reruns the model
at all five corners. One of the seven access runs repeats another, because signoff runs the
ss_cold corner for the split row and the same point (1.62 V, -40 C) again for read_access. At
the 335.8 CPU-minutes of the run of c56f1a8 a 2-core machine would need well over two hours
for `make test`, past CI's 120-minute limit; no run was made on 2 cores.

## Interface

| Port | Direction | Description |
|---|---|---|
| CLK4 | input | clock at four times the access rate (200 MHz for 50 MHz accesses) |
| RST_N | input | asynchronous reset, active low; parks the controller in precharge |
| WE | input | 1 writes, 0 reads |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| VDD | supply | array, decoder and line drivers |
| VDDC | supply | controller |
| VSS | ground | |

One access takes four CLK4 periods, P0 to P3. The access starts at the CLK4 rising
edge that begins P0: the wordline rises in P0, a read fires its sense amplifiers and
updates Q in P0, a write completes in P1, the wordline falls in P2, and P3
precharges the bitlines. A, WE and D are captured by flip-flops at the CLK4 falling edge
in the middle of P3, half a CLK4 period before the access starts, and A is predecoded
ahead of its flip-flops. A host may therefore launch the next access's inputs from
registers clocked at the access rate by the edge that starts the present access.

| Timing, to the CLK4 rising edge that starts P0 | Value |
|---|---|
| A, WE and D setup | 3.4 ns |
| A, WE and D hold | 0.1 ns |
| RST_N rising | at any time, through a two-flip-flop synchroniser |
| first P0 after RST_N rises | the second CLK4 rising edge if RST_N rises while CLK4 is high, the third if it rises while CLK4 is low |
| read access, CLK4 edge to the last Q bit at VDD/2, each Q loaded by a kit flip-flop's D input and 5 fF | see the results |

The setup and hold are the constraints that the controller's flow meets at its slow and
fast corners, and the flow bench prints what the inputs need at each corner (see
Controller verification). RST_N clears every flip-flop at once when it falls and parks
the controller in P3 with every enable off, so the bitlines precharge through the
reset. Its release is sampled at the CLK4 falling edge, and the second stage passes it on
at the next rising edge, and a release close to the falling edge can resolve to either
first edge. The inputs of the first access are captured at the falling edge just before its
P0, with the same setup and hold as every access.

## Make targets

| Target | What it does |
|---|---|
| `make build` | runs the controller's flow in `build/flow` and converts its final netlist into `build/ctrl/ctrl.sp` (`make ctrl` alone), draws the layout and checks the generated netlists |
| `make gds` | draws the bitcell, senseamp and column into `build/gds/` |
| `make plot` | draws them and plots the column into `doc/column_layout.png` |
| `make column` | draws them, then runs `signoff run` on the three drawn blocks' configurations (DRC, LVS, extraction and each block's own row) |
| `make -j4 crossings` | the shortest benches at the crossings of the ranges, four at once, recorded in `runs/crossings.md` |
| `make macro CORNER=ss TEMP=-40 VDD=1.62` | the checkerboard run at one corner (default tt) |
| `make inverse CORNER=...` | the same with the inverse pattern, recorded in `runs/` |
| `make snm VDD=1.62` | hold, read and write butterflies and SNM at tt, plotted into `doc/snm_butterfly.png` |
| `make tables` | nfet_01v8 and pfet_01v8 sweeps into gm/ID, delay and sigma(Vt) tables in `build/tables/`, rerun when `maysram16/tables.py` changes (`make -B tables` forces it) |
| `make size` | builds the tables if needed, then picks the bitcell, sense amplifier and SAEN chain sizes and checks that the netlists carry them |
| `make netlists` | rewrites the generated decoder, top level and whole-macro benches |
| `make extract` | draws the blocks and extracts the column and bitcell into `build/extracted/` |
| `make model CORNER=ss TEMP=-40` | the read-failure model at one corner on the extraction, against the column read (`ROWS` sets the row count) |
| `make power-breakdown CORNER=...` | the power bench on the extracted column, its VDD energy split by function into `runs/power_breakdown.md` (outside CI) |
| `make logic` | the controller's self-checking Icarus bench and reset test |
| `make flow` | builds the controller netlist, then runs the flow bench in `build/flow_bench`: the controller through the stock OpenROAD flow, timed at its slow and fast corners and compared with `build/ctrl/ctrl_final.v` |
| `make waves CORNER=...` | one column read with its waveforms, plotted into `doc/read_waves.png` |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last `signoff run` in `build/signoff/` |
| `make test` | pytest, then `signoff run` on every configuration |

CORNER takes a process name (tt, ss, ff, sf, fs) or a corner name of the
configuration (tt, ss_cold, ff_hot, sf_hot, fs_cold).

Every target that simulates first builds what its benches read, so each one works on a
fresh clone: the layout, the controller netlist for the whole-macro benches, the extraction
for the model and the scaled wiring of the crossings, and the device tables for `make size`.
`tests/test_fresh_clone.py` dry-runs every target in a copy of the tree with no `build/`
folder and fails if a simulation comes before any of these steps.

## Sources

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block: bitcell, senseamp and column are hand-written; decoder and the top level maysram16 are typed out by `scripts/gen_netlists.py` |
| `layout/` | the gdstk layout: kit layers and primitives, the floorplan shared by the blocks, one file a block (bitcell, array, senseamp, periphery), the column that stacks them, the plot, and the wire-resistance note |
| `rtl/ctrl.sv` | the controller |
| `flow/ctrl/` | the controller's stock OpenROAD flow configuration, constraints and corner timing script |
| `scripts/` | controller synthesis and SPICE conversion, the reader of the input setup and hold in the controller's constraints, netlist and bench writers, the logic bench and flow runners, the datasheet writer |
| `benches/` | ngspice decks: macro, access and power are typed out by `scripts/gen_benches.py`; snm, sa_offset, column_read, column_block and the model's block runs (model_*) are hand-written; `benches/logic/` holds the controller's Icarus benches and the behavioural array |
| `maysram16/` | SNM extractor, device tables, sizing and the read-failure model |
| `signoff/` | the sign-off configurations (the macro, and the bitcell, senseamp and column alone), the locked limits and the open items |
| `runs/` | recorded runs: the inverse pattern, the access and macro benches' time steps, the crossings and their configurations |
| `doc/` | datasheet, design review, design failures, plots |
| `tests/` | pytest cases and the KLayout deck of psd.5a (`psd_enclosure.drc`); `tests/cases/` holds inputs the project wrote itself and the planted case of that deck, `tests/faults/` the planted faults that signoff runs |
