* negpump_phases and core through a VDD ramp from 0 V, power-on reset and idle current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../cells/negpump_core.spice
.include negpump_phases.spice
.temp 27

.param vdd = 1.8
.param period = 286n
.param ramp = 1u
.param en = 1
.param iload = 0
.param cout = 40p
.param edge = 0.5n
.param stop = {ramp + 8u}
.csparam stop = {stop}
.csparam idle_from = {ramp + 7u}

* the clock follows VDD, as the ring's buffer would, and EN is tied to VDD when en = 1
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vsquare square 0 pulse(0 1 {period / 2} {edge} {edge} {period / 2 - edge} {period})
bclock clk 0 v = v(vdd) * v(square) * {en}
benable en 0 v = v(vdd) * {en}

xphases vdd 0 clk en ta tb spa spb sna snb keep 0 negpump_phases
xdut vdd 0 vneg ta tb spa spb sna snb negpump_core
* no load by default, because a current into VNEG lifts it above VSS while the pump is idle
cout vneg 0 {cout}
iload 0 vneg {iload}

* a second copy of the logic on its own supply gives the current without the drivers and the core
vlogic vdd_logic 0 pwl(0 0 {ramp} {vdd})
xshadow clk en shadow_a shadow_b shadow_3 shadow_3n shadow_4 shadow_4n shadow_keep vdd_logic 0 phases_logic

.control
set num_threads=1
tran 0.5n $&stop uic

let total_ua = -1e6 * i(vsupply)
let logic_ua = -1e6 * i(vlogic)
let release = v(xphases.xlogic.resetb) - 0.5 * v(vdd)
meas tran release_s when release=0 rise=last
meas tran release_vdd_v find v(vdd) at=$&release_s
meas tran ta_before_v max v(ta) from=0 to=$&release_s
meas tran tb_before_v max v(tb) from=0 to=$&release_s
let settled = release_s + 300n
meas tran na_release_v max v(xdut.na) from=$&release_s to=$&settled
meas tran nb_release_v max v(xdut.nb) from=$&release_s to=$&settled
meas tran first_edge_s when v(ta)=0.9 fall=1 td=$&release_s
meas tran idle_total_ua avg total_ua from=$&idle_from to=$&stop
meas tran idle_logic_ua avg logic_ua from=$&idle_from to=$&stop

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ramp.txt v(vdd) v(xphases.xlogic.reset) v(xphases.xlogic.resetb) v(xphases.xlogic.xreset.hold) v(ta) v(tb) v(xdut.na) v(xdut.nb) v(keep) total_ua logic_ua
.endc
.end
