* small extracted netlist for the parasitic reader
.subckt small TA TB VSS
X0 na TA sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 TA VSS 2.5e-13
Cw1 TA TB 1.0e-13
Cw2 ta vss 30f
Cw3 TB VSS
+ 0.12p
Cw4 na NA 5e-15
Cw5 TB na 2e-14
.ends small
