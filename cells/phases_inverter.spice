* written by `python3 -m kulpumpsizer netlist` from kulpumpsizer/phases.py; do not edit
.subckt phases_inverter A Y VDD VSS

XX_N Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_P Y A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

.ends phases_inverter
