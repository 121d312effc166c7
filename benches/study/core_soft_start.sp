* core start-up from VNEG at 0 V under a soft start of the drive amplitude
* gates = 1 applies the soft start to the nfet shifter inputs as well as to the plates, gates = 0 to the plates only
* mode = 1 holds the drive amplitude at |VNEG| + offset, mode = 2 ramps it from 0.3 V to VDD over rise, mode = 0 drives at VDD
* the corner is set by the .lib section, .temp and vdd together
.lib "@MODELS@" ss
.include "@ROOT@/cells/negpump_core.spice"
.temp -40

.param vdd = 1.62
.param mode = 1
.param offset = 0.25
.param gates = 1
.param rise = 2u
.param period = 286n
.param dead = 10n
.param edge = 1n
.param half = {period / 2}
.param start_amplitude = {mode == 1 ? min(vdd, offset) : mode == 2 ? 0.3 : vdd}

* ideal sources on purpose, because the drivers and phase generator are not built yet
vdd vdd 0 {vdd}
vclock clock 0 pulse(0 1 0 {edge} {edge} {half - edge} {period})
vp3 p3 0 pulse(0 1 {dead} {edge} {edge} {half - 2 * dead - edge} {period})
vp4 p4 0 pulse(0 1 {half + dead} {edge} {edge} {half - 2 * dead - edge} {period})

* soft start of the plate drive and, with gates = 1, of the nfet shifter inputs
* parameters are compared through abs() here, because a B-source may read 3 as 3 + 4e-16
bamp amp 0 v = abs(mode - 1) < 0.5 ? min(vdd, abs(v(vneg)) + offset) : abs(mode - 2) < 0.5 ? 0.3 + (vdd - 0.3) * min(1, time / rise) : vdd
bta ta 0 v = v(amp) * v(clock)
btb tb 0 v = v(amp) * (1 - v(clock))
bsnb snb 0 v = (gates * v(amp) + (1 - gates) * vdd) * v(p3)
bspa spa 0 v = vdd * (1 - v(p3))
bsna sna 0 v = (gates * v(amp) + (1 - gates) * vdd) * v(p4)
bspb spb 0 v = vdd * (1 - v(p4))

xdut vdd 0 vneg ta tb spa spb sna snb negpump_core
cout vneg 0 40p
iload 0 vneg 10u

* sources at their t = 0 values
.ic v(vdd)={vdd} v(ta)=0 v(tb)={start_amplitude} v(spa)={vdd} v(spb)={vdd} v(sna)=0 v(snb)=0
+ v(vneg)=0 v(xdut.na)=0 v(xdut.nb)=0 v(xdut.gpa)=0 v(xdut.gpb)=0 v(xdut.gna)=0 v(xdut.gnb)=0

.control
set num_threads=1
tran 0.2n 10u uic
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
meas tran vneg_2u_v find v(vneg) at=2u
meas tran vneg_end_v find v(vneg) at=10u
* a pump that never goes below 0 V has no settling time, so print never for it
let settled = 0.9 * vneg_end_v
if vneg_end_v < 0
  meas tran settle_time when v(vneg)=$&settled fall=1
else
  echo "settle_time = never"
end
.endc
.end
