* maysram16 6T bitcell

.subckt bitcell WL BL BLB VDD VSS

* pass gates
* junctions are half a contacted diffusion, since each is shared with a neighbour or the other device of the node
* minimum device, so the read current and the beta ratio set the rest
XPGL BL WL Q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
XPGR BLB WL QB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13

* pull-downs
* beta 2.0, the narrowest that make size accepts for read SNM at sf_hot, 1.62 V
XPDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.122 as=0.122 pd=1.97 ps=1.97
XPDR QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.122 as=0.122 pd=1.97 ps=1.97

* pull-ups
* gamma 1; PMOS mobility leaves the pass gate about three times stronger for the write
XPUL Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
XPUR QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13

.ends bitcell
