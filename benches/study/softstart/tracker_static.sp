* static transfer of the plate-rail tracker, VSR against VNEG from +0.1 V to -2.0 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../benches/study/softstart/tracker.spice
.temp 27

.param vdd = 1.8
.param load = 0
.param enable = 1
.param sweep_end = -2.0
.csparam bottom = {sweep_end}
.csparam near_bottom = {sweep_end + 0.01}
.csparam supply = {vdd}

vdd vdd 0 {vdd}
ven en 0 {enable * vdd}
vneg vneg 0 0
* the plate drivers push current into the rail
iload vdd vsr {load}
xtracker vdd 0 vneg en vsr tracker

.control
set num_threads=1
dc vneg 0.1 $&bottom -0.005

* law and error, positive when the rail is above the law (less swing)
let law = v(vsr) * 0 + supply - 0.25 + v(vneg)
let clamped = law * (law gt 0)
let above = v(vsr) - clamped
let offset_now = supply - v(vsr)
let idd_ua = -1e6 * i(vdd)
meas dc offset_v find offset_now at=0
meas dc vsr_at_0_v find v(vsr) at=0
meas dc vsr_at_minus_1_v find v(vsr) at=-1
meas dc clamp_vneg_v when v(vsr)=0.01 fall=1
meas dc above_law_max_v max above
meas dc below_law_max_v min above
meas dc idd_at_0_ua find idd_ua at=0
meas dc vsr_at_bottom_v find v(vsr) at=$&near_bottom
meas dc idd_at_bottom_ua find idd_ua at=$&near_bottom
meas dc hold_at_bottom_v find v(xtracker.hold) at=$&near_bottom
wrdata static.txt v(vsr) law v(xtracker.sense) v(xtracker.hold) idd_ua

* largest terminal pair and forward junction bias of every MOS
* a well away from its rail counts too: an n-well below VSS, an isolated p-well above VDD
define larger(a, b) (a + b + abs(a - b)) / 2
let stress_ref1 = vecmax(larger(larger(larger(abs(v(xtracker.tap1) - v(xtracker.tap1)), abs(v(xtracker.tap1) - 0)), larger(abs(v(xtracker.tap1) - 0), abs(v(xtracker.tap1) - 0))), larger(abs(v(xtracker.tap1) - 0), abs(0 - 0))))
let forward_ref1 = vecmax(larger(larger(0 - v(xtracker.tap1), 0 - 0), 0 - v(vdd)))
let stress_ref2 = vecmax(larger(larger(larger(abs(v(xtracker.ref) - v(xtracker.ref)), abs(v(xtracker.ref) - v(xtracker.tap1))), larger(abs(v(xtracker.ref) - v(xtracker.tap1)), abs(v(xtracker.ref) - v(xtracker.tap1)))), larger(abs(v(xtracker.ref) - v(xtracker.tap1)), abs(v(xtracker.tap1) - v(xtracker.tap1)))))
let forward_ref2 = vecmax(larger(larger(v(xtracker.tap1) - v(xtracker.ref), v(xtracker.tap1) - v(xtracker.tap1)), v(xtracker.tap1) - v(vdd)))
let stress_ref3 = vecmax(larger(larger(larger(abs(v(xtracker.tap3) - v(xtracker.tap3)), abs(v(xtracker.tap3) - v(xtracker.ref))), larger(abs(v(xtracker.tap3) - v(xtracker.ref)), abs(v(xtracker.tap3) - v(xtracker.ref)))), larger(abs(v(xtracker.tap3) - v(xtracker.ref)), abs(v(xtracker.ref) - v(xtracker.ref)))))
let forward_ref3 = vecmax(larger(larger(v(xtracker.ref) - v(xtracker.tap3), v(xtracker.ref) - v(xtracker.ref)), v(xtracker.ref) - v(vdd)))
let stress_ref4 = vecmax(larger(larger(larger(abs(v(xtracker.tap4) - v(xtracker.tap4)), abs(v(xtracker.tap4) - v(xtracker.tap3))), larger(abs(v(xtracker.tap4) - v(xtracker.tap3)), abs(v(xtracker.tap4) - v(xtracker.tap3)))), larger(abs(v(xtracker.tap4) - v(xtracker.tap3)), abs(v(xtracker.tap3) - v(xtracker.tap3)))))
let forward_ref4 = vecmax(larger(larger(v(xtracker.tap3) - v(xtracker.tap4), v(xtracker.tap3) - v(xtracker.tap3)), v(xtracker.tap3) - v(vdd)))
let stress_ref5 = vecmax(larger(larger(larger(abs(v(xtracker.tap5) - v(xtracker.tap5)), abs(v(xtracker.tap5) - v(xtracker.tap4))), larger(abs(v(xtracker.tap5) - v(xtracker.tap4)), abs(v(xtracker.tap5) - v(xtracker.tap4)))), larger(abs(v(xtracker.tap5) - v(xtracker.tap4)), abs(v(xtracker.tap4) - v(xtracker.tap4)))))
let forward_ref5 = vecmax(larger(larger(v(xtracker.tap4) - v(xtracker.tap5), v(xtracker.tap4) - v(xtracker.tap4)), v(xtracker.tap4) - v(vdd)))
let stress_ref6 = vecmax(larger(larger(larger(abs(v(xtracker.tap6) - v(xtracker.tap6)), abs(v(xtracker.tap6) - v(xtracker.tap5))), larger(abs(v(xtracker.tap6) - v(xtracker.tap5)), abs(v(xtracker.tap6) - v(xtracker.tap5)))), larger(abs(v(xtracker.tap6) - v(xtracker.tap5)), abs(v(xtracker.tap5) - v(xtracker.tap5)))))
let forward_ref6 = vecmax(larger(larger(v(xtracker.tap5) - v(xtracker.tap6), v(xtracker.tap5) - v(xtracker.tap5)), v(xtracker.tap5) - v(vdd)))
let stress_ref7 = vecmax(larger(larger(larger(abs(v(xtracker.tap7) - v(xtracker.tap7)), abs(v(xtracker.tap7) - v(xtracker.tap6))), larger(abs(v(xtracker.tap7) - v(xtracker.tap6)), abs(v(xtracker.tap7) - v(xtracker.tap6)))), larger(abs(v(xtracker.tap7) - v(xtracker.tap6)), abs(v(xtracker.tap6) - v(xtracker.tap6)))))
let forward_ref7 = vecmax(larger(larger(v(xtracker.tap6) - v(xtracker.tap7), v(xtracker.tap6) - v(xtracker.tap6)), v(xtracker.tap6) - v(vdd)))
let stress_ref8 = vecmax(larger(larger(larger(abs(v(xtracker.tap8) - v(xtracker.tap8)), abs(v(xtracker.tap8) - v(xtracker.tap7))), larger(abs(v(xtracker.tap8) - v(xtracker.tap7)), abs(v(xtracker.tap8) - v(xtracker.tap7)))), larger(abs(v(xtracker.tap8) - v(xtracker.tap7)), abs(v(xtracker.tap7) - v(xtracker.tap7)))))
let forward_ref8 = vecmax(larger(larger(v(xtracker.tap7) - v(xtracker.tap8), v(xtracker.tap7) - v(xtracker.tap7)), v(xtracker.tap7) - v(vdd)))
let stress_ref9 = vecmax(larger(larger(larger(abs(v(xtracker.tap9) - v(xtracker.tap9)), abs(v(xtracker.tap9) - v(xtracker.tap8))), larger(abs(v(xtracker.tap9) - v(xtracker.tap8)), abs(v(xtracker.tap9) - v(xtracker.tap8)))), larger(abs(v(xtracker.tap9) - v(xtracker.tap8)), abs(v(xtracker.tap8) - v(xtracker.tap8)))))
let forward_ref9 = vecmax(larger(larger(v(xtracker.tap8) - v(xtracker.tap9), v(xtracker.tap8) - v(xtracker.tap8)), v(xtracker.tap8) - v(vdd)))
let stress_ref10 = vecmax(larger(larger(larger(abs(v(xtracker.tap10) - v(xtracker.tap10)), abs(v(xtracker.tap10) - v(xtracker.tap9))), larger(abs(v(xtracker.tap10) - v(xtracker.tap9)), abs(v(xtracker.tap10) - v(xtracker.tap9)))), larger(abs(v(xtracker.tap10) - v(xtracker.tap9)), abs(v(xtracker.tap9) - v(xtracker.tap9)))))
let forward_ref10 = vecmax(larger(larger(v(xtracker.tap9) - v(xtracker.tap10), v(xtracker.tap9) - v(xtracker.tap9)), v(xtracker.tap9) - v(vdd)))
let stress_ref11 = vecmax(larger(larger(larger(abs(v(xtracker.tap11) - v(xtracker.tap11)), abs(v(xtracker.tap11) - v(xtracker.tap10))), larger(abs(v(xtracker.tap11) - v(xtracker.tap10)), abs(v(xtracker.tap11) - v(xtracker.tap10)))), larger(abs(v(xtracker.tap11) - v(xtracker.tap10)), abs(v(xtracker.tap10) - v(xtracker.tap10)))))
let forward_ref11 = vecmax(larger(larger(v(xtracker.tap10) - v(xtracker.tap11), v(xtracker.tap10) - v(xtracker.tap10)), v(xtracker.tap10) - v(vdd)))
let stress_ref12 = vecmax(larger(larger(larger(abs(v(xtracker.tap12) - v(xtracker.tap12)), abs(v(xtracker.tap12) - v(xtracker.tap11))), larger(abs(v(xtracker.tap12) - v(xtracker.tap11)), abs(v(xtracker.tap12) - v(xtracker.tap11)))), larger(abs(v(xtracker.tap12) - v(xtracker.tap11)), abs(v(xtracker.tap11) - v(xtracker.tap11)))))
let forward_ref12 = vecmax(larger(larger(v(xtracker.tap11) - v(xtracker.tap12), v(xtracker.tap11) - v(xtracker.tap11)), v(xtracker.tap11) - v(vdd)))
let stress_ref13 = vecmax(larger(larger(larger(abs(v(xtracker.tap13) - v(xtracker.tap13)), abs(v(xtracker.tap13) - v(xtracker.tap12))), larger(abs(v(xtracker.tap13) - v(xtracker.tap12)), abs(v(xtracker.tap13) - v(xtracker.tap12)))), larger(abs(v(xtracker.tap13) - v(xtracker.tap12)), abs(v(xtracker.tap12) - v(xtracker.tap12)))))
let forward_ref13 = vecmax(larger(larger(v(xtracker.tap12) - v(xtracker.tap13), v(xtracker.tap12) - v(xtracker.tap12)), v(xtracker.tap12) - v(vdd)))
let stress_ref14 = vecmax(larger(larger(larger(abs(v(xtracker.tap14) - v(xtracker.tap14)), abs(v(xtracker.tap14) - v(xtracker.tap13))), larger(abs(v(xtracker.tap14) - v(xtracker.tap13)), abs(v(xtracker.tap14) - v(xtracker.tap13)))), larger(abs(v(xtracker.tap14) - v(xtracker.tap13)), abs(v(xtracker.tap13) - v(xtracker.tap13)))))
let forward_ref14 = vecmax(larger(larger(v(xtracker.tap13) - v(xtracker.tap14), v(xtracker.tap13) - v(xtracker.tap13)), v(xtracker.tap13) - v(vdd)))
let stress_ref15 = vecmax(larger(larger(larger(abs(v(vdd) - v(vdd)), abs(v(vdd) - v(xtracker.tap14))), larger(abs(v(vdd) - v(xtracker.tap14)), abs(v(vdd) - v(xtracker.tap14)))), larger(abs(v(vdd) - v(xtracker.tap14)), abs(v(xtracker.tap14) - v(xtracker.tap14)))))
let forward_ref15 = vecmax(larger(larger(v(xtracker.tap14) - v(vdd), v(xtracker.tap14) - v(xtracker.tap14)), v(xtracker.tap14) - v(vdd)))
let stress_replica_n = vecmax(larger(larger(larger(abs(v(vdd) - v(vdd)), abs(v(vdd) - v(xtracker.replica))), larger(abs(v(vdd) - v(xtracker.replica)), abs(v(vdd) - v(xtracker.replica)))), larger(abs(v(vdd) - v(xtracker.replica)), abs(v(xtracker.replica) - v(xtracker.replica)))))
let forward_replica_n = vecmax(larger(larger(v(xtracker.replica) - v(vdd), v(xtracker.replica) - v(xtracker.replica)), v(xtracker.replica) - v(vdd)))
let stress_replica_p = vecmax(larger(larger(larger(abs(v(xtracker.rbias) - v(xtracker.ref)), abs(v(xtracker.ref) - v(xtracker.replica))), larger(abs(v(xtracker.rbias) - v(xtracker.replica)), abs(v(xtracker.ref) - v(xtracker.replica)))), larger(abs(v(xtracker.rbias) - v(xtracker.replica)), abs(v(xtracker.replica) - v(xtracker.replica)))))
let forward_replica_p = vecmax(larger(larger(v(xtracker.rbias) - v(xtracker.replica), v(xtracker.replica) - v(xtracker.replica)), 0 - v(xtracker.replica)))
let stress_bias_n = vecmax(larger(larger(larger(abs(v(xtracker.rbias) - v(xtracker.rbias)), abs(v(xtracker.rbias) - 0)), larger(abs(v(xtracker.rbias) - 0), abs(v(xtracker.rbias) - 0))), larger(abs(v(xtracker.rbias) - 0), abs(0 - 0))))
let forward_bias_n = vecmax(larger(larger(0 - v(xtracker.rbias), 0 - 0), 0 - v(vdd)))
let stress_mirror_n = vecmax(larger(larger(larger(abs(v(xtracker.pbias) - v(xtracker.rbias)), abs(v(xtracker.rbias) - 0)), larger(abs(v(xtracker.pbias) - 0), abs(v(xtracker.rbias) - 0))), larger(abs(v(xtracker.pbias) - 0), abs(0 - 0))))
let forward_mirror_n = vecmax(larger(larger(0 - v(xtracker.pbias), 0 - 0), 0 - v(vdd)))
let stress_mirror_p = vecmax(larger(larger(larger(abs(v(xtracker.pbias) - v(xtracker.pbias)), abs(v(xtracker.pbias) - v(vdd))), larger(abs(v(xtracker.pbias) - v(vdd)), abs(v(xtracker.pbias) - v(vdd)))), larger(abs(v(xtracker.pbias) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_mirror_p = vecmax(larger(larger(v(xtracker.pbias) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_sense_feed = vecmax(larger(larger(larger(abs(v(xtracker.cascode) - v(xtracker.pbias)), abs(v(xtracker.pbias) - v(vdd))), larger(abs(v(xtracker.cascode) - v(vdd)), abs(v(xtracker.pbias) - v(vdd)))), larger(abs(v(xtracker.cascode) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_sense_feed = vecmax(larger(larger(v(xtracker.cascode) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_sense_cascode = vecmax(larger(larger(larger(abs(v(xtracker.sense) - 0), abs(0 - v(xtracker.cascode))), larger(abs(v(xtracker.sense) - v(xtracker.cascode)), abs(0 - v(xtracker.cascode)))), larger(abs(v(xtracker.sense) - v(xtracker.cascode)), abs(v(xtracker.cascode) - v(xtracker.cascode)))))
let forward_sense_cascode = vecmax(larger(larger(v(xtracker.sense) - v(xtracker.cascode), v(xtracker.cascode) - v(xtracker.cascode)), 0 - v(xtracker.cascode)))
let stress_sense_p = vecmax(larger(larger(larger(abs(v(xtracker.gate) - v(xtracker.gate)), abs(v(xtracker.gate) - v(xtracker.sense))), larger(abs(v(xtracker.gate) - v(xtracker.sense)), abs(v(xtracker.gate) - v(xtracker.sense)))), larger(abs(v(xtracker.gate) - v(xtracker.sense)), abs(v(xtracker.sense) - v(xtracker.sense)))))
let forward_sense_p = vecmax(larger(larger(v(xtracker.gate) - v(xtracker.sense), v(xtracker.sense) - v(xtracker.sense)), 0 - v(xtracker.sense)))
let stress_sense_n = vecmax(larger(larger(larger(abs(v(xtracker.gate) - v(xtracker.gate)), abs(v(xtracker.gate) - v(vneg))), larger(abs(v(xtracker.gate) - v(vneg)), abs(v(xtracker.gate) - v(vneg)))), larger(abs(v(xtracker.gate) - v(vneg)), abs(v(vneg) - v(vneg)))))
let forward_sense_n = vecmax(larger(larger(v(vneg) - v(xtracker.gate), v(vneg) - v(vneg)), v(vneg) - v(vdd)))
let stress_cap_gate = vecmax(larger(larger(larger(abs(v(vneg) - v(xtracker.gate)), abs(v(xtracker.gate) - v(vneg))), larger(abs(v(vneg) - v(vneg)), abs(v(xtracker.gate) - v(vneg)))), larger(abs(v(vneg) - v(vneg)), abs(v(vneg) - v(vneg)))))
let forward_cap_gate = vecmax(larger(larger(v(vneg) - v(vneg), v(vneg) - v(vneg)), v(vneg) - v(vdd)))
let stress_cap_sense = vecmax(larger(larger(larger(abs(v(vneg) - v(xtracker.sense)), abs(v(xtracker.sense) - v(vneg))), larger(abs(v(vneg) - v(vneg)), abs(v(xtracker.sense) - v(vneg)))), larger(abs(v(vneg) - v(vneg)), abs(v(vneg) - v(vneg)))))
let forward_cap_sense = vecmax(larger(larger(v(vneg) - v(vneg), v(vneg) - v(vneg)), v(vneg) - v(vdd)))
let stress_feed_switch = vecmax(larger(larger(larger(abs(v(xtracker.feed) - v(xtracker.hold)), abs(v(xtracker.hold) - v(vdd))), larger(abs(v(xtracker.feed) - v(vdd)), abs(v(xtracker.hold) - v(vdd)))), larger(abs(v(xtracker.feed) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_feed_switch = vecmax(larger(larger(v(xtracker.feed) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_feed = vecmax(larger(larger(larger(abs(v(vsr) - v(xtracker.pbias)), abs(v(xtracker.pbias) - v(xtracker.feed))), larger(abs(v(vsr) - v(xtracker.feed)), abs(v(xtracker.pbias) - v(vdd)))), larger(abs(v(vsr) - v(vdd)), abs(v(xtracker.feed) - v(vdd)))))
let forward_feed = vecmax(larger(larger(v(vsr) - v(vdd), v(xtracker.feed) - v(vdd)), 0 - v(vdd)))
let stress_out = vecmax(larger(larger(larger(abs(0 - v(xtracker.gate)), abs(v(xtracker.gate) - v(vsr))), larger(abs(0 - v(vsr)), abs(v(xtracker.gate) - v(vsr)))), larger(abs(0 - v(vsr)), abs(v(vsr) - v(vsr)))))
let forward_out = vecmax(larger(larger(0 - v(vsr), v(vsr) - v(vsr)), 0 - v(vsr)))
let stress_cap_rail = vecmax(larger(larger(larger(abs(v(vneg) - v(vsr)), abs(v(vsr) - v(vneg))), larger(abs(v(vneg) - v(vneg)), abs(v(vsr) - v(vneg)))), larger(abs(v(vneg) - v(vneg)), abs(v(vneg) - v(vneg)))))
let forward_cap_rail = vecmax(larger(larger(v(vneg) - v(vneg), v(vneg) - v(vneg)), v(vneg) - v(vdd)))
let stress_detect_feed = vecmax(larger(larger(larger(abs(v(xtracker.bias_detect) - v(xtracker.pbias)), abs(v(xtracker.pbias) - v(vdd))), larger(abs(v(xtracker.bias_detect) - v(vdd)), abs(v(xtracker.pbias) - v(vdd)))), larger(abs(v(xtracker.bias_detect) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_detect_feed = vecmax(larger(larger(v(xtracker.bias_detect) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_detect_bias = vecmax(larger(larger(larger(abs(v(xtracker.bias_detect) - v(xtracker.bias_detect)), abs(v(xtracker.bias_detect) - 0)), larger(abs(v(xtracker.bias_detect) - 0), abs(v(xtracker.bias_detect) - 0))), larger(abs(v(xtracker.bias_detect) - 0), abs(0 - 0))))
let forward_detect_bias = vecmax(larger(larger(0 - v(xtracker.bias_detect), 0 - 0), 0 - v(vdd)))
let stress_detect = vecmax(larger(larger(larger(abs(v(xtracker.flag) - v(xtracker.bias_detect)), abs(v(xtracker.bias_detect) - v(xtracker.sense))), larger(abs(v(xtracker.flag) - v(xtracker.sense)), abs(v(xtracker.bias_detect) - 0))), larger(abs(v(xtracker.flag) - 0), abs(v(xtracker.sense) - 0))))
let forward_detect = vecmax(larger(larger(0 - v(xtracker.flag), 0 - v(xtracker.sense)), 0 - v(vdd)))
let stress_flag_feed = vecmax(larger(larger(larger(abs(v(xtracker.flag_cascode) - v(xtracker.pbias)), abs(v(xtracker.pbias) - v(vdd))), larger(abs(v(xtracker.flag_cascode) - v(vdd)), abs(v(xtracker.pbias) - v(vdd)))), larger(abs(v(xtracker.flag_cascode) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_flag_feed = vecmax(larger(larger(v(xtracker.flag_cascode) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_flag_cascode = vecmax(larger(larger(larger(abs(v(xtracker.flag) - 0), abs(0 - v(xtracker.flag_cascode))), larger(abs(v(xtracker.flag) - v(xtracker.flag_cascode)), abs(0 - v(xtracker.flag_cascode)))), larger(abs(v(xtracker.flag) - v(xtracker.flag_cascode)), abs(v(xtracker.flag_cascode) - v(xtracker.flag_cascode)))))
let forward_flag_cascode = vecmax(larger(larger(v(xtracker.flag) - v(xtracker.flag_cascode), v(xtracker.flag_cascode) - v(xtracker.flag_cascode)), 0 - v(xtracker.flag_cascode)))
let stress_hold_sense = vecmax(larger(larger(larger(abs(v(xtracker.hold_cascode) - v(xtracker.flag)), abs(v(xtracker.flag) - 0)), larger(abs(v(xtracker.hold_cascode) - 0), abs(v(xtracker.flag) - 0))), larger(abs(v(xtracker.hold_cascode) - 0), abs(0 - 0))))
let forward_hold_sense = vecmax(larger(larger(0 - v(xtracker.hold_cascode), 0 - 0), 0 - v(vdd)))
let stress_hold_cascode = vecmax(larger(larger(larger(abs(v(xtracker.hold) - v(vdd)), abs(v(vdd) - v(xtracker.hold_cascode))), larger(abs(v(xtracker.hold) - v(xtracker.hold_cascode)), abs(v(vdd) - 0))), larger(abs(v(xtracker.hold) - 0), abs(v(xtracker.hold_cascode) - 0))))
let forward_hold_cascode = vecmax(larger(larger(0 - v(xtracker.hold), 0 - v(xtracker.hold_cascode)), 0 - v(vdd)))
let stress_hold_load = vecmax(larger(larger(larger(abs(v(xtracker.hold) - v(xtracker.pbias)), abs(v(xtracker.pbias) - v(vdd))), larger(abs(v(xtracker.hold) - v(vdd)), abs(v(xtracker.pbias) - v(vdd)))), larger(abs(v(xtracker.hold) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_hold_load = vecmax(larger(larger(v(xtracker.hold) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_release = vecmax(larger(larger(larger(abs(v(xtracker.hold_cascode) - v(xtracker.sense)), abs(v(xtracker.sense) - 0)), larger(abs(v(xtracker.hold_cascode) - 0), abs(v(xtracker.sense) - 0))), larger(abs(v(xtracker.hold_cascode) - 0), abs(0 - 0))))
let forward_release = vecmax(larger(larger(0 - v(xtracker.hold_cascode), 0 - 0), 0 - v(vdd)))
let stress_hold = vecmax(larger(larger(larger(abs(v(vsr) - v(xtracker.hold)), abs(v(xtracker.hold) - 0)), larger(abs(v(vsr) - 0), abs(v(xtracker.hold) - 0))), larger(abs(v(vsr) - 0), abs(0 - 0))))
let forward_hold = vecmax(larger(larger(0 - v(vsr), 0 - 0), 0 - v(vdd)))
let stress_track_n = vecmax(larger(larger(larger(abs(v(xtracker.track) - v(xtracker.hold)), abs(v(xtracker.hold) - 0)), larger(abs(v(xtracker.track) - 0), abs(v(xtracker.hold) - 0))), larger(abs(v(xtracker.track) - 0), abs(0 - 0))))
let forward_track_n = vecmax(larger(larger(0 - v(xtracker.track), 0 - 0), 0 - v(vdd)))
let stress_track_p = vecmax(larger(larger(larger(abs(v(xtracker.track) - v(xtracker.hold)), abs(v(xtracker.hold) - v(vdd))), larger(abs(v(xtracker.track) - v(vdd)), abs(v(xtracker.hold) - v(vdd)))), larger(abs(v(xtracker.track) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_track_p = vecmax(larger(larger(v(xtracker.track) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_stop_n1 = vecmax(larger(larger(larger(abs(v(xtracker.stop) - v(en)), abs(v(en) - v(xtracker.stop_mid))), larger(abs(v(xtracker.stop) - v(xtracker.stop_mid)), abs(v(en) - 0))), larger(abs(v(xtracker.stop) - 0), abs(v(xtracker.stop_mid) - 0))))
let forward_stop_n1 = vecmax(larger(larger(0 - v(xtracker.stop), 0 - v(xtracker.stop_mid)), 0 - v(vdd)))
let stress_stop_n2 = vecmax(larger(larger(larger(abs(v(xtracker.stop_mid) - v(xtracker.track)), abs(v(xtracker.track) - 0)), larger(abs(v(xtracker.stop_mid) - 0), abs(v(xtracker.track) - 0))), larger(abs(v(xtracker.stop_mid) - 0), abs(0 - 0))))
let forward_stop_n2 = vecmax(larger(larger(0 - v(xtracker.stop_mid), 0 - 0), 0 - v(vdd)))
let stress_stop_p1 = vecmax(larger(larger(larger(abs(v(xtracker.stop) - v(en)), abs(v(en) - v(vdd))), larger(abs(v(xtracker.stop) - v(vdd)), abs(v(en) - v(vdd)))), larger(abs(v(xtracker.stop) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_stop_p1 = vecmax(larger(larger(v(xtracker.stop) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_stop_p2 = vecmax(larger(larger(larger(abs(v(xtracker.stop) - v(xtracker.track)), abs(v(xtracker.track) - v(vdd))), larger(abs(v(xtracker.stop) - v(vdd)), abs(v(xtracker.track) - v(vdd)))), larger(abs(v(xtracker.stop) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_stop_p2 = vecmax(larger(larger(v(xtracker.stop) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_run_n = vecmax(larger(larger(larger(abs(v(xtracker.run) - v(xtracker.stop)), abs(v(xtracker.stop) - 0)), larger(abs(v(xtracker.run) - 0), abs(v(xtracker.stop) - 0))), larger(abs(v(xtracker.run) - 0), abs(0 - 0))))
let forward_run_n = vecmax(larger(larger(0 - v(xtracker.run), 0 - 0), 0 - v(vdd)))
let stress_run_p = vecmax(larger(larger(larger(abs(v(xtracker.run) - v(xtracker.stop)), abs(v(xtracker.stop) - v(vdd))), larger(abs(v(xtracker.run) - v(vdd)), abs(v(xtracker.stop) - v(vdd)))), larger(abs(v(xtracker.run) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_run_p = vecmax(larger(larger(v(xtracker.run) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_speed_load1 = vecmax(larger(larger(larger(abs(v(xtracker.speed_mid) - 0), abs(0 - v(vdd))), larger(abs(v(xtracker.speed_mid) - v(vdd)), abs(0 - v(vdd)))), larger(abs(v(xtracker.speed_mid) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_speed_load1 = vecmax(larger(larger(v(xtracker.speed_mid) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_speed_load2 = vecmax(larger(larger(larger(abs(v(xtracker.speed) - 0), abs(0 - v(xtracker.speed_mid))), larger(abs(v(xtracker.speed) - v(xtracker.speed_mid)), abs(0 - v(vdd)))), larger(abs(v(xtracker.speed) - v(vdd)), abs(v(xtracker.speed_mid) - v(vdd)))))
let forward_speed_load2 = vecmax(larger(larger(v(xtracker.speed) - v(vdd), v(xtracker.speed_mid) - v(vdd)), 0 - v(vdd)))
let stress_speed_n = vecmax(larger(larger(larger(abs(v(xtracker.speed) - v(xtracker.speed)), abs(v(xtracker.speed) - v(xtracker.speed_en))), larger(abs(v(xtracker.speed) - v(xtracker.speed_en)), abs(v(xtracker.speed) - 0))), larger(abs(v(xtracker.speed) - 0), abs(v(xtracker.speed_en) - 0))))
let forward_speed_n = vecmax(larger(larger(0 - v(xtracker.speed), 0 - v(xtracker.speed_en)), 0 - v(vdd)))
let stress_speed_en = vecmax(larger(larger(larger(abs(v(xtracker.speed_en) - v(xtracker.run)), abs(v(xtracker.run) - 0)), larger(abs(v(xtracker.speed_en) - 0), abs(v(xtracker.run) - 0))), larger(abs(v(xtracker.speed_en) - 0), abs(0 - 0))))
let forward_speed_en = vecmax(larger(larger(0 - v(xtracker.speed_en), 0 - 0), 0 - v(vdd)))
let stress_speed_preset = vecmax(larger(larger(larger(abs(v(xtracker.speed) - v(xtracker.run)), abs(v(xtracker.run) - v(vdd))), larger(abs(v(xtracker.speed) - v(vdd)), abs(v(xtracker.run) - v(vdd)))), larger(abs(v(xtracker.speed) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_speed_preset = vecmax(larger(larger(v(xtracker.speed) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_tail = vecmax(larger(larger(larger(abs(v(xtracker.tail) - v(xtracker.speed)), abs(v(xtracker.speed) - v(xtracker.tail_en))), larger(abs(v(xtracker.tail) - v(xtracker.tail_en)), abs(v(xtracker.speed) - 0))), larger(abs(v(xtracker.tail) - 0), abs(v(xtracker.tail_en) - 0))))
let forward_tail = vecmax(larger(larger(0 - v(xtracker.tail), 0 - v(xtracker.tail_en)), 0 - v(vdd)))
let stress_tail_en = vecmax(larger(larger(larger(abs(v(xtracker.tail_en) - v(xtracker.run)), abs(v(xtracker.run) - 0)), larger(abs(v(xtracker.tail_en) - 0), abs(v(xtracker.run) - 0))), larger(abs(v(xtracker.tail_en) - 0), abs(0 - 0))))
let forward_tail_en = vecmax(larger(larger(0 - v(xtracker.tail_en), 0 - 0), 0 - v(vdd)))
let stress_shift_top = vecmax(larger(larger(larger(abs(v(vdd) - v(vdd)), abs(v(vdd) - v(xtracker.shift_top))), larger(abs(v(vdd) - v(xtracker.shift_top)), abs(v(vdd) - 0))), larger(abs(v(vdd) - 0), abs(v(xtracker.shift_top) - 0))))
let forward_shift_top = vecmax(larger(larger(0 - v(vdd), 0 - v(xtracker.shift_top)), 0 - v(vdd)))
let stress_shift_sense = vecmax(larger(larger(larger(abs(v(xtracker.shift_top) - v(xtracker.sense)), abs(v(xtracker.sense) - v(xtracker.sense_low))), larger(abs(v(xtracker.shift_top) - v(xtracker.sense_low)), abs(v(xtracker.sense) - 0))), larger(abs(v(xtracker.shift_top) - 0), abs(v(xtracker.sense_low) - 0))))
let forward_shift_sense = vecmax(larger(larger(0 - v(xtracker.shift_top), 0 - v(xtracker.sense_low)), 0 - v(vdd)))
let stress_shift_rail = vecmax(larger(larger(larger(abs(v(xtracker.shift_top) - v(vsr)), abs(v(vsr) - v(xtracker.rail_low))), larger(abs(v(xtracker.shift_top) - v(xtracker.rail_low)), abs(v(vsr) - 0))), larger(abs(v(xtracker.shift_top) - 0), abs(v(xtracker.rail_low) - 0))))
let forward_shift_rail = vecmax(larger(larger(0 - v(xtracker.shift_top), 0 - v(xtracker.rail_low)), 0 - v(vdd)))
let stress_shift_sense_sink = vecmax(larger(larger(larger(abs(v(xtracker.sense_low) - v(xtracker.speed)), abs(v(xtracker.speed) - v(xtracker.tail_en))), larger(abs(v(xtracker.sense_low) - v(xtracker.tail_en)), abs(v(xtracker.speed) - 0))), larger(abs(v(xtracker.sense_low) - 0), abs(v(xtracker.tail_en) - 0))))
let forward_shift_sense_sink = vecmax(larger(larger(0 - v(xtracker.sense_low), 0 - v(xtracker.tail_en)), 0 - v(vdd)))
let stress_shift_rail_sink = vecmax(larger(larger(larger(abs(v(xtracker.rail_low) - v(xtracker.speed)), abs(v(xtracker.speed) - v(xtracker.tail_en))), larger(abs(v(xtracker.rail_low) - v(xtracker.tail_en)), abs(v(xtracker.speed) - 0))), larger(abs(v(xtracker.rail_low) - 0), abs(v(xtracker.tail_en) - 0))))
let forward_shift_rail_sink = vecmax(larger(larger(0 - v(xtracker.rail_low), 0 - v(xtracker.tail_en)), 0 - v(vdd)))
let stress_pair_sense = vecmax(larger(larger(larger(abs(v(xtracker.boost) - v(xtracker.sense_low)), abs(v(xtracker.sense_low) - v(xtracker.tail))), larger(abs(v(xtracker.boost) - v(xtracker.tail)), abs(v(xtracker.sense_low) - 0))), larger(abs(v(xtracker.boost) - 0), abs(v(xtracker.tail) - 0))))
let forward_pair_sense = vecmax(larger(larger(0 - v(xtracker.boost), 0 - v(xtracker.tail)), 0 - v(vdd)))
let stress_pair_rail = vecmax(larger(larger(larger(abs(v(xtracker.fold) - v(xtracker.rail_low)), abs(v(xtracker.rail_low) - v(xtracker.tail))), larger(abs(v(xtracker.fold) - v(xtracker.tail)), abs(v(xtracker.rail_low) - 0))), larger(abs(v(xtracker.fold) - 0), abs(v(xtracker.tail) - 0))))
let forward_pair_rail = vecmax(larger(larger(0 - v(xtracker.fold), 0 - v(xtracker.tail)), 0 - v(vdd)))
let stress_load_fold = vecmax(larger(larger(larger(abs(v(xtracker.fold) - v(xtracker.fold)), abs(v(xtracker.fold) - v(vdd))), larger(abs(v(xtracker.fold) - v(vdd)), abs(v(xtracker.fold) - v(vdd)))), larger(abs(v(xtracker.fold) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_load_fold = vecmax(larger(larger(v(xtracker.fold) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_load_boost = vecmax(larger(larger(larger(abs(v(xtracker.boost) - v(xtracker.fold)), abs(v(xtracker.fold) - v(vdd))), larger(abs(v(xtracker.boost) - v(vdd)), abs(v(xtracker.fold) - v(vdd)))), larger(abs(v(xtracker.boost) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_load_boost = vecmax(larger(larger(v(xtracker.boost) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_boost_off = vecmax(larger(larger(larger(abs(v(xtracker.boost) - v(xtracker.run)), abs(v(xtracker.run) - v(vdd))), larger(abs(v(xtracker.boost) - v(vdd)), abs(v(xtracker.run) - v(vdd)))), larger(abs(v(xtracker.boost) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_boost_off = vecmax(larger(larger(v(xtracker.boost) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_boost = vecmax(larger(larger(larger(abs(v(vsr) - v(xtracker.boost)), abs(v(xtracker.boost) - v(vdd))), larger(abs(v(vsr) - v(vdd)), abs(v(xtracker.boost) - v(vdd)))), larger(abs(v(vsr) - v(vdd)), abs(v(vdd) - v(vdd)))))
let forward_boost = vecmax(larger(larger(v(vsr) - v(vdd), v(vdd) - v(vdd)), 0 - v(vdd)))
let stress_cap_boost = vecmax(larger(larger(larger(abs(0 - v(xtracker.boost)), abs(v(xtracker.boost) - 0)), larger(abs(0 - 0), abs(v(xtracker.boost) - 0))), larger(abs(0 - 0), abs(0 - 0))))
let forward_cap_boost = vecmax(larger(larger(0 - 0, 0 - 0), 0 - v(vdd)))
let stress_max_v = 0
let forward_max_v = -10
foreach device ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15 replica_n replica_p bias_n mirror_n mirror_p sense_feed sense_cascode sense_p sense_n cap_gate cap_sense feed_switch feed out cap_rail detect_feed detect_bias detect flag_feed flag_cascode hold_sense hold_cascode hold_load release hold track_n track_p stop_n1 stop_n2 stop_p1 stop_p2 run_n run_p speed_load1 speed_load2 speed_n speed_en speed_preset tail tail_en shift_top shift_sense shift_rail shift_sense_sink shift_rail_sink pair_sense pair_rail load_fold load_boost boost_off boost cap_boost
  if stress_$device > stress_max_v
    let stress_max_v = stress_$device
    set stress_device = $device
  end
  if forward_$device > forward_max_v
    let forward_max_v = forward_$device
    set forward_device = $device
  end
end
echo "stress_max_v = $&stress_max_v"
echo "stress_device = $stress_device"
echo "forward_max_v = $&forward_max_v"
echo "forward_device = $forward_device"

.endc
.end
