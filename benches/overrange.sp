recovery from an over-range frame: start-up and trim, a whole frame at the supply, then two 2 pA frames

.include channel_power_up.spice

* the channel bench's clocks, with a burst for each of the two frames after the rail
vclk1 clk1 0 pulse(0 {vdd} 1u 5n 5n 495n 1u 620)
vclk2 clk2 clk1 pulse(0 {vdd} 250.590m 5n 5n 495n 1u 40)
vclk3 clk_src clk2 pulse(0 {vdd} 253.590m 5n 5n 495n 1u 40)
vframe frame_src 0 pwl(0 0 600u 0 600.005u {vdd} 603u {vdd} 603.005u 0 250.6m 0 250.600005m {vdd} 250.603m {vdd}
+ 250.603005m 0 253.6m 0 253.600005m {vdd} 253.603m {vdd} 253.603005m 0)

* 2 nA rails the integrator within half a millisecond, and out then sits at the supply for the rest of the
* 250 ms frame
iphoto pd 0 pwl(0 0 615u 0 616u 2n 250.415m 2n 250.416m 2p)

.save v(pd) v(vdd) v(xdut.xslice.vref) v(xdut.xslice.h) v(xdut.xslice.integ) v(rst)

.control
* klu, which took three quarters of the default solver's time on the trim bench at tt, with the same figures
* a largest step of 250 us lets the rail pass in a thousand steps; against 5 us it moved the figures by 2 uV at tt
option klu
tran 20n 254.7m 0 250u

* each window's reset ends at the second fall of rst after its frame request
meas tran next_reset_end when v(rst)=0.9 fall=2 td=250.59m
meas tran later_reset_end when v(rst)=0.9 fall=2 td=253.59m
let offset = v(pd) - v(xdut.xslice.vref)
let next_first = next_reset_end + 0.1m
let next_last = next_reset_end + 1m
meas tran offset_next avg offset from=$&next_first to=$&next_last
let later_first = later_reset_end + 0.1m
let later_last = later_reset_end + 1m
meas tran offset_later avg offset from=$&later_first to=$&later_last
let offset_next_mv = 1000 * offset_next
let offset_recovered_mv = 1000 * offset_later

* h against vref and the integrator as the rail ends, and the time that out spent within 50 mV of the supply
meas tran h_railed find v(xdut.xslice.h) at=250.59m
meas tran vref_railed find v(xdut.xslice.vref) at=250.59m
let h_railed_mv = 1000 * (h_railed - vref_railed)
meas tran integ_railed find v(xdut.xslice.integ) at=250.59m
let railed = v(xdut.xslice.integ) gt (v(vdd) - 0.05)
meas tran rail_time integ railed from=616u to=250.59m
let rail_ms = 1000 * rail_time

print offset_next_mv offset_recovered_mv h_railed_mv integ_railed rail_ms
.endc
.end
