* core disabled at a half-period boundary into the idle state, then enabled again with TA falling first
* law = 0 drives at VDD, law = 1 swings the plates and nfet shifter inputs from VSS to |VNEG| + offset,
* law = 2 lowers the plates from VDD by |VNEG| + offset, law = 3 lowers them by max(0, offset - VNEG),
* and laws 2 and 3 drive the shifter inputs at full swing; wait is the idle time in periods
.lib "@MODELS@" ff
.include "@ROOT@/cells/negpump_core.spice"
.temp -40

.param vdd = 1.95
.param law = 0
.param offset = 0.25
.param wait = 10
.param period = 286n
.param dead = 10n
.param edge = 1n
.param half = {period / 2}
.param t_dis = {8 * period - 5n}
.param t_en = {(8 + wait) * period + half}
.csparam t_stop = {t_en + 4u}

* ideal sources on purpose, because the drivers and phase generator are not built yet
vdd vdd 0 {vdd}
vclock clock 0 pulse(0 1 0 {edge} {edge} {half - edge} {period})
vp3 p3 0 pulse(0 1 {dead} {edge} {edge} {half - 2 * dead - edge} {period})
vp4 p4 0 pulse(0 1 {half + dead} {edge} {edge} {half - 2 * dead - edge} {period})
* ena gates the TA and P4 side and rises with the falling clock, enb gates the TB and P3 side a quarter period later
vena ena 0 pwl(0 1 {t_dis} 1 {t_dis + edge} 0 {t_en} 0 {t_en + edge} 1)
venb enb 0 pwl(0 1 {t_dis} 1 {t_dis + edge} 0 {t_en + period / 4} 0 {t_en + period / 4 + edge} 1)
vmark_dis mark_dis 0 {t_dis}
vmark_en mark_en 0 {t_en}

* parameters are compared through abs() here, because a B-source may read 3 as 3 + 4e-16
bamp amp 0 v = abs(law - 0) < 0.5 ? vdd : abs(law - 3) < 0.5 ? min(vdd, max(0, offset - v(vneg))) : min(vdd, abs(v(vneg)) + offset)
bgate gate 0 v = abs(law - 1) < 0.5 ? v(amp) : vdd
bta ta 0 v = law >= 2 ? vdd - v(ena) * (1 - v(clock)) * v(amp) : (1 - v(ena)) * vdd + v(ena) * v(clock) * v(amp)
btb tb 0 v = law >= 2 ? vdd - v(enb) * v(clock) * v(amp) : (1 - v(enb)) * vdd + v(enb) * (1 - v(clock)) * v(amp)
bsnb snb 0 v = v(gate) * v(enb) * v(p3)
bspa spa 0 v = vdd * (1 - v(enb) * v(p3))
bsna sna 0 v = v(gate) * v(ena) * v(p4)
bspb spb 0 v = vdd * (1 - v(ena) * v(p4))

xdut vdd 0 vneg ta tb spa spb sna snb negpump_core
cout vneg 0 40p
rload vneg 0 190k

* near steady state at the end of p4, sources at their t = 0 values
.ic v(vdd)={vdd} v(ta)=0 v(tb)={vdd} v(spa)={vdd} v(spb)={vdd} v(sna)=0 v(snb)=0
+ v(vneg)=-1.9 v(xdut.na)=-1.9 v(xdut.nb)=0 v(xdut.gpa)=0 v(xdut.gpb)=0 v(xdut.gna)=-1.9 v(xdut.gnb)=-1.9

.control
set num_threads=1
tran 0.2n $&t_stop uic
let t_dis = v(mark_dis)[0]
let t_en = v(mark_en)[0]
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
let mna_gs = abs(v(xdut.gna) - v(vneg))
let mnb_gs = abs(v(xdut.gnb) - v(vneg))

* idle, from the disable to the enable
meas tran idle_pwell_na_v max pwell_na from=$&t_dis to=$&t_en
meas tran idle_pwell_nb_v max pwell_nb from=$&t_dis to=$&t_en
meas tran idle_drain_na_v max drain_na from=$&t_dis to=$&t_en
meas tran idle_drain_nb_v max drain_nb from=$&t_dis to=$&t_en
meas tran idle_clamp_gna_v max pwell_gna from=$&t_dis to=$&t_en
meas tran idle_clamp_gnb_v max pwell_gnb from=$&t_dis to=$&t_en
meas tran idle_clamp_gpa_v max drain_gpa from=$&t_dis to=$&t_en
meas tran idle_clamp_gpb_v max drain_gpb from=$&t_dis to=$&t_en

* after the enable
meas tran run_pwell_na_v max pwell_na from=$&t_en to=$&t_stop
meas tran run_pwell_nb_v max pwell_nb from=$&t_en to=$&t_stop
meas tran run_drain_na_v max drain_na from=$&t_en to=$&t_stop
meas tran run_drain_nb_v max drain_nb from=$&t_en to=$&t_stop
meas tran run_clamp_gna_v max pwell_gna from=$&t_en to=$&t_stop
meas tran run_clamp_gnb_v max pwell_gnb from=$&t_en to=$&t_stop
meas tran run_clamp_gpa_v max drain_gpa from=$&t_en to=$&t_stop
meas tran run_clamp_gpb_v max drain_gpb from=$&t_en to=$&t_stop
meas tran run_mpa_gd_v max mpa_gd from=$&t_en to=$&t_stop
meas tran run_mpb_gd_v max mpb_gd from=$&t_en to=$&t_stop
meas tran run_mna_gd_v max mna_gd from=$&t_en to=$&t_stop
meas tran run_mnb_gd_v max mnb_gd from=$&t_en to=$&t_stop
meas tran run_mna_gs_v max mna_gs from=$&t_en to=$&t_stop
meas tran run_mnb_gs_v max mnb_gs from=$&t_en to=$&t_stop

meas tran vneg_dis_v find v(vneg) at=$&t_dis
meas tran vneg_en_v find v(vneg) at=$&t_en
meas tran vneg_end_v find v(vneg) at=$&t_stop
.endc
.end
