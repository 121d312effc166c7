* negpump_phases: four-phase generator and drivers of the negpump core

.subckt phases_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phases_inverter

.subckt phases_nand a b out vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna out a stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phases_nand

.subckt phases_nor a b out vdd vss
xpa stack a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb out b stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phases_nor

* conducts while on is high and off is low
.subckt phases_transmission a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp a off b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phases_transmission

* master-slave register, takes d on the rising edge of clock, reset high clears q
* the master is cleared through a NAND on resetb, so q stays low when reset falls while clock is high
.subckt phases_register d clock reset resetb q qb vdd vss
xclock_b clock clock_b vdd vss phases_inverter
xclock_i clock_b clock_i vdd vss phases_inverter

* master, open while clock is low
xmaster_in d master clock_b clock_i vdd vss phases_transmission
xmaster_nand master resetb master_b vdd vss phases_nand
xmaster_back master_b master_f vdd vss phases_inverter
xmaster_hold master_f master clock_i clock_b vdd vss phases_transmission

* slave, open while clock is high
xslave_in master_b slave clock_i clock_b vdd vss phases_transmission
xslave_nor slave reset q vdd vss phases_nor
xslave_back q qb vdd vss phases_inverter
xslave_hold qb slave clock_b clock_i vdd vss phases_transmission
.ends phases_register

* bias of the delay inverters, about 75 nA a branch at tt
.subckt phases_bias vbp vbn vdd vss
xs1 vdd vss s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 s1 vss s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 s2 vss s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4 s3 vss s4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5 s4 vss s5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6 s5 vss s6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7 s6 vss s7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8 s7 vss s8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs9 s8 vss vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnm vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phases_bias

* inverter whose pull-up and pull-down currents are set by vbp and vbn
.subckt phases_limited_inverter in out vbp vbn vdd vss w=0.42 l=1
xpl high vbp vdd vdd sky130_fd_pr__pfet_01v8 w={w} l={l} ad={0.29 * w} as={0.29 * w} pd={2 * (w + 0.29)} ps={2 * (w + 0.29)}
xps out in high vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns out in low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnl low vbn vss vss sky130_fd_pr__nfet_01v8 w={w} l={l} ad={0.29 * w} as={0.29 * w} pd={2 * (w + 0.29)} ps={2 * (w + 0.29)}
.ends phases_limited_inverter

* one delay step, a slow stage on a gate load and a stronger stage that squares its edge
.subckt phases_delay in out vbp vbn vdd vss
xslow in slow vbp vbn vdd vss phases_limited_inverter w=0.42 l=1
xload vss slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsquare slow out vbp vbn vdd vss phases_limited_inverter w=0.84 l=0.5
.ends phases_delay

* reset stays high until the hold node passes the sense inverter, and the feedback pfet then pulls hold to VDD
* hold is charged from the delay bias, so reset cannot fall before the delay steps have their currents
.subckt phases_power_on_reset reset resetb vbp vdd vss
xcharge hold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold vss hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_p reset hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_n reset hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfeedback hold reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout reset resetb vdd vss phases_inverter
.ends phases_power_on_reset

.subckt phases_driver_inverter in out vdd vss low wn=1 wp=2
xn out in low vss sky130_fd_pr__nfet_01v8 w={wn} l=0.3 ad={0.29 * wn} as={0.29 * wn} pd={2 * (wn + 0.29)} ps={2 * (wn + 0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.3 ad={0.29 * wp} as={0.29 * wp} pd={2 * (wp + 0.29)} ps={2 * (wp + 0.29)}
.ends phases_driver_inverter

* the plate follows the inverse of in, between VDD and the soft-start rail
.subckt phases_plate_driver in out vdd vss vsr
x1 in first vdd vss vss phases_driver_inverter wn=1 wp=2
x2 first second vdd vss vss phases_driver_inverter wn=2 wp=4
x3 second out vdd vss vsr phases_driver_inverter wn=10 wp=20
.ends phases_plate_driver

.subckt phases_shifter_driver in out vdd vss
x1 in middle vdd vss vss phases_driver_inverter wn=0.42 wp=0.84
x2 middle out vdd vss vss phases_driver_inverter wn=1 wp=2
.ends phases_shifter_driver

* logic of the generator, without the drivers
.subckt phases_logic clock en plate_a plate_b p3 p3_n p4 p4_n keep vdd vss
xreset reset resetb vbp vdd vss phases_power_on_reset
xbias vbp vbn vdd vss phases_bias

* clock phases
xclock_b clock clock_b vdd vss phases_inverter
xclock_i clock_b clock_i vdd vss phases_inverter

* enable synchroniser
xsync_1 en clock_i reset resetb sync_1 sync_1b vdd vss phases_register
xsync_2 sync_1 clock_i reset resetb enable enable_b vdd vss phases_register

* phase register
* run_a changes on the falling clock edge and run_b on the rising edge, each while its own gate input is low
xrun_a enable clock_b reset resetb run_a run_ab vdd vss phases_register
xrun_b run_a clock_i reset resetb run_b run_bb vdd vss phases_register
xhalf_an run_a clock_i half_a_n vdd vss phases_nand
xhalf_a half_a_n half_a vdd vss phases_inverter
xhalf_bn run_b clock_b half_b_n vdd vss phases_nand
xhalf_b half_b_n half_b vdd vss phases_inverter

* ring request
xkeep_1 sync_1 enable keep_1 vdd vss phases_nor
xkeep_2 run_a run_b keep_2 vdd vss phases_nor
xkeep keep_1 keep_2 keep vdd vss phases_nand

* phase delay buffers
xdelay_a1 half_a late_a vbp vbn vdd vss phases_delay
xdelay_a2 late_a later_a vbp vbn vdd vss phases_delay
xdelay_b1 half_b late_b vbp vbn vdd vss phases_delay
xdelay_b2 late_b later_b vbp vbn vdd vss phases_delay

* switch phases
xp4_n half_a later_a p4_n vdd vss phases_nand
xp4 p4_n p4 vdd vss phases_inverter
xp3_n half_b later_b p3_n vdd vss phases_nand
xp3 p3_n p3 vdd vss phases_inverter

* plate phases, both plates low during reset
xlate_an late_a late_an vdd vss phases_inverter
xplate_a late_an resetb plate_a vdd vss phases_nand
xlate_bn late_b late_bn vdd vss phases_inverter
xplate_b late_bn resetb plate_b vdd vss phases_nand
.ends phases_logic

.subckt negpump_phases VDD VSS CLK EN TA TB SPA SPB SNA SNB KEEP VSR
xlogic CLK EN plate_a plate_b p3 p3_n p4 p4_n KEEP VDD VSS phases_logic

* drivers
xdrive_ta plate_a TA VDD VSS VSR phases_plate_driver
xdrive_tb plate_b TB VDD VSS VSR phases_plate_driver
xdrive_spa p3_n SPA VDD VSS phases_shifter_driver
xdrive_snb p3 SNB VDD VSS phases_shifter_driver
xdrive_spb p4_n SPB VDD VSS phases_shifter_driver
xdrive_sna p4 SNA VDD VSS phases_shifter_driver
.ends negpump_phases
