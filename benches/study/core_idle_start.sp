* core start-up from the idle state (both plates at VDD, every switch off, VNEG at 0 V) against 10 uA
* law = 1 swings the plates from VSS to min(VDD, |VNEG| + offset) after enable, law = 2 lowers them
* from VDD by that amplitude, law = 3 lowers them by min(VDD, max(0, offset - VNEG)); the shifter
* inputs keep full swing, and the corner is set by the .lib section, .temp and vdd together
.lib "@MODELS@" ss
.include "@ROOT@/cells/negpump_core.spice"
.temp -40

.param vdd = 1.62
.param law = 1
.param offset = 0.25
.param cload = 40p
.param load = 10u
.param stop = 10u
.csparam t_stop = {stop}
.param period = 286n
.param dead = 10n
.param edge = 1n
.param half = {period / 2}
.param t_en = {half}

* ideal sources on purpose, because the drivers and phase generator are not built yet
vdd vdd 0 {vdd}
vclock clock 0 pulse(0 1 0 {edge} {edge} {half - edge} {period})
vp3 p3 0 pulse(0 1 {dead} {edge} {edge} {half - 2 * dead - edge} {period})
vp4 p4 0 pulse(0 1 {half + dead} {edge} {edge} {half - 2 * dead - edge} {period})
* ena rises with the falling clock so that TA falls first, enb follows late in that half-period
vena ena 0 pwl(0 0 {t_en} 0 {t_en + edge} 1)
venb enb 0 pwl(0 0 {t_en + half - 20n} 0 {t_en + half - 20n + edge} 1)

* parameters are compared through abs() here, because a B-source may read 3 as 3 + 4e-16
bamp amp 0 v = abs(law - 3) < 0.5 ? min(vdd, max(0, offset - v(vneg))) : min(vdd, abs(v(vneg)) + offset)
bta ta 0 v = law >= 2 ? vdd - v(ena) * (1 - v(clock)) * v(amp) : (1 - v(ena)) * vdd + v(ena) * v(clock) * v(amp)
btb tb 0 v = law >= 2 ? vdd - v(enb) * v(clock) * v(amp) : (1 - v(enb)) * vdd + v(enb) * (1 - v(clock)) * v(amp)
bsnb snb 0 v = vdd * v(enb) * v(p3)
bspa spa 0 v = vdd * (1 - v(enb) * v(p3))
bsna sna 0 v = vdd * v(ena) * v(p4)
bspb spb 0 v = vdd * (1 - v(ena) * v(p4))

xdut vdd 0 vneg ta tb spa spb sna snb negpump_core
cout vneg 0 {cload}
iload 0 vneg {load}

* idle state, sources at their t = 0 values
.ic v(vdd)={vdd} v(ta)={vdd} v(tb)={vdd} v(spa)={vdd} v(spb)={vdd} v(sna)=0 v(snb)=0
+ v(vneg)=0 v(xdut.na)=0 v(xdut.nb)=0 v(xdut.gpa)=0 v(xdut.gpb)=0 v(xdut.gna)=0 v(xdut.gnb)=0

.control
set num_threads=1
tran 0.2n $&t_stop uic
let pwell_na = v(vneg) - v(xdut.na)
let pwell_nb = v(vneg) - v(xdut.nb)
let drain_na = v(xdut.na)
let drain_nb = v(xdut.nb)
let pwell_gna = v(vneg) - v(xdut.gna)
let pwell_gnb = v(vneg) - v(xdut.gnb)
let drain_gpa = v(xdut.gpa)
let drain_gpb = v(xdut.gpb)
let mpa_gd = abs(v(xdut.gpa) - v(xdut.na))
let mpb_gd = abs(v(xdut.gpb) - v(xdut.nb))
let mna_gd = abs(v(xdut.gna) - v(xdut.na))
let mnb_gd = abs(v(xdut.gnb) - v(xdut.nb))
meas tran forward_pwell_na_v max pwell_na
meas tran forward_pwell_nb_v max pwell_nb
meas tran forward_drain_na_v max drain_na
meas tran forward_drain_nb_v max drain_nb
meas tran forward_clamp_gna_v max pwell_gna
meas tran forward_clamp_gnb_v max pwell_gnb
meas tran forward_clamp_gpa_v max drain_gpa
meas tran forward_clamp_gpb_v max drain_gpb
meas tran stress_mpa_gd_v max mpa_gd
meas tran stress_mpb_gd_v max mpb_gd
meas tran stress_mna_gd_v max mna_gd
meas tran stress_mnb_gd_v max mnb_gd
meas tran later_pwell_na_v max pwell_na from=1u
meas tran later_pwell_nb_v max pwell_nb from=1u
meas tran vneg_2u_v find v(vneg) at=2u
meas tran vneg_end_v find v(vneg) at=$&t_stop
let settled = 0.9 * vneg_end_v
if vneg_end_v < 0
  meas tran settle_time when v(vneg)=$&settled fall=1
else
  echo "settle_time = never"
end
.endc
.end
