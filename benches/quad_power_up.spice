* the quad with the trim logic, the supply ramp, rst_n 2 us after it, the photodiodes and the output loads
.include ../cells/core.spice
.include ../cells/slice.spice
.include ../cells/quad.spice
.include quad_logic.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vrstn rst_n_src 0 pwl(0 0 12u 0 12.005u {vdd})

* photodiodes: 2 pF and 1 fA of dark current each
cpd0 pd0 0 2p
cpd1 pd1 0 2p
cpd2 pd2 0 2p
cpd3 pd3 0 2p
idark0 pd0 0 1f
idark1 pd1 0 1f
idark2 pd2 0 1f
idark3 pd3 0 1f

xdut vdd 0 pd0 pd1 pd2 pd3 out0 out1 out2 out3 az hold rst track cmp_clk
+ d0_0 d1_0 d2_0 d3_0 d4_0 d0_1 d1_1 d2_1 d3_1 d4_1 d0_2 d1_2 d2_2 d3_2 d4_2 d0_3 d1_3 d2_3 d3_3 d4_3
+ q0 q1 q2 q3 quad
cload0 out0 0 10p
cload1 out1 0 10p
cload2 out2 0 10p
cload3 out3 0 10p
