* delay step of negpump_phases held at its switching point, limited currents and node capacitance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include negpump_phases.spice
.temp 27

.param vdd = 1.8
.param period = 286n

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
xbias vbp vbn vdd 0 phases_bias

* slow stage pulling down and pulling up, its output held at VDD / 2
vfall fall 0 {vdd / 2}
xfall high fall vbp vbn vdd 0 phases_limited_inverter w=0.42 l=1
vrise rise 0 {vdd / 2}
xrise 0 rise vbp vbn vdd 0 phases_limited_inverter w=0.42 l=1

* square stage likewise
vsquare_fall square_fall 0 {vdd / 2}
xsquare_fall high square_fall vbp vbn vdd 0 phases_limited_inverter w=0.84 l=0.5
vsquare_rise square_rise 0 {vdd / 2}
xsquare_rise 0 square_rise vbp vbn vdd 0 phases_limited_inverter w=0.84 l=0.5

* loads of a slow node at VDD / 2, the gate capacitor and the square stage
xload 0 fall 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnext fall next vbp vbn vdd 0 phases_limited_inverter w=0.84 l=0.5

.control
set num_threads=1
op
echo "RESULT bias_a $&@m.xbias.xnd.msky130_fd_pr__nfet_01v8[id]"
echo "RESULT slow_fall_a $&vfall#branch"
echo "RESULT slow_rise_a $&vrise#branch"
echo "RESULT square_fall_a $&vsquare_fall#branch"
echo "RESULT square_rise_a $&vsquare_rise#branch"
echo "RESULT load_cgg $&@m.xload.msky130_fd_pr__nfet_01v8[cgg]"
echo "RESULT next_n_cgg $&@m.xnext.xns.msky130_fd_pr__nfet_01v8[cgg]"
echo "RESULT next_p_cgg $&@m.xnext.xps.msky130_fd_pr__pfet_01v8[cgg]"
echo "RESULT drain_n_capbd $&@m.xfall.xns.msky130_fd_pr__nfet_01v8[capbd]"
echo "RESULT drain_p_capbd $&@m.xfall.xps.msky130_fd_pr__pfet_01v8[capbd]"
echo "RESULT drain_n_cgd $&@m.xfall.xns.msky130_fd_pr__nfet_01v8[cgd]"
echo "RESULT drain_p_cgd $&@m.xfall.xps.msky130_fd_pr__pfet_01v8[cgd]"
.endc
.end
