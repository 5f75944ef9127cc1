* trim logic for four slices in the loop: the bench drives vdd, clk_src, rst_n_src and frame_src, and the
* slices drive q0 to q3; d_cosim takes each vector most significant bit first
rclk clk_src clk 1k
rrstn rst_n_src rst_n 1k
rframe frame_src frame 1k
cclk clk 0 20f
crstn rst_n 0 20f
cframe frame 0 20f

aadc [clk rst_n frame q3 q2 q1 q0] [clk_d rst_n_d frame_d q3_d q2_d q1_d q0_d] to_logic
* one threshold, so that the logic never sees an unknown level, which Verilog would take as a second clock edge
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
acontrol [clk_d rst_n_d frame_d q3_d q2_d q1_d q0_d]
+ [az_d hold_d rst_d track_d cmp_clk_d d4_3_d d3_3_d d2_3_d d1_3_d d0_3_d d4_2_d d3_2_d d2_2_d d1_2_d d0_2_d
+ d4_1_d d3_1_d d2_1_d d1_1_d d0_1_d d4_0_d d3_0_d d2_0_d d1_0_d d0_0_d done_d] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/quad_control.vvp"]
adac [az_d hold_d rst_d track_d cmp_clk_d d4_3_d d3_3_d d2_3_d d1_3_d d0_3_d d4_2_d d3_2_d d2_2_d d1_2_d d0_2_d
+ d4_1_d d3_1_d d2_1_d d1_1_d d0_1_d d4_0_d d3_0_d d2_0_d d1_0_d d0_0_d done_d]
+ [az hold rst track cmp_clk d4_3 d3_3 d2_3 d1_3 d0_3 d4_2 d3_2 d2_2 d1_2 d0_2
+ d4_1 d3_1 d2_1 d1_1 d0_1 d4_0 d3_0 d2_0 d1_0 d0_0 done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rdone done 0 1meg
