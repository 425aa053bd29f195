Design failures
===============

Each entry is a failure met while the macro was brought up, with its cause
and the fix that is now in the sources. Figures come from the schematic.

Open p tap edges at the ends of the array (layout)
--------------------------------------------------

The p tap on each bitcell supply line had its psdm flush with the tap, which
is right only where pull-down sources butt the tap on both sides. At the
array's two ends (row 0 and the dummy row) and in the bitcell drawn alone,
one tap edge faces no diffusion, and there psd.5a asks for 0.125 um of psdm.
signoff's DRC passed the layout: Magic reported nothing, and the kit's
KLayout deck has no psdm enclosure rule. Row 0 and the bitcell drawn alone now
end the tap 0.08 um past its licons with psdm 0.125 um beyond, inside the
cell's outline; the dummy row draws psdm 0.125 um past the tap on its own
side. ``tests/psd_enclosure.drc`` holds the drawn blocks to the rule in
``make test``, and a planted flush implant shows that it reports those edges.

Read decided before WE was latched (access bench, ss_cold)
-----------------------------------------------------------

With A, WE and D presented 1.0 ns before the cycle's edge, both reads of the
access bench at ss_cold, -40 C, ran as writes. The latched WE fell only at
the edge itself, because its path is the hold delay cell (0.63 ns), the latch
(about 0.4 ns), the next-state gates and the flip-flop's setup. The input
setup time was raised to 2.5 ns, and the access bench now presents its inputs
exactly that early. With that setup time all seven access runs read
correctly.

Controller one phase early after reset (macro bench, ss_cold)
-------------------------------------------------------------

The checkerboard at ss_cold gave 188 errors, with the wrong rows rising. The
bench released RST_N 0.5 ns after a CLK4 rising edge, while the buffered
clock was still rising, so the phase counter left reset on that edge and ran
one CLK4 period ahead of the bench. RST_N must rise at least 1.5 ns after a
CLK4 rising edge and at least 1.0 ns before the falling edge that follows.
Every bench now releases RST_N 1.5 ns after the edge.

Precharge still on when the row rises
-------------------------------------

In the first access run at tt, PRE_B reached half the supply 15 ps after the
selected wordline started to rise, and at ff_hot its 90% point came 48 ps
late. The PRE_B line carried about 106 um of PMOS gate on a 3 um / 6 um
driver, while WLEN went through a lighter two-stage driver. The PRE_B driver
was enlarged to 8 um / 16 um, the sense amplifier's own precharge devices
were cut to minimum width, and the WLEN and RDEN line drivers got two more
stages with L 0.3 um, identical on both lines. The access bench prints the
gap as ``pre_to_wl_ns`` and the project row ``precharge_release`` holds it
above zero at every corner.

On the extracted column the gap went negative again where the ranges cross
at ff, 1.62 V, 85 C (-0.023 and -0.069 ns in two runs of the access bench at
ff_hot): the drawn PRE_B wire and the fast rows at the low supply. Doubling
the PRE_B driver to 16 um / 32 um did not close it. The WLEN and RDEN line
drivers now have four L 0.3 um delay stages instead of two, and the PRE_B
driver is back at 8 um / 16 um, since its size moved the power by under
1 uW. ``signoff sim signoff/maysram16.toml access --corner ff_hot`` on
2026-12-24 then gave 0.193 ns at 1.62 V, 85 C and 0.187 ns at 1.62 V, -40 C.

Delay cell that stops ngspice in the slow models
------------------------------------------------

The first controller netlist held sky130_fd_sc_hd__dlygate4sd3_1 as the hold
delay in front of each input latch. Any deck holding it stops at the ss
section of the kit's models with "Pclm = -0.187 is not positive", from the
cell's 0.42/0.5 um high-threshold PMOS. The delay cell is now
sky130_fd_sc_hd__clkdlybuf4s50_1, which runs at all five corners. A
one-cell ngspice run at tt, 1.8 V, 27 C (driven by buf_2, 5 fF load) gave it
384 ps rising and 320 ps falling.

Reset latch lost in synthesis
-----------------------------

Read through Yosys's read_slang, the input latches with asynchronous clear
became plain latches with feedback multiplexers, which mapped onto
lpflow_inputisolatch_1 and AND gates with no reset pin. The synthesis script
reads the RTL with read_verilog -sv, which maps them onto dlrtp_1, and it
fails on any sequential cell other than dfrtp_1, dfrtn_1 and the reset
latches.

Butterfly sweeps on a transient operating point (snm bench)
-----------------------------------------------------------

At every corner, ngspice found some of the snm bench's operating points only
by its transient fallback, which signoff notes as a node that may float. Two
causes were found by running the deck that signoff wrote directly in ngspice.
The loop was broken by forcing one storage node through 1 mOhm while the
other force sat behind 1 TOhm; fifteen decades between the two left the
matrix ill-conditioned, and with 1 Ohm and 1 GOhm (under 0.2 mV of error at
the cell's drive, 2 nA of leak) the failures fell from 14 to 1 at tt, 85 C.
The rest came from KLU, which the configuration sets for the long
transients: at sf_hot, -40 C, the read sweeps still fell back to transient
operating points under KLU and converged at every point under ngspice's own
sparse solver. The snm deck now sets ``.option sparse``. The SNM at tt,
85 C, 1.62 V did not move by 0.1 mV between the two resistor pairs (643.2,
375.3 and 610.4 mV for hold, read and write).

Storage nodes not found on the extracted column (access bench)
--------------------------------------------------------------

The first access run on the extracted column stopped at its first ``.ic``
line: ``v(xdut.xcol0.xc0.qb)`` has no node, because the extraction is flat and
names the cell's node ``xc0_qb``. signoff maps a drawn cell's inner nets to its
extraction only where the cell is instantiated in the deck itself, as the
column read bench does (``xcol.xc15.q``), and not inside the included top
level. The whole-macro decks now hold the body of the maysram16 subcircuit at
their top level (``xcol0.xc0.q``), typed out by the same generator function
that writes ``cells/maysram16.sp``, and ``make check-netlists`` keeps the two
equal.

Bitline split biased by the PRE_B route (column read, extracted)
----------------------------------------------------------------

On the first extracted column the split of a read of 0 (BL falling) came out
4 to 12 mV below that of a read of 1 at every corner, while the schematic had
it 10 mV above at tt. The PRE_B route in metal 3 runs 0.05 um from BL over the
whole array, and its rise at the start of P0 kicks BL up after the precharge
has let go. A twin of the route at the mirror position over BLB, tied to
PRE_B by a metal-2 jumper, first evened the kick (651.0 and 636.8 mV for the
two reads at tt). PRE_B now runs in metal 4 on the column's centre line, over
the metal-3 VDD strip, the same distance from BL and BLB, and the twin is
gone. With the minimum-width precharge devices, the column read on the
extracted column at tt (``signoff sim signoff/column.toml column_read
--corner tt``, 2026-12-24) gives 677.5 mV for the read of 0 and 662.5 mV for
the read of 1, 15 mV apart in the schematic's direction.

Power over its limit on the extracted column (power bench, tt)
---------------------------------------------------------------

With the estimated wire loads of the schematic the power bench gave 238 uW
against the 300 uW limit; the first runs on the extracted column gave 343 to
362 uW. The extraction's wiring capacitance per column is about 12.8 fF on
each SA node, 10.5 fF on each bitline, 8.4 fF on PRE_B, 7.4 fF on D and
4.5 fF on each of SAET and ISO_B, and from the toggling of each net in the
alternating read and write cycles it adds some 80 to 105 uW over the 16
columns. Three attempts were recorded, each with ``signoff sim
signoff/maysram16.toml power --corner tt`` on 2026-12-24:

1. PRE_B moved from metal 3 to metal 4 over the VDD strip, with a doubled
   PRE_B driver: 343.6 uW.
2. The array's precharge and equaliser devices cut to minimum width: 335.2 uW.
3. The PRE_B driver back at half the size, and two more delay stages on
   WLEN and RDEN for the precharge release: 335.4 uW.

Cause: the wordline stays on through P0 and P1 in reads as in writes, so
every cycle swings one bitline of each column through the whole supply, and
the SA nodes, PRE_B, D and the SAEN chain switch every cycle on top, on
wiring drawn long and devices sized before their loads were known.

Fix: the power bench's VDD energy was first split by function on the
extracted column (``make power-breakdown``, ``runs/power_breakdown.md``).
The SA, the bitline precharge, the SAEN chain and the PRE_B line driver took
two thirds of it. The column periphery was then redrawn: the bitline
precharge and equaliser moved beside the senseamp, so PRE_B crosses each
column once as a metal-2 row line (1.7 fF a column, 8.4 fF before); the SA
pair went from 4.0/0.5 to 2.0/0.5 with the PMOS pair at 1.0/1.0; the
periphery is stacked so that the bitline ends at the last cell; the readout
shrank from 26.9 to 15.9 um with SA-node wires of about 2.6 um; and the
SAEN chain, isolation gate, output latch, Q buffer and write driver were
sized to their own loads. An intermediate state of the redraw, with the
readout still 22.2 um tall, gave 240.4 uW (``make power-breakdown`` at tt,
2026-12-25), and the clean-clone CI run of commit 0c88a17 gives 234.5 uW
with every row that was met before still met.

Systematic offset of the redrawn senseamp (sa_offset, extracted)
-----------------------------------------------------------------

The first redraw of the senseamp at the new sizes gave a sigma of 8.15 mV
but a mean offset of about -33 mV over the 50 samples at tt (``signoff sim
signoff/senseamp.toml sa_offset --corner tt``), which sigma alone does not
show. The extraction had ISO_B coupling 0.67 fF into OUT and 0.34 fF into
OUTB, because its metal-1 track ran on the OUT side, and SAEN coupling
0.20 fF into OUTB and 0.01 fF into OUT, from a single comb contact under
OUTB. The A B B A pair row also gave OUT two unshared end drains (0.57 um2)
against OUTB's one shared middle drain (0.28 um2), which alone is worth
about -12 mV.

Fix: ISO_B rises to metal 2 just above the edge band and splits into two
mirrored tracks to its centre-line contact, the SAEN comb is contacted at
both mirror positions, a short metal-1 spur evens the one coupling that the
pair's gate bridges cannot mirror, the pair's middle drain is drawn as long
as its two end drains together, and the row ends carry dummy poly again. The
same run then gave a mean of +0.35 mV and a sigma of 6.29 mV. The bottom
stubs still put ISO_B next to OUT and SAEN next to OUTB, and their residues
(about 0.05 fF each) cancel only for the bench's own ISO_B and SAEN edges, so
in the column, whose edges differ, a few mV of systematic offset can remain.
No bench measures the mean offset in the column.

Precharge release without the WLEN delay stages (access bench)
--------------------------------------------------------------

With PRE_B down to a row line, the four L 0.3 um delay stages on WLEN and
RDEN were removed. ``signoff sim signoff/maysram16.toml access`` on
2026-12-25 then gave a precharge release of -0.008 to +0.003 ns over the
three points of tt, and -0.023 and -0.016 ns at the two points of ff_hot
that were run to the end: the rows still rise before PRE_B reaches 90% at
the far column. Two of the four stages are kept on each line.

Model split 25% off the transistors (model bench, tt)
-----------------------------------------------------

The first model took C_eff from bitline ramps of 3 ns, the read current from the
same ramps with row 15 on, and t_s from the row at VDD/2 to SAEN at VDD/2. At tt
it gave 503 mV against the column read's 671 mV. A ramp of 3 ns lets the SA node
follow the bitline through the isolation device, so it counts the whole SA node
(48 fF), while in a read of some 170 ps the node lags and the cell discharges
about 28 fF. With ramps of 0.4 ns, near the read's own rate, and C_eff taken as
the charge over the swing from the ramp's start, the model read 829 mV, 24% high.

The column read's waveforms (``--at dump=1``) showed two further effects. BLB
falls with BL, by some 6% of BL's fall, through their coupling and the SA's
cross-coupled gates, so the split is only the part of BL's fall that BLB does
not follow. The cell conducts while the row is still rising, at a fraction of
its full current, so the time that counts is the cell current integrated over
the row's rise until SAEN, over its full value (133 ps at tt against 172 ps from
VDD/2 to VDD/2). Both bitlines also start some 70 mV above VDD, kicked by the
PRE_B release and the row, but that kick drains from both lines alike and is
left out.

Fix: ``benches/model_column.sp`` runs three short transients from their own
operating points (isolation on, isolation off, row 15 on), with BLB left
floating, and ``benches/model_cell.sp`` adds a wordline sweep for the current
while the row rises. ``signoff sim signoff/maysram16.toml model`` at each corner
(2026-12-24, extracted column) then gives the split within 11% of the
transistors: 6.9% at tt, 5.7% at ss_cold, 0.9% at fs_cold, 10.7% at ff_hot and
9.9% at sf_hot.

The redrawn column reads about twice as fast, since its C_eff fell from about
32 to 20 fF, and the 0.4 ns ramp again let the SA node follow the bitline. The
model then read 20.9% low at tt (716 mV against 906 mV, ``signoff sim
signoff/maysram16.toml model --corner tt``, 2026-12-25). The ramp now falls
in 0.2 ns, the read's own rate at tt, and the same run gives 807 mV, 10.9%
low.

Controller flow that would not route or time (flow bench)
---------------------------------------------------------

The first runs of the stock flow on the controller (``python3 scripts/flow_ctrl.py``,
2026-12-24) failed in three ways. The 22 kit cells kept with dont_touch (the clock buffer and
the 21 hold delays) were skipped by the power grid's hookup, so their supply pins stayed
unconnected. The router could not clear six metal-3 spacing errors between edge pins and the
grid's edge via stacks. Clock tree synthesis added two buffer levels to the clock and the latch
enable, so the input latches closed late and hold failed (-0.78 ns slow, -0.17 ns fast).

Fix: ``flow/ctrl/release_cells.tcl`` clears the marks just before the power grid is built and
``keep_cells.tcl`` sets them again after it, and the timing script counts any supply pin left
off the grid as a violation, since the flow's LVS is not run. ``CORE_MARGIN = 4`` keeps the
pins clear of the edge straps. ``flow/ctrl/clock_tree.tcl`` makes CTS skip every clock net,
because the clock buffer and the enable gate are the controller's own tree, and gives the
latch enable gate its strongest drive (a21oi_4), since nothing else sizes a gate on a clock
net. The next run routed with no violation and held hold at +0.148 ns slow and +0.142 ns fast;
its setup at the slow corner is the next entry.

Controller slow-corner slack below zero (flow bench)
----------------------------------------------------

The first complete run of the stock flow (``signoff sim signoff/maysram16.toml
flow``, 2026-12-24) routed the controller with no violation and met the fast
corner (+0.074 ns), but gave -0.721 ns at the slow corner (ss_n40C_1v60, maximum
RC, 5% derate). The worst paths start at the input latches and end at the
``rden_q`` flip-flop and the PB outputs. The latch enable is
NOT pre_b_q AND NOT (clk AND h), and OpenSTA sees only its clock term, so it
opens the latches at the CLK4 falling edge in P3, 1.37 ns of latency later, while
in the circuit PRE_B opens them when P3 starts. Adding up the same run's cell
delays along the real path (input 2.5 ns before the edge, hold delay, latch D
to Q, nor2b, mux2, flip-flop setup) still misses by some 0.05 to 0.1 ns, so the
2.5 ns input setup is just short at this corner with the derate, although the
transistor-level access bench meets it at ss_cold (1.62 V, -40 C, no derate).

A second attempt described the enable to OpenSTA as a clock of four CLK4
periods, high through P3 (``create_generated_clock -edges {1 3 9}`` on the net
``open``), timed on the same routed database. Setup then read -0.102 ns, close
to the hand sum, but OpenSTA took the latency of the enable's falling edge
through the inverting enable gate as 1.56 ns and reported a hold of -0.743 ns
that the circuit does not have, so the constraint was not kept.

Cause: the input latches open on a data term, PRE_B, which no timing constraint
can express as a clock edge through the enable gate, and the real input path
leaves no margin at 1.60 V, -40 C with a 5% derate. A fix needs a controller
whose latch enable opens on a clock edge, or a longer input setup together
with it. Either changes the controller that every whole-macro bench simulates,
so the row stayed unmet and pending with -0.721 ns.

Fix: the latches and the 21 hold delays gave way to flip-flops that capture A
(predecoded), WE and D at the CLK4 falling edge in mid P3, behind an enable
flip-flop set in mid P2, so every input path starts and ends at an edge that
OpenSTA times. The constraints launch the inputs from a host clock at the access
rate and set the setup to 3.4 ns, the smallest 0.1 ns step that the slow corner
meets. The flow bench of the clean-clone CI run of commit f358714 gave +0.060 ns
at the slow corner and +0.185 ns at the fast one, with the inputs needing 3.34 ns
of setup at ss_n40C_1v60.

The first flow runs of the reworked controller, before those constraints and
settings, went wrong in two ways. The flow's repairs inserted 30 clkdlybuf4s15_1
delay cells, because the flow's cell list still allowed them, and the repairs
before the clock tree upsized every input multiplexer to mux2_4, because CLK4
was still an ideal clock there. The flow now lists the dly and clkdly cells as
dont-use, and the constraints propagate CLK4 through its buffer from the first
stage on. Port buffers, which added about 50 cells and a stage to every phase
line, are turned off (DONT_BUFFER_PORTS).

CI over its CPU-time aim on the extracted column (make test, 8 cores)
---------------------------------------------------------------------

The first clean-clone ``.ci/run`` with every macro bench on the extracted
column took 46.1 minutes and 241 CPU-minutes, against the aim of about 200
CPU-minutes that keeps a 2-core machine inside CI's 120 minutes. The seven
access runs took 93 of them, because the 10 ps step ran through two write
cycles that read nothing at an edge, and each of them spent about a minute
in 100 plain Newton iterations that never found the operating point before
gmin stepping did.

Fix: the access bench writes word 15 and reads words 15 and 0, with word 0
started at the value that its read expects, so it runs 71 ns instead of
91 ns. The benches typed out by ``scripts/gen_benches.py`` go straight to
gmin stepping (``.option noopiter``), which leaves the power bench's figures
and transient iterations unchanged at tt. At ss_cold, -40 C, read access moved
from 2.69475 to 2.6948 ns and the split from 1105.94 to 1105.11 mV. The next
clean-clone run took 38.1 minutes and 221 CPU-minutes, still above the aim.
The five checkerboard runs (98 CPU-minutes) are the largest part, and their
32 cycles at 50 MHz are the least that writes and reads all 16 words.

Controller flow stopped in the floorplan under a parallel make (make -j4 crossings)
-----------------------------------------------------------------------------------

``make -j4 crossings`` on a tree whose controller netlist was out of date
rebuilt it first, and the stock flow stopped in its floorplan stage with "No
rule to make target 2_1_floorplan.sdc". The flow's own make inherited the job
server of the parent make through MAKEFLAGS and ran the stage's steps in
parallel. CI never showed it, because ``make test`` runs without -j.

Fix: ``scripts/flow_ctrl.py`` starts every flow stage with MAKEFLAGS, MFLAGS
and MAKELEVEL removed from its environment, so the stages run one step at a
time whatever make called the script. The same ``make -j4 crossings`` then
built the controller and ran every crossing.

Power breakdown past its time limit (make power-breakdown)
----------------------------------------------------------

The instrumented power deck of the release run on commit f358714 stopped twice at
the runner's 40-minute ngspice limit, once beside four crossing runs and once
with one other whole-macro run beside it for its first 10 minutes. The deck of
commit 0c88a17 had finished in about 36 minutes alone. The limit is a fixed
count of minutes, so both runs failed loudly and wrote no table.

Not fixed: ``runs/power_breakdown.md`` is still the breakdown of the 0c88a17
deck (233.1 uW, latch controller), and the README and datasheet say so. A rerun
needs the machine to itself, or a deck that takes less time, for example one
with fewer cycles in its window.
