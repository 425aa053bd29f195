# maysram16 controller, ORFS configuration

CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(CTRL_FLOW_DIR)/../..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export PLATFORM = sky130hd
export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc

# Gate netlist
# The flow places the netlist of scripts/synth_ctrl.tcl, whose cell-set checks gate it, so the
# flow's own synthesis is skipped. scripts/flow_ctrl.py synthesises into its work folder and
# names the netlist in CTRL_SYNTH_NETLIST.
ifeq ($(strip $(CTRL_SYNTH_NETLIST)),)
$(error CTRL_SYNTH_NETLIST is not set; run the flow through scripts/flow_ctrl.py)
endif
export SYNTH_NETLIST_FILES = $(CTRL_SYNTH_NETLIST)

# Timing corners
# Both Liberty files are cold. At 1.60 V every cell of the controller is slowest at -40 C, and
# at 1.95 V fastest at -40 C, so hold is tightest there. The kit has no 1.98 V Liberty, and
# 1.95 V is the nearest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins
# The flow repairs on estimated parasitics with both corners in one session, while the final
# figures come from each corner alone on extracted parasitics, so it repairs to 0.1 ns.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Cell set
# As in synthesis, no delay cell may enter the controller, so the repairs use plain buffers.
export DONT_USE_CELLS += sky130_fd_sc_hd__dly* sky130_fd_sc_hd__clkdly*

# Ports
# The controller's ports meet the host's drivers and the decoder's line drivers inside the
# macro, and the constraints give their loads. A port buffer would add a stage to every phase
# line, and so to read access, and some 50 cells to every whole-macro deck, while the resizer
# still sizes the cells that drive the ports.
export DONT_BUFFER_PORTS = 1

# Floorplan
# The margin keeps the pins on the die edge clear of the via stacks of the grid's edge strap,
# which left met3 spacing errors that the router could not clear with the default margin.
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# Kept kit cells
export PRE_FLOORPLAN_TCL = $(CTRL_FLOW_DIR)/keep_cells.tcl
export PRE_PDN_TCL = $(CTRL_FLOW_DIR)/release_cells.tcl
export POST_PDN_TCL = $(CTRL_FLOW_DIR)/keep_cells.tcl

# Clock tree
export PRE_CTS_TCL = $(CTRL_FLOW_DIR)/clock_tree.tcl

# Threads
export NUM_CORES = 2
