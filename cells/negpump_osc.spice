* written by `python3 -m kulpumpsizer netlist` from design/negpump.json; do not edit
.subckt negpump_osc VDD VSS EN KEEP CLK

XMPOR1 OR1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XMPOR2 RUNB KEEP OR1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XMNOR1 RUNB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMNOR2 RUNB KEEP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMPRUN RUN RUNB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XMNRUN RUN RUNB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMR1 VR RUNB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=6 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
XMP2 VBN VBP VR VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.28 as=0.425 pd=2.28 ps=3.425 m=4
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMN2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMCBP VSS VBP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XMCBN VDD VBN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XMPOFF VBP RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XMNOFF VBN RUNB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMPCOPY SENSE VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMNCLEAR SENSE RUNB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMPKS1 KS1 SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XMPKS2 KICK RUNB KS1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XMNKS1 KICK SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMNKS2 KICK RUNB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMNKICK VBP KICK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMNKICKN VDD KICK VBN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMCSENSE VSS SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XMPS1 R1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
XMNS1 R1 VBN N1 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.14 as=0.285 pd=1.28 ps=2.57 m=2
XMNR1 N1 R3 E1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMNE1 E1 RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMC1 VSS R1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMPS2 R2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
XMNS2 R2 VBN N2 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.14 as=0.285 pd=1.28 ps=2.57 m=2
XMNR2 N2 R1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMC2 VSS R2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMPS3 R3 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
XMNS3 R3 VBN N3 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.14 as=0.285 pd=1.28 ps=2.57 m=2
XMNR3 N3 R2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMPSB1 B1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.28 as=0.57 pd=2.28 ps=4.57 m=2
XMNSB1 B1 VBN NB1 VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.14 as=0.2125 pd=1.28 ps=1.925 m=4
XMNB1 NB1 R3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMPSB2 PB2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.28 as=0.57 pd=2.28 ps=4.57 m=2
XMPB2 B2 B1 PB2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMPB2E B2 RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMNB2 B2 B1 EB2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMNB2E EB2 RUN NB2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMNSB2 NB2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.14 as=0.285 pd=1.28 ps=2.57 m=2
XMPB3 CLK B2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XMNB3 CLK B2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

.ends negpump_osc
