* -1x cross-coupled pump with ideal switches, the run that kulpumpsizer.model.branch is held to
.param freq = 3.5meg
.param vdd = 1.8
.param load = 10u
.param cap = 25p
.param cout = 40p
.param r_charge = 2k
.param r_transfer = 5k
.param edge = 100p
.param period = {1 / freq}
.param half = {period / 2}

* dead is the whole time a capacitor has both switches off in each half period, split evenly about its plate edge
.param dead = 2n
.param on = {half - dead}

* measure 10 periods after the settle
.param settle = 20u
.param stop = {settle + 10 * period}

* plates
vta ta 0 pulse(0 {vdd} 0 {edge} {edge} {half - edge} {period})
vtb tb 0 pulse({vdd} 0 0 {edge} {edge} {half - edge} {period})

* switch controls, each 10 ps edge centred on its threshold crossing
vca ca 0 pulse(0 1 {dead / 2 - 5p} 10p 10p {on - 10p} {period})
vxa xa 0 pulse(0 1 {half + dead / 2 - 5p} 10p 10p {on - 10p} {period})
vcb cb 0 pulse(0 1 {half + dead / 2 - 5p} 10p 10p {on - 10p} {period})
vxb xb 0 pulse(0 1 {dead / 2 - 5p} 10p 10p {on - 10p} {period})

* flying capacitors, charged to ground while the plate is high and discharged into vneg while it is low
c_a ta na {cap}
c_b tb nb {cap}
s_charge_a na 0 ca 0 charge
s_transfer_a na vneg xa 0 transfer
s_charge_b nb 0 cb 0 charge
s_transfer_b nb vneg xb 0 transfer
.model charge sw vt=0.5 vh=0 ron={r_charge} roff=1e12
.model transfer sw vt=0.5 vh=0 ron={r_transfer} roff=1e12

* output, with the load current flowing from ground into vneg
c_out vneg 0 {cout}
i_load 0 vneg {load}

* start from the slow-switching level -vdd + load / (2 freq cap), with c_b just charged
.param start = {-vdd + load / (2 * freq * cap)}
.ic v(vneg)={start} v(na)={start} v(nb)=0 v(tb)={vdd}

.csparam vdd = {vdd}
.csparam load = {load}
.csparam cap = {cap}
.csparam cout = {cout}
.csparam r_charge = {r_charge}
.csparam r_transfer = {r_transfer}
.csparam dead = {dead}
.csparam freq = {freq}
.csparam settle = {settle}
.csparam stop = {stop}
.csparam step = {period / 400}

.control
set num_threads=1
tran $&step $&stop 0 $&step uic
meas tran peak max v(vneg) from=$&settle to=$&stop
meas tran mean avg v(vneg) from=$&settle to=$&stop
meas tran ripple pp v(vneg) from=$&settle to=$&stop
echo "parameters $&vdd,$&load,$&cap,$&cout,$&r_charge,$&r_transfer,$&dead,$&freq"
.endc
.end
