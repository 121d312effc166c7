* wiring capacitors of negpump_core, written by make wiring from build/extracted/negpump_core.spice
.subckt negpump_core VDD VSS VNEG TA TB SPA SPB SNA SNB
Cw0 SNA__label4xt0 SNB__label5xt0 1.1819e-16
Cw1 SNA__label4xt0 SPB__label3xt0 3.78e-17
Cw2 SNA__label4xt0 VNEG__label6xn202 1.13225e-17
Cw3 SNA__label4xt0 VNEG__label6xn323 1.13225e-17
Cw4 SNA__label4xt0 VNEG__label6xn362 1.13225e-17
Cw5 SNA__label4xt0 VNEG__label6xn72 1.13225e-17
Cw6 SNA__label4xt0 VSS 8.2864e-16
Cw7 SNA__label4xt0 gna__a_5652_4595n3 3.20125e-16
Cw8 SNA__label4xt0 gna__a_5652_4595t2 9.60375e-16
Cw9 SNA__label4xt0 gnb__a_5884_4487n1 3.325e-19
Cw10 SNA__label4xt0 gnb__a_5884_4487t2 9.975e-19
Cw11 SNB__label5xt0 VNEG__label6xn202 4.6975e-17
Cw12 SNB__label5xt0 VNEG__label6xn323 4.6975e-17
Cw13 SNB__label5xt0 VNEG__label6xn362 4.6975e-17
Cw14 SNB__label5xt0 VNEG__label6xn72 4.6975e-17
Cw15 SNB__label5xt0 VSS 7.1856e-16
Cw16 SNB__label5xt0 gna__a_5652_4595n3 3.775e-19
Cw17 SNB__label5xt0 gna__a_5652_4595t2 1.1325e-18
Cw18 SNB__label5xt0 gnb__a_5884_4487n1 3.20512e-16
Cw19 SNB__label5xt0 gnb__a_5884_4487t2 9.61537e-16
Cw20 SPA__label2xt0 SPB__label3xt0 1.6933e-16
Cw21 SPA__label2xt0 TA__label0xt0 3.395e-18
Cw22 SPA__label2xt0 TA__label0xt3 3.395e-18
Cw23 SPA__label2xt0 TA__label0xt6 3.395e-18
Cw24 SPA__label2xt0 TA__label0xt8 3.395e-18
Cw25 SPA__label2xt0 VSS 2.14745e-15
Cw26 SPA__label2xt0 gpa__a_2329_4285n4 1.2994e-15
Cw27 SPA__label2xt0 gpa__a_2329_4285t2 3.8982e-15
Cw28 SPA__label2xt0 gpb__a_2561_4177t2 2.793e-17
Cw29 SPB__label3xt0 VSS 2.04216e-15
Cw30 SPB__label3xt0 gna__a_5652_4595n3 2.43e-18
Cw31 SPB__label3xt0 gna__a_5652_4595t2 7.29e-18
Cw32 SPB__label3xt0 gpa__a_2329_4285n4 6.6e-19
Cw33 SPB__label3xt0 gpa__a_2329_4285t2 1.98e-18
Cw34 SPB__label3xt0 gpb__a_2561_4177t2 5.16466e-15
Cw35 TA__label0xt0 TB__label1xt0 3.54203e-15
Cw36 TA__label0xt0 VSS 4.48e-14
Cw37 TA__label0xt0 gpa__a_2329_4285n4 1.23025e-17
Cw38 TA__label0xt0 gpb__a_2561_4177t2 2.6e-19
Cw39 TA__label0xt0 na__a_2389_4311n8 3.95175e-14
Cw40 TA__label0xt0 nb__a_2621_4311n7 7.505e-18
Cw41 TA__label0xt3 TB__label1xt1 3.54203e-15
Cw42 TA__label0xt3 VSS 4.48e-14
Cw43 TA__label0xt3 gpa__a_2329_4285t2 1.23025e-17
Cw44 TA__label0xt3 gpb__a_2561_4177t2 2.6e-19
Cw45 TA__label0xt3 na__a_2389_4311t12 3.95175e-14
Cw46 TA__label0xt3 nb__a_2621_4311t12 7.505e-18
Cw47 TA__label0xt6 TB__label1xt3 3.54203e-15
Cw48 TA__label0xt6 VSS 4.48e-14
Cw49 TA__label0xt6 gpa__a_2329_4285t2 1.23025e-17
Cw50 TA__label0xt6 gpb__a_2561_4177t2 2.6e-19
Cw51 TA__label0xt6 na__a_2389_4311t4 3.95175e-14
Cw52 TA__label0xt6 nb__a_2621_4311t4 7.505e-18
Cw53 TA__label0xt8 TB__label1xt4 3.54203e-15
Cw54 TA__label0xt8 VSS 4.48e-14
Cw55 TA__label0xt8 gpa__a_2329_4285t2 1.23025e-17
Cw56 TA__label0xt8 gpb__a_2561_4177t2 2.6e-19
Cw57 TA__label0xt8 na__a_2389_4311t7 3.95175e-14
Cw58 TA__label0xt8 nb__a_2621_4311t7 7.505e-18
Cw59 TB__label1xt0 VSS 3.9005e-14
Cw60 TB__label1xt0 na__a_2389_4311n8 1.50175e-17
Cw61 TB__label1xt0 nb__a_2621_4311n7 3.89975e-14
Cw62 TB__label1xt1 VSS 3.9005e-14
Cw63 TB__label1xt1 na__a_2389_4311t12 1.50175e-17
Cw64 TB__label1xt1 nb__a_2621_4311t12 3.89975e-14
Cw65 TB__label1xt3 VSS 3.9005e-14
Cw66 TB__label1xt3 na__a_2389_4311t4 1.50175e-17
Cw67 TB__label1xt3 nb__a_2621_4311t4 3.89975e-14
Cw68 TB__label1xt4 VSS 3.9005e-14
Cw69 TB__label1xt4 na__a_2389_4311t7 1.50175e-17
Cw70 TB__label1xt4 nb__a_2621_4311t7 3.89975e-14
Cw71 VDD__label7xn198 VNEG__label6xn202 3.32053e-15
Cw72 VDD__label7xn198 VSS 5.18673e-15
Cw73 VDD__label7xn198 gna__a_5652_4595n3 1.55615e-16
Cw74 VDD__label7xn198 gnb__a_5884_4487n1 1.3056e-16
Cw75 VDD__label7xn198 gpa__a_2329_4285n4 1.845e-18
Cw76 VDD__label7xn198 gpb__a_2561_4177t2 5.5775e-18
Cw77 VDD__label7xn198 na__a_2389_4311n8 2.82225e-17
Cw78 VDD__label7xn198 nb__a_2621_4311n7 5.9415e-17
Cw79 VDD__label7xn304 VNEG__label6xn323 3.32053e-15
Cw80 VDD__label7xn304 VSS 5.18673e-15
Cw81 VDD__label7xn304 gna__a_5652_4595t2 1.55615e-16
Cw82 VDD__label7xn304 gnb__a_5884_4487t2 1.3056e-16
Cw83 VDD__label7xn304 gpa__a_2329_4285t2 1.845e-18
Cw84 VDD__label7xn304 gpb__a_2561_4177t2 5.5775e-18
Cw85 VDD__label7xn304 na__a_2389_4311t12 2.82225e-17
Cw86 VDD__label7xn304 nb__a_2621_4311t12 5.9415e-17
Cw87 VDD__label7xn409 VNEG__label6xn362 3.32053e-15
Cw88 VDD__label7xn409 VSS 5.18673e-15
Cw89 VDD__label7xn409 gna__a_5652_4595t2 1.55615e-16
Cw90 VDD__label7xn409 gnb__a_5884_4487t2 1.3056e-16
Cw91 VDD__label7xn409 gpa__a_2329_4285t2 1.845e-18
Cw92 VDD__label7xn409 gpb__a_2561_4177t2 5.5775e-18
Cw93 VDD__label7xn409 na__a_2389_4311t4 2.82225e-17
Cw94 VDD__label7xn409 nb__a_2621_4311t4 5.9415e-17
Cw95 VDD__label7xn514 VNEG__label6xn72 3.32053e-15
Cw96 VDD__label7xn514 VSS 5.18673e-15
Cw97 VDD__label7xn514 gna__a_5652_4595t2 1.55615e-16
Cw98 VDD__label7xn514 gnb__a_5884_4487t2 1.3056e-16
Cw99 VDD__label7xn514 gpa__a_2329_4285t2 1.845e-18
Cw100 VDD__label7xn514 gpb__a_2561_4177t2 5.5775e-18
Cw101 VDD__label7xn514 na__a_2389_4311t7 2.82225e-17
Cw102 VDD__label7xn514 nb__a_2621_4311t7 5.9415e-17
Cw103 VNEG__label6xn202 VSS 3.72783e-16
Cw104 VNEG__label6xn202 gna__a_5652_4595n3 6.87778e-16
Cw105 VNEG__label6xn202 gnb__a_5884_4487n1 5.37755e-16
Cw106 VNEG__label6xn202 gpb__a_2561_4177t2 3.475e-19
Cw107 VNEG__label6xn202 na__a_2389_4311n8 2.0474e-16
Cw108 VNEG__label6xn202 nb__a_2621_4311n7 2.30398e-16
Cw109 VNEG__label6xn323 VSS 3.72783e-16
Cw110 VNEG__label6xn323 gna__a_5652_4595t2 6.87778e-16
Cw111 VNEG__label6xn323 gnb__a_5884_4487t2 5.37755e-16
Cw112 VNEG__label6xn323 gpb__a_2561_4177t2 3.475e-19
Cw113 VNEG__label6xn323 na__a_2389_4311t12 2.0474e-16
Cw114 VNEG__label6xn323 nb__a_2621_4311t12 2.30398e-16
Cw115 VNEG__label6xn362 VSS 3.72783e-16
Cw116 VNEG__label6xn362 gna__a_5652_4595t2 6.87778e-16
Cw117 VNEG__label6xn362 gnb__a_5884_4487t2 5.37755e-16
Cw118 VNEG__label6xn362 gpb__a_2561_4177t2 3.475e-19
Cw119 VNEG__label6xn362 na__a_2389_4311t4 2.0474e-16
Cw120 VNEG__label6xn362 nb__a_2621_4311t4 2.30398e-16
Cw121 VNEG__label6xn72 VSS 3.72783e-16
Cw122 VNEG__label6xn72 gna__a_5652_4595t2 6.87778e-16
Cw123 VNEG__label6xn72 gnb__a_5884_4487t2 5.37755e-16
Cw124 VNEG__label6xn72 gpb__a_2561_4177t2 3.475e-19
Cw125 VNEG__label6xn72 na__a_2389_4311t7 2.0474e-16
Cw126 VNEG__label6xn72 nb__a_2621_4311t7 2.30398e-16
Cw127 VSS gna__a_5652_4595n3 5.93055e-16
Cw128 VSS gna__a_5652_4595t2 1.77917e-15
Cw129 VSS gnb__a_5884_4487n1 5.93663e-16
Cw130 VSS gnb__a_5884_4487t2 1.78099e-15
Cw131 VSS gpa__a_2329_4285n4 1.39778e-15
Cw132 VSS gpa__a_2329_4285t2 4.19335e-15
Cw133 VSS gpb__a_2561_4177t2 4.77833e-15
Cw134 VSS na__a_2389_4311n8 7.275e-15
Cw135 VSS na__a_2389_4311t12 7.275e-15
Cw136 VSS na__a_2389_4311t4 7.275e-15
Cw137 VSS na__a_2389_4311t7 7.275e-15
Cw138 VSS nb__a_2621_4311n7 9.58275e-15
Cw139 VSS nb__a_2621_4311t12 9.58275e-15
Cw140 VSS nb__a_2621_4311t4 9.58275e-15
Cw141 VSS nb__a_2621_4311t7 9.58275e-15
Cw142 gna__a_5652_4595n3 gnb__a_5884_4487n1 6.33623e-16
Cw143 gna__a_5652_4595n3 gpa__a_2329_4285n4 1.21675e-17
Cw144 gna__a_5652_4595n3 gpb__a_2561_4177t2 1.0935e-17
Cw145 gna__a_5652_4595n3 na__a_2389_4311n8 5.94075e-17
Cw146 gna__a_5652_4595n3 nb__a_2621_4311n7 8.255e-18
Cw147 gna__a_5652_4595t2 gnb__a_5884_4487t2 1.90087e-15
Cw148 gna__a_5652_4595t2 gpa__a_2329_4285t2 3.65025e-17
Cw149 gna__a_5652_4595t2 gpb__a_2561_4177t2 3.2805e-17
Cw150 gna__a_5652_4595t2 na__a_2389_4311t12 5.94075e-17
Cw151 gna__a_5652_4595t2 na__a_2389_4311t4 5.94075e-17
Cw152 gna__a_5652_4595t2 na__a_2389_4311t7 5.94075e-17
Cw153 gna__a_5652_4595t2 nb__a_2621_4311t12 8.255e-18
Cw154 gna__a_5652_4595t2 nb__a_2621_4311t4 8.255e-18
Cw155 gna__a_5652_4595t2 nb__a_2621_4311t7 8.255e-18
Cw156 gnb__a_5884_4487n1 na__a_2389_4311n8 6.275e-19
Cw157 gnb__a_5884_4487n1 nb__a_2621_4311n7 3.8935e-17
Cw158 gnb__a_5884_4487t2 na__a_2389_4311t12 6.275e-19
Cw159 gnb__a_5884_4487t2 na__a_2389_4311t4 6.275e-19
Cw160 gnb__a_5884_4487t2 na__a_2389_4311t7 6.275e-19
Cw161 gnb__a_5884_4487t2 nb__a_2621_4311t12 3.8935e-17
Cw162 gnb__a_5884_4487t2 nb__a_2621_4311t4 3.8935e-17
Cw163 gnb__a_5884_4487t2 nb__a_2621_4311t7 3.8935e-17
Cw164 gpa__a_2329_4285n4 gpb__a_2561_4177t2 6.0473e-16
Cw165 gpa__a_2329_4285n4 na__a_2389_4311n8 1.1208e-16
Cw166 gpa__a_2329_4285n4 nb__a_2621_4311n7 7.5925e-18
Cw167 gpa__a_2329_4285t2 gpb__a_2561_4177t2 1.81419e-15
Cw168 gpa__a_2329_4285t2 na__a_2389_4311t12 1.1208e-16
Cw169 gpa__a_2329_4285t2 na__a_2389_4311t4 1.1208e-16
Cw170 gpa__a_2329_4285t2 na__a_2389_4311t7 1.1208e-16
Cw171 gpa__a_2329_4285t2 nb__a_2621_4311t12 7.5925e-18
Cw172 gpa__a_2329_4285t2 nb__a_2621_4311t4 7.5925e-18
Cw173 gpa__a_2329_4285t2 nb__a_2621_4311t7 7.5925e-18
Cw174 gpb__a_2561_4177t2 na__a_2389_4311n8 1.505e-18
Cw175 gpb__a_2561_4177t2 na__a_2389_4311t12 1.505e-18
Cw176 gpb__a_2561_4177t2 na__a_2389_4311t4 1.505e-18
Cw177 gpb__a_2561_4177t2 na__a_2389_4311t7 1.505e-18
Cw178 gpb__a_2561_4177t2 nb__a_2621_4311n7 8.279e-17
Cw179 gpb__a_2561_4177t2 nb__a_2621_4311t12 8.279e-17
Cw180 gpb__a_2561_4177t2 nb__a_2621_4311t4 8.279e-17
Cw181 gpb__a_2561_4177t2 nb__a_2621_4311t7 8.279e-17
Cw182 na__a_2389_4311n8 nb__a_2621_4311n7 4.12498e-16
Cw183 na__a_2389_4311t12 nb__a_2621_4311t12 4.12498e-16
Cw184 na__a_2389_4311t4 nb__a_2621_4311t4 4.12498e-16
Cw185 na__a_2389_4311t7 nb__a_2621_4311t7 4.12498e-16
.ends negpump_core
