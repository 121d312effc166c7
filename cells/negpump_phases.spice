* written by `python3 -m kulpumpsizer netlist` from design/negpump.json; do not edit
.subckt negpump_phases VDD VSS CLK EN TA TB SPA SPB SNA SNB KEEP VSR HOLD VDDP

XPOR_CHARGE POR_HOLD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPOR_CAP VSS POR_HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XPOR_SENSEP RESET POR_HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPOR_SENSEN RESET POR_HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPOR_FEEDBACK POR_HOLD RESET VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPOR_OUT_N RESETB RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPOR_OUT_P RESETB RESET VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XBIAS_S1 VDD VSS BIAS_S1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XBIAS_S2 BIAS_S1 VSS BIAS_S2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XBIAS_S3 BIAS_S2 VSS VBN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=16 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XBIAS_ND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XBIAS_NM VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XBIAS_PD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XCLKB_N CLOCK_B CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XCLKB_P CLOCK_B CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XCLKI_N CLOCK_I CLOCK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XCLKI_P CLOCK_I CLOCK_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_MIN_N EN CLOCK_B SYNC1_MASTER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_MIN_P EN CLOCK_I SYNC1_MASTER VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_MNAND_PA SYNC1_MASTER_B SYNC1_MASTER VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_MNAND_PB SYNC1_MASTER_B RESETB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_MNAND_NA SYNC1_MASTER_B SYNC1_MASTER SYNC1_MNAND_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_MNAND_NB SYNC1_MNAND_S RESETB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_MBACK_N SYNC1_MASTER_F SYNC1_MASTER_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_MBACK_P SYNC1_MASTER_F SYNC1_MASTER_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_MHOLD_N SYNC1_MASTER_F CLOCK_I SYNC1_MASTER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_MHOLD_P SYNC1_MASTER_F CLOCK_B SYNC1_MASTER VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_SIN_N SYNC1_MASTER_B CLOCK_I SYNC1_SLAVE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_SIN_P SYNC1_MASTER_B CLOCK_B SYNC1_SLAVE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_SNOR_PA SYNC1_SNOR_S SYNC1_SLAVE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_SNOR_PB SYNC_1 RESET SYNC1_SNOR_S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_SNOR_NA SYNC_1 SYNC1_SLAVE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_SNOR_NB SYNC_1 RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_SBACK_N SYNC_1B SYNC_1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_SBACK_P SYNC_1B SYNC_1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_SHOLD_N SYNC_1B CLOCK_B SYNC1_SLAVE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC1_SHOLD_P SYNC_1B CLOCK_I SYNC1_SLAVE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_MIN_N SYNC_1 CLOCK_B SYNC2_MASTER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_MIN_P SYNC_1 CLOCK_I SYNC2_MASTER VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_MNAND_PA SYNC2_MASTER_B SYNC2_MASTER VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_MNAND_PB SYNC2_MASTER_B RESETB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_MNAND_NA SYNC2_MASTER_B SYNC2_MASTER SYNC2_MNAND_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_MNAND_NB SYNC2_MNAND_S RESETB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_MBACK_N SYNC2_MASTER_F SYNC2_MASTER_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_MBACK_P SYNC2_MASTER_F SYNC2_MASTER_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_MHOLD_N SYNC2_MASTER_F CLOCK_I SYNC2_MASTER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_MHOLD_P SYNC2_MASTER_F CLOCK_B SYNC2_MASTER VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_SIN_N SYNC2_MASTER_B CLOCK_I SYNC2_SLAVE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_SIN_P SYNC2_MASTER_B CLOCK_B SYNC2_SLAVE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_SNOR_PA SYNC2_SNOR_S SYNC2_SLAVE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_SNOR_PB ENABLE RESET SYNC2_SNOR_S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_SNOR_NA ENABLE SYNC2_SLAVE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_SNOR_NB ENABLE RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_SBACK_N ENABLE_B ENABLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_SBACK_P ENABLE_B ENABLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_SHOLD_N ENABLE_B CLOCK_B SYNC2_SLAVE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSYNC2_SHOLD_P ENABLE_B CLOCK_I SYNC2_SLAVE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_MIN_N ENABLE CLOCK_I RUNA_MASTER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_MIN_P ENABLE CLOCK_B RUNA_MASTER VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_MNAND_PA RUNA_MASTER_B RUNA_MASTER VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_MNAND_PB RUNA_MASTER_B RESETB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_MNAND_NA RUNA_MASTER_B RUNA_MASTER RUNA_MNAND_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_MNAND_NB RUNA_MNAND_S RESETB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_MBACK_N RUNA_MASTER_F RUNA_MASTER_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_MBACK_P RUNA_MASTER_F RUNA_MASTER_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_MHOLD_N RUNA_MASTER_F CLOCK_B RUNA_MASTER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_MHOLD_P RUNA_MASTER_F CLOCK_I RUNA_MASTER VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_SIN_N RUNA_MASTER_B CLOCK_B RUNA_SLAVE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_SIN_P RUNA_MASTER_B CLOCK_I RUNA_SLAVE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_SNOR_PA RUNA_SNOR_S RUNA_SLAVE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_SNOR_PB RUN_A RESET RUNA_SNOR_S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_SNOR_NA RUN_A RUNA_SLAVE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_SNOR_NB RUN_A RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_SBACK_N RUN_AB RUN_A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_SBACK_P RUN_AB RUN_A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_SHOLD_N RUN_AB CLOCK_I RUNA_SLAVE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNA_SHOLD_P RUN_AB CLOCK_B RUNA_SLAVE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_MIN_N RUN_A CLOCK_B RUNB_MASTER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_MIN_P RUN_A CLOCK_I RUNB_MASTER VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_MNAND_PA RUNB_MASTER_B RUNB_MASTER VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_MNAND_PB RUNB_MASTER_B RESETB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_MNAND_NA RUNB_MASTER_B RUNB_MASTER RUNB_MNAND_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_MNAND_NB RUNB_MNAND_S RESETB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_MBACK_N RUNB_MASTER_F RUNB_MASTER_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_MBACK_P RUNB_MASTER_F RUNB_MASTER_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_MHOLD_N RUNB_MASTER_F CLOCK_I RUNB_MASTER VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_MHOLD_P RUNB_MASTER_F CLOCK_B RUNB_MASTER VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_SIN_N RUNB_MASTER_B CLOCK_I RUNB_SLAVE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_SIN_P RUNB_MASTER_B CLOCK_B RUNB_SLAVE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_SNOR_PA RUNB_SNOR_S RUNB_SLAVE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_SNOR_PB RUN_B RESET RUNB_SNOR_S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_SNOR_NA RUN_B RUNB_SLAVE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_SNOR_NB RUN_B RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_SBACK_N RUN_BB RUN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_SBACK_P RUN_BB RUN_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_SHOLD_N RUN_BB CLOCK_B RUNB_SLAVE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XRUNB_SHOLD_P RUN_BB CLOCK_I RUNB_SLAVE VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHALFAN_PA HALF_A_N RUN_A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHALFAN_PB HALF_A_N CLOCK_I VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHALFAN_NA HALF_A_N RUN_A HALFAN_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHALFAN_NB HALFAN_S CLOCK_I VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHALFA_N HALF_A HALF_A_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHALFA_P HALF_A HALF_A_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHALFBN_PA HALF_B_N RUN_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHALFBN_PB HALF_B_N CLOCK_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHALFBN_NA HALF_B_N RUN_B HALFBN_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHALFBN_NB HALFBN_S CLOCK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHALFB_N HALF_B HALF_B_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHALFB_P HALF_B HALF_B_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XKEEP1_PA KEEP1_S SYNC_1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XKEEP1_PB KEEP_1 ENABLE KEEP1_S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XKEEP1_NA KEEP_1 SYNC_1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XKEEP1_NB KEEP_1 ENABLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XKEEP2_PA KEEP2_S RUN_A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XKEEP2_PB KEEP_2 RUN_B KEEP2_S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XKEEP2_NA KEEP_2 RUN_A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XKEEP2_NB KEEP_2 RUN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XKEEPO_PA KEEP KEEP_1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XKEEPO_PB KEEP KEEP_2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XKEEPO_NA KEEP KEEP_1 KEEPO_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XKEEPO_NB KEEPO_S KEEP_2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA1_SL_PL DLYA1_SL_HIGH VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA1_SL_PS DLYA1_SLOW HALF_A DLYA1_SL_HIGH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA1_SL_NS DLYA1_SLOW HALF_A DLYA1_SL_LOW VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA1_SL_NL DLYA1_SL_LOW VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA1_LOAD VSS DLYA1_SLOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA1_SQ_PL DLYA1_SQ_HIGH VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XDLYA1_SQ_PS LATE_A DLYA1_SLOW DLYA1_SQ_HIGH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA1_SQ_NS LATE_A DLYA1_SLOW DLYA1_SQ_LOW VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA1_SQ_NL DLYA1_SQ_LOW VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XDLYA2_SL_PL DLYA2_SL_HIGH VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA2_SL_PS DLYA2_SLOW LATE_A DLYA2_SL_HIGH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA2_SL_NS DLYA2_SLOW LATE_A DLYA2_SL_LOW VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA2_SL_NL DLYA2_SL_LOW VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA2_LOAD VSS DLYA2_SLOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA2_SQ_PL DLYA2_SQ_HIGH VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XDLYA2_SQ_PS LATER_A DLYA2_SLOW DLYA2_SQ_HIGH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA2_SQ_NS LATER_A DLYA2_SLOW DLYA2_SQ_LOW VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYA2_SQ_NL DLYA2_SQ_LOW VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XDLYB1_SL_PL DLYB1_SL_HIGH VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYB1_SL_PS DLYB1_SLOW HALF_B DLYB1_SL_HIGH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYB1_SL_NS DLYB1_SLOW HALF_B DLYB1_SL_LOW VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYB1_SL_NL DLYB1_SL_LOW VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYB1_LOAD VSS DLYB1_SLOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYB1_SQ_PL DLYB1_SQ_HIGH VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XDLYB1_SQ_PS LATE_B DLYB1_SLOW DLYB1_SQ_HIGH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYB1_SQ_NS LATE_B DLYB1_SLOW DLYB1_SQ_LOW VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYB1_SQ_NL DLYB1_SQ_LOW VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XDLYB2_SL_PL DLYB2_SL_HIGH VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYB2_SL_PS DLYB2_SLOW LATE_B DLYB2_SL_HIGH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYB2_SL_NS DLYB2_SLOW LATE_B DLYB2_SL_LOW VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYB2_SL_NL DLYB2_SL_LOW VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYB2_LOAD VSS DLYB2_SLOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYB2_SQ_PL DLYB2_SQ_HIGH VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XDLYB2_SQ_PS LATER_B DLYB2_SLOW DLYB2_SQ_HIGH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYB2_SQ_NS LATER_B DLYB2_SLOW DLYB2_SQ_LOW VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDLYB2_SQ_NL DLYB2_SQ_LOW VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XP4N_PA P4_N HALF_A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XP4N_PB P4_N LATER_A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XP4N_NA P4_N HALF_A P4N_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XP4N_NB P4N_S LATER_A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XP4_N P4 P4_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XP4_P P4 P4_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XP3N_PA P3_N HALF_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XP3N_PB P3_N LATER_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XP3N_NA P3_N HALF_B P3N_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XP3N_NB P3N_S LATER_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XP3_N P3 P3_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XP3_P P3 P3_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPRER_PA PRER_S RUN_AB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPRER_PB PRE_RUN RUN_B PRER_S VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPRER_NA PRE_RUN RUN_AB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPRER_NB PRE_RUN RUN_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPREN_PA PRE_N PRE_RUN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPREN_PB PRE_N CLOCK_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPREN_NA PRE_N PRE_RUN PREN_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPREN_NB PREN_S CLOCK_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPRE_N PRE PRE_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPRE_P PRE PRE_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMPAOFF_PA MPAOFF_H HALF_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMPAOFF_PB MPAOFF_H LATER_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMPAOFF_PC MPA_OFF PRE MPAOFF_H VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMPAOFF_NA MPA_OFF HALF_B MPAOFF_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMPAOFF_NB MPAOFF_S LATER_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XMPAOFF_NC MPA_OFF PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XLATEAN_N LATE_AN LATE_A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XLATEAN_P LATE_AN LATE_A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPLATEA_PA PLATE_A LATE_AN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPLATEA_PB PLATE_A RESETB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPLATEA_NA PLATE_A LATE_AN PLATEA_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPLATEA_NB PLATEA_S RESETB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XLATEBN_N LATE_BN LATE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XLATEBN_P LATE_BN LATE_B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPLATEB_PA PLATE_B LATE_BN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPLATEB_PB PLATE_B RESETB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPLATEB_NA PLATE_B LATE_BN PLATEB_S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPLATEB_NB PLATEB_S RESETB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHOLDB_N HOLD_B HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHOLDB_P HOLD_B HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.18 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDTA_N1 DTA_1 PLATE_A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
XDTA_P1 DTA_1 PLATE_A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTA_N2 DTA_2 DTA_1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTA_P2 DTA_2 DTA_1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDTA_PUP TA DTA_2 VDDP VDD sky130_fd_pr__pfet_01v8 W=5 L=0.3 ad=0.7 as=1.425 pd=5.28 ps=10.57 m=2
XDTA_GRN_PA DTA_GRN_S DTA_1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDTA_GRN_PB DTA_RAIL_N HOLD DTA_GRN_S VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDTA_GRN_NA DTA_RAIL_N DTA_1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTA_GRN_NB DTA_RAIL_N HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTA_GRP_PA DTA_RAIL_P DTA_2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDTA_GRP_PB DTA_RAIL_P HOLD_B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDTA_GRP_NA DTA_RAIL_P DTA_2 DTA_GRP_S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTA_GRP_NB DTA_GRP_S HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTA_GHN_PA DTA_GHN_S DTA_1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDTA_GHN_PB DTA_HOLD_N HOLD_B DTA_GHN_S VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDTA_GHN_NA DTA_HOLD_N DTA_1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTA_GHN_NB DTA_HOLD_N HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTA_RN TA DTA_RAIL_N VSR VSS sky130_fd_pr__nfet_01v8 W=5 L=0.3 ad=1.425 as=1.425 pd=10.57 ps=10.57
XDTA_RP TA DTA_RAIL_P VSR VDD sky130_fd_pr__pfet_01v8 W=5 L=0.3 ad=0.7 as=1.425 pd=5.28 ps=10.57 m=2
XDTA_HN TA DTA_HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.3 ad=1.425 as=1.425 pd=10.57 ps=10.57
XDTB_N1 DTB_1 PLATE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.1425 as=0.1425 pd=1.57 ps=1.57
XDTB_P1 DTB_1 PLATE_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTB_N2 DTB_2 DTB_1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTB_P2 DTB_2 DTB_1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDTB_PUP TB DTB_2 VDDP VDD sky130_fd_pr__pfet_01v8 W=5 L=0.3 ad=0.7 as=1.425 pd=5.28 ps=10.57 m=2
XDTB_GRN_PA DTB_GRN_S DTB_1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDTB_GRN_PB DTB_RAIL_N HOLD DTB_GRN_S VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDTB_GRN_NA DTB_RAIL_N DTB_1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTB_GRN_NB DTB_RAIL_N HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTB_GRP_PA DTB_RAIL_P DTB_2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDTB_GRP_PB DTB_RAIL_P HOLD_B VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDTB_GRP_NA DTB_RAIL_P DTB_2 DTB_GRP_S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTB_GRP_NB DTB_GRP_S HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTB_GHN_PA DTB_GHN_S DTB_1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDTB_GHN_PB DTB_HOLD_N HOLD_B DTB_GHN_S VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDTB_GHN_NA DTB_HOLD_N DTB_1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTB_GHN_NB DTB_HOLD_N HOLD_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDTB_RN TB DTB_RAIL_N VSR VSS sky130_fd_pr__nfet_01v8 W=5 L=0.3 ad=1.425 as=1.425 pd=10.57 ps=10.57
XDTB_RP TB DTB_RAIL_P VSR VDD sky130_fd_pr__pfet_01v8 W=5 L=0.3 ad=0.7 as=1.425 pd=5.28 ps=10.57 m=2
XDTB_HN TB DTB_HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.3 ad=1.425 as=1.425 pd=10.57 ps=10.57
XDSPA_N1 DSPA_1 MPA_OFF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDSPA_P1 DSPA_1 MPA_OFF VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XDSPA_N2 SPA DSPA_1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDSPA_P2 SPA DSPA_1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDSNB_N1 DSNB_1 P3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDSNB_P1 DSNB_1 P3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XDSNB_N2 SNB DSNB_1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDSNB_P2 SNB DSNB_1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDSPB_N1 DSPB_1 P4_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDSPB_P1 DSPB_1 P4_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XDSPB_N2 SPB DSPB_1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDSPB_P2 SPB DSPB_1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDSNA_N1 DSNA_1 P4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XDSNA_P1 DSNA_1 P4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XDSNA_N2 SNA DSNA_1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.285 as=0.285 pd=2.57 ps=2.57
XDSNA_P2 SNA DSNA_1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.57 as=0.57 pd=4.57 ps=4.57

.ends negpump_phases
