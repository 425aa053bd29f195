* test column chain

.subckt column DWLE SAEN VDD VSS
XSCN1 SC1 DWLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSCP1 SC1 DWLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XSCN2 SAEN SC1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XSCP2 SAEN SC1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
.ends column
