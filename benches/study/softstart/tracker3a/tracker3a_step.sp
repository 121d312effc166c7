* VNEG from -VDD to 0 V in 3 ns, plate held at VDD
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../benches/study/softstart/tracker3a/tracker3a.spice
.temp 27

.param vdd = 1.8
.param start = {-vdd}
.param edge = 3n
.param t_step = 2u
.param t_stop = 3u
.csparam finish = {t_stop}

vdd vdd 0 {vdd}
vsupply vdd_tracker vdd 0
vneg vneg 0 pwl(0 {start} {t_step} {start} {t_step + edge} 0)
xtracker vdd_tracker 0 vneg vsr hold tracker

vin in 0 0
xdriver vdd 0 vsr hold in plate plate_driver
cplate plate 0 18p

.options klu

.control
set num_threads=1
tran 0.5n $&finish
write step.raw
.endc
.end
