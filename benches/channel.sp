whole channel with the trim logic in the loop: start-up, trim search, a full-scale frame and a 2 pA frame

.include channel_power_up.spice

* logic inputs, with real edges and a source resistance in trim_logic.spice
vclk1 clk1 0 pulse(0 {vdd} 1u 5n 5n 495n 1u 620)
vclk2 clk_src clk1 pulse(0 {vdd} 10.690m 5n 5n 495n 1u 40)
vframe frame_src 0 pwl(0 0 600u 0 600.005u {vdd} 603u {vdd} 603.005u 0 10.7m 0 10.700005m {vdd} 10.703m {vdd} 10.703005m 0)

* 50 pA for the first frame and 2 pA for the second
iphoto pd 0 pwl(0 0 615u 0 616u 50p 10.515m 50p 10.516m 2p)

* a second switches cell in integrate, for C between out and pd as drawn: out ramps 0.5 V at 100 V/s
* while pd and every held node sit at a fixed 0.7 V, from a supply of its own
xcopy copy_vdd 0 copy_out copy_pd copy_level copy_level copy_level copy_level copy_level 0 0 0 0 switches
vcopy_supply copy_vdd 0 {vdd}
vcopy_out copy_out 0 pwl(0 0.7 20m 0.7 25m 1.2)
vcopy_pd copy_pd 0 0.7
vcopy_level copy_level 0 0.7

.save v(out) v(pd) v(xdut.xslice.vref) v(rst) v(track) v(cmp_clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(done) i(vsup) i(vcopy_pd)
.save v(xdut.xslice.xcore.xswitches.g1) v(xdut.xslice.xcore.xswitches.g3)
.save v(xdut.xslice.integ) v(xdut.xslice.h) v(az) v(hold) v(q)

.control
* klu, which took three quarters of the default solver's time on the trim bench at tt; here it moved the trimmed
* offset by 0.1 uV and the supply-ramp overlap by 2 ns
option klu
tran 20n 32.8m 0 5u

* second frame, from the end of its reset
meas tran reset_end when v(rst)=0.9 fall=last
let window_start = reset_end + 1m
let window_stop = reset_end + 21m
meas tran out_start find v(out) at=$&window_start
meas tran out_stop find v(out) at=$&window_stop
let gain_vps = (out_stop - out_start) / 20m

meas tran copy_current avg i(vcopy_pd) from=21m to=24m
let feedback_farad = abs(copy_current) / 100
let slope_error_pct = 100 * (gain_vps * feedback_farad / 2p - 1)

let offset = v(pd) - v(xdut.xslice.vref)
let early = reset_end + 0.1m
meas tran offset_mean avg offset from=$&early to=$&window_start
let offset_trim_mv = 1000 * offset_mean

meas tran idd_mean avg i(vsup) from=$&early to=32.7m
let idd_ua = -1e6 * idd_mean

* final code from the logic outputs
let final = length(v(d0)) - 1
let trim_code = 16 * (v(d4)[final] gt 0.9) + 8 * (v(d3)[final] gt 0.9) + 4 * (v(d2)[final] gt 0.9) + 2 * (v(d1)[final] gt 0.9) + (v(d0)[final] gt 0.9)

* s1 and s3 gates both above a conducting level, whole run
let conducting = v(xdut.xslice.vref) + 0.2
let both = (v(xdut.xslice.xcore.xswitches.g1) gt conducting) * (v(xdut.xslice.xcore.xswitches.g3) gt conducting)
meas tran overlap_time integ both from=0 to=32.7m
let overlap_ns = 1e9 * overlap_time
meas tran overlap_powered integ both from=12u to=32.7m
let overlap_powered_ns = 1e9 * overlap_powered

* vref at the first trim decision against its value after the trim
meas tran first_decision when v(cmp_clk)=0.9 rise=1
meas tran vref_first find v(xdut.xslice.vref) at=$&first_decision
meas tran vref_late find v(xdut.xslice.vref) at=10.6m
let vref_settle_mv = 1000 * abs(vref_first - vref_late)

* vref against the held vp while each trial evaluates, from the fall of track to the strobe
let trial_vref_mv = 0
foreach trial 1 2 3 4 5
  meas tran trial_start$trial when v(track)=0.9 fall=$trial
  meas tran trial_strobe$trial when v(cmp_clk)=0.9 rise=$trial
  meas tran vref_start$trial find v(xdut.xslice.vref) at=trial_start$trial
  meas tran vref_strobe$trial find v(xdut.xslice.vref) at=trial_strobe$trial
  let change = 1000 * abs(vref_strobe$trial - vref_start$trial)
  if change > trial_vref_mv
    let trial_vref_mv = change
  end
end

print gain_vps slope_error_pct offset_trim_mv idd_ua trim_code overlap_ns overlap_powered_ns vref_settle_mv trial_vref_mv feedback_farad

* waveforms on a 1 us grid for the datasheet's plots
set tranplot = $curplot
let wave_out = v(out)
let wave_integ = v(xdut.xslice.integ)
let wave_h = v(xdut.xslice.h)
let wave_vref = v(xdut.xslice.vref)
let wave_code = 16 * (v(d4) gt 0.9) + 8 * (v(d3) gt 0.9) + 4 * (v(d2) gt 0.9) + 2 * (v(d1) gt 0.9) + (v(d0) gt 0.9)
setplot new
compose time start=0 stop=32.8m step=1u
setscale time
let out = interpolate({$tranplot}.wave_out)
let integ = interpolate({$tranplot}.wave_integ)
let h = interpolate({$tranplot}.wave_h)
let vref = interpolate({$tranplot}.wave_vref)
let code = interpolate({$tranplot}.wave_code)
let az = interpolate({$tranplot}.az)
let rst = interpolate({$tranplot}.rst)
let track = interpolate({$tranplot}.track)
let cmp_clk = interpolate({$tranplot}.cmp_clk)
wrdata channel_waves.txt out integ h vref code az rst track cmp_clk

* the window that opens the 2 pA frame, on a 10 ns grid
let window_first = {$tranplot}.reset_end - 12u
let window_last = {$tranplot}.reset_end + 4u
set window_first = "$&window_first"
set window_last = "$&window_last"
setplot new
compose time start=$window_first stop=$window_last step=10n
setscale time
let integ = interpolate({$tranplot}.wave_integ)
let h = interpolate({$tranplot}.wave_h)
let az = interpolate({$tranplot}.az)
let rst = interpolate({$tranplot}.rst)
let track = interpolate({$tranplot}.track)
wrdata channel_window.txt integ h az rst track
.endc
.end
