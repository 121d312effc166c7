* written by `python3 -m kulpumpsizer netlist` from kulpumpsizer/phases.py; do not edit
.subckt phases_nor A B Y VDD VSS

XX_PA X_S A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_PB Y B X_S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_NA Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_NB Y B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

.ends phases_nor
