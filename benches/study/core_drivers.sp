* core in steady state driven through first-cut plate and shifter drivers, supply current split by group
.lib "@MODELS@" tt
.include "@ROOT@/cells/negpump_core.spice"
.temp 27

.param vdd = 1.8
.param iload = 10u
.param cout = 40p
.param period = 286n
.param settle = 10
.param periods = 12
.param dead = 10n
.param edge = 1n
.param half = {period / 2}
* starting VNEG from a rough output resistance of 15 kohm
.param start = {iload * 15k - vdd}
.csparam load = {iload}
.csparam supply = {vdd}
.csparam from = {settle * period}
.csparam to = {(settle + periods) * period}
* the run goes a little past the window, so that a measure at its end falls inside the run
.csparam stop = {(settle + periods) * period + 2 * edge}
.csparam last = {(settle + periods - 1) * period}
.csparam cycle = {period}
.csparam gap = {dead}

* every stage is 0.3 um long, because at minimum length these drivers drew 1.9 uA more at ff and 125 C
.subckt inverter in out high low wn=1 wp=2
xn out in low low sky130_fd_pr__nfet_01v8 w={wn} l=0.3 ad={0.29 * wn} as={0.29 * wn} pd={2 * (wn + 0.29)} ps={2 * (wn + 0.29)}
xp out in high high sky130_fd_pr__pfet_01v8 w={wp} l=0.3 ad={0.29 * wp} as={0.29 * wp} pd={2 * (wp + 0.29)} ps={2 * (wp + 0.29)}
.ends inverter

* the plate follows the inverse of its input
* the last stage keeps the plate within 40 mV of its rail while a switch passes charge at tt and 10 uA
* each further 10 um of nfet, with its 20 um of pfet, added about 1.4 uA over both drivers
.subckt plate_driver in out high low
x1 in first high low inverter wn=1 wp=2
x2 first second high low inverter wn=2 wp=4
x3 second out high low inverter wn=10 wp=20
.ends plate_driver

.subckt shifter_driver in out high low
x1 in middle high low inverter wn=0.42 wp=0.84
x2 middle out high low inverter wn=1 wp=2
.ends shifter_driver

* supplies of the plate drivers, the shifter drivers and the core's deep n-well
vplates plates 0 {vdd}
vshifters shifters 0 {vdd}
vcore vdd 0 {vdd}

* ideal phases, because the phase generator is not built yet
* the plate drivers invert, and SPA and SPB are the inverse of P3 and P4, so those drivers take the complements
vp1 p1 0 pulse(0 {vdd} 0 {edge} {edge} {half - edge} {period})
vp2 p2 0 pulse({vdd} 0 0 {edge} {edge} {half - edge} {period})
vp3 p3 0 pulse(0 {vdd} {dead} {edge} {edge} {half - 2 * dead - edge} {period})
vp4 p4 0 pulse(0 {vdd} {half + dead} {edge} {edge} {half - 2 * dead - edge} {period})
bp1 p1b 0 v = vdd - v(p1)
bp2 p2b 0 v = vdd - v(p2)
bp3 p3b 0 v = vdd - v(p3)
bp4 p4b 0 v = vdd - v(p4)

xplate_a p1b ta plates 0 plate_driver
xplate_b p2b tb plates 0 plate_driver
xshifter_pa p3b spa shifters 0 shifter_driver
xshifter_pb p4b spb shifters 0 shifter_driver
xshifter_na p4 sna shifters 0 shifter_driver
xshifter_nb p3 snb shifters 0 shifter_driver

xdut vdd 0 vneg ta tb spa spb sna snb negpump_core
cout vneg 0 {cout}
iload 0 vneg {iload}

* near steady state at the end of p4, with every source and driver node at its t = 0 value
.ic v(vdd)={vdd} v(plates)={vdd} v(shifters)={vdd}
+ v(p1)=0 v(p2)={vdd} v(p3)=0 v(p4)=0 v(p1b)={vdd} v(p2b)=0 v(p3b)={vdd} v(p4b)={vdd}
+ v(xplate_a.first)=0 v(xplate_a.second)={vdd} v(xplate_b.first)={vdd} v(xplate_b.second)=0
+ v(xshifter_pa.middle)=0 v(xshifter_pb.middle)=0 v(xshifter_na.middle)={vdd} v(xshifter_nb.middle)={vdd}
+ v(ta)=0 v(tb)={vdd} v(spa)={vdd} v(spb)={vdd} v(sna)=0 v(snb)=0
+ v(vneg)={start} v(xdut.na)={start} v(xdut.nb)=0 v(xdut.gpa)=0 v(xdut.gpb)=0 v(xdut.gna)={start} v(xdut.gnb)={start}

.control
set num_threads=1
tran 0.1n $&stop uic

* supply currents in uA over whole periods
let plates_ua = -1e6 * i(vplates)
let shifters_ua = -1e6 * i(vshifters)
let core_ua = -1e6 * i(vcore)
let total = plates_ua + shifters_ua + core_ua
meas tran vneg_mean_v avg v(vneg) from=$&from to=$&to
meas tran vneg_from_v find v(vneg) at=$&from
meas tran vneg_to_v find v(vneg) at=$&to
meas tran vneg_peak_v max v(vneg) from=$&from to=$&to
meas tran vneg_ripple_v pp v(vneg) from=$&from to=$&to
meas tran idd_plates_ua avg plates_ua from=$&from to=$&to
meas tran idd_shifters_ua avg shifters_ua from=$&from to=$&to
meas tran idd_core_ua avg core_ua from=$&from to=$&to
meas tran idd_total_ua avg total from=$&from to=$&to

* efficiency as the mean of |VNEG| times the load over the input power
let output = 100 * load * abs(v(vneg)) / (supply * idd_total_ua * 1e-6)
meas tran efficiency_pct avg output from=$&from to=$&to

* edges of TA, and its droop while a switch passes charge, in the last period
let low = 0.1 * supply
let high = 0.9 * supply
let middle = last + cycle / 2
let high_from = last + gap
let low_from = middle + gap
let sag = supply - v(ta)
meas tran ta_rise_s trig v(ta) val=$&low rise=1 td=$&last targ v(ta) val=$&high rise=1 td=$&last
meas tran ta_fall_s trig v(ta) val=$&high fall=1 td=$&middle targ v(ta) val=$&low fall=1 td=$&middle
meas tran ta_high_sag_v max sag from=$&high_from to=$&middle
meas tran ta_low_rise_v max v(ta) from=$&low_from to=$&to
.endc
.end
