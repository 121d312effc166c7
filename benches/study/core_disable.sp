* core disable from near steady state at ff_hot, with the plates held or both raised
* idle = 0 holds TA and TB at their levels, idle = 1 raises both to VDD
* phase = 3 disables halfway through p3, phase = 4 halfway through p4
.lib "@MODELS@" ff
.include "@ROOT@/cells/negpump_core.spice"
.temp 125

.param vdd = 1.95
.param idle = 0
.param phase = 3
.param rload = 190k
.param load = 0
.param period = 286n
.param dead = 10n
.param edge = 1n
.param half = {period / 2}
.param t_dis = {8 * period + (phase - 3) * half + half / 2}
.param hold = {4 - phase}

* ideal sources on purpose, because the drivers and phase generator are not built yet
vdd vdd 0 {vdd}
ven en 0 pwl(0 1 {t_dis} 1 {t_dis + edge} 0)
vclock clock 0 pulse(0 1 0 {edge} {edge} {half - edge} {period})
vp3 p3 0 pulse(0 1 {dead} {edge} {edge} {half - 2 * dead - edge} {period})
vp4 p4 0 pulse(0 1 {half + dead} {edge} {edge} {half - 2 * dead - edge} {period})
vstart start 0 {t_dis}

* phases gated by en, every switch off once en is low
bta ta 0 v = vdd * (v(en) * v(clock) + (1 - v(en)) * (idle + (1 - idle) * hold))
btb tb 0 v = vdd * (v(en) * (1 - v(clock)) + (1 - v(en)) * (idle + (1 - idle) * (1 - hold)))
bsnb snb 0 v = vdd * v(en) * v(p3)
bspa spa 0 v = vdd * (1 - v(en) * v(p3))
bsna sna 0 v = vdd * v(en) * v(p4)
bspb spb 0 v = vdd * (1 - v(en) * v(p4))

xdut vdd 0 vneg ta tb spa spb sna snb negpump_core
cout vneg 0 40p
* resistive load, because a current load would drive VNEG positive once the pump stops
rload vneg 0 {rload}
iload 0 vneg {load}

* near steady state at the end of p4, sources at their t = 0 values
.ic v(vdd)={vdd} v(ta)=0 v(tb)={vdd} v(spa)={vdd} v(spb)={vdd} v(sna)=0 v(snb)=0
+ v(vneg)=-1.9 v(xdut.na)=-1.9 v(xdut.nb)=0 v(xdut.gpa)=0 v(xdut.gpb)=0 v(xdut.gna)=-1.9 v(xdut.gnb)=-1.9

.control
set num_threads=1
tran 0.2n 30u uic
let from = v(start)[0]
let later = from + 10u
* junctions and stress from the disable on
let pwell_na = v(vneg) - v(xdut.na)
let pwell_nb = v(vneg) - v(xdut.nb)
let drain_na = v(xdut.na)
let drain_nb = v(xdut.nb)
let pwell_gna = v(vneg) - v(xdut.gna)
let pwell_gnb = v(vneg) - v(xdut.gnb)
let drain_gpa = v(xdut.gpa)
let drain_gpb = v(xdut.gpb)
let mpa_gd = abs(v(xdut.gpa) - v(xdut.na))
let mpa_gs = abs(v(xdut.gpa))
let mna_gd = abs(v(xdut.gna) - v(xdut.na))
let mna_gs = abs(v(xdut.gna) - v(vneg))
meas tran forward_pwell_v max pwell_na from=$&from
meas tran forward_pwell_b_v max pwell_nb from=$&from
meas tran forward_drain_v max drain_na from=$&from
meas tran forward_drain_b_v max drain_nb from=$&from
meas tran forward_clamp_na_v max pwell_gna from=$&from
meas tran forward_clamp_nb_v max pwell_gnb from=$&from
meas tran forward_clamp_pa_v max drain_gpa from=$&from
meas tran forward_clamp_pb_v max drain_gpb from=$&from
meas tran gate_na_mpa_v max mpa_gd from=$&from
meas tran gate_vss_mpa_v max mpa_gs from=$&from
meas tran gate_na_mna_v max mna_gd from=$&from
meas tran gate_vneg_mna_v max mna_gs from=$&from
meas tran vneg_start_v find v(vneg) at=1n
meas tran vneg_dis_v find v(vneg) at=$&from
meas tran vneg_later_v find v(vneg) at=$&later
meas tran vneg_end_v find v(vneg) at=30u
.endc
.end
