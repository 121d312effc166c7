* negpump_osc, negpump_phases and negpump_core on separate supplies, running from the start with VNEG near its level at {iload}
.param iload = 10u
.param cout = 40p
.param rout = 9k
.param vstart = {-vdd + iload * rout}
.param stop = {vdd < 1.7 ? 4u : 2.6u}
.csparam stop = {stop}

vosc vdd_osc 0 {vdd}
vlogic vdd_logic 0 {vdd}
vplate vdd_plate 0 {vdd}
vcore vdd_core 0 {vdd}
ven en 0 {vdd}
vstart start 0 pwl(0 0 20n 0 21n {vdd})
vrail vsr 0 0
vhold hold 0 {vdd}

* the ring starts from its enable as on its own bench, so KEEP of the phase generator, high
* from the start, is not fed back
xosc vdd_osc 0 start start clk negpump_osc
xphases vdd_logic 0 clk en ta tb spa spb sna snb keep vsr hold vdd_plate negpump_phases
xcore vdd_core 0 vneg ta tb spa spb sna snb negpump_core
cout vneg 0 {cout}
iload 0 vneg {iload}

* running start in a B half: power-on reset released, every register set, VNEG near its loaded
* level, MPA and MNB on at the shifters' levels, CA charged to VDD and CB on VNEG
.ic v(xphases.POR_HOLD)={vdd} v(vneg)={vstart}
+ v(xphases.SYNC1_MASTER)={vdd} v(xphases.SYNC1_SLAVE)=0 v(xphases.SYNC2_MASTER)={vdd} v(xphases.SYNC2_SLAVE)=0
+ v(xphases.RUNA_MASTER)={vdd} v(xphases.RUNA_SLAVE)=0 v(xphases.RUNB_MASTER)={vdd} v(xphases.RUNB_SLAVE)=0
+ v(xcore.na)=0 v(xcore.nb)={vstart} v(xcore.gpa)={-0.8 * vdd} v(xcore.gpb)=0
+ v(xcore.gna)={vstart} v(xcore.gnb)={vstart + 0.6 * vdd}

.options klu
.control
set num_threads=1
tran 1n $&stop 0 0.5n
wrdata supply.txt v(clk) v(vneg) i(vosc) i(vlogic) i(vplate) i(vcore)
quit
.endc
.end
