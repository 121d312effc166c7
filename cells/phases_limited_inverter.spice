* written by `python3 -m kulpumpsizer netlist` from kulpumpsizer/phases.py; do not edit
.subckt phases_limited_inverter A Y VBP VBN VDD VSS

XX_PL X_HIGH VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_PS Y A X_HIGH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_NS Y A X_LOW VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_NL X_LOW VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

.ends phases_limited_inverter
