# maysram16 build, simulation and test targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/maysram16.toml
CONFIGS := $(filter-out %.limits.toml %.inc.toml,$(wildcard signoff/*.toml))
DRAWN := signoff/bitcell.toml signoff/senseamp.toml signoff/column.toml

CORNER ?= tt
TEMP ?=
VDD ?=

# corner names from process names
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
corner_sf := sf_hot
corner_fs := fs_cold
CORNER_NAME = $(or $(corner_$(CORNER)),$(CORNER))
AT = $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

.PHONY: all build ctrl gds plot column netlists check-netlists tables size macro inverse snm extract model power-breakdown logic flow crossings test clean

all: build

build: build/ctrl/ctrl.sp gds check-netlists tables size

# controller gate netlist
# The decks simulate the final netlist of the controller's flow run in build/flow (synthesis
# by scripts/synth_ctrl.tcl, then the stock flow), converted to SPICE; ctrl_final.v is the
# copy that was converted, which the flow bench compares with its own run.
CTRL_DIR := build/ctrl
FLOW_WORK := build/flow
FLOW_INPUTS := rtl/ctrl.sv scripts/synth_ctrl.tcl scripts/flow_ctrl.py scripts/ctrl_spice.py \
	$(wildcard flow/ctrl/*)

ctrl: $(CTRL_DIR)/ctrl.sp

$(CTRL_DIR)/ctrl_final.v: $(FLOW_INPUTS)
	$(PYTHON) scripts/flow_ctrl.py --work $(FLOW_WORK) --final $@

$(CTRL_DIR)/ctrl.sp: $(CTRL_DIR)/ctrl_final.v scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py --netlist $< --out $@

# drawn bitcell, senseamp and column
GDS := build/gds/bitcell.gds build/gds/senseamp.gds build/gds/column.gds

gds: $(GDS)

$(GDS) &: $(wildcard layout/*.py)
	$(PYTHON) -m layout.column --out build/gds

# files that a whole-macro deck reads besides the committed netlists
MACRO_INPUTS := $(GDS) $(CTRL_DIR)/ctrl.sp

# plot of the drawn column, with zooms on the bitcell rows near the top and on the senseamp
plot: gds
	$(PYTHON) -m layout.plot --gds build/gds/column.gds --out doc/column_layout.png

# draw, then DRC, LVS, extraction and the blocks' own rows
column: gds
	@status=0; for config in $(DRAWN); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# regenerate the typed-out netlists and benches
netlists:
	$(PYTHON) scripts/gen_netlists.py
	$(PYTHON) scripts/gen_benches.py

# fail when a committed generated file differs from its generator
check-netlists:
	@mkdir -p build/check
	@cp cells/decoder.sp cells/maysram16.sp benches/macro.sp benches/access.sp benches/power.sp build/check/
	@$(PYTHON) scripts/gen_netlists.py >/dev/null
	@$(PYTHON) scripts/gen_benches.py >/dev/null
	@for file in cells/decoder.sp cells/maysram16.sp benches/macro.sp benches/access.sp benches/power.sp; do \
	  cmp -s $$file build/check/$$(basename $$file) || { echo "$$file differs from its generator"; exit 1; }; \
	done
	@echo "generated netlists match their generators"

# device tables and sizing
TABLES := build/tables/nfet_01v8.npz build/tables/pfet_01v8.npz build/tables/inverter.npz

tables: $(TABLES)

$(TABLES) &: maysram16/tables.py
	$(PYTHON) -m maysram16.tables

size: $(TABLES)
	$(PYTHON) -m maysram16.size

# whole-macro checkerboard
macro: $(MACRO_INPUTS)
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER_NAME) $(AT)

# inverse checkerboard, recorded under runs/
inverse: $(MACRO_INPUTS)
	@mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER_NAME) $(AT) --at inverse=1 > runs/inverse_$(CORNER_NAME).txt; \
	status=$$?; cat runs/inverse_$(CORNER_NAME).txt; exit $$status

# butterflies and SNM at one supply, typical corner, 27 C
SNM_VDD = $(or $(VDD),1.62)
SNM_RUNS := build/signoff/maysram16.sim.snm/spec/snm

snm: gds
	$(SIGNOFF) sim $(CONFIG) snm --corner tt --at vdd=$(SNM_VDD) --at temp=27 --samples 0
	@set -e; runs=$$(ls -d $(SNM_RUNS)/tt_temp_*_vdd_* 2>/dev/null); \
	if [ $$(echo "$$runs" | wc -w) -ne 1 ]; then \
	  echo "snm: expected one run folder in $(SNM_RUNS), found: $$runs" >&2; exit 1; fi; \
	$(PYTHON) -m maysram16.snm --dir $$runs --plot doc/snm_butterfly.png; \
	echo "snm: butterflies in doc/snm_butterfly.png"

# extraction of the drawn column and bitcell into build/extracted, for the model run alone
extract: gds
	$(SIGNOFF) extract signoff/column.toml column
	$(SIGNOFF) extract signoff/bitcell.toml bitcell

# read-failure model at one corner, on the extraction, against the column read
model: extract
	$(PYTHON) -m maysram16.model --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD)) \
	  --rows $(or $(ROWS),16) --work build/model/$(CORNER_NAME)

# VDD energy of the power bench split by function, into runs/power_breakdown.md
power-breakdown: $(MACRO_INPUTS)
	$(PYTHON) -m maysram16.power_breakdown --corner $(CORNER_NAME)

# controller bench and reset test in Icarus
logic:
	$(PYTHON) scripts/logic_bench.py

# controller through the stock OpenROAD flow as the signoff bench runs it, in a folder of its
# own, compared with the netlist that the decks simulate
flow: $(CTRL_DIR)/ctrl.sp
	$(PYTHON) scripts/flow_ctrl.py --work build/flow_bench --compare $(CTRL_DIR)/ctrl_final.v

# shortest benches at the crossings of the ranges, recorded by hand in runs/crossings.md;
# every run is a target of its own at its corner's one point, so `make -j4 crossings` runs
# four at once (an access run holds about 3.2 GB)
CROSS_OUT := build/crossings
cross_at_ss_cold := --at vdd=1.62 --at temp=-40
cross_at_fs_cold := --at vdd=1.62 --at temp=-40
cross_at_ff_hot := --at vdd=1.98 --at temp=85
cross_at_ff_hot_low := --at vdd=1.62 --at temp=85
cross_at_ff_cold_high := --at vdd=1.98 --at temp=-40
CROSS_RUNS := cross.snm.ff_hot_low cross.snm.ff_cold_high \
  $(foreach corner,ss_cold ff_hot_low ff_cold_high,\
    $(foreach bench,sa_offset column_read access,cross.$(bench).$(corner)))
CROSS_WIRE_RUNS := cross.wire_high.ff_hot cross.wire_low.ss_cold cross.wire_low.fs_cold
CROSS_WIRES := $(CROSS_OUT)/column_wire_high.spice $(CROSS_OUT)/column_wire_low.spice
cross_bench = $(word 2,$(subst ., ,$@))
cross_corner = $(word 3,$(subst ., ,$@))
# run one signoff sim into its own folder and log, then print its rows
cross_sim = mkdir -p $(CROSS_OUT); echo "signoff sim $(1) --corner $(cross_corner)"; \
	status=0; $(SIGNOFF) sim $(1) --corner $(cross_corner) $(cross_at_$(cross_corner)) -j 1 \
	  --out $(CROSS_OUT)/$(2) > $(CROSS_OUT)/$(2).log 2>&1 || status=$$?; \
	grep -E '^row |SIGNOFF' $(CROSS_OUT)/$(2).log | sed 's|^|$(2): |'; exit $$status

.PHONY: $(CROSS_RUNS) $(CROSS_WIRE_RUNS)

crossings: $(CROSS_RUNS) $(CROSS_WIRE_RUNS)

$(CROSS_RUNS): $(MACRO_INPUTS)
	@$(call cross_sim,runs/crossings.toml $(cross_bench),$(cross_bench).$(cross_corner))

$(CROSS_WIRES) &: $(GDS)
	$(SIGNOFF) extract signoff/column.toml column
	mkdir -p $(CROSS_OUT)
	$(PYTHON) scripts/scale_wires.py build/extracted/column.spice $(CROSS_OUT)/column_wire_high.spice --factor 1.2
	$(PYTHON) scripts/scale_wires.py build/extracted/column.spice $(CROSS_OUT)/column_wire_low.spice --factor 0.8

$(CROSS_WIRE_RUNS): $(CROSS_WIRES) $(MACRO_INPUTS)
	@$(call cross_sim,runs/crossings_$(cross_bench).toml column_read access,$(cross_bench).$(cross_corner))

# datasheet from the last signoff run; DATASHEET_RUNS and DATASHEET_RUN name another run's
# folder and words for it, and DATASHEET_FLAGS=--no-model takes a run with no model bench
DATASHEET_RUNS ?= build/signoff
DATASHEET_RUN ?=
DATASHEET_FLAGS ?=
WAVES_RUNS := build/signoff/maysram16.sim.column_read/spec/column_read

.PHONY: datasheet waves

datasheet:
	$(PYTHON) scripts/datasheet.py --runs $(DATASHEET_RUNS) \
	  $(if $(DATASHEET_RUN),--run-name "$(DATASHEET_RUN)") $(DATASHEET_FLAGS)

# one column read with its waveforms dumped, plotted into doc/read_waves.png
waves: gds
	$(SIGNOFF) sim $(CONFIG) column_read --corner $(CORNER_NAME) --samples 0 --at dump=1
	$(PYTHON) scripts/datasheet_plots.py --dir $(WAVES_RUNS) --out doc/read_waves.png

# each whole-macro ngspice run holds about 3.2 GB, so the job count follows the free
# memory at 3.5 GB a job, and never exceeds the core count
JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemAvailable:/ { jobs = int($$2 / 1048576 / 3.5); \
	if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

test: build
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run -j $(JOBS) $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
