* written by `python3 -m kulpumpsizer netlist` from design/negpump.json; do not edit
.subckt negpump_core VDD VSS VNEG TA TB SPA SPB SNA SNB

* flying capacitors
XCA NA TA sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=10
XCB NB TB sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=10

* switches
XMPA NA GPA VSS VSS sky130_fd_pr__pfet_01v8 W=6 L=0.3 ad=0.84 as=1.275 pd=6.28 ps=9.425 m=2
XMPB NB GPB VSS VSS sky130_fd_pr__pfet_01v8 W=6 L=0.3 ad=0.84 as=1.275 pd=6.28 ps=9.425 m=2
XMNA NA GNA VNEG VNEG sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.28 as=0.425 pd=2.28 ps=3.425 m=2
XMNB NB GNB VNEG VNEG sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.28 as=0.425 pd=2.28 ps=3.425 m=2

* gate shifters
XCPA GPA SPA sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5
XCPB GPB SPB sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5
XCNA GNA SNA sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XCNB GNB SNB sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XMCPA GPA GPB VSS VSS sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.07 as=0.10625 pd=0.78 ps=1.175 m=2
XMCPB GPB GPA VSS VSS sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.07 as=0.10625 pd=0.78 ps=1.175 m=2
XMCNA GNA GNB VNEG VNEG sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.07 as=0.10625 pd=0.78 ps=1.175 m=2
XMCNB GNB GNA VNEG VNEG sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.07 as=0.10625 pd=0.78 ps=1.175 m=2

.ends negpump_core
