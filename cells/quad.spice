.subckt quad vdd vss pd0 pd1 pd2 pd3 out0 out1 out2 out3 az hold rst track cmp_clk
+ d0_0 d1_0 d2_0 d3_0 d4_0 d0_1 d1_1 d2_1 d3_1 d4_1 d0_2 d1_2 d2_2 d3_2 d4_2 d0_3 d1_3 d2_3 d3_3 d4_3
+ q0 q1 q2 q3
Xbias vdd vss vref_raw ib0 ib1 ib2 ib3 idac0 idac1 idac2 idac3 bias
Xslice0 vdd0 vss0 pd0 out0 vref_raw ib0 idac0 az hold rst track cmp_clk d0_0 d1_0 d2_0 d3_0 d4_0 q0 slice
Xslice1 vdd1 vss1 pd1 out1 vref_raw ib1 idac1 az hold rst track cmp_clk d0_1 d1_1 d2_1 d3_1 d4_1 q1 slice
Xslice2 vdd2 vss2 pd2 out2 vref_raw ib2 idac2 az hold rst track cmp_clk d0_2 d1_2 d2_2 d3_2 d4_2 q2 slice
Xslice3 vdd3 vss3 pd3 out3 vref_raw ib3 idac3 az hold rst track cmp_clk d0_3 d1_3 d2_3 d3_3 d4_3 q3 slice

* wire estimates
* slices in a row at a 250 um pitch beside the bias, each rail 0.5 ohm a pitch
Rwire_vdd0 vdd vdd0 0.5
Rwire_vdd1 vdd0 vdd1 0.5
Rwire_vdd2 vdd1 vdd2 0.5
Rwire_vdd3 vdd2 vdd3 0.5
Rwire_vss0 vss vss0 0.5
Rwire_vss1 vss0 vss1 0.5
Rwire_vss2 vss1 vss2 0.5
Rwire_vss3 vss2 vss3 0.5
Cwire_vref_raw vref_raw vss 100f
Cwire_ib0 ib0 vss 25f
Cwire_ib1 ib1 vss 50f
Cwire_ib2 ib2 vss 75f
Cwire_ib3 ib3 vss 100f
Cwire_idac0 idac0 vss 25f
Cwire_idac1 idac1 vss 50f
Cwire_idac2 idac2 vss 75f
Cwire_idac3 idac3 vss 100f
.ends quad
