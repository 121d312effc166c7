* plate-rail tracker with the body-effect reference, and the plate driver that uses it
* wells: nfets on VSS and pfets on VDD, except the p-well on VNEG (deep n-well on VDD) and the n-well on VSR
.subckt tracker VDD VSS VNEG VSR HOLD

* reference current
xref_top VDD VDD high VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_p bias_n VSS high VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_n bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_n pbias bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_p pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1.67 l=4 ad=0.4843 as=0.4843 pd=3.92 ps=3.92

* rail feed
* each feed matches the branch it supplies, so the stack carries the reference current
xkeep_stack VSR pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeep VSR pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xfeed_switch feed HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfeed VSR pbias feed VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8

* stack hung from VNEG
xsense_p mid mid VSR VSR sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_n mid mid VNEG VNEG sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sink
xsink_tail sink_gate mid VNEG VNEG sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xsink_diode sink_gate sink_gate VSR VSR sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
xsink VSS sink_gate VSR VSR sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=80
* below VSS the clamp conducts from VSS, which holds the rail within a few tens of millivolts of VSS
xclamp VSS sink_gate VSR VSR sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20

* coupling to VNEG
xcap_gate mid VNEG sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* part of mid is coupled to the rail, so that the excess across the stack under hold is not carried into the release
xcap_gate_rail mid VSR sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_sink sink_gate VNEG sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* the rail is coupled to VNEG in the ratio of its settled swing to VDD, so a short lands it near its final level
xcap_rail VSR VNEG sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap_trim VSR VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=13

* clamp detector, trips near VSR = Vgs(I) - Vgs(I / 2)
xdetect_feed bias_detect pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetect_bias bias_detect bias_detect VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetect flag bias_detect VSR VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xflag_load flag pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold
* clamped is slower than flag, so a release by the kick is not undone before flag has risen
xhold_load clamped pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_sense clamped flag VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap_flag flag VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcap_hold clamped VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_hold_b clamped_b VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xhold_inv_n clamped_b clamped VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_inv_p clamped_b clamped VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_out_n HOLD clamped_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_out_p HOLD clamped_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release on a fast rise of VNEG
* the rail is not used to release, because under hold the plate charge lifts it on every cycle
xcap_kick kick VNEG sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcap_kick_load kick VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xkick_reset kick VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrelease clamped kick VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tracker

.subckt plate_driver VDD VSS VSR HOLD IN PLATE
xstage1_n stage1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstage1_p stage1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstage2_n stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstage2_p stage2 stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplate_p PLATE stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xplate_n PLATE stage2 VSR VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58

* while held the plate also goes to VSS
* the gate inverter is supplied from HOLD, so a series stack with a floating middle node is avoided
xenable_n hold_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_p hold_b HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_p hold_gate stage1 HOLD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n hold_gate stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_off hold_gate hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplate_hold PLATE hold_gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends plate_driver
