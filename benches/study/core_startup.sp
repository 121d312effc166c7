* core start-up from VNEG at 0 V with full-swing phases, for the second review's forward-bias case
.lib "@MODELS@" ff
.include "@ROOT@/cells/negpump_core.spice"
.temp -40

.param vdd = 1.95
.param drive = 1.95
.param period = 286n
.param dead = 10n
.param edge = 1n
.param half = {period / 2}

* stimulus, ideal on purpose: this study runs the core alone without its drivers
* drive is the amplitude of the plate drive and of the nfet shifter inputs, as a soft start would limit it
vdd vdd 0 {vdd}
vta ta 0 pulse(0 {drive} 0 {edge} {edge} {half - edge} {period})
vtb tb 0 pulse({drive} 0 0 {edge} {edge} {half - edge} {period})
* p3 turns MPA and MNB on, p4 turns MNA and MPB on
vp3 snb 0 pulse(0 {drive} {dead} {edge} {edge} {half - 2 * dead - edge} {period})
vp3b spa 0 pulse({vdd} 0 {dead} {edge} {edge} {half - 2 * dead - edge} {period})
vp4 sna 0 pulse(0 {drive} {half + dead} {edge} {edge} {half - 2 * dead - edge} {period})
vp4b spb 0 pulse({vdd} 0 {half + dead} {edge} {edge} {half - 2 * dead - edge} {period})

xdut vdd 0 vneg ta tb spa spb sna snb negpump_core
cout vneg 0 40p
iload 0 vneg 10u

* with uic every node left out here starts at 0 V, so the sources that start high are listed too
.ic v(vdd)={vdd} v(tb)={drive} v(spa)={vdd} v(spb)={vdd} v(ta)=0 v(sna)=0 v(snb)=0
+ v(vneg)=0 v(xdut.na)=0 v(xdut.nb)=0 v(xdut.gpa)=0 v(xdut.gpb)=0 v(xdut.gna)=0 v(xdut.gnb)=0

.control
set num_threads=1
tran 0.2n 6u uic
let pwell_na = v(vneg) - v(xdut.na)
let pwell_nb = v(vneg) - v(xdut.nb)
let drain_na = v(xdut.na)
let drain_nb = v(xdut.nb)
let pwell_gna = v(vneg) - v(xdut.gna)
let pwell_gnb = v(vneg) - v(xdut.gnb)
let drain_gpa = v(xdut.gpa)
let drain_gpb = v(xdut.gpb)
let gs_mna = v(xdut.gna) - v(xdut.na)
meas tran forward_pwell_v max pwell_na
meas tran forward_pwell_b_v max pwell_nb
meas tran forward_drain_v max drain_na
meas tran forward_drain_b_v max drain_nb
meas tran forward_clamp_na_v max pwell_gna
meas tran forward_clamp_nb_v max pwell_gnb
meas tran forward_clamp_pa_v max drain_gpa
meas tran forward_clamp_pb_v max drain_gpb
meas tran gate_source_mna_v max gs_mna
meas tran vneg_end_v find v(vneg) at=6u
.endc
.end
