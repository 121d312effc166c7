* plate-rail tracker with a replica reference rail and a shunt error amplifier, and its plate driver
* wells: nfets on VSS and pfets on VDD, except the p-well on VNEG (deep n-well on VDD), the n-well on VSR and the n-well on vsrs
.subckt tracker VDD VSS VNEG VSR HOLD wrn=0.42 wcr=6 wcrt=3 mtail=40 win=10 wip=10 lzero=4 wci=10 wsink=4 mfeed=10 wcrail=30 wcrailt=12

* reference current
xref_top VDD VDD high VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_p bias_n VSS high VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_n bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_n pbias bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirror_p pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1.67 l=4 ad=0.4843 as=0.4843 pd=3.92 ps=3.92

* replica rail
xreplica_feed vsrs pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_p mid mid vsrs vsrs sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreplica_n mid mid VNEG VNEG sky130_fd_pr__nfet_01v8 w={wrn} l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the clamp carries about half the stack current while vsrs is above VSS, which the trim of xreplica_n absorbs
xclamp VSS mid vsrs vsrs sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_replica VNEG vsrs VNEG VNEG sky130_fd_pr__nfet_01v8 w={wcr} l={wcr} ad=1 as=1 pd=4 ps=4
xcap_replica_trim VSS vsrs VSS VSS sky130_fd_pr__nfet_01v8 w={wcrt} l={wcrt} ad=1 as=1 pd=4 ps=4
xcap_mid VNEG mid VNEG VNEG sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1 as=1 pd=4 ps=4

* bias for the amplifier, set by the stack length rather than by thresholds
xstack1 VDD VSS stack1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack2 stack1 VSS stack2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack3 stack2 VSS stack3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstack4 stack3 VSS vbn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvbn vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbp_n vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvbp vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* upper input pair, folded
* the pfet loads have a threshold near 1 V, so the pair is folded to keep its drains near VDD
xtail_n_switch tail_n_low hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n tail_n vbn tail_n_low VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={mtail}
xin_n_rail fold_a VSR tail_n VSS sky130_fd_pr__nfet_01v8 w={win} l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_n_ref fold_b vsrs tail_n VSS sky130_fd_pr__nfet_01v8 w={win} l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfold_feed_a fold_a vbp tail_p_high VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={mtail}
xfold_feed_b fold_b vbp tail_p_high VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={mtail}
xcascode_a sum_a cascode fold_a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
xcascode_b sum_b cascode fold_b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20

* cascode bias, about 0.2 V of triode drop below VDD and one pfet diode at the cascode density
xcascode_drop cascode_top VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcascode_diode cascode cascode cascode_top VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode_sink cascode vbn tail_n_low VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lower input pair
xtail_p_switch tail_p_high HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_p tail_p vbp tail_p_high VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={mtail}
xin_p_rail sum_a VSR tail_p VDD sky130_fd_pr__pfet_01v8 w={wip} l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_p_ref sum_b vsrs tail_p VDD sky130_fd_pr__pfet_01v8 w={wip} l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* summing mirrors, sum_b raises the sink gate and sum_a lowers it
xsum_a sum_a sum_a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xsum_a_out gate sum_a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xsum_b sum_b sum_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xsum_b_out turn sum_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xturn turn turn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xturn_out gate turn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* proportional and integral path on the sink gate
xzero gate VDD integral VSS sky130_fd_pr__nfet_01v8 w=0.42 l={lzero} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap_integral VDD integral VDD VDD sky130_fd_pr__pfet_01v8 w={wci} l={wci} ad=1 as=1 pd=4 ps=4

* preset of the integral node while held
xpreset_feed preset vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreset preset preset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreset_switch integral HOLD preset VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shunt sink and feed
xsink VSR gate VSS VSS sky130_fd_pr__nfet_01v8 w={wsink} l=0.3 ad={0.29 * wsink} as={0.29 * wsink} pd={2 * wsink + 0.58} ps={2 * wsink + 0.58}
xfeed_switch feed_high HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed VSR vbp feed_high VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={mfeed}

* rail capacitors
xcap_rail VNEG VSR VNEG VNEG sky130_fd_pr__nfet_01v8 w={wcrail} l=20 ad=1 as=1 pd=4 ps=4
xcap_rail_trim VSS VSR VSS VSS sky130_fd_pr__nfet_01v8 w={wcrailt} l={wcrailt} ad=1 as=1 pd=4 ps=4

* clamp detector on the replica, trips near vsrs = n Ut ln 2, with no current drawn from vsrs
xdetect_tail detect_tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetect_replica detect_a vsrs detect_tail VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetect_ground flag VSS detect_tail VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetect_diode detect_a detect_a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetect_mirror flag detect_a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fast release once the replica is lifted by a rise of VNEG
xrelease_sense release vsrs VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_load release vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrelease flag release VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold outputs
* flag swings only up to the detector tail near the trip, so it drives an nfet against a bias current
xheld_n held flag VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xheld_load held vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_b_n hold_b held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_b_p hold_b held VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_n HOLD hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_p HOLD hold_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tracker

.subckt plate_driver VDD VSS VSR HOLD IN PLATE
xstage1_n stage1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstage1_p stage1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstage2_n stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstage2_p stage2 stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplate_p PLATE stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* hold complement
xhold_b_n hold_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_b_p hold_b HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* transmission gate to the rail, on while IN is high and HOLD low
xpass_nor_a pass_n stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_nor_b pass_n HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_nor_c pass_nor stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpass_nor_d pass_n HOLD pass_nor VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpass_inv_n pass_p pass_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass_inv_p pass_p pass_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpass_n PLATE pass_n VSR VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpass_p PLATE pass_p VSR VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pull-down to VSS, on while IN and HOLD are high
xhold_nor_a hold_gate stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_nor_b hold_gate hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_nor_c hold_nor stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_nor_d hold_gate hold_b hold_nor VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplate_hold PLATE hold_gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends plate_driver
