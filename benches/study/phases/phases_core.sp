* negpump_phases driving the core schematic from an ideal clock, enable from idle and disable
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../cells/negpump_core.spice
.include negpump_phases.spice
.temp 27

.param vdd = 1.8
.param period = 286n
.param start = 0
.param iload = 10u
.param cout = 40p
.param edge = 0.5n
.param enable_on = {2.3 * period}
.param enable_off = {20.6 * period}
.param stop = {25 * period}
.csparam stop = {stop}
.csparam from = {10 * period}
.csparam to = {18 * period}

vphases vdd_phases 0 {vdd}
vcore vdd_core 0 {vdd}
vclock clk 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
ven en 0 pwl(0 0 {enable_on} 0 {enable_on + edge} {vdd} {enable_off} {vdd} {enable_off + edge} 0)

xphases vdd_phases 0 clk en ta tb spa spb sna snb keep 0 negpump_phases
xdut vdd_core 0 vneg ta tb spa spb sna snb negpump_core
cout vneg 0 {cout}
iload 0 vneg {iload}

* a second copy of the logic on its own supply gives the current without the drivers
vlogic vdd_logic 0 {vdd}
vspare vdd_spare 0 {vdd}
xshadow clk en shadow_a shadow_b shadow_3 shadow_3n shadow_4 shadow_4n shadow_keep vdd_logic 0 phases_logic
xshadow_ta shadow_a shadow_ta vdd_spare 0 0 phases_plate_driver
xshadow_tb shadow_b shadow_tb vdd_spare 0 0 phases_plate_driver
xshadow_spa shadow_3n shadow_spa vdd_spare 0 phases_shifter_driver
xshadow_snb shadow_3 shadow_snb vdd_spare 0 phases_shifter_driver
xshadow_spb shadow_4n shadow_spb vdd_spare 0 phases_shifter_driver
xshadow_sna shadow_4 shadow_sna vdd_spare 0 phases_shifter_driver

* idle start, reset released and every register cleared
.ic v(xphases.xlogic.xreset.hold)={vdd} v(xshadow.xreset.hold)={vdd}
+ v(xphases.xlogic.xsync_1.master)=0 v(xphases.xlogic.xsync_1.slave)={vdd}
+ v(xphases.xlogic.xsync_2.master)=0 v(xphases.xlogic.xsync_2.slave)={vdd}
+ v(xphases.xlogic.xrun_a.master)=0 v(xphases.xlogic.xrun_a.slave)={vdd}
+ v(xphases.xlogic.xrun_b.master)=0 v(xphases.xlogic.xrun_b.slave)={vdd}
+ v(xshadow.xsync_1.master)=0 v(xshadow.xsync_1.slave)={vdd}
+ v(xshadow.xsync_2.master)=0 v(xshadow.xsync_2.slave)={vdd}
+ v(xshadow.xrun_a.master)=0 v(xshadow.xrun_a.slave)={vdd}
+ v(xshadow.xrun_b.master)=0 v(xshadow.xrun_b.slave)={vdd}
+ v(vneg)={start} v(xdut.na)=0 v(xdut.nb)=0 v(xdut.gpa)=0 v(xdut.gpb)=0 v(xdut.gna)={start} v(xdut.gnb)={start}

.control
set num_threads=1
tran 0.1n $&stop

* supply currents in uA over whole periods while running
let cell_ua = -1e6 * i(vphases)
let logic_ua = -1e6 * i(vlogic)
let core_ua = -1e6 * i(vcore)
meas tran idd_cell_ua avg cell_ua from=$&from to=$&to
meas tran idd_logic_ua avg logic_ua from=$&from to=$&to
meas tran idd_core_ua avg core_ua from=$&from to=$&to
meas tran vneg_to_v find v(vneg) at=$&to

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata waves.txt v(ta) v(tb) v(xdut.gpa) v(xdut.gpb) v(xdut.gna) v(xdut.gnb) v(xdut.na) v(xdut.nb) v(vneg)
wrdata ports.txt v(clk) v(en) v(keep) v(spa) v(spb) v(sna) v(snb) cell_ua logic_ua
.endc
.end
