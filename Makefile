# maysram16 build, simulation and test targets

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/maysram16.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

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

.PHONY: all build ctrl netlists check-netlists tables size macro inverse snm test clean

all: build

build: build/ctrl/ctrl.sp check-netlists tables size

# controller gate netlist
CTRL_DIR := build/ctrl

ctrl: $(CTRL_DIR)/ctrl.sp

$(CTRL_DIR)/ctrl_synth.v: rtl/ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p $(CTRL_DIR)
	TMPDIR=/tmp yosys -q -l $(CTRL_DIR)/synth.log -c scripts/synth_ctrl.tcl

$(CTRL_DIR)/ctrl.sp: $(CTRL_DIR)/ctrl_synth.v scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py --netlist $< --out $@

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
tables:
	$(PYTHON) -m maysram16.tables

size:
	$(PYTHON) -m maysram16.size

# whole-macro checkerboard
macro: build/ctrl/ctrl.sp
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER_NAME) $(AT)

# inverse checkerboard, recorded under runs/
inverse: build/ctrl/ctrl.sp
	@mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER_NAME) $(AT) --at inverse=1 > runs/inverse_$(CORNER_NAME).txt; \
	status=$$?; cat runs/inverse_$(CORNER_NAME).txt; exit $$status

# butterflies and SNM at one supply, typical corner, 27 C
SNM_VDD = $(or $(VDD),1.62)
SNM_RUNS := build/signoff/maysram16.sim.snm/spec/snm

snm:
	$(SIGNOFF) sim $(CONFIG) snm --corner tt --at vdd=$(SNM_VDD) --at temp=27 --samples 0
	@set -e; runs=$$(ls -d $(SNM_RUNS)/tt_temp_*_vdd_* 2>/dev/null); \
	if [ $$(echo "$$runs" | wc -w) -ne 1 ]; then \
	  echo "snm: expected one run folder in $(SNM_RUNS), found: $$runs" >&2; exit 1; fi; \
	$(PYTHON) -m maysram16.snm --dir $$runs --plot doc/snm_butterfly.png; \
	echo "snm: butterflies in doc/snm_butterfly.png"

# each whole-macro ngspice run holds about 3.2 GB, so five at once stay inside 24 GB
JOBS ?= 5

test: build
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
