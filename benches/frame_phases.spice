* supply, then the trim logic through d_cosim from rst_n: its priming passes, its trial steps and one frame
* window at 600 us, as in the channel bench; the comparator stays idle and the ladder sits at code 16, so
* the frame starts from a mid-scale pedestal
.include ../cells/core.spice
.include ../cells/slice.spice
.include ../cells/channel.spice
.include trim_logic.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vrstn rst_n_src 0 pwl(0 0 12u 0 12.005u {vdd})
vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 495n 1u 620)
vframe frame_src 0 pwl(0 0 600u 0 600.005u {vdd} 603u {vdd} 603.005u 0)

* the logic's code outputs go unused
vcode4 code4 0 pwl(0 0 10u {vdd})
vlow low 0 0

cpd pd 0 2p
idark pd 0 1f

xdut vdd 0 pd out az hold rst track low low low low low code4 q channel
cload out 0 10p
