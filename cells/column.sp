* maysram16 column

.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ DWL DWLE PRE_B RISO_B WEN D Q VDD VSS

* bitcells
XC0 WL0 BL BLB VDD VSS bitcell
XC1 WL1 BL BLB VDD VSS bitcell
XC2 WL2 BL BLB VDD VSS bitcell
XC3 WL3 BL BLB VDD VSS bitcell
XC4 WL4 BL BLB VDD VSS bitcell
XC5 WL5 BL BLB VDD VSS bitcell
XC6 WL6 BL BLB VDD VSS bitcell
XC7 WL7 BL BLB VDD VSS bitcell
XC8 WL8 BL BLB VDD VSS bitcell
XC9 WL9 BL BLB VDD VSS bitcell
XC10 WL10 BL BLB VDD VSS bitcell
XC11 WL11 BL BLB VDD VSS bitcell
XC12 WL12 BL BLB VDD VSS bitcell
XC13 WL13 BL BLB VDD VSS bitcell
XC14 WL14 BL BLB VDD VSS bitcell
XC15 WL15 BL BLB VDD VSS bitcell

* bitline precharge and equaliser
* minimum devices: 0.42 um restores a written-low bitline within 1 ns of P3, and every um
* loads the PRE_B line in all 16 columns
XPRL BL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPRR BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPEQ BL PRE_B BLB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dummy row load
* DWL sees a real row's two pass gates in every column: one channel on VSS like the side
* that stores 0, one on VDD like the side that stores 1 under a precharged bitline
XDPL VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
XDPR VDD DWL VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13

* SAEN chain
* two stages: the cell drives 96 to 200 uA into about 20 fF, so the split builds within tens of ps
* the array straps DWLE to DWL beyond the last column, so the first stage adds to the dummy row's load
XSCN1 SC1 DWLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSCP1 SC1 DWLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* SAEN carries two gate pairs and a few um of wire
XSCN2 SAEN SC1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSCP2 SAEN SC1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* isolation gate, ISO_B = RISO_B or SAEN
XIGN1 ISO RISO_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIGN2 ISO SAEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIGP1 IGM RISO_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIGP2 ISO SAEN IGM VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* a strong pull-up, since ISO_B must cut the bitlines off as the tail starts
XIGIN ISO_B ISO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIGIP ISO_B ISO VDD VDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* tail delay
* long first stage keeps the tail below threshold until ISO_B is near the supply
XTDN1 TD1 SAEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTDP1 TD1 SAEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTDN2 SAET TD1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTDP2 SAET TD1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sense amplifier
XSA BL BLB ISO_B SAET PRE_B SAO SAOB VDD VSS senseamp

* output latch set and reset
* skewed low so that the dip of the losing node during regeneration never sets both
XORN SET SAOB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XORP SET SAOB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOSN RST SAO VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XOSP RST SAO VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NOR latch, QL = nor(RST, QLB), QLB = nor(SET, QL)
* minimum devices; a read gives the latch a whole P1 to settle
XL1N1 QL RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1N2 QL QLB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1P1 L1M RST VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL1P2 QL QLB L1M VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2N1 QLB SET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2N2 QLB QL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2P1 L2M SET VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2P2 QLB QL L2M VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Q buffer
* drives a flip-flop D pin and 5 fF of wire with a clean edge
XQ1N QBUF QL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ1P QBUF QL VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQ2N Q QBUF VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQ2P Q QBUF VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* write driver
* NMOS sized for the write, which pulls the low bitline through the pass gate against the
* cell's pull-up; the bitline's high side stays at its precharged level, so the PMOS are minimum
XWD1N DN D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWD1P DN D VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWD2N WBL DN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWD2P WBL DN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWD3N WBLB WBL VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWD3P WBLB WBL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write pass gates
* NMOS passes the low side well; the high side stays at its precharged VDD
XWPL BL WEN WBL VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XWPR BLB WEN WBLB VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends column
