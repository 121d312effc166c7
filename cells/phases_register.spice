* written by `python3 -m kulpumpsizer netlist` from kulpumpsizer/phases.py; do not edit
.subckt phases_register D CLOCK CLOCK_B RESET RESETB Q QB VDD VSS

XX_MIN_N D CLOCK_B X_MASTER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_MIN_P D CLOCK X_MASTER VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_MNAND_PA X_MASTER_B X_MASTER VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_MNAND_PB X_MASTER_B RESETB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_MNAND_NA X_MASTER_B X_MASTER X_MNAND_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_MNAND_NB X_MNAND_S RESETB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_MBACK_N X_MASTER_F X_MASTER_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_MBACK_P X_MASTER_F X_MASTER_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_MHOLD_N X_MASTER_F CLOCK X_MASTER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_MHOLD_P X_MASTER_F CLOCK_B X_MASTER VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_SIN_N X_MASTER_B CLOCK X_SLAVE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_SIN_P X_MASTER_B CLOCK_B X_SLAVE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_SNOR_PA X_SNOR_S X_SLAVE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_SNOR_PB Q RESET X_SNOR_S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_SNOR_NA Q X_SLAVE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_SNOR_NB Q RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_SBACK_N QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_SBACK_P QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_SHOLD_N QB CLOCK_B X_SLAVE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XX_SHOLD_P QB CLOCK X_SLAVE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

.ends phases_register
