* core through a VDD ramp from 0 V at ff_cold, disabled or running
* ramp is the VDD rise time, and en = 1 runs the pump at the present VDD
* en = 0 keeps every switch off with TA and TB low (idle = 0) or tracking VDD (idle = 1)
.lib "@MODELS@" ff
.include "@ROOT@/cells/negpump_core.spice"
.temp -40

.param vdd = 1.95
.param ramp = 10u
.param en = 0
.param idle = 0
.param period = 286n
.param dead = 10n
.param edge = 1n
.param half = {period / 2}

* ideal sources on purpose, because the drivers and phase generator are not built yet
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vclock clock 0 pulse(0 1 0 {edge} {edge} {half - edge} {period})
vp3 p3 0 pulse(0 1 {dead} {edge} {edge} {half - 2 * dead - edge} {period})
vp4 p4 0 pulse(0 1 {half + dead} {edge} {edge} {half - 2 * dead - edge} {period})
vramp ramp_done 0 {ramp}

* every drive swings to the present VDD
bta ta 0 v = v(vdd) * (en * v(clock) + (1 - en) * idle)
btb tb 0 v = v(vdd) * (en * (1 - v(clock)) + (1 - en) * idle)
bsnb snb 0 v = v(vdd) * en * v(p3)
bspa spa 0 v = v(vdd) * (1 - en * v(p3))
bsna sna 0 v = v(vdd) * en * v(p4)
bspb spb 0 v = v(vdd) * (1 - en * v(p4))

xdut vdd 0 vneg ta tb spa spb sna snb negpump_core
cout vneg 0 40p
* resistive load, because a current load would drive VNEG positive while the pump is off
rload vneg 0 190k

* every source and node starts at 0 V
.ic v(vdd)=0 v(ta)=0 v(tb)=0 v(spa)=0 v(spb)=0 v(sna)=0 v(snb)=0
+ v(vneg)=0 v(xdut.na)=0 v(xdut.nb)=0 v(xdut.gpa)=0 v(xdut.gpb)=0 v(xdut.gna)=0 v(xdut.gnb)=0

.control
set num_threads=1
tran 0.2n 12u uic
let ramp_done = v(ramp_done)[0]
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
meas tran forward_pwell_v max pwell_na
meas tran forward_pwell_b_v max pwell_nb
meas tran forward_drain_v max drain_na
meas tran forward_drain_b_v max drain_nb
meas tran forward_clamp_na_v max pwell_gna
meas tran forward_clamp_nb_v max pwell_gnb
meas tran forward_clamp_pa_v max drain_gpa
meas tran forward_clamp_pb_v max drain_gpb
meas tran gate_na_mpa_v max mpa_gd
meas tran gate_vss_mpa_v max mpa_gs
meas tran gate_na_mna_v max mna_gd
meas tran gate_vneg_mna_v max mna_gs
meas tran vneg_ramp_v find v(vneg) at=$&ramp_done
meas tran vneg_end_v find v(vneg) at=12u
.endc
.end
