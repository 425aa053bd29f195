# maysram16 controller synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# Output folder
# scripts/flow_ctrl.py names its work folder in CTRL_SYNTH_DIR; without it the netlist goes
# to build/ctrl.
if { [info exists ::env(CTRL_SYNTH_DIR)] && $::env(CTRL_SYNTH_DIR) != "" } {
    set out_dir $::env(CTRL_SYNTH_DIR)
} else {
    set out_dir build/ctrl
}
file mkdir $out_dir

# Read the kit cells
read_liberty -lib $liberty

# Read the RTL
puts "synth_ctrl: reading rtl/ctrl.sv"
read_verilog -sv rtl/ctrl.sv
hierarchy -check -top ctrl

# Elaborate without FSM recoding
# The phase encoding sets the reset phase (P3 = 00), so the FSM passes are left out.
synth -top ctrl -flatten -nofsm -noabc

# Map the sequential cells
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *dfx* -dont_use *dfs* -dont_use *dfb* -dont_use *edf* -dont_use *sdf* -dont_use *dl*
opt_clean

# Map the logic
# Only plain logic cells are allowed, so the low-power, clock and delay families are kept out.
abc -liberty $liberty -dont_use *lpflow* -dont_use *clkinv* -dont_use *clkbuf* -dont_use *dly* -dont_use *probe*
opt_clean -purge

# Tie constants and break port-to-port nets
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# Name the flip-flops after their registers
# The constraints name the synchroniser's second stage (run_reg), and timing reports then name
# each register.
yosys rename -wire -suffix _reg t:sky130_fd_sc_hd__df*
yosys rename -unescape t:sky130_fd_sc_hd__df*

# Check the cell set
# Only reset flip-flops may hold state, and no latch, delay cell or generic cell may remain.
check -assert -noinit
select -assert-none t:$*
select -assert-none t:sky130_fd_sc_hd__df* t:sky130_fd_sc_hd__dl* t:sky130_fd_sc_hd__sdf* t:sky130_fd_sc_hd__edf* t:sky130_fd_sc_hd__*latch* %u %u %u %u t:sky130_fd_sc_hd__dfrtp_1 t:sky130_fd_sc_hd__dfrtn_1 %u %d
select -assert-none t:sky130_fd_sc_hd__dly* t:sky130_fd_sc_hd__clkdly* %u
select -assert-count 1 t:sky130_fd_sc_hd__clkbuf_4
select -assert-count 36 t:sky130_fd_sc_hd__dfrtp_1 t:sky130_fd_sc_hd__dfrtn_1 %u
puts "synth_ctrl: cell count"
tee -o $out_dir/ctrl_cells.txt stat -liberty $liberty

# Write the gate netlist
write_verilog -noattr -noexpr -nohex -nodec $out_dir/ctrl_synth.v
puts "synth_ctrl: wrote $out_dir/ctrl_synth.v"
