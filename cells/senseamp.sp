* maysram16 latch sense amplifier

.subckt senseamp BL BLB ISO_B SAEN PRE_B OUT OUTB VDD VSS

* read isolation
* PMOS passes the near-VDD bitlines at full gate drive and cuts them off before the tail fires
XISL BL ISO_B OUT VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XISR BLB ISO_B OUTB VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* cross-coupled NMOS pair
* 1 um2 at L 0.5, drawn as two 1.0 um fingers: the pair sets the offset, 6.3 mV extracted at tt
XN1 OUT OUTB TAIL VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 OUTB OUT TAIL VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled PMOS pair
* 1 um2 at L 1.0: low gm_p/gm_n, so the pair adds little to the offset, and its gate loads
* the SA nodes that switch in every read
XP1 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail switch
* wide enough that the pair, not the tail, sets the regeneration current
XTAIL TAIL SAEN VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* node precharge and equaliser
* keeps both nodes at VDD through writes and precharge, so the output latch holds;
* minimum width, since P3 gives 5 ns and every um here loads the PRE_B line
XPCL OUT PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPCR OUTB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPEQ OUT PRE_B OUTB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends senseamp
