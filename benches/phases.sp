* negpump_phases and negpump_core clocked by negpump_osc, 40 pF and 10 uA on VNEG, enable from idle with VNEG at {vstart}
.param iload = 10u
.param cout = 40p
.param enable_at = 50n
.param stop = 6.5u
.csparam stop = {stop}
.csparam half = {stop / 2}

vosc vdd_osc 0 {vdd}
vphases vdd_phases 0 {vdd}
vplate vdd_plate 0 {vdd}
vcore vdd_core 0 {vdd}
ven en 0 pwl(0 0 {enable_at} 0 {enable_at + 1n} {vdd})
vrail vsr 0 0
vhold hold 0 {vdd}

xosc vdd_osc 0 en keep clk negpump_osc
xphases vdd_phases 0 clk en ta tb spa spb sna snb keep vsr hold vdd_plate negpump_phases
xcore vdd_core 0 vneg ta tb spa spb sna snb negpump_core
cout vneg 0 {cout}
iload 0 vneg {iload}

* idle start: power-on reset released, every register clear, VNEG at its starting level
.ic v(xphases.POR_HOLD)={vdd} v(vneg)={vstart}
+ v(xphases.SYNC1_MASTER)=0 v(xphases.SYNC1_SLAVE)={vdd} v(xphases.SYNC2_MASTER)=0 v(xphases.SYNC2_SLAVE)={vdd}
+ v(xphases.RUNA_MASTER)=0 v(xphases.RUNA_SLAVE)={vdd} v(xphases.RUNB_MASTER)=0 v(xphases.RUNB_SLAVE)={vdd}

.options klu
.control
set num_threads=1
tran 1n $&stop 0 0.5n
let phases_ua = -1e6 * i(vphases)
let osc_ua = -1e6 * i(vosc)
let plate_ua = -1e6 * i(vplate)
meas tran idd_phases_ua avg phases_ua from=$&half to=$&stop
meas tran idd_osc_ua avg osc_ua from=$&half to=$&stop
meas tran idd_plate_ua avg plate_ua from=$&half to=$&stop
meas tran vneg_end_v find v(vneg) at=$&stop
wrdata waves.txt v(clk) v(ta) v(tb) v(xcore.na) v(xcore.nb) v(xcore.gpa) v(xcore.gpb) v(xcore.gna) v(xcore.gnb) v(vneg)
quit
.endc
.end
