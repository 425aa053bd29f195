* test bitcell

.subckt bitcell WL BL BLB VDD VSS
XPGL BL WL Q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XPDR QB Q VSS VSS sky130_fd_pr__nfet_01v8
+ W=1.0 L=0.15
XPUL Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XPUR QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
.ends bitcell
