* written by `python3 -m kulpumpsizer netlist` from kulpumpsizer/phases.py; do not edit
.subckt phases_and_or_invert A B C Y VDD VSS

XX_PA X_H A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_PB X_H B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_PC Y C X_H VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_NA Y A X_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_NB X_S B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_NC Y C VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

.ends phases_and_or_invert
