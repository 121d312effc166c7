* wiring capacitors of negpump_osc, written by make wiring from build/extracted/negpump_osc.spice
.subckt negpump_osc VDD VSS EN KEEP CLK
Cw0 CLK__label4xn0 VDD__label0xn2055 1.32893e-16
Cw1 CLK__label4xn0 VDD__label0xn2076 1.32893e-16
Cw2 CLK__label4xn0 VDD__label0xn2103 1.32893e-16
Cw3 CLK__label4xn0 VDD__label0xn662 1.32893e-16
Cw4 CLK__label4xn0 VSS 1.49018e-15
Cw5 CLK__label4xn0 b1__a_11034_3199n1 1.99125e-16
Cw6 CLK__label4xn0 b1__a_11034_3199n2 1.99125e-16
Cw7 CLK__label4xn0 b1__a_11034_3199n4 3.9825e-16
Cw8 CLK__label4xn0 b2__a_12474_3537n0 3.39203e-16
Cw9 CLK__label4xn0 b2__a_12474_3537n1 3.39203e-16
Cw10 CLK__label4xn0 b2__a_12474_3537n2 6.78405e-16
Cw11 CLK__label4xn0 eb2__a_14555_228t0 2.85e-18
Cw12 CLK__label4xn0 nb2__a_15076_228n0 3.033e-17
Cw13 CLK__label4xn0 pb2__a_11824_3199n0 1.04e-18
Cw14 CLK__label4xn0 run__a_1224_228n0 6.34975e-17
Cw15 CLK__label4xn0 run__a_1224_228n1 6.34975e-17
Cw16 CLK__label4xn0 run__a_1224_228n2 6.34975e-17
Cw17 CLK__label4xn0 run__a_1224_228n3 6.34975e-17
Cw18 CLK__label4xn0 vbn__a_1678_216n10 1.39668e-16
Cw19 CLK__label4xn0 vbn__a_1678_216n18 1.39668e-16
Cw20 CLK__label4xn0 vbn__a_1678_216n8 1.39668e-16
Cw21 CLK__label4xn0 vbn__a_1678_216t21 1.39668e-16
Cw22 EN__label2xn0 KEEP__label3xn0 3.4451e-16
Cw23 EN__label2xn0 VDD__label0xn2055 1.39768e-16
Cw24 EN__label2xn0 VDD__label0xn2076 1.39768e-16
Cw25 EN__label2xn0 VDD__label0xn2103 1.39768e-16
Cw26 EN__label2xn0 VDD__label0xn662 1.39768e-16
Cw27 EN__label2xn0 VSS 1.29187e-15
Cw28 EN__label2xn0 or1__a_436_3459t0 3.468e-16
Cw29 EN__label2xn0 run__a_1224_228n0 9.25e-19
Cw30 EN__label2xn0 run__a_1224_228n1 9.25e-19
Cw31 EN__label2xn0 run__a_1224_228n2 9.25e-19
Cw32 EN__label2xn0 run__a_1224_228n3 9.25e-19
Cw33 EN__label2xn0 runb__a_436_228n1 1.3253e-16
Cw34 EN__label2xn0 runb__a_436_228n4 1.3253e-16
Cw35 EN__label2xn0 runb__a_436_228n6 1.3253e-16
Cw36 EN__label2xn0 runb__a_436_228t3 1.3253e-16
Cw37 KEEP__label3xn0 VDD__label0xn2055 1.07925e-16
Cw38 KEEP__label3xn0 VDD__label0xn2076 1.07925e-16
Cw39 KEEP__label3xn0 VDD__label0xn2103 1.07925e-16
Cw40 KEEP__label3xn0 VDD__label0xn662 1.07925e-16
Cw41 KEEP__label3xn0 VSS 7.1493e-16
Cw42 KEEP__label3xn0 or1__a_436_3459t0 5.8883e-16
Cw43 KEEP__label3xn0 runb__a_436_228n1 4.71505e-16
Cw44 KEEP__label3xn0 runb__a_436_228n4 4.71505e-16
Cw45 KEEP__label3xn0 runb__a_436_228n6 4.71505e-16
Cw46 KEEP__label3xn0 runb__a_436_228t3 4.71505e-16
Cw47 VDD__label0xn2055 VSS 2.01246e-14
Cw48 VDD__label0xn2055 b1__a_11034_3199n1 2.642e-16
Cw49 VDD__label0xn2055 b2__a_12474_3537n0 4.19748e-16
Cw50 VDD__label0xn2055 e1__a_8028_228t0 7.85e-19
Cw51 VDD__label0xn2055 eb2__a_14555_228t0 1.2275e-18
Cw52 VDD__label0xn2055 kick__a_4848_228n0 1.89623e-16
Cw53 VDD__label0xn2055 ks1__a_8257_3459t0 2.52463e-16
Cw54 VDD__label0xn2055 n1__a_7238_242n0 1.44e-18
Cw55 VDD__label0xn2055 n2__a_10097_242n0 6.95e-19
Cw56 VDD__label0xn2055 n3__a_11675_242n0 1.1625e-18
Cw57 VDD__label0xn2055 nb1__a_12859_242n0 1.53e-18
Cw58 VDD__label0xn2055 nb2__a_15076_228n0 1.27e-18
Cw59 VDD__label0xn2055 or1__a_436_3459t0 2.5704e-16
Cw60 VDD__label0xn2055 pb2__a_11824_3199n0 3.17248e-16
Cw61 VDD__label0xn2055 r1__a_7495_242n1 1.30535e-16
Cw62 VDD__label0xn2055 r2__a_9846_3199n12 1.3371e-16
Cw63 VDD__label0xn2055 r3__a_8085_202n1 1.29085e-16
Cw64 VDD__label0xn2055 run__a_1224_228n0 4.69285e-16
Cw65 VDD__label0xn2055 runb__a_436_228n1 8.08538e-16
Cw66 VDD__label0xn2055 sense__a_4454_228n0 2.09783e-16
Cw67 VDD__label0xn2055 vbn__a_1678_216n10 9.26133e-16
Cw68 VDD__label0xn2055 vbp__a_1878_242n20 2.62515e-15
Cw69 VDD__label0xn2055 vr__a_3365_3537n12 4.83338e-16
Cw70 VDD__label0xn2076 VSS 2.01246e-14
Cw71 VDD__label0xn2076 b1__a_11034_3199n2 2.642e-16
Cw72 VDD__label0xn2076 b2__a_12474_3537n1 4.19748e-16
Cw73 VDD__label0xn2076 e1__a_8028_228t0 7.85e-19
Cw74 VDD__label0xn2076 eb2__a_14555_228t0 1.2275e-18
Cw75 VDD__label0xn2076 kick__a_4848_228n1 1.89623e-16
Cw76 VDD__label0xn2076 ks1__a_8257_3459t0 2.52463e-16
Cw77 VDD__label0xn2076 n1__a_7238_242n0 1.44e-18
Cw78 VDD__label0xn2076 n2__a_10097_242n0 6.95e-19
Cw79 VDD__label0xn2076 n3__a_11675_242n0 1.1625e-18
Cw80 VDD__label0xn2076 nb1__a_12859_242n0 1.53e-18
Cw81 VDD__label0xn2076 nb2__a_15076_228n0 1.27e-18
Cw82 VDD__label0xn2076 or1__a_436_3459t0 2.5704e-16
Cw83 VDD__label0xn2076 pb2__a_11824_3199n0 3.17248e-16
Cw84 VDD__label0xn2076 r1__a_7495_242n1 1.30535e-16
Cw85 VDD__label0xn2076 r2__a_9846_3199n12 1.3371e-16
Cw86 VDD__label0xn2076 r3__a_8085_202n1 1.29085e-16
Cw87 VDD__label0xn2076 run__a_1224_228n1 4.69285e-16
Cw88 VDD__label0xn2076 runb__a_436_228n4 8.08538e-16
Cw89 VDD__label0xn2076 sense__a_4454_228n1 2.09783e-16
Cw90 VDD__label0xn2076 vbn__a_1678_216n18 9.26133e-16
Cw91 VDD__label0xn2076 vbp__a_1878_242n25 2.62515e-15
Cw92 VDD__label0xn2076 vr__a_3365_3537n24 4.83338e-16
Cw93 VDD__label0xn2103 VSS 2.01246e-14
Cw94 VDD__label0xn2103 b1__a_11034_3199n4 2.642e-16
Cw95 VDD__label0xn2103 b2__a_12474_3537n2 4.19748e-16
Cw96 VDD__label0xn2103 e1__a_8028_228t0 7.85e-19
Cw97 VDD__label0xn2103 eb2__a_14555_228t0 1.2275e-18
Cw98 VDD__label0xn2103 kick__a_4848_228n2 1.89623e-16
Cw99 VDD__label0xn2103 ks1__a_8257_3459t0 2.52463e-16
Cw100 VDD__label0xn2103 n1__a_7238_242n0 1.44e-18
Cw101 VDD__label0xn2103 n2__a_10097_242n0 6.95e-19
Cw102 VDD__label0xn2103 n3__a_11675_242n0 1.1625e-18
Cw103 VDD__label0xn2103 nb1__a_12859_242n0 1.53e-18
Cw104 VDD__label0xn2103 nb2__a_15076_228n0 1.27e-18
Cw105 VDD__label0xn2103 or1__a_436_3459t0 2.5704e-16
Cw106 VDD__label0xn2103 pb2__a_11824_3199n0 3.17248e-16
Cw107 VDD__label0xn2103 r1__a_7495_242n13 1.30535e-16
Cw108 VDD__label0xn2103 r2__a_9846_3199n13 1.3371e-16
Cw109 VDD__label0xn2103 r3__a_8085_202n13 1.29085e-16
Cw110 VDD__label0xn2103 run__a_1224_228n2 4.69285e-16
Cw111 VDD__label0xn2103 runb__a_436_228n6 8.08538e-16
Cw112 VDD__label0xn2103 sense__a_4454_228n2 2.09783e-16
Cw113 VDD__label0xn2103 vbn__a_1678_216n8 9.26133e-16
Cw114 VDD__label0xn2103 vbp__a_1878_242t12 2.62515e-15
Cw115 VDD__label0xn2103 vr__a_3365_3537n24 4.83338e-16
Cw116 VDD__label0xn662 VSS 2.01246e-14
Cw117 VDD__label0xn662 b1__a_11034_3199n4 2.642e-16
Cw118 VDD__label0xn662 b2__a_12474_3537n2 4.19748e-16
Cw119 VDD__label0xn662 e1__a_8028_228t0 7.85e-19
Cw120 VDD__label0xn662 eb2__a_14555_228t0 1.2275e-18
Cw121 VDD__label0xn662 kick__a_4848_228n2 1.89623e-16
Cw122 VDD__label0xn662 ks1__a_8257_3459t0 2.52463e-16
Cw123 VDD__label0xn662 n1__a_7238_242n0 1.44e-18
Cw124 VDD__label0xn662 n2__a_10097_242n0 6.95e-19
Cw125 VDD__label0xn662 n3__a_11675_242n0 1.1625e-18
Cw126 VDD__label0xn662 nb1__a_12859_242n2 1.53e-18
Cw127 VDD__label0xn662 nb2__a_15076_228n0 1.27e-18
Cw128 VDD__label0xn662 or1__a_436_3459t0 2.5704e-16
Cw129 VDD__label0xn662 pb2__a_11824_3199n0 3.17248e-16
Cw130 VDD__label0xn662 r1__a_7495_242n2 1.30535e-16
Cw131 VDD__label0xn662 r2__a_9846_3199n13 1.3371e-16
Cw132 VDD__label0xn662 r3__a_8085_202n2 1.29085e-16
Cw133 VDD__label0xn662 run__a_1224_228n3 4.69285e-16
Cw134 VDD__label0xn662 runb__a_436_228t3 8.08538e-16
Cw135 VDD__label0xn662 sense__a_4454_228t2 2.09783e-16
Cw136 VDD__label0xn662 vbn__a_1678_216t21 9.26133e-16
Cw137 VDD__label0xn662 vbp__a_1878_242t5 2.62515e-15
Cw138 VDD__label0xn662 vr__a_3365_3537n24 4.83338e-16
Cw139 VSS b1__a_11034_3199n1 3.6642e-16
Cw140 VSS b1__a_11034_3199n2 3.6642e-16
Cw141 VSS b1__a_11034_3199n4 7.3284e-16
Cw142 VSS b2__a_12474_3537n0 3.92823e-16
Cw143 VSS b2__a_12474_3537n1 3.92823e-16
Cw144 VSS b2__a_12474_3537n2 7.85645e-16
Cw145 VSS e1__a_8028_228t0 1.20063e-15
Cw146 VSS eb2__a_14555_228t0 9.3403e-16
Cw147 VSS kick__a_4848_228n0 5.8479e-16
Cw148 VSS kick__a_4848_228n1 5.8479e-16
Cw149 VSS kick__a_4848_228n2 1.16958e-15
Cw150 VSS ks1__a_8257_3459t0 1.5092e-16
Cw151 VSS n1__a_7238_242n0 1.34283e-15
Cw152 VSS n2__a_10097_242n0 1.42819e-15
Cw153 VSS n3__a_11675_242n0 1.38238e-15
Cw154 VSS nb1__a_12859_242n0 1.39679e-15
Cw155 VSS nb1__a_12859_242n2 4.65598e-16
Cw156 VSS nb2__a_15076_228n0 1.21543e-15
Cw157 VSS or1__a_436_3459t0 1.8955e-16
Cw158 VSS pb2__a_11824_3199n0 1.6114e-16
Cw159 VSS r1__a_7495_242n1 9.4837e-16
Cw160 VSS r1__a_7495_242n13 4.74185e-16
Cw161 VSS r1__a_7495_242n2 4.74185e-16
Cw162 VSS r2__a_9846_3199n12 8.94645e-16
Cw163 VSS r2__a_9846_3199n13 8.94645e-16
Cw164 VSS r3__a_8085_202n1 1.17603e-15
Cw165 VSS r3__a_8085_202n13 5.88013e-16
Cw166 VSS r3__a_8085_202n2 5.88013e-16
Cw167 VSS run__a_1224_228n0 7.29232e-16
Cw168 VSS run__a_1224_228n1 7.29232e-16
Cw169 VSS run__a_1224_228n2 7.29232e-16
Cw170 VSS run__a_1224_228n3 7.29232e-16
Cw171 VSS runb__a_436_228n1 1.07979e-15
Cw172 VSS runb__a_436_228n4 1.07979e-15
Cw173 VSS runb__a_436_228n6 1.07979e-15
Cw174 VSS runb__a_436_228t3 1.07979e-15
Cw175 VSS sense__a_4454_228n0 6.58398e-16
Cw176 VSS sense__a_4454_228n1 6.58398e-16
Cw177 VSS sense__a_4454_228n2 6.58398e-16
Cw178 VSS sense__a_4454_228t2 6.58398e-16
Cw179 VSS vbn__a_1678_216n10 2.78298e-15
Cw180 VSS vbn__a_1678_216n18 2.78298e-15
Cw181 VSS vbn__a_1678_216n8 2.78298e-15
Cw182 VSS vbn__a_1678_216t21 2.78298e-15
Cw183 VSS vbp__a_1878_242n20 1.19064e-15
Cw184 VSS vbp__a_1878_242n25 1.19064e-15
Cw185 VSS vbp__a_1878_242t12 1.19064e-15
Cw186 VSS vbp__a_1878_242t5 1.19064e-15
Cw187 VSS vr__a_3365_3537n12 3.87725e-17
Cw188 VSS vr__a_3365_3537n24 1.16318e-16
Cw189 b1__a_11034_3199n1 b2__a_12474_3537n0 2.54545e-16
Cw190 b1__a_11034_3199n1 eb2__a_14555_228t0 1.37075e-17
Cw191 b1__a_11034_3199n1 n2__a_10097_242n0 1.66e-18
Cw192 b1__a_11034_3199n1 n3__a_11675_242n0 8.075e-19
Cw193 b1__a_11034_3199n1 nb1__a_12859_242n0 2.49675e-16
Cw194 b1__a_11034_3199n1 pb2__a_11824_3199n0 6.3775e-17
Cw195 b1__a_11034_3199n1 r2__a_9846_3199n12 9.43725e-17
Cw196 b1__a_11034_3199n1 r3__a_8085_202n1 8.45025e-17
Cw197 b1__a_11034_3199n1 run__a_1224_228n0 4.8843e-16
Cw198 b1__a_11034_3199n1 vbn__a_1678_216n10 2.09623e-16
Cw199 b1__a_11034_3199n1 vbp__a_1878_242n20 1.94077e-16
Cw200 b1__a_11034_3199n2 b2__a_12474_3537n1 2.54545e-16
Cw201 b1__a_11034_3199n2 eb2__a_14555_228t0 1.37075e-17
Cw202 b1__a_11034_3199n2 n2__a_10097_242n0 1.66e-18
Cw203 b1__a_11034_3199n2 n3__a_11675_242n0 8.075e-19
Cw204 b1__a_11034_3199n2 nb1__a_12859_242n0 2.49675e-16
Cw205 b1__a_11034_3199n2 pb2__a_11824_3199n0 6.3775e-17
Cw206 b1__a_11034_3199n2 r2__a_9846_3199n12 9.43725e-17
Cw207 b1__a_11034_3199n2 r3__a_8085_202n1 8.45025e-17
Cw208 b1__a_11034_3199n2 run__a_1224_228n1 4.8843e-16
Cw209 b1__a_11034_3199n2 vbn__a_1678_216n18 2.09623e-16
Cw210 b1__a_11034_3199n2 vbp__a_1878_242n25 1.94077e-16
Cw211 b1__a_11034_3199n4 b2__a_12474_3537n2 5.0909e-16
Cw212 b1__a_11034_3199n4 eb2__a_14555_228t0 2.7415e-17
Cw213 b1__a_11034_3199n4 n2__a_10097_242n0 3.32e-18
Cw214 b1__a_11034_3199n4 n3__a_11675_242n0 1.615e-18
Cw215 b1__a_11034_3199n4 nb1__a_12859_242n0 2.49675e-16
Cw216 b1__a_11034_3199n4 nb1__a_12859_242n2 2.49675e-16
Cw217 b1__a_11034_3199n4 pb2__a_11824_3199n0 1.2755e-16
Cw218 b1__a_11034_3199n4 r2__a_9846_3199n13 1.88745e-16
Cw219 b1__a_11034_3199n4 r3__a_8085_202n13 8.45025e-17
Cw220 b1__a_11034_3199n4 r3__a_8085_202n2 8.45025e-17
Cw221 b1__a_11034_3199n4 run__a_1224_228n2 4.8843e-16
Cw222 b1__a_11034_3199n4 run__a_1224_228n3 4.8843e-16
Cw223 b1__a_11034_3199n4 vbn__a_1678_216n8 2.09623e-16
Cw224 b1__a_11034_3199n4 vbn__a_1678_216t21 2.09623e-16
Cw225 b1__a_11034_3199n4 vbp__a_1878_242t12 1.94077e-16
Cw226 b1__a_11034_3199n4 vbp__a_1878_242t5 1.94077e-16
Cw227 b2__a_12474_3537n0 eb2__a_14555_228t0 1.48065e-16
Cw228 b2__a_12474_3537n0 nb1__a_12859_242n0 5.3775e-18
Cw229 b2__a_12474_3537n0 nb2__a_15076_228n0 4.614e-17
Cw230 b2__a_12474_3537n0 pb2__a_11824_3199n0 1.7907e-16
Cw231 b2__a_12474_3537n0 r3__a_8085_202n1 2.6e-19
Cw232 b2__a_12474_3537n0 run__a_1224_228n0 5.36943e-16
Cw233 b2__a_12474_3537n0 vbn__a_1678_216n10 3.53375e-17
Cw234 b2__a_12474_3537n0 vbp__a_1878_242n20 1.9575e-18
Cw235 b2__a_12474_3537n1 eb2__a_14555_228t0 1.48065e-16
Cw236 b2__a_12474_3537n1 nb1__a_12859_242n0 5.3775e-18
Cw237 b2__a_12474_3537n1 nb2__a_15076_228n0 4.614e-17
Cw238 b2__a_12474_3537n1 pb2__a_11824_3199n0 1.7907e-16
Cw239 b2__a_12474_3537n1 r3__a_8085_202n1 2.6e-19
Cw240 b2__a_12474_3537n1 run__a_1224_228n1 5.36943e-16
Cw241 b2__a_12474_3537n1 vbn__a_1678_216n18 3.53375e-17
Cw242 b2__a_12474_3537n1 vbp__a_1878_242n25 1.9575e-18
Cw243 b2__a_12474_3537n2 eb2__a_14555_228t0 2.9613e-16
Cw244 b2__a_12474_3537n2 nb1__a_12859_242n0 5.3775e-18
Cw245 b2__a_12474_3537n2 nb1__a_12859_242n2 5.3775e-18
Cw246 b2__a_12474_3537n2 nb2__a_15076_228n0 9.228e-17
Cw247 b2__a_12474_3537n2 pb2__a_11824_3199n0 3.5814e-16
Cw248 b2__a_12474_3537n2 r3__a_8085_202n13 2.6e-19
Cw249 b2__a_12474_3537n2 r3__a_8085_202n2 2.6e-19
Cw250 b2__a_12474_3537n2 run__a_1224_228n2 5.36943e-16
Cw251 b2__a_12474_3537n2 run__a_1224_228n3 5.36943e-16
Cw252 b2__a_12474_3537n2 vbn__a_1678_216n8 3.53375e-17
Cw253 b2__a_12474_3537n2 vbn__a_1678_216t21 3.53375e-17
Cw254 b2__a_12474_3537n2 vbp__a_1878_242t12 1.9575e-18
Cw255 b2__a_12474_3537n2 vbp__a_1878_242t5 1.9575e-18
Cw256 e1__a_8028_228t0 kick__a_4848_228n0 1.0275e-18
Cw257 e1__a_8028_228t0 kick__a_4848_228n1 1.0275e-18
Cw258 e1__a_8028_228t0 kick__a_4848_228n2 2.055e-18
Cw259 e1__a_8028_228t0 ks1__a_8257_3459t0 3.37e-18
Cw260 e1__a_8028_228t0 n1__a_7238_242n0 6.1557e-16
Cw261 e1__a_8028_228t0 n2__a_10097_242n0 3.72e-18
Cw262 e1__a_8028_228t0 r1__a_7495_242n1 8.803e-17
Cw263 e1__a_8028_228t0 r1__a_7495_242n13 4.4015e-17
Cw264 e1__a_8028_228t0 r1__a_7495_242n2 4.4015e-17
Cw265 e1__a_8028_228t0 r3__a_8085_202n1 2.3166e-16
Cw266 e1__a_8028_228t0 r3__a_8085_202n13 1.1583e-16
Cw267 e1__a_8028_228t0 r3__a_8085_202n2 1.1583e-16
Cw268 e1__a_8028_228t0 run__a_1224_228n0 1.55403e-16
Cw269 e1__a_8028_228t0 run__a_1224_228n1 1.55403e-16
Cw270 e1__a_8028_228t0 run__a_1224_228n2 1.55403e-16
Cw271 e1__a_8028_228t0 run__a_1224_228n3 1.55403e-16
Cw272 e1__a_8028_228t0 vbn__a_1678_216n10 2.335e-18
Cw273 e1__a_8028_228t0 vbn__a_1678_216n18 2.335e-18
Cw274 e1__a_8028_228t0 vbn__a_1678_216n8 2.335e-18
Cw275 e1__a_8028_228t0 vbn__a_1678_216t21 2.335e-18
Cw276 e1__a_8028_228t0 vbp__a_1878_242n20 1.2275e-18
Cw277 e1__a_8028_228t0 vbp__a_1878_242n25 1.2275e-18
Cw278 e1__a_8028_228t0 vbp__a_1878_242t12 1.2275e-18
Cw279 e1__a_8028_228t0 vbp__a_1878_242t5 1.2275e-18
Cw280 eb2__a_14555_228t0 nb1__a_12859_242n0 2.1315e-17
Cw281 eb2__a_14555_228t0 nb1__a_12859_242n2 7.105e-18
Cw282 eb2__a_14555_228t0 nb2__a_15076_228n0 6.1023e-16
Cw283 eb2__a_14555_228t0 r3__a_8085_202n1 1.09e-18
Cw284 eb2__a_14555_228t0 r3__a_8085_202n13 5.45e-19
Cw285 eb2__a_14555_228t0 r3__a_8085_202n2 5.45e-19
Cw286 eb2__a_14555_228t0 run__a_1224_228n0 2.33425e-16
Cw287 eb2__a_14555_228t0 run__a_1224_228n1 2.33425e-16
Cw288 eb2__a_14555_228t0 run__a_1224_228n2 2.33425e-16
Cw289 eb2__a_14555_228t0 run__a_1224_228n3 2.33425e-16
Cw290 eb2__a_14555_228t0 vbn__a_1678_216n10 1.49725e-17
Cw291 eb2__a_14555_228t0 vbn__a_1678_216n18 1.49725e-17
Cw292 eb2__a_14555_228t0 vbn__a_1678_216n8 1.49725e-17
Cw293 eb2__a_14555_228t0 vbn__a_1678_216t21 1.49725e-17
Cw294 kick__a_4848_228n0 ks1__a_8257_3459t0 1.63553e-16
Cw295 kick__a_4848_228n0 n1__a_7238_242n0 1.06925e-17
Cw296 kick__a_4848_228n0 r1__a_7495_242n1 1.61447e-16
Cw297 kick__a_4848_228n0 r3__a_8085_202n1 2.185e-18
Cw298 kick__a_4848_228n0 run__a_1224_228n0 9.58125e-17
Cw299 kick__a_4848_228n0 runb__a_436_228n1 3.6303e-16
Cw300 kick__a_4848_228n0 sense__a_4454_228n0 5.73718e-16
Cw301 kick__a_4848_228n0 vbn__a_1678_216n10 1.1714e-16
Cw302 kick__a_4848_228n0 vbp__a_1878_242n20 2.70973e-16
Cw303 kick__a_4848_228n1 ks1__a_8257_3459t0 1.63553e-16
Cw304 kick__a_4848_228n1 n1__a_7238_242n0 1.06925e-17
Cw305 kick__a_4848_228n1 r1__a_7495_242n1 1.61447e-16
Cw306 kick__a_4848_228n1 r3__a_8085_202n1 2.185e-18
Cw307 kick__a_4848_228n1 run__a_1224_228n1 9.58125e-17
Cw308 kick__a_4848_228n1 runb__a_436_228n4 3.6303e-16
Cw309 kick__a_4848_228n1 sense__a_4454_228n1 5.73718e-16
Cw310 kick__a_4848_228n1 vbn__a_1678_216n18 1.1714e-16
Cw311 kick__a_4848_228n1 vbp__a_1878_242n25 2.70973e-16
Cw312 kick__a_4848_228n2 ks1__a_8257_3459t0 3.27105e-16
Cw313 kick__a_4848_228n2 n1__a_7238_242n0 2.1385e-17
Cw314 kick__a_4848_228n2 r1__a_7495_242n13 1.61447e-16
Cw315 kick__a_4848_228n2 r1__a_7495_242n2 1.61447e-16
Cw316 kick__a_4848_228n2 r3__a_8085_202n13 2.185e-18
Cw317 kick__a_4848_228n2 r3__a_8085_202n2 2.185e-18
Cw318 kick__a_4848_228n2 run__a_1224_228n2 9.58125e-17
Cw319 kick__a_4848_228n2 run__a_1224_228n3 9.58125e-17
Cw320 kick__a_4848_228n2 runb__a_436_228n6 3.6303e-16
Cw321 kick__a_4848_228n2 runb__a_436_228t3 3.6303e-16
Cw322 kick__a_4848_228n2 sense__a_4454_228n2 5.73718e-16
Cw323 kick__a_4848_228n2 sense__a_4454_228t2 5.73718e-16
Cw324 kick__a_4848_228n2 vbn__a_1678_216n8 1.1714e-16
Cw325 kick__a_4848_228n2 vbn__a_1678_216t21 1.1714e-16
Cw326 kick__a_4848_228n2 vbp__a_1878_242t12 2.70973e-16
Cw327 kick__a_4848_228n2 vbp__a_1878_242t5 2.70973e-16
Cw328 ks1__a_8257_3459t0 r1__a_7495_242n1 2.545e-18
Cw329 ks1__a_8257_3459t0 r1__a_7495_242n13 1.2725e-18
Cw330 ks1__a_8257_3459t0 r1__a_7495_242n2 1.2725e-18
Cw331 ks1__a_8257_3459t0 r2__a_9846_3199n12 5.9e-19
Cw332 ks1__a_8257_3459t0 r2__a_9846_3199n13 5.9e-19
Cw333 ks1__a_8257_3459t0 run__a_1224_228n0 1.1045e-17
Cw334 ks1__a_8257_3459t0 run__a_1224_228n1 1.1045e-17
Cw335 ks1__a_8257_3459t0 run__a_1224_228n2 1.1045e-17
Cw336 ks1__a_8257_3459t0 run__a_1224_228n3 1.1045e-17
Cw337 ks1__a_8257_3459t0 runb__a_436_228n1 1.34583e-16
Cw338 ks1__a_8257_3459t0 runb__a_436_228n4 1.34583e-16
Cw339 ks1__a_8257_3459t0 runb__a_436_228n6 1.34583e-16
Cw340 ks1__a_8257_3459t0 runb__a_436_228t3 1.34583e-16
Cw341 ks1__a_8257_3459t0 sense__a_4454_228n0 9.2115e-17
Cw342 ks1__a_8257_3459t0 sense__a_4454_228n1 9.2115e-17
Cw343 ks1__a_8257_3459t0 sense__a_4454_228n2 9.2115e-17
Cw344 ks1__a_8257_3459t0 sense__a_4454_228t2 9.2115e-17
Cw345 ks1__a_8257_3459t0 vbp__a_1878_242n20 1.80535e-16
Cw346 ks1__a_8257_3459t0 vbp__a_1878_242n25 1.80535e-16
Cw347 ks1__a_8257_3459t0 vbp__a_1878_242t12 1.80535e-16
Cw348 ks1__a_8257_3459t0 vbp__a_1878_242t5 1.80535e-16
Cw349 n1__a_7238_242n0 r1__a_7495_242n1 3.08025e-16
Cw350 n1__a_7238_242n0 r1__a_7495_242n13 1.54013e-16
Cw351 n1__a_7238_242n0 r1__a_7495_242n2 1.54013e-16
Cw352 n1__a_7238_242n0 r3__a_8085_202n1 3.277e-16
Cw353 n1__a_7238_242n0 r3__a_8085_202n13 1.6385e-16
Cw354 n1__a_7238_242n0 r3__a_8085_202n2 1.6385e-16
Cw355 n1__a_7238_242n0 run__a_1224_228n0 1.8e-18
Cw356 n1__a_7238_242n0 run__a_1224_228n1 1.8e-18
Cw357 n1__a_7238_242n0 run__a_1224_228n2 1.8e-18
Cw358 n1__a_7238_242n0 run__a_1224_228n3 1.8e-18
Cw359 n1__a_7238_242n0 sense__a_4454_228n0 6.7275e-18
Cw360 n1__a_7238_242n0 sense__a_4454_228n1 6.7275e-18
Cw361 n1__a_7238_242n0 sense__a_4454_228n2 6.7275e-18
Cw362 n1__a_7238_242n0 sense__a_4454_228t2 6.7275e-18
Cw363 n1__a_7238_242n0 vbn__a_1678_216n10 1.84273e-16
Cw364 n1__a_7238_242n0 vbn__a_1678_216n18 1.84273e-16
Cw365 n1__a_7238_242n0 vbn__a_1678_216n8 1.84273e-16
Cw366 n1__a_7238_242n0 vbn__a_1678_216t21 1.84273e-16
Cw367 n2__a_10097_242n0 n3__a_11675_242n0 2.381e-17
Cw368 n2__a_10097_242n0 r1__a_7495_242n1 2.537e-16
Cw369 n2__a_10097_242n0 r1__a_7495_242n13 1.2685e-16
Cw370 n2__a_10097_242n0 r1__a_7495_242n2 1.2685e-16
Cw371 n2__a_10097_242n0 r2__a_9846_3199n12 5.0036e-16
Cw372 n2__a_10097_242n0 r2__a_9846_3199n13 5.0036e-16
Cw373 n2__a_10097_242n0 r3__a_8085_202n1 2.52325e-16
Cw374 n2__a_10097_242n0 r3__a_8085_202n13 1.26163e-16
Cw375 n2__a_10097_242n0 r3__a_8085_202n2 1.26163e-16
Cw376 n2__a_10097_242n0 run__a_1224_228n0 2.725e-19
Cw377 n2__a_10097_242n0 run__a_1224_228n1 2.725e-19
Cw378 n2__a_10097_242n0 run__a_1224_228n2 2.725e-19
Cw379 n2__a_10097_242n0 run__a_1224_228n3 2.725e-19
Cw380 n2__a_10097_242n0 vbn__a_1678_216n10 1.7937e-16
Cw381 n2__a_10097_242n0 vbn__a_1678_216n18 1.7937e-16
Cw382 n2__a_10097_242n0 vbn__a_1678_216n8 1.7937e-16
Cw383 n2__a_10097_242n0 vbn__a_1678_216t21 1.7937e-16
Cw384 n2__a_10097_242n0 vbp__a_1878_242n20 1.3325e-18
Cw385 n2__a_10097_242n0 vbp__a_1878_242n25 1.3325e-18
Cw386 n2__a_10097_242n0 vbp__a_1878_242t12 1.3325e-18
Cw387 n2__a_10097_242n0 vbp__a_1878_242t5 1.3325e-18
Cw388 n3__a_11675_242n0 nb1__a_12859_242n0 7.22625e-17
Cw389 n3__a_11675_242n0 nb1__a_12859_242n2 2.40875e-17
Cw390 n3__a_11675_242n0 pb2__a_11824_3199n0 3.23e-18
Cw391 n3__a_11675_242n0 r1__a_7495_242n1 7.85e-19
Cw392 n3__a_11675_242n0 r1__a_7495_242n13 3.925e-19
Cw393 n3__a_11675_242n0 r1__a_7495_242n2 3.925e-19
Cw394 n3__a_11675_242n0 r2__a_9846_3199n12 2.53885e-16
Cw395 n3__a_11675_242n0 r2__a_9846_3199n13 2.53885e-16
Cw396 n3__a_11675_242n0 r3__a_8085_202n1 5.064e-16
Cw397 n3__a_11675_242n0 r3__a_8085_202n13 2.532e-16
Cw398 n3__a_11675_242n0 r3__a_8085_202n2 2.532e-16
Cw399 n3__a_11675_242n0 vbn__a_1678_216n10 2.80668e-16
Cw400 n3__a_11675_242n0 vbn__a_1678_216n18 2.80668e-16
Cw401 n3__a_11675_242n0 vbn__a_1678_216n8 2.80668e-16
Cw402 n3__a_11675_242n0 vbn__a_1678_216t21 2.80668e-16
Cw403 nb1__a_12859_242n0 r2__a_9846_3199n12 9.36e-18
Cw404 nb1__a_12859_242n0 r2__a_9846_3199n13 4.68e-18
Cw405 nb1__a_12859_242n0 r3__a_8085_202n1 5.50295e-16
Cw406 nb1__a_12859_242n0 r3__a_8085_202n13 2.75148e-16
Cw407 nb1__a_12859_242n0 vbn__a_1678_216n10 2.44668e-16
Cw408 nb1__a_12859_242n0 vbn__a_1678_216n18 2.44668e-16
Cw409 nb1__a_12859_242n0 vbn__a_1678_216n8 2.44668e-16
Cw410 nb1__a_12859_242n2 r2__a_9846_3199n13 4.68e-18
Cw411 nb1__a_12859_242n2 r3__a_8085_202n2 2.75148e-16
Cw412 nb1__a_12859_242n2 vbn__a_1678_216t21 2.44668e-16
Cw413 nb2__a_15076_228n0 run__a_1224_228n0 1.32825e-17
Cw414 nb2__a_15076_228n0 run__a_1224_228n1 1.32825e-17
Cw415 nb2__a_15076_228n0 run__a_1224_228n2 1.32825e-17
Cw416 nb2__a_15076_228n0 run__a_1224_228n3 1.32825e-17
Cw417 nb2__a_15076_228n0 vbn__a_1678_216n10 2.3648e-16
Cw418 nb2__a_15076_228n0 vbn__a_1678_216n18 2.3648e-16
Cw419 nb2__a_15076_228n0 vbn__a_1678_216n8 2.3648e-16
Cw420 nb2__a_15076_228n0 vbn__a_1678_216t21 2.3648e-16
Cw421 or1__a_436_3459t0 run__a_1224_228n0 5.275e-19
Cw422 or1__a_436_3459t0 run__a_1224_228n1 5.275e-19
Cw423 or1__a_436_3459t0 run__a_1224_228n2 5.275e-19
Cw424 or1__a_436_3459t0 run__a_1224_228n3 5.275e-19
Cw425 or1__a_436_3459t0 runb__a_436_228n1 2.3226e-16
Cw426 or1__a_436_3459t0 runb__a_436_228n4 2.3226e-16
Cw427 or1__a_436_3459t0 runb__a_436_228n6 2.3226e-16
Cw428 or1__a_436_3459t0 runb__a_436_228t3 2.3226e-16
Cw429 pb2__a_11824_3199n0 r2__a_9846_3199n12 7.7e-19
Cw430 pb2__a_11824_3199n0 r2__a_9846_3199n13 7.7e-19
Cw431 pb2__a_11824_3199n0 run__a_1224_228n0 1.75158e-16
Cw432 pb2__a_11824_3199n0 run__a_1224_228n1 1.75158e-16
Cw433 pb2__a_11824_3199n0 run__a_1224_228n2 1.75158e-16
Cw434 pb2__a_11824_3199n0 run__a_1224_228n3 1.75158e-16
Cw435 pb2__a_11824_3199n0 vbp__a_1878_242n20 1.1766e-16
Cw436 pb2__a_11824_3199n0 vbp__a_1878_242n25 1.1766e-16
Cw437 pb2__a_11824_3199n0 vbp__a_1878_242t12 1.1766e-16
Cw438 pb2__a_11824_3199n0 vbp__a_1878_242t5 1.1766e-16
Cw439 r1__a_7495_242n1 r2__a_9846_3199n12 1.75115e-16
Cw440 r1__a_7495_242n1 r3__a_8085_202n1 9.5006e-16
Cw441 r1__a_7495_242n1 run__a_1224_228n0 6.54225e-17
Cw442 r1__a_7495_242n1 run__a_1224_228n1 6.54225e-17
Cw443 r1__a_7495_242n1 runb__a_436_228n1 7.075e-19
Cw444 r1__a_7495_242n1 runb__a_436_228n4 7.075e-19
Cw445 r1__a_7495_242n1 sense__a_4454_228n0 3.9425e-18
Cw446 r1__a_7495_242n1 sense__a_4454_228n1 3.9425e-18
Cw447 r1__a_7495_242n1 vbn__a_1678_216n10 2.34905e-16
Cw448 r1__a_7495_242n1 vbn__a_1678_216n18 2.34905e-16
Cw449 r1__a_7495_242n1 vbp__a_1878_242n20 1.8298e-16
Cw450 r1__a_7495_242n1 vbp__a_1878_242n25 1.8298e-16
Cw451 r1__a_7495_242n13 r2__a_9846_3199n13 8.75575e-17
Cw452 r1__a_7495_242n13 r3__a_8085_202n13 4.7503e-16
Cw453 r1__a_7495_242n13 run__a_1224_228n2 6.54225e-17
Cw454 r1__a_7495_242n13 runb__a_436_228n6 7.075e-19
Cw455 r1__a_7495_242n13 sense__a_4454_228n2 3.9425e-18
Cw456 r1__a_7495_242n13 vbn__a_1678_216n8 2.34905e-16
Cw457 r1__a_7495_242n13 vbp__a_1878_242t12 1.8298e-16
Cw458 r1__a_7495_242n2 r2__a_9846_3199n13 8.75575e-17
Cw459 r1__a_7495_242n2 r3__a_8085_202n2 4.7503e-16
Cw460 r1__a_7495_242n2 run__a_1224_228n3 6.54225e-17
Cw461 r1__a_7495_242n2 runb__a_436_228t3 7.075e-19
Cw462 r1__a_7495_242n2 sense__a_4454_228t2 3.9425e-18
Cw463 r1__a_7495_242n2 vbn__a_1678_216t21 2.34905e-16
Cw464 r1__a_7495_242n2 vbp__a_1878_242t5 1.8298e-16
Cw465 r2__a_9846_3199n12 r3__a_8085_202n1 3.77305e-16
Cw466 r2__a_9846_3199n12 run__a_1224_228n0 6.56625e-17
Cw467 r2__a_9846_3199n12 run__a_1224_228n1 6.56625e-17
Cw468 r2__a_9846_3199n12 runb__a_436_228n1 6.8e-19
Cw469 r2__a_9846_3199n12 runb__a_436_228n4 6.8e-19
Cw470 r2__a_9846_3199n12 vbn__a_1678_216n10 5.61603e-16
Cw471 r2__a_9846_3199n12 vbn__a_1678_216n18 5.61603e-16
Cw472 r2__a_9846_3199n12 vbp__a_1878_242n20 1.49045e-16
Cw473 r2__a_9846_3199n12 vbp__a_1878_242n25 1.49045e-16
Cw474 r2__a_9846_3199n13 r3__a_8085_202n13 1.88653e-16
Cw475 r2__a_9846_3199n13 r3__a_8085_202n2 1.88653e-16
Cw476 r2__a_9846_3199n13 run__a_1224_228n2 6.56625e-17
Cw477 r2__a_9846_3199n13 run__a_1224_228n3 6.56625e-17
Cw478 r2__a_9846_3199n13 runb__a_436_228n6 6.8e-19
Cw479 r2__a_9846_3199n13 runb__a_436_228t3 6.8e-19
Cw480 r2__a_9846_3199n13 vbn__a_1678_216n8 5.61603e-16
Cw481 r2__a_9846_3199n13 vbn__a_1678_216t21 5.61603e-16
Cw482 r2__a_9846_3199n13 vbp__a_1878_242t12 1.49045e-16
Cw483 r2__a_9846_3199n13 vbp__a_1878_242t5 1.49045e-16
Cw484 r3__a_8085_202n1 run__a_1224_228n0 3.1305e-17
Cw485 r3__a_8085_202n1 run__a_1224_228n1 3.1305e-17
Cw486 r3__a_8085_202n1 runb__a_436_228n1 2.7e-19
Cw487 r3__a_8085_202n1 runb__a_436_228n4 2.7e-19
Cw488 r3__a_8085_202n1 sense__a_4454_228n0 4.67e-18
Cw489 r3__a_8085_202n1 sense__a_4454_228n1 4.67e-18
Cw490 r3__a_8085_202n1 vbn__a_1678_216n10 2.38875e-16
Cw491 r3__a_8085_202n1 vbn__a_1678_216n18 2.38875e-16
Cw492 r3__a_8085_202n1 vbp__a_1878_242n20 1.78468e-16
Cw493 r3__a_8085_202n1 vbp__a_1878_242n25 1.78468e-16
Cw494 r3__a_8085_202n13 run__a_1224_228n2 3.1305e-17
Cw495 r3__a_8085_202n13 runb__a_436_228n6 2.7e-19
Cw496 r3__a_8085_202n13 sense__a_4454_228n2 4.67e-18
Cw497 r3__a_8085_202n13 vbn__a_1678_216n8 2.38875e-16
Cw498 r3__a_8085_202n13 vbp__a_1878_242t12 1.78468e-16
Cw499 r3__a_8085_202n2 run__a_1224_228n3 3.1305e-17
Cw500 r3__a_8085_202n2 runb__a_436_228t3 2.7e-19
Cw501 r3__a_8085_202n2 sense__a_4454_228t2 4.67e-18
Cw502 r3__a_8085_202n2 vbn__a_1678_216t21 2.38875e-16
Cw503 r3__a_8085_202n2 vbp__a_1878_242t5 1.78468e-16
Cw504 run__a_1224_228n0 runb__a_436_228n1 7.20015e-16
Cw505 run__a_1224_228n0 sense__a_4454_228n0 2.80225e-17
Cw506 run__a_1224_228n0 vbn__a_1678_216n10 2.5225e-16
Cw507 run__a_1224_228n0 vbp__a_1878_242n20 1.41887e-15
Cw508 run__a_1224_228n0 vr__a_3365_3537n12 2.3175e-18
Cw509 run__a_1224_228n1 runb__a_436_228n4 7.20015e-16
Cw510 run__a_1224_228n1 sense__a_4454_228n1 2.80225e-17
Cw511 run__a_1224_228n1 vbn__a_1678_216n18 2.5225e-16
Cw512 run__a_1224_228n1 vbp__a_1878_242n25 1.41887e-15
Cw513 run__a_1224_228n1 vr__a_3365_3537n24 2.3175e-18
Cw514 run__a_1224_228n2 runb__a_436_228n6 7.20015e-16
Cw515 run__a_1224_228n2 sense__a_4454_228n2 2.80225e-17
Cw516 run__a_1224_228n2 vbn__a_1678_216n8 2.5225e-16
Cw517 run__a_1224_228n2 vbp__a_1878_242t12 1.41887e-15
Cw518 run__a_1224_228n2 vr__a_3365_3537n24 2.3175e-18
Cw519 run__a_1224_228n3 runb__a_436_228t3 7.20015e-16
Cw520 run__a_1224_228n3 sense__a_4454_228t2 2.80225e-17
Cw521 run__a_1224_228n3 vbn__a_1678_216t21 2.5225e-16
Cw522 run__a_1224_228n3 vbp__a_1878_242t5 1.41887e-15
Cw523 run__a_1224_228n3 vr__a_3365_3537n24 2.3175e-18
Cw524 runb__a_436_228n1 sense__a_4454_228n0 2.17397e-16
Cw525 runb__a_436_228n1 vbn__a_1678_216n10 1.31193e-15
Cw526 runb__a_436_228n1 vbp__a_1878_242n20 2.1449e-16
Cw527 runb__a_436_228n1 vr__a_3365_3537n12 3.55475e-17
Cw528 runb__a_436_228n4 sense__a_4454_228n1 2.17397e-16
Cw529 runb__a_436_228n4 vbn__a_1678_216n18 1.31193e-15
Cw530 runb__a_436_228n4 vbp__a_1878_242n25 2.1449e-16
Cw531 runb__a_436_228n4 vr__a_3365_3537n24 3.55475e-17
Cw532 runb__a_436_228n6 sense__a_4454_228n2 2.17397e-16
Cw533 runb__a_436_228n6 vbn__a_1678_216n8 1.31193e-15
Cw534 runb__a_436_228n6 vbp__a_1878_242t12 2.1449e-16
Cw535 runb__a_436_228n6 vr__a_3365_3537n24 3.55475e-17
Cw536 runb__a_436_228t3 sense__a_4454_228t2 2.17397e-16
Cw537 runb__a_436_228t3 vbn__a_1678_216t21 1.31193e-15
Cw538 runb__a_436_228t3 vbp__a_1878_242t5 2.1449e-16
Cw539 runb__a_436_228t3 vr__a_3365_3537n24 3.55475e-17
Cw540 sense__a_4454_228n0 vbn__a_1678_216n10 7.06245e-16
Cw541 sense__a_4454_228n0 vbp__a_1878_242n20 7.92925e-17
Cw542 sense__a_4454_228n1 vbn__a_1678_216n18 7.06245e-16
Cw543 sense__a_4454_228n1 vbp__a_1878_242n25 7.92925e-17
Cw544 sense__a_4454_228n2 vbn__a_1678_216n8 7.06245e-16
Cw545 sense__a_4454_228n2 vbp__a_1878_242t12 7.92925e-17
Cw546 sense__a_4454_228t2 vbn__a_1678_216t21 7.06245e-16
Cw547 sense__a_4454_228t2 vbp__a_1878_242t5 7.92925e-17
Cw548 vbn__a_1678_216n10 vbp__a_1878_242n20 6.48418e-16
Cw549 vbn__a_1678_216n10 vr__a_3365_3537n12 1.76973e-16
Cw550 vbn__a_1678_216n18 vbp__a_1878_242n25 6.48418e-16
Cw551 vbn__a_1678_216n18 vr__a_3365_3537n24 1.76973e-16
Cw552 vbn__a_1678_216n8 vbp__a_1878_242t12 6.48418e-16
Cw553 vbn__a_1678_216n8 vr__a_3365_3537n24 1.76973e-16
Cw554 vbn__a_1678_216t21 vbp__a_1878_242t5 6.48418e-16
Cw555 vbn__a_1678_216t21 vr__a_3365_3537n24 1.76973e-16
Cw556 vbp__a_1878_242n20 vr__a_3365_3537n12 5.66475e-16
Cw557 vbp__a_1878_242n25 vr__a_3365_3537n24 5.66475e-16
Cw558 vbp__a_1878_242t12 vr__a_3365_3537n24 5.66475e-16
Cw559 vbp__a_1878_242t5 vr__a_3365_3537n24 5.66475e-16
.ends negpump_osc
