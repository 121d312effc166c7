* wiring capacitors of negpump_core as drawn at commit 138dfe1 (rows A B B A B B A and B A A B A A B), the .subckt, C and .ends lines of its extraction by signoff extract
.subckt negpump_core VDD VSS VNEG TA TB SPA SPB SNA SNB
Cw0 SNA SNB 1.4382e-16
Cw1 SNA SPB 1.1492e-16
Cw2 SNA VSS 1.19702e-15
Cw3 SNA gna 2.41831e-15
Cw4 SNA gnb 1.97e-18
Cw5 SNA gpb 2.23e-18
Cw6 SNB VNEG 1.684e-16
Cw7 SNB VSS 1.13571e-15
Cw8 SNB gna 1.97e-18
Cw9 SNB gnb 2.41831e-15
Cw10 SPA SPB 3.108e-16
Cw11 SPA TA 2.493e-17
Cw12 SPA VSS 4.88851e-15
Cw13 SPA gpa 1.72339e-14
Cw14 SPA gpb 3.749e-17
Cw15 SPB VNEG 4.646e-17
Cw16 SPB VSS 4.55797e-15
Cw17 SPB gna 3.878e-17
Cw18 SPB gnb 1.754e-17
Cw19 SPB gpa 4.91e-18
Cw20 SPB gpb 1.71841e-14
Cw21 TA TB 1.7803e-13
Cw22 TA VSS 2.7841e-13
Cw23 TA gpa 6.441e-17
Cw24 TA gpb 1.04e-18
Cw25 TA na 1.08e-13
Cw26 TA nb 9.32909e-14
Cw27 TB VSS 2.8134e-13
Cw28 TB na 9.33123e-14
Cw29 TB nb 1.0914e-13
Cw30 VDD VNEG 1.63108e-14
Cw31 VDD VSS 2.43437e-14
Cw32 VDD gna 5.5814e-16
Cw33 VDD gnb 5.4085e-16
Cw34 VDD gpa 7.38e-18
Cw35 VDD gpb 2.213e-17
Cw36 VDD na 1.1322e-16
Cw37 VDD nb 2.5836e-16
Cw38 VNEG VSS 2.17407e-15
Cw39 VNEG gna 3.5903e-15
Cw40 VNEG gnb 2.71765e-15
Cw41 VNEG gpb 2.195e-17
Cw42 VNEG na 1.69929e-15
Cw43 VNEG nb 1.55297e-15
Cw44 VSS gna 2.95301e-15
Cw45 VSS gnb 3.32621e-15
Cw46 VSS gpa 7.63167e-15
Cw47 VSS gpb 6.43798e-15
Cw48 VSS na 5.12088e-14
Cw49 VSS nb 6.89498e-14
Cw50 gna gnb 2.96911e-15
Cw51 gna gpa 4.867e-17
Cw52 gna gpb 5.8817e-16
Cw53 gna na 5.2634e-16
Cw54 gna nb 1.2606e-16
Cw55 gnb gpb 3.96e-18
Cw56 gnb na 4.437e-17
Cw57 gnb nb 2.8148e-16
Cw58 gpa gpb 2.72765e-15
Cw59 gpa na 9.2774e-16
Cw60 gpa nb 1.3172e-16
Cw61 gpb na 5.926e-17
Cw62 gpb nb 6.4243e-16
Cw63 na nb 1.44717e-15
.ends negpump_core
