* plate driver switching 18 pF at the corner clock, VNEG held
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../benches/study/softstart/tracker3a/tracker3a.spice
.temp 27

.param vdd = 1.8
.param vneg = 0
.param clock = 3.5meg
.param period = {1 / clock}
.param edge = 1n
.param periods = 12
.csparam finish = {periods * period}

vdd vdd 0 {vdd}
vsupply vdd_tracker vdd 0
vvneg vneg 0 {vneg}
xtracker vdd_tracker 0 vneg vsr hold tracker

* the first half period leaves the plate at VDD
vin in 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
xdriver vdd 0 vsr hold in plate plate_driver
cplate plate 0 18p

.options klu

.control
set num_threads=1
tran 1n $&finish
write ripple.raw
.endc
.end
