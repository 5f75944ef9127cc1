four channels on one bias with the trim logic in the loop: start-up, trim, a whole frame in which one slice rails and one ramps full scale, then a second frame

.include quad_power_up.spice

* logic inputs, with real edges and a source resistance in quad_logic.spice
vclk1 clk1 0 pulse(0 {vdd} 1u 5n 5n 495n 1u 620)
vclk2 clk_src clk1 pulse(0 {vdd} 250.590m 5n 5n 495n 1u 40)
vframe frame_src 0 pwl(0 0 600u 0 600.005u {vdd} 603u {vdd} 603.005u 0 250.6m 0 250.600005m {vdd} 250.603m {vdd}
+ 250.603005m 0)

* 2 pA into every slice for the gain window; then slice 1 ramps at least 0.5 V on 300 pA, slice 3 rails on 2 nA
* for the rest of the 250 ms frame, and the other slices sit in the dark until the second frame
iphoto0 pd0 0 pwl(0 0 615u 0 616u 2p 4.65m 2p 4.651m 0 250.55m 0 250.551m 2p)
iphoto1 pd1 0 pwl(0 0 615u 0 616u 2p 4.65m 2p 4.651m 300p 6.65m 300p 6.651m 0 250.55m 0 250.551m 2p)
iphoto2 pd2 0 pwl(0 0 615u 0 616u 2p 4.65m 2p 4.651m 0 250.55m 0 250.551m 2p)
iphoto3 pd3 0 pwl(0 0 615u 0 616u 2p 4.65m 2p 4.651m 2n 250.55m 2n 250.551m 2p)

.save v(out0) v(out1) v(out2) v(out3) v(pd0) v(pd1) v(pd2) v(pd3) i(vsup) v(rst) v(track) v(cmp_clk)
.save v(xdut.xslice0.vref) v(xdut.xslice1.vref) v(xdut.xslice2.vref) v(xdut.xslice3.vref)
.save v(xdut.xslice0.xcore.vp) v(xdut.xslice1.xcore.vp) v(xdut.xslice2.xcore.vp) v(xdut.xslice3.xcore.vp)
.save v(vdd) v(xdut.xslice1.integ) v(xdut.xslice3.integ) v(xdut.vref_raw) v(xdut.vss0) v(xdut.vss1) v(xdut.vss2) v(xdut.vss3)
.save v(d0_0) v(d1_0) v(d2_0) v(d3_0) v(d4_0) v(d0_1) v(d1_1) v(d2_1) v(d3_1) v(d4_1)
.save v(d0_2) v(d1_2) v(d2_2) v(d3_2) v(d4_2) v(d0_3) v(d1_3) v(d2_3) v(d3_3) v(d4_3)

.control
* klu, which takes 0.58 of the default sparse solver's time on the four slices at tt
* a largest step of 250 us lets the long frame pass in a thousand steps
option klu
tran 20n 251.8m 0 250u

* each window's reset ends at the second fall of rst after its frame request
meas tran first_reset_end when v(rst)=0.9 fall=2 td=599u
meas tran second_reset_end when v(rst)=0.9 fall=2 td=250.59m
let gain_start = first_reset_end + 1m
let gain_stop = first_reset_end + 4m
let first_early = first_reset_end + 0.1m
let first_late = first_reset_end + 1m
let second_early = second_reset_end + 0.1m
let second_late = second_reset_end + 1m

meas tran idd_mean avg i(vsup) from=$&first_early to=$&gain_stop
let idd_per_channel_ua = -1e6 * idd_mean / 4

meas tran first_decision when v(cmp_clk)=0.9 rise=1
foreach trial 1 2 3 4 5
  meas tran trial_start$trial when v(track)=0.9 fall=$trial
  meas tran trial_strobe$trial when v(cmp_clk)=0.9 rise=$trial
end

let gain_min_vps = 1e3
let gain_max_vps = 0
let offset_trim_worst_mv = 0
let crosstalk_offset_mv = 0
let crosstalk_held_mv = 0
let vref_settle_mv = 0
let trial_vref_mv = 0
foreach k 0 1 2 3
  * gain at 2 pA in the first frame
  meas tran out_start$k find v(out$k) at=$&gain_start
  meas tran out_stop$k find v(out$k) at=$&gain_stop
  let gain$k = (out_stop$k - out_start$k) / 3m
  let gain = gain$k
  if gain < gain_min_vps
    let gain_min_vps = gain
  end
  if gain > gain_max_vps
    let gain_max_vps = gain
  end

  * offset after the trim and the held pedestal, each against the slice's own vref, in both frames
  let offset$k = v(pd$k) - v(xdut.xslice{$k}.vref)
  let held$k = v(xdut.xslice{$k}.xcore.vp) - v(xdut.xslice{$k}.vref)
  meas tran offset_first$k avg offset$k from=$&first_early to=$&first_late
  meas tran offset_second$k avg offset$k from=$&second_early to=$&second_late
  meas tran held_first$k avg held$k from=$&first_early to=$&first_late
  meas tran held_second$k avg held$k from=$&second_early to=$&second_late
  let worst = 1000 * abs(offset_first$k)
  if worst > offset_trim_worst_mv
    let offset_trim_worst_mv = worst
  end

  * vref against the slice's own vss, which the drivers' edges move through the rail, as Cp and Cr hold their
  * samples: at the first decision against its value before the first frame's steps
  let vref_local$k = v(xdut.xslice{$k}.vref) - v(xdut.vss{$k})
  meas tran vref_first$k find vref_local$k at=first_decision
  meas tran vref_late$k find vref_local$k at=4.6m
  let change = 1000 * abs(vref_first$k - vref_late$k)
  if change > vref_settle_mv
    let vref_settle_mv = change
  end

  * vref against the held vp while each trial evaluates, from the fall of track to the strobe
  foreach trial 1 2 3 4 5
    meas tran vref_start$k$trial find vref_local$k at=trial_start$trial
    meas tran vref_strobe$k$trial find vref_local$k at=trial_strobe$trial
    let change = 1000 * abs(vref_strobe$k$trial - vref_start$k$trial)
    if change > trial_vref_mv
      let trial_vref_mv = change
    end
  end

  * final code of the slice's search
  let final = length(v(d0_$k)) - 1
  let code$k = 16 * (v(d4_$k)[final] gt 0.9) + 8 * (v(d3_$k)[final] gt 0.9) + 4 * (v(d2_$k)[final] gt 0.9) + 2 * (v(d1_$k)[final] gt 0.9) + (v(d0_$k)[final] gt 0.9)
end

* the second frame: slice 3 follows its rail and has a row of its own; slice 1 follows a full-scale ramp
foreach k 0 1 2
  let worst = 1000 * abs(offset_second$k)
  if worst > offset_trim_worst_mv
    let offset_trim_worst_mv = worst
  end
end

* the quiet slices, 0 and 2, from the first frame to the second
foreach k 0 2
  let change = 1000 * abs(offset_second$k - offset_first$k)
  if change > crosstalk_offset_mv
    let crosstalk_offset_mv = change
  end
  let change = 1000 * abs(held_second$k - held_first$k)
  if change > crosstalk_held_mv
    let crosstalk_held_mv = change
  end
end

* slice 1's ramp before the second frame, which must reach the full 0.5 V
meas tran ramp_start find v(xdut.xslice1.integ) at=$&first_early
meas tran ramp_end find v(xdut.xslice1.integ) at=250.59m
let ramped_swing_v = ramp_end - ramp_start

let offset_ramped_mv = 1000 * offset_second1
let offset_railed_mv = 1000 * offset_second3
meas tran railed_integ find v(xdut.xslice3.integ) at=250.59m
let railed = v(xdut.xslice3.integ) gt (v(vdd) - 0.05)
meas tran rail_time integ railed from=616u to=250.59m
let rail_ms = 1000 * rail_time
print gain_min_vps gain_max_vps offset_trim_worst_mv idd_per_channel_ua crosstalk_offset_mv crosstalk_held_mv
print vref_settle_mv trial_vref_mv ramped_swing_v offset_ramped_mv offset_railed_mv railed_integ rail_ms code0 code1 code2 code3
print gain0 gain1 gain2 gain3
.endc
.end
