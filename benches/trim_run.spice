* start-up, trim search and one frame with 1 ms of integration in the dark
.include channel_power_up.spice

vclk clk_src 0 pulse(0 {vdd} 1u 5n 5n 495n 1u 620)
vframe frame_src 0 pwl(0 0 600u 0 600.005u {vdd} 603u {vdd} 603.005u 0)

.save v(out) v(pd) v(xdut.xslice.vref) v(rst) v(d0) v(d1) v(d2) v(d3) v(d4)

.control
* klu, which took three quarters of the default solver's time on the trim bench at tt, with the same figures
option klu
tran 20n 1.7m 0 5u

meas tran reset_end when v(rst)=0.9 fall=last
let early = reset_end + 0.1m
let late = reset_end + 1m
let offset = v(pd) - v(xdut.xslice.vref)
meas tran offset_mean avg offset from=$&early to=$&late
let offset_trim_mv = 1000 * offset_mean

let final = length(v(d0)) - 1
let trim_code = 16 * (v(d4)[final] gt 0.9) + 8 * (v(d3)[final] gt 0.9) + 4 * (v(d2)[final] gt 0.9) + 2 * (v(d1)[final] gt 0.9) + (v(d0)[final] gt 0.9)

print offset_trim_mv trim_code
.endc
