* tracker3b static sweep of VNEG, no plate switching
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../benches/study/softstart/tracker3b/tracker3b.spice
.temp 27

.param vdd = 1.8
.param sweep_start = 0.1
.param sweep_end = {-vdd}
.csparam first = {sweep_start}
.csparam last = {sweep_end}

vsupply vdd 0 {vdd}
vneg vneg 0 0
xtracker vdd 0 vneg vsr hold tracker
xdriver vdd 0 vsr hold in plate plate_driver
vin in 0 0
cplate plate 0 18p

.options klu

.control
set num_threads=1
dc vneg $&first $&last -0.005
write static.raw
.endc
.end
