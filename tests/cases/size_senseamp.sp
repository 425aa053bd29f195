* test sense amplifier

.subckt senseamp OUT OUTB TAIL VDD VSS
XN1 OUT OUTB TAIL VSS sky130_fd_pr__nfet_01v8 W=4.0 L=0.5
XN2 OUTB OUT TAIL VSS sky130_fd_pr__nfet_01v8 W=4.0 L=0.5
XP1 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.5
XP2 OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 W=4.0 L=0.5
.ends senseamp
