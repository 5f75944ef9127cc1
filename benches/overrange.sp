recovery from an over-range frame: start-up and trim, a frame that drives the integrator to the supply, then two 2 pA frames

.include channel_power_up.spice

* the channel bench's clocks, with a third burst for the third frame
vclk1 clk1 0 pulse(0 {vdd} 1u 5n 5n 495n 1u 620)
vclk2 clk2 clk1 pulse(0 {vdd} 10.690m 5n 5n 495n 1u 40)
vclk3 clk_src clk2 pulse(0 {vdd} 13.690m 5n 5n 495n 1u 40)
vframe frame_src 0 pwl(0 0 600u 0 600.005u {vdd} 603u {vdd} 603.005u 0 10.7m 0 10.700005m {vdd} 10.703m {vdd}
+ 10.703005m 0 13.7m 0 13.700005m {vdd} 13.703m {vdd} 13.703005m 0)

* 300 pA rails the integrator 3 to 4 ms into the first frame, which then holds out at the supply for 6 ms or more
iphoto pd 0 pwl(0 0 615u 0 616u 300p 10.515m 300p 10.516m 2p)

.save v(pd) v(xdut.xslice.vref) v(xdut.xslice.h) v(xdut.xslice.integ) v(rst)

.control
* klu, which took three quarters of the default solver's time on the trim bench at tt, with the same figures
option klu
tran 20n 14.8m 0 5u

* each window's reset ends at the second fall of rst after its frame request
meas tran next_reset_end when v(rst)=0.9 fall=2 td=10.69m
meas tran later_reset_end when v(rst)=0.9 fall=2 td=13.69m
let offset = v(pd) - v(xdut.xslice.vref)
let next_first = next_reset_end + 0.1m
let next_last = next_reset_end + 1m
meas tran offset_next avg offset from=$&next_first to=$&next_last
let later_first = later_reset_end + 0.1m
let later_last = later_reset_end + 1m
meas tran offset_later avg offset from=$&later_first to=$&later_last
let offset_next_mv = 1000 * offset_next
let offset_recovered_mv = 1000 * offset_later

* h against vref as the rail ends, which the next auto-zero must bring back
meas tran h_railed find v(xdut.xslice.h) at=10.69m
meas tran vref_railed find v(xdut.xslice.vref) at=10.69m
let h_railed_mv = 1000 * (h_railed - vref_railed)
meas tran integ_railed find v(xdut.xslice.integ) at=10.69m

print offset_next_mv offset_recovered_mv h_railed_mv integ_railed
.endc
.end
