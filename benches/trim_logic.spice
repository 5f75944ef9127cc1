* trim logic in the loop: the bench drives vdd, clk_src, rst_n_src and frame_src, and the channel drives q
rclk clk_src clk 1k
rrstn rst_n_src rst_n 1k
rframe frame_src frame 1k
cclk clk 0 20f
crstn rst_n 0 20f
cframe frame 0 20f

aadc [clk rst_n frame q] [clk_d rst_n_d frame_d q_d] to_logic
* one threshold, so that the logic never sees an unknown level, which Verilog would take as a second clock edge
.model to_logic adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd}
acontrol [clk_d rst_n_d frame_d q_d] [az_d hold_d rst_d track_d cmp_clk_d d4_d d3_d d2_d d1_d d0_d done_d] control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/channel_control.vvp"]
adac [az_d hold_d rst_d track_d cmp_clk_d d4_d d3_d d2_d d1_d d0_d done_d] [az hold rst track cmp_clk d4 d3 d2 d1 d0 done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rdone done 0 1meg
