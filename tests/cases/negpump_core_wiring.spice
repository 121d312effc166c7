* wiring capacitors of negpump_core, written by make wiring from build/extracted/negpump_core.spice
.subckt negpump_core VDD VSS VNEG TA TB SPA SPB SNA SNB
Cw0 SNA__label4xt0 SNB__label5xt0 1.4382e-16
Cw1 SNA__label4xt0 SPB__label3xt0 1.1492e-16
Cw2 SNA__label4xt0 VSS 1.19702e-15
Cw3 SNA__label4xt0 gna__a_6116_5895n9 6.04578e-16
Cw4 SNA__label4xt0 gna__a_6116_5895t2 1.81373e-15
Cw5 SNA__label4xt0 gnb__a_6348_5787n9 4.925e-19
Cw6 SNA__label4xt0 gnb__a_6348_5787t2 1.4775e-18
Cw7 SNA__label4xt0 gpb__a_2561_5477t2 2.23e-18
Cw8 SNB__label5xt0 VNEG__label6xn212 4.21e-17
Cw9 SNB__label5xt0 VNEG__label6xn372 4.21e-17
Cw10 SNB__label5xt0 VNEG__label6xn426 4.21e-17
Cw11 SNB__label5xt0 VNEG__label6xn88 4.21e-17
Cw12 SNB__label5xt0 VSS 1.13571e-15
Cw13 SNB__label5xt0 gna__a_6116_5895n9 4.925e-19
Cw14 SNB__label5xt0 gna__a_6116_5895t2 1.4775e-18
Cw15 SNB__label5xt0 gnb__a_6348_5787n9 6.04578e-16
Cw16 SNB__label5xt0 gnb__a_6348_5787t2 1.81373e-15
Cw17 SPA__label2xt0 SPB__label3xt0 3.108e-16
Cw18 SPA__label2xt0 TA__label0xt1 6.2325e-18
Cw19 SPA__label2xt0 TA__label0xt13 6.2325e-18
Cw20 SPA__label2xt0 TA__label0xt4 6.2325e-18
Cw21 SPA__label2xt0 TA__label0xt8 6.2325e-18
Cw22 SPA__label2xt0 VSS 4.88851e-15
Cw23 SPA__label2xt0 gpa__a_2329_5585t2 1.72339e-14
Cw24 SPA__label2xt0 gpb__a_2561_5477t2 3.749e-17
Cw25 SPB__label3xt0 VNEG__label6xn212 1.1615e-17
Cw26 SPB__label3xt0 VNEG__label6xn372 1.1615e-17
Cw27 SPB__label3xt0 VNEG__label6xn426 1.1615e-17
Cw28 SPB__label3xt0 VNEG__label6xn88 1.1615e-17
Cw29 SPB__label3xt0 VSS 4.55797e-15
Cw30 SPB__label3xt0 gna__a_6116_5895n9 9.695e-18
Cw31 SPB__label3xt0 gna__a_6116_5895t2 2.9085e-17
Cw32 SPB__label3xt0 gnb__a_6348_5787n9 4.385e-18
Cw33 SPB__label3xt0 gnb__a_6348_5787t2 1.3155e-17
Cw34 SPB__label3xt0 gpa__a_2329_5585t2 4.91e-18
Cw35 SPB__label3xt0 gpb__a_2561_5477t2 1.71841e-14
Cw36 TA__label0xt1 TB__label1xt0 4.9535e-15
Cw37 TA__label0xt1 VSS 5.87175e-14
Cw38 TA__label0xt1 gpa__a_2329_5585t2 1.61025e-17
Cw39 TA__label0xt1 gpb__a_2561_5477t2 2.6e-19
Cw40 TA__label0xt1 na__a_2389_5611n6 5.4055e-14
Cw41 TA__label0xt1 nb__a_2621_5611n8 7.36e-18
Cw42 TA__label0xt13 TB__label1xt2 4.9535e-15
Cw43 TA__label0xt13 VSS 5.87175e-14
Cw44 TA__label0xt13 gpa__a_2329_5585t2 1.61025e-17
Cw45 TA__label0xt13 gpb__a_2561_5477t2 2.6e-19
Cw46 TA__label0xt13 na__a_2389_5611t13 5.4055e-14
Cw47 TA__label0xt13 nb__a_2621_5611t13 7.36e-18
Cw48 TA__label0xt4 TB__label1xt4 4.9535e-15
Cw49 TA__label0xt4 VSS 5.87175e-14
Cw50 TA__label0xt4 gpa__a_2329_5585t2 1.61025e-17
Cw51 TA__label0xt4 gpb__a_2561_5477t2 2.6e-19
Cw52 TA__label0xt4 na__a_2389_5611t17 5.4055e-14
Cw53 TA__label0xt4 nb__a_2621_5611t17 7.36e-18
Cw54 TA__label0xt8 TB__label1xt6 4.9535e-15
Cw55 TA__label0xt8 VSS 5.87175e-14
Cw56 TA__label0xt8 gpa__a_2329_5585t2 1.61025e-17
Cw57 TA__label0xt8 gpb__a_2561_5477t2 2.6e-19
Cw58 TA__label0xt8 na__a_2389_5611t21 5.4055e-14
Cw59 TA__label0xt8 nb__a_2621_5611t21 7.36e-18
Cw60 TB__label1xt0 VSS 5.11975e-14
Cw61 TB__label1xt0 na__a_2389_5611n6 1.50175e-17
Cw62 TB__label1xt0 nb__a_2621_5611n8 5.3535e-14
Cw63 TB__label1xt2 VSS 5.11975e-14
Cw64 TB__label1xt2 na__a_2389_5611t13 1.50175e-17
Cw65 TB__label1xt2 nb__a_2621_5611t13 5.3535e-14
Cw66 TB__label1xt4 VSS 5.11975e-14
Cw67 TB__label1xt4 na__a_2389_5611t17 1.50175e-17
Cw68 TB__label1xt4 nb__a_2621_5611t17 5.3535e-14
Cw69 TB__label1xt6 VSS 5.11975e-14
Cw70 TB__label1xt6 na__a_2389_5611t21 1.50175e-17
Cw71 TB__label1xt6 nb__a_2621_5611t21 5.3535e-14
Cw72 VDD__label7xn196 VNEG__label6xn212 4.0777e-15
Cw73 VDD__label7xn196 VSS 6.08592e-15
Cw74 VDD__label7xn196 gna__a_6116_5895n9 1.39535e-16
Cw75 VDD__label7xn196 gnb__a_6348_5787n9 1.35213e-16
Cw76 VDD__label7xn196 gpa__a_2329_5585t2 1.845e-18
Cw77 VDD__label7xn196 gpb__a_2561_5477t2 5.5325e-18
Cw78 VDD__label7xn196 na__a_2389_5611n6 2.8305e-17
Cw79 VDD__label7xn196 nb__a_2621_5611n8 6.459e-17
Cw80 VDD__label7xn329 VNEG__label6xn372 4.0777e-15
Cw81 VDD__label7xn329 VSS 6.08592e-15
Cw82 VDD__label7xn329 gna__a_6116_5895t2 1.39535e-16
Cw83 VDD__label7xn329 gnb__a_6348_5787t2 1.35213e-16
Cw84 VDD__label7xn329 gpa__a_2329_5585t2 1.845e-18
Cw85 VDD__label7xn329 gpb__a_2561_5477t2 5.5325e-18
Cw86 VDD__label7xn329 na__a_2389_5611t13 2.8305e-17
Cw87 VDD__label7xn329 nb__a_2621_5611t13 6.459e-17
Cw88 VDD__label7xn448 VNEG__label6xn426 4.0777e-15
Cw89 VDD__label7xn448 VSS 6.08592e-15
Cw90 VDD__label7xn448 gna__a_6116_5895t2 1.39535e-16
Cw91 VDD__label7xn448 gnb__a_6348_5787t2 1.35213e-16
Cw92 VDD__label7xn448 gpa__a_2329_5585t2 1.845e-18
Cw93 VDD__label7xn448 gpb__a_2561_5477t2 5.5325e-18
Cw94 VDD__label7xn448 na__a_2389_5611t17 2.8305e-17
Cw95 VDD__label7xn448 nb__a_2621_5611t17 6.459e-17
Cw96 VDD__label7xn565 VNEG__label6xn88 4.0777e-15
Cw97 VDD__label7xn565 VSS 6.08592e-15
Cw98 VDD__label7xn565 gna__a_6116_5895t2 1.39535e-16
Cw99 VDD__label7xn565 gnb__a_6348_5787t2 1.35213e-16
Cw100 VDD__label7xn565 gpa__a_2329_5585t2 1.845e-18
Cw101 VDD__label7xn565 gpb__a_2561_5477t2 5.5325e-18
Cw102 VDD__label7xn565 na__a_2389_5611t21 2.8305e-17
Cw103 VDD__label7xn565 nb__a_2621_5611t21 6.459e-17
Cw104 VNEG__label6xn212 VSS 5.43518e-16
Cw105 VNEG__label6xn212 gna__a_6116_5895n9 8.97575e-16
Cw106 VNEG__label6xn212 gnb__a_6348_5787n9 6.79413e-16
Cw107 VNEG__label6xn212 gpb__a_2561_5477t2 5.4875e-18
Cw108 VNEG__label6xn212 na__a_2389_5611n6 4.24823e-16
Cw109 VNEG__label6xn212 nb__a_2621_5611n8 3.88243e-16
Cw110 VNEG__label6xn372 VSS 5.43518e-16
Cw111 VNEG__label6xn372 gna__a_6116_5895t2 8.97575e-16
Cw112 VNEG__label6xn372 gnb__a_6348_5787t2 6.79413e-16
Cw113 VNEG__label6xn372 gpb__a_2561_5477t2 5.4875e-18
Cw114 VNEG__label6xn372 na__a_2389_5611t13 4.24823e-16
Cw115 VNEG__label6xn372 nb__a_2621_5611t13 3.88243e-16
Cw116 VNEG__label6xn426 VSS 5.43518e-16
Cw117 VNEG__label6xn426 gna__a_6116_5895t2 8.97575e-16
Cw118 VNEG__label6xn426 gnb__a_6348_5787t2 6.79413e-16
Cw119 VNEG__label6xn426 gpb__a_2561_5477t2 5.4875e-18
Cw120 VNEG__label6xn426 na__a_2389_5611t17 4.24823e-16
Cw121 VNEG__label6xn426 nb__a_2621_5611t17 3.88243e-16
Cw122 VNEG__label6xn88 VSS 5.43518e-16
Cw123 VNEG__label6xn88 gna__a_6116_5895t2 8.97575e-16
Cw124 VNEG__label6xn88 gnb__a_6348_5787t2 6.79413e-16
Cw125 VNEG__label6xn88 gpb__a_2561_5477t2 5.4875e-18
Cw126 VNEG__label6xn88 na__a_2389_5611t21 4.24823e-16
Cw127 VNEG__label6xn88 nb__a_2621_5611t21 3.88243e-16
Cw128 VSS gna__a_6116_5895n9 7.38253e-16
Cw129 VSS gna__a_6116_5895t2 2.21476e-15
Cw130 VSS gnb__a_6348_5787n9 8.31553e-16
Cw131 VSS gnb__a_6348_5787t2 2.49466e-15
Cw132 VSS gpa__a_2329_5585t2 7.63167e-15
Cw133 VSS gpb__a_2561_5477t2 6.43798e-15
Cw134 VSS na__a_2389_5611n6 8.7048e-15
Cw135 VSS na__a_2389_5611t13 8.7048e-15
Cw136 VSS na__a_2389_5611t17 8.7048e-15
Cw137 VSS na__a_2389_5611t21 8.7048e-15
Cw138 VSS nb__a_2621_5611n8 1.2306e-14
Cw139 VSS nb__a_2621_5611t13 1.2306e-14
Cw140 VSS nb__a_2621_5611t17 1.2306e-14
Cw141 VSS nb__a_2621_5611t21 1.2306e-14
Cw142 gna__a_6116_5895n9 gnb__a_6348_5787n9 7.42278e-16
Cw143 gna__a_6116_5895n9 gpa__a_2329_5585t2 1.21675e-17
Cw144 gna__a_6116_5895n9 gpb__a_2561_5477t2 1.47043e-16
Cw145 gna__a_6116_5895n9 na__a_2389_5611n6 1.31585e-16
Cw146 gna__a_6116_5895n9 nb__a_2621_5611n8 3.1515e-17
Cw147 gna__a_6116_5895t2 gnb__a_6348_5787t2 2.22683e-15
Cw148 gna__a_6116_5895t2 gpa__a_2329_5585t2 3.65025e-17
Cw149 gna__a_6116_5895t2 gpb__a_2561_5477t2 4.41128e-16
Cw150 gna__a_6116_5895t2 na__a_2389_5611t13 1.31585e-16
Cw151 gna__a_6116_5895t2 na__a_2389_5611t17 1.31585e-16
Cw152 gna__a_6116_5895t2 na__a_2389_5611t21 1.31585e-16
Cw153 gna__a_6116_5895t2 nb__a_2621_5611t13 3.1515e-17
Cw154 gna__a_6116_5895t2 nb__a_2621_5611t17 3.1515e-17
Cw155 gna__a_6116_5895t2 nb__a_2621_5611t21 3.1515e-17
Cw156 gnb__a_6348_5787n9 gpb__a_2561_5477t2 9.9e-19
Cw157 gnb__a_6348_5787n9 na__a_2389_5611n6 1.10925e-17
Cw158 gnb__a_6348_5787n9 nb__a_2621_5611n8 7.037e-17
Cw159 gnb__a_6348_5787t2 gpb__a_2561_5477t2 2.97e-18
Cw160 gnb__a_6348_5787t2 na__a_2389_5611t13 1.10925e-17
Cw161 gnb__a_6348_5787t2 na__a_2389_5611t17 1.10925e-17
Cw162 gnb__a_6348_5787t2 na__a_2389_5611t21 1.10925e-17
Cw163 gnb__a_6348_5787t2 nb__a_2621_5611t13 7.037e-17
Cw164 gnb__a_6348_5787t2 nb__a_2621_5611t17 7.037e-17
Cw165 gnb__a_6348_5787t2 nb__a_2621_5611t21 7.037e-17
Cw166 gpa__a_2329_5585t2 gpb__a_2561_5477t2 2.72765e-15
Cw167 gpa__a_2329_5585t2 na__a_2389_5611n6 2.31935e-16
Cw168 gpa__a_2329_5585t2 na__a_2389_5611t13 2.31935e-16
Cw169 gpa__a_2329_5585t2 na__a_2389_5611t17 2.31935e-16
Cw170 gpa__a_2329_5585t2 na__a_2389_5611t21 2.31935e-16
Cw171 gpa__a_2329_5585t2 nb__a_2621_5611n8 3.293e-17
Cw172 gpa__a_2329_5585t2 nb__a_2621_5611t13 3.293e-17
Cw173 gpa__a_2329_5585t2 nb__a_2621_5611t17 3.293e-17
Cw174 gpa__a_2329_5585t2 nb__a_2621_5611t21 3.293e-17
Cw175 gpb__a_2561_5477t2 na__a_2389_5611n6 1.4815e-17
Cw176 gpb__a_2561_5477t2 na__a_2389_5611t13 1.4815e-17
Cw177 gpb__a_2561_5477t2 na__a_2389_5611t17 1.4815e-17
Cw178 gpb__a_2561_5477t2 na__a_2389_5611t21 1.4815e-17
Cw179 gpb__a_2561_5477t2 nb__a_2621_5611n8 1.60607e-16
Cw180 gpb__a_2561_5477t2 nb__a_2621_5611t13 1.60607e-16
Cw181 gpb__a_2561_5477t2 nb__a_2621_5611t17 1.60607e-16
Cw182 gpb__a_2561_5477t2 nb__a_2621_5611t21 1.60607e-16
Cw183 na__a_2389_5611n6 nb__a_2621_5611n8 4.10538e-16
Cw184 na__a_2389_5611t13 nb__a_2621_5611t13 4.10538e-16
Cw185 na__a_2389_5611t17 nb__a_2621_5611t17 4.10538e-16
Cw186 na__a_2389_5611t21 nb__a_2621_5611t21 4.10538e-16
.ends negpump_core
