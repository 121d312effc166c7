* core with VNEG shorted to VSS, from rest or from near steady state, at 1.95 V
* start = 0 shorts VNEG from t = 0 with the pump at rest, start = 1 shorts it at t_short after the pump has run
* mode = 1 holds the drive amplitude at |VNEG| + 0.25 V, on the nfet shifter inputs too unless gates = 0,
* mode = 3 lowers the plates from VDD by min(VDD, max(0, 0.25 V - VNEG)) with the shifter inputs at full swing,
* lag delays the amplitude by a first-order lag, and the corner is set by the .lib section and .temp
.lib "@MODELS@" ff
.include "@ROOT@/cells/negpump_core.spice"
.temp -40

.param vdd = 1.95
.param start = 0
.param mode = 0
.param gates = 1
.param lag = 1p
.param period = 286n
.param dead = 10n
.param edge = 1n
.param half = {period / 2}
.param t_short = {8 * period + half / 2}
.param t_event = {start * t_short}
.param vneg_start = {-1.9 * start}
.param start_amplitude = {mode == 1 ? min(vdd, abs(vneg_start) + 0.25) : mode == 3 ? min(vdd, max(0, 0.25 - vneg_start)) : vdd}
.param ta_start = {mode == 3 ? vdd - start_amplitude : 0}
.param tb_start = {mode == 3 ? vdd : start_amplitude}
.param full_gates = {mode == 3 ? 0 : gates}

* ideal sources on purpose, because the drivers and phase generator are not built yet
vdd vdd 0 {vdd}
vclock clock 0 pulse(0 1 0 {edge} {edge} {half - edge} {period})
vp3 p3 0 pulse(0 1 {dead} {edge} {edge} {half - 2 * dead - edge} {period})
vp4 p4 0 pulse(0 1 {half + dead} {edge} {edge} {half - 2 * dead - edge} {period})
vevent event 0 {t_event}

* drive amplitude
* parameters are compared through abs() here, because a B-source may read 3 as 3 + 4e-16
bamp target 0 v = abs(mode - 1) < 0.5 ? min(vdd, abs(v(vneg)) + 0.25) : abs(mode - 3) < 0.5 ? min(vdd, max(0, 0.25 - v(vneg))) : vdd
* first-order lag of the amplitude, 1 ps unless set
rlag target amp {lag / 1p}
clag amp 0 1p
bta ta 0 v = abs(mode - 3) < 0.5 ? vdd - v(amp) * (1 - v(clock)) : v(amp) * v(clock)
btb tb 0 v = abs(mode - 3) < 0.5 ? vdd - v(amp) * v(clock) : v(amp) * (1 - v(clock))
bsnb snb 0 v = (full_gates * v(amp) + (1 - full_gates) * vdd) * v(p3)
bspa spa 0 v = vdd * (1 - v(p3))
bsna sna 0 v = (full_gates * v(amp) + (1 - full_gates) * vdd) * v(p4)
bspb spb 0 v = vdd * (1 - v(p4))

xdut vdd 0 vneg ta tb spa spb sna snb negpump_core
cout vneg 0 40p
rload vneg 0 190k

* short of about 10 ohm
vshort short 0 pwl(0 {1 - start} {t_short} {1 - start} {t_short + edge} 1)
sshort vneg 0 short 0 shorting
.model shorting sw vt=0.5 vh=0.1 ron=10 roff=1g

* at rest, or near steady state at the end of p4, with the sources at their t = 0 values
.ic v(vdd)={vdd} v(amp)={start_amplitude} v(target)={start_amplitude} v(ta)={ta_start} v(tb)={tb_start} v(spa)={vdd} v(spb)={vdd} v(sna)=0 v(snb)=0
+ v(vneg)={vneg_start} v(xdut.na)={vneg_start} v(xdut.nb)=0 v(xdut.gpa)=0 v(xdut.gpb)=0 v(xdut.gna)={vneg_start} v(xdut.gnb)={vneg_start}

.control
set num_threads=1
tran 0.2n 6u uic
let first = v(event)[0]
let later = first + 286n
let closing = first + 0.1n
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

* first period after the event
meas tran first_pwell_v max pwell_na from=$&first to=$&later
meas tran first_pwell_b_v max pwell_nb from=$&first to=$&later
meas tran first_drain_v max drain_na from=$&first to=$&later
meas tran first_drain_b_v max drain_nb from=$&first to=$&later
meas tran first_clamp_na_v max pwell_gna from=$&first to=$&later
meas tran first_clamp_nb_v max pwell_gnb from=$&first to=$&later
meas tran first_clamp_pa_v max drain_gpa from=$&first to=$&later
meas tran first_clamp_pb_v max drain_gpb from=$&first to=$&later
meas tran first_gate_na_mpa_v max mpa_gd from=$&first to=$&later
meas tran first_gate_vss_mpa_v max mpa_gs from=$&first to=$&later
meas tran first_gate_na_mna_v max mna_gd from=$&first to=$&later
meas tran first_gate_vneg_mna_v max mna_gs from=$&first to=$&later

* every later period
meas tran later_pwell_v max pwell_na from=$&later
meas tran later_pwell_b_v max pwell_nb from=$&later
meas tran later_drain_v max drain_na from=$&later
meas tran later_drain_b_v max drain_nb from=$&later
meas tran later_clamp_na_v max pwell_gna from=$&later
meas tran later_clamp_nb_v max pwell_gnb from=$&later
meas tran later_clamp_pa_v max drain_gpa from=$&later
meas tran later_clamp_pb_v max drain_gpb from=$&later
meas tran later_gate_na_mpa_v max mpa_gd from=$&later
meas tran later_gate_vss_mpa_v max mpa_gs from=$&later
meas tran later_gate_na_mna_v max mna_gd from=$&later
meas tran later_gate_vneg_mna_v max mna_gs from=$&later

meas tran vneg_event_v find v(vneg) at=$&closing
meas tran vneg_later_v find v(vneg) at=$&later
meas tran vneg_end_v find v(vneg) at=6u
.endc
.end
