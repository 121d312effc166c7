* offset of the body-effect reference, plain stack against its copy hung from VNEG
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param vdd = 1.8
.param vneg = -1.0

vdd vdd 0 {vdd}
vneg vneg 0 {vneg}

* plain stack, nfet on top so both devices carry body bias
xref_top vdd vdd high 0 sky130_fd_pr__nfet_01v8 w=4 l=1
xref_p mirror 0 high vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
xref_mirror mirror mirror 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1

* copy of the reference current, ideal for the probe
xcopy copy mirror 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
vsense vdd copy 0
vfeed_supply feed_supply 0 3
ffeed feed_supply vsr vsense 1

* the stack hung from VNEG, pfet in an n-well on VSR and nfet in the p-well on VNEG
xsense_p gate gate vsr vsr sky130_fd_pr__pfet_01v8 w=0.42 l=8
xsense_n gate gate vneg vneg sky130_fd_pr__nfet_01v8 w=0.5 l=1

.control
set num_threads=1
op
let offset = vdd - (v(vsr) - v(vneg))
let reference_current = i(vsense)
print offset v(high) reference_current
.endc
.end
