* static sweep of VNEG, no plate switching
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../benches/study/softstart/tracker3a/tracker3a.spice
.temp 27

.param vdd = 1.8
.param sweep_start = 0.1
.param sweep_end = {-vdd}
.csparam first = {sweep_start}
.csparam last = {sweep_end}

vdd vdd 0 {vdd}
vsupply vdd_tracker vdd 0
vneg vneg 0 0
xtracker vdd_tracker 0 vneg vsr hold tracker

.options klu

.control
set num_threads=1
dc vneg $&first $&last -0.005
write static.raw
.endc
.end
