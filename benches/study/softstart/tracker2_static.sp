* static sweep of VNEG for the plate-rail tracker, no load on the rail
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../benches/study/softstart/tracker2.spice
.temp 27

.param vdd = 1.8
.param sweep_start = 0.1
.param sweep_end = {-vdd}
.csparam first = {sweep_start}
.csparam last = {sweep_end}

vsupply vdd 0 {vdd}
vneg vneg 0 0
xtracker vdd 0 vneg vsr hold tracker

.options klu

.control
set num_threads=1
dc vneg $&first $&last -0.005
write static.raw
.endc
.end
