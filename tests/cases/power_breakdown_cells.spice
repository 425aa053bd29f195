* Cells of the power breakdown test bench
* column, extracted by Magic
.subckt column WL0 WL1 DWL DWLE PRE_B RISO_B WEN D Q VDD VSS
X0 xc0_q xc0_qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 xc0_q xc0_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X2 VDD xc0_q xc0_qb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 xc0_qb xc0_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X4 bl WL0 xc0_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 blb WL0 xc0_qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 xc1_q xc1_qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X7 xc1_q xc1_qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X8 xc1_qb xc1_q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X9 xc1_qb xc1_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X10 bl WL1 xc1_q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 blb WL1 xc1_qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 bl PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X13 VDD PRE_B blb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X14 bl PRE_B blb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X15 VDD DWL VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X16 VSS DWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X17 sc1 DWLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X18 sc1 DWLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X19 saen sc1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X20 VDD sc1 saen VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X21 iso RISO_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X22 iso saen VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X23 igm RISO_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X24 iso saen igm VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X25 iso_b iso VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X26 iso_b iso VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X27 td1 saen VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X28 td1 saen VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X29 saet td1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X30 saet td1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X31 bl iso_b sao VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X32 saob iso_b blb VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X33 sao saob xsa_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X34 saob sao xsa_tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
X35 sao saob VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X36 VDD sao saob VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X37 xsa_tail saet VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X38 sao PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X39 saob PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X40 sao PRE_B saob VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X41 set saob VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X42 set saob VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X43 rst sao VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X44 rst sao VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X45 ql rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X46 ql qlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X47 l1m rst VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X48 ql qlb l1m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X49 qlb set VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X50 qlb ql VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X51 l2m set VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X52 qlb ql l2m VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X53 qbuf ql VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X54 qbuf ql VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X55 Q qbuf VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
X56 VDD qbuf Q VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
X57 dn D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X58 dn D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X59 wbl dn VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
X60 wbl dn VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X61 wblb wbl VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
X62 wblb wbl VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X63 bl WEN wbl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X64 blb WEN wblb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 bl VDD 2f
Cw1 VDD blb 2f
Cw2 PRE_B VDD 1f
Cw3 VDD WL0 0.2f
Cw4 VDD WL1 0.2f
Cw5 VDD VSS 10f
Cw6 D VDD 1f
Cw7 Q VDD 0.3f
Cw8 VDD sao 0.5f
Cw9 VDD saen 0.3f
Cw10 VDD iso 0.2f
Cw11 VDD DWL 0.2f
Cw12 VDD DWLE 0.2f
Cw13 VDD dn 0.2f
Cw14 VDD xc0_q 0.1f
Cw15 VDD net_1_20_3_5 0.2f
Cw16 net_1_20_3_5 sao 0.1f
Cw17 bl VSS 20f
Cw18 blb VSS 20f
Cw19 RISO_B VDD 0.2f
Cw20 WEN VDD 0.2f
Rfloat0 net_1_20_3_5 0 1e15
.ends column

* decoder
.subckt decoder PRE_BC WLENC RISO_BC WENC PAC0 DC0 DC1 PRE_B RISO_B WEN D0 D1 WL0 WL1 DWL VDD VSS
XLPREAN LPRE_M PRE_BC VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XLPREAP LPRE_M PRE_BC VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
XLPREBN PRE_B LPRE_M VSS VSS sky130_fd_pr__nfet_01v8 W=4.0 L=0.15
XLPREBP PRE_B LPRE_M VDD VDD sky130_fd_pr__pfet_01v8 W=8.0 L=0.15
XLWLENAN WLEN WLENC VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XLWLENAP WLEN WLENC VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XLRDENAN RDEN WLENC VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XLRDENAP RDEN WLENC VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XRDLN VSS RDEN VSS VSS sky130_fd_pr__nfet_01v8 W=2.0 L=0.15
XRDLP VDD RDEN VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
CWLEN WLEN VSS 5f
XR0P1 WLB0 PA0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XR0P3 WLB0 WLEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XR0N3 WLB0 WLEN R0_S1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
XR0N1 R0_S1 PA0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
XR0WN WL0 WLB0 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
XR0WP WL0 WLB0 VDD VDD sky130_fd_pr__pfet_01v8 W=3.0 L=0.15
XR1P1 WLB1 LPA0_M VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XR1P3 WLB1 WLEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XR1N3 WLB1 WLEN R1_S1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
XR1N1 R1_S1 LPA0_M VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15
XR1WN WL1 WLB1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
XR1WP WL1 WLB1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.0 L=0.15
XRDP1 RDB RDEN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XRDN1 RDB RDEN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XRDWN DWL RDB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
XRDWP DWL RDB VDD VDD sky130_fd_pr__pfet_01v8 W=3.0 L=0.15
XLRISOAN LRISO_M RISO_BC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XLRISOAP LRISO_M RISO_BC VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XLRISOBN RISO_B LRISO_M VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
XLRISOBP RISO_B LRISO_M VDD VDD sky130_fd_pr__pfet_01v8 W=3.0 L=0.15
XLWENAN LWEN_M WENC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XLWENAP LWEN_M WENC VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XLWENBN WEN LWEN_M VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
XLWENBP WEN LWEN_M VDD VDD sky130_fd_pr__pfet_01v8 W=3.0 L=0.15
XLPA0AN LPA0_M PAC0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XLPA0AP LPA0_M PAC0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XLPA0BN PA0 LPA0_M VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XLPA0BP PA0 LPA0_M VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
CPA0 PA0 VSS 5f
XLD0AN LD0_M DC0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XLD0AP LD0_M DC0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XLD0BN D0 LD0_M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XLD0BP D0 LD0_M VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XLD1AN LD1_M DC1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XLD1AP LD1_M DC1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XLD1BN D1 LD1_M VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XLD1BP D1 LD1_M VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends decoder
