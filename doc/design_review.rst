Design review
=============

The plan of maysram16 was broken against its requirements twice before the
circuits were drawn up, each time by a reviewer who had only the requirements
and the plan. The first review found R1 to R10 and the plan was fixed before
any design work. A second reading of the plan raised two cases (I1, I2). Its
fix for I2 changed the controller, so the changed plan was reviewed again by
one reviewer who worked concrete cases through it (C1 to C6). A reading of the
landed schematic macro found R11 to R14, and a review of the layout plan and
the remaining work found R15 to R19. A review of the plan for the column
redraw and the controller rework that follows it found R20 to R23. Every row
below names the bench, run or test that now covers it, or says why none does
yet.

Severities: *function* breaks a write or read; *binding* breaks a binding row;
*check* weakens a check; *minor* costs margin only.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Read of word k after word k-1 at ss_cold and fs_cold. The address
       and WLEN left flip-flops on the same edge and the dummy row skipped the
       predecoder, so SAEN could fire before the selected row rose while the
       previous row pulsed. About half the bits read wrong.
     - function
     - Address, WE and D latches that close at the cycle's edge, so the
       predecode settles during precharge. The dummy row copies one row's
       NAND3 and driver, fired by RDEN from a flip-flop like WLEN's.
     - macro bench (all 16 words in order, a wordline check every cycle);
       access bench (words 15 and 0 back to back)
   * - R2
     - Reset parked the controller in P0 with the wordline on, left 23
       outputs unknown, and started the first cycle four edges late.
     - function
     - RST_N clears every flip-flop into P3 (encoded 00), with every enable
       off. The first rising edge after release starts P0.
     - macro, access and power benches start their first cycle on the first
       edge after release; the Icarus reset test (``logic`` bench,
       ``unknown_outputs``, row logic_reset) releases RST_N at the datasheet's
       limits and at the start of every phase
   * - R3
     - Write after read. The write gates opened before the sense amplifier
       was isolated, and a written-low bitline pulled a floating SA node
       down, so Q took the written data.
     - function
     - The sense amplifier has its own precharge and equaliser on PRE_B.
       RISO_B is low only in P0 of reads, and every phase output comes from
       a flip-flop.
     - power bench (``errors`` counts wrong read data and any change of Q
       during a write cycle; project row ``power_errors``)
   * - R4
     - Until the isolation closes, the cell discharges the SA node as well
       as the bitline. A chain sized on the bitline alone gave too little
       split and a model split 44 to 72% high.
     - binding
     - C_eff (bitline, isolation, SA node and latch input) is measured by a
       column block run, and ``make size`` uses it.
     - ``make size`` (column_block deck at five corners); split row; the
       model bench (row model_split at tt, split printed at every corner)
   * - R5
     - SA offset with 1 um2 pairs came to 8 to 12 mV, because the kit's
       NMOS mismatch carries a geometry factor the plan left out.
     - binding
     - Pairs of 2 um2, NMOS L 0.5 um; sizing uses the kit's full expression.
     - sa_offset_sigma row (50 samples); ``make tables`` prints sigma(Vt) of
       every size used
   * - R6
     - The plan took sf cold and fs hot, so the weakest write and the lowest
       split (fs cold) were at no corner.
     - binding
     - Corners sf_hot and fs_cold.
     - function, split and SNM rows at the five locked corners
   * - R7
     - The access budget gave 0.5 ns to CLK4 to WLEN, which a kit flip-flop
       alone exceeds at ss_cold.
     - check
     - Predecode moved into precharge, a clock buffer, VDD line drivers, and
       a budget taken from the kit's Liberty.
     - read_access and read_access_fast rows; the access bench prints each
       stage's time
   * - R8
     - Controller outputs on VDDC drove the macro's loads, so about 40 uW
       never showed on VDD.
     - binding
     - VDD line drivers in the decoder block take every controller output,
       D included, to its loads.
     - power row; the power bench also prints ``vddc_power_uw``
   * - R9
     - The macro deck holds about 3,900 transistors, and a circuit fault
       judged on the function rows would rerun five macro runs.
     - check
     - ``minutes = 40`` on the macro bench; planted faults aim at short
       benches.
     - run times recorded in the README; the four planted faults aim at the
       senseamp's sa_offset bench, the column's LVS, the model bench and the
       controller's Icarus bench, none at a whole-macro deck
   * - R10
     - A weak PRE_B driver leaves the equaliser on at the far column when
       the rows rise, so SAEN can fire on shorted bitlines.
     - binding
     - A strong PRE_B line driver, and two extra stages in the WLEN and RDEN
       line drivers so the rows wait for it.
     - access bench prints ``pre_to_wl_ns``, from PRE_B at 90% to the
       selected row at 10%
   * - I1
     - The checkerboard passes with a decoder that ignores A[3:2]. Four rows
       rise together, every write lands in all four and every read returns
       the expected word.
     - check
     - The macro bench counts an error in every cycle where the addressed
       row stays below VDD/2 or the sum of the other rows rises above it,
       and starts every cell at the inverse of its first written value.
     - macro bench, ``wordline_errors`` (project row ``wordline_select``,
       every corner) and ``errors``. A copy of the project whose row NAND3s
       take PA on both predecode inputs, run once through the macro bench at
       tt, gave 32 wrong cycles of 32 and 32 wrong bits; it is not yet a
       planted fault of the configuration (the faults are pending).
   * - I2
     - Latches open for all of P3 close a flip-flop delay after the edge, so
       a host register launching on the same edge writes the next word.
     - function
     - The latches close on the buffered clock itself (see C1 and C2 for the
       form that was kept).
     - macro bench, inputs from host flip-flops on the CLK4 pin; access
       bench, inputs changing one hold time (0.1 ns) after each edge
       (project row ``input_hold``, every corner)
   * - C1
     - The clock-gated latch still closes 0.6 to 0.8 ns after the pin at
       ss_cold, later than a host flip-flop's clock-to-Q.
     - function
     - A kit delay cell (clkdlybuf4s50_1) in front of each latch D. The kit's
       dlygate4sd3_1 stops ngspice in the ss models (a negative Pclm), so it
       was not used.
     - macro bench with host flip-flops launching new values on the cycle's
       own edge, at every corner
   * - C2
     - Opening the latches only while CLK4 is low in P3 leaves 2.5 ns, and
       the WE path misses the phase flip-flops' setup at ss_cold.
     - binding
     - The latches open when P3 starts and close on the clock edge that
       ends it: open = NOT pre_b_q AND NOT (clk AND h), with h a
       falling-edge flip-flop of NOT pre_b_q.
     - macro and access benches at ss_cold; the flow bench times the
       controller at the slow and fast corners, and its slow-corner slack is
       not met (pending, Design failures, 'Controller slow-corner slack below
       zero')
   * - C3
     - RST_N released one setup time before the first edge leaves too little
       time for the reset net and the WE path, so the first cycle can run as
       a read.
     - function
     - RST_N is released while CLK4 is high, one CLK4 period before the
       first cycle's edge (a datasheet rule).
     - macro, access and power benches release RST_N in that window
   * - C4
     - Driving the complement of every input outside its window doubles the
       input switching in the power bench, about 26 to 100 uW that a host
       never spends.
     - check
     - The power bench launches each input once a cycle from host
       flip-flops. The complement windows stay in the macro and access
       benches.
     - power bench
   * - C5
     - DWL carried the dummy load and the 16 chain inputs, so the dummy row
       rose later than a real row. The 50 ohm DWL to DWLE resistor gave 3 ps
       and modelled nothing.
     - minor
     - The dummy cells are gone. The first chain stage (N 0.42, P 0.42) is
       the load, equal to the two pass gates of a real row. DWLE is the DWL
       net in the schematic.
     - access bench prints ``wl_to_saen_ns``
   * - C6
     - The changed decoder port list had no supplies.
     - minor
     - The decoder block has VDD and VSS.
     - every transient holds the decoder
   * - R11
     - ``make test`` ran five whole-macro ngspice jobs at once, each holding
       about 3.2 GB. With other simulations on the same 24 GB machine the
       kernel killed four of them.
     - check
     - ``JOBS`` is the smaller of the core count and the free memory over
       3.5 GB, and the README gives the memory that the test needs.
     - the Makefile's ``JOBS``; the clean-clone CI run of this landing
   * - R12
     - The specification asks for the stability of each feedback amplifier
       and the start-up of each self-biased block. The macro has neither, and
       no document said so.
     - check
     - The README says that neither check has a block to apply to.
     - README and the datasheet's section on what was not run
   * - R13
     - With ``tran 100p`` the access bench let internal steps reach 100 ps
       on 150 ps edges, which moved read access by 8% and the split by 9% at
       ss_cold against a 10 ps step.
     - binding
     - The access and column read benches cap the step at 10 ps.
     - ``runs/access_convergence.md``: the access bench at ss_cold, -40 C,
       with 10 ps and 5 ps steps, agreeing within 0.1%
   * - R14
     - The extraction is capacitance only, so a poly wordline's resistance
       (about 23 kohm across 16 columns of 4.5 um) would never be simulated.
     - binding
     - Wordlines, DWL, DWLE, RISO_B and WEN run in metal 2, the bitlines in
       metal 1, D and VDD in metal 3, PRE_B in metal 4; poly only for the gate stubs,
       strapped in every cell.
     - ``layout/wires.md`` (every long wire's resistance from its drawn
       length); the column LVS
   * - R15
     - A model taking the bitline capacitance alone would read the split
       about 1.45 times high, because the cell discharges the isolation
       device and the SA node too.
     - binding
     - The model's own column run measures C_eff with the isolation on and
       the bitline's own part with it off, on the extracted column, and
       scales only the bitline part with ``--rows``.
     - model bench, which prints both (28.1 and 15.6 fF at tt on the
       extracted column, ``signoff sim signoff/maysram16.toml model --corner
       tt`` of 2026-12-24); row model_split;
       ``test_solve_scales_bitline_with_rows``
   * - R16
     - C_eff taken with a 150 mV step misses the SA PMOS gate that turns on
       once the SA node falls past its threshold, about 21% of the split.
     - binding
     - The model takes C_eff as the charge over the swing of a ramp at the
       read's own rate, and the read current averaged over the same swing.
       It also counts the part of BL's fall that BLB follows and the cell
       current while the row rises (Design failures, 'Model split 25% off
       the transistors').
     - model bench, split within 11% of the column read at every corner on
       the extracted column; row model_split at tt
   * - R17
     - A circuit fault judged on the split row reruns the whole-macro access
       deck at five corners.
     - check
     - Circuit faults aim at one-block benches only.
     - the planted faults of ``signoff/senseamp.toml`` and
       ``signoff/column.toml``
   * - R18
     - With DWLE drawn only as a port, an abutted array would join DWL but
       leave every column's SAEN chain undriven. PRE_B must reach the far-end
       precharge and the SA precharge.
     - function
     - DWLE is a metal-2 row line of its own, edge to edge, and DWL carries a
       dummy pass-gate pair in every column. PRE_B runs down the column in
       metal 4 from the senseamp to the precharge.
     - column LVS with DWL and DWLE as separate ports; the planted layout
       fault (PRE_B route cut at the array) fails that LVS
   * - R19
     - An SA pair at 4.0/0.15 gives about 9.9 mV against the 10 mV limit, so
       the seed decides. At a 630 mV split and a 4.4 mV sigma the failure
       estimate is 0 in double precision.
     - check
     - The circuit fault must fail its row by a clear margin at every seed.
       The model prints its margin and the log of its failure estimate.
     - the planted circuit fault of ``signoff/senseamp.toml``; the model
       bench prints ``margin`` and ``failure_log10``, project row
       model_margin holds the margin at 10 or more, and the planted fault
       ``sa_pair_typed_minimum`` (pair at 0.42/0.15) drops it to 5.5 at
       fs_cold (``signoff sim`` of the model bench on a patched copy,
       2026-12-24)
   * - R20
     - Flow slack at ss_n40C_1v60 with a 5% derate, for a controller whose
       phase register enables 21 falling-edge input flip-flops. The enable
       path (clock buffer, phase flip-flop, buf_8 into 21 mux selects, mux)
       comes to about 3.06 ns derated against 2.49 ns at the falling edge,
       and the SDC makes inputs arrive at the capture edge itself.
     - binding
     - The enable is a falling-edge flip-flop, set in mid P2 and cleared in
       mid P3, so the enable to mux to flip-flop path has a whole period.
       The SDC launches A, WE and D from a virtual clock at the access rate
       aligned with P0, with multicycle paths onto the falling edge in mid
       P3, and the datasheet's setup (3.4 ns) and hold (0.1 ns) are the
       constraints that the flow meets.
     - flow_slack_slow (+0.060 ns) and flow_slack_fast (+0.185 ns), with
       the worst setup and hold paths in the flow bench's log, and
       input_setup (0 wrong bits at every corner, inputs presented exactly
       3.4 ns before the edge), in the clean-clone CI run of commit f358714
       (2026-12-25) and the release run that followed it
   * - R21
     - Every ``signoff run`` after the column redraw. The layout fault cut
       the PRE_B route down the column, which the redraw removes, so its
       patch no longer applied; the SA faults pinned the pair's old sizes.
     - check
     - Each fault is re-aimed at the redrawn design as a slip a designer
       could make: the writer's PRE_B stub drawn from its own edge instead
       of from the senseamp's row line (LVS), the pair drawn and typed as
       0.42/0.15 fingers (sa_offset_sigma), and both NMOS of the pair typed
       at minimum size in the schematic (the model's margin at fs_cold).
     - the ``[[fault]]`` entries of ``signoff/column.toml``,
       ``signoff/senseamp.toml`` and ``signoff/maysram16.toml`` under
       ``signoff run``, each caught
   * - R22
     - Power at tt on the extracted column. The levers as listed save about
       80 uW by hand, so 335 uW lands near 240 to 270 uW, at the edge of the
       250 uW aim; the write driver's share was overstated, and a wordline
       cut after SAEN saves at most about 4 uW.
     - binding
     - The power bench's energy is split by function on the extracted
       column before the redraw (``make power-breakdown``), the SA pair is
       sized to about 7 mV, and the L 0.3 delay stages on WLEN and RDEN go
       only as far as the precharge release allows (two of four stay, see
       the design failures).
     - the power row at tt with ``runs/power_breakdown.md``;
       sa_offset_sigma and precharge_release at every corner
   * - R23
     - CI time. A reset synchroniser would delay the first P0 by two CLK4
       edges, some 6 to 11 CPU-minutes on the access bench's seven runs,
       against a thin margin under the 200 CPU-minute aim.
     - minor
     - The access bench starts at its first read, the first P0 after the
       reset, with every word set by ``.ic``, and stops at 45 ns instead of
       71 ns. CI's wall and CPU time are recorded at each landing.
     - CI time in the README at each landing; the clean-clone CI run of
       commit f358714 took 30.4 minutes and 164.2 CPU-minutes
   * - L1
     - Loading the sa_offset bench with C_eff (about 32 fF) would count the
       isolation devices and SA nodes twice, since the bench holds the
       senseamp itself. Only the bitline's own part belongs outside it.
     - minor
     - The bench loads each bitline with 12 fF, the column block deck's
       ``cbl_ff`` at tt.
     - sa_offset bench; the bitline load is the column block deck's figure
