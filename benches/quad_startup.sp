* the quad's bias with four slices' buffers and loads under a fast and a slow supply ramp

.param tfast=10u tslow=1m

* one slice's references: its buffer, diodes like the OTA's, the follower's and the trim DAC's on the three
* currents, and on vref the ladder centre's worst mismatch (0.3 uA) and Sr with Cr and Sp with Cp as in auto-zero
.subckt slice_load vdd vss vref_raw ib idac vref
Xbuffer vdd vss vref_raw vref ib ib_ota ib_fol vref_buffer
Vota ib_ota ota 0
Vfol ib_fol fol 0
Vdac idac dac 0
XOTA ota ota vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFOL fol fol vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDAC dac dac vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLADDER vref dac vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
XSR1 vref vdd sr_middle vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR2 sr_middle vdd cr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ccr cr vss 6p
XSP vref vdd cp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ccp cp vss 4p
.ends slice_load

* fast ramp
Vfast vdd_fast 0 pwl(0 0 {tfast} {vdd})
Xfast vdd_fast 0 vref_raw_fast ib0_fast ib1_fast ib2_fast ib3_fast idac0_fast idac1_fast idac2_fast idac3_fast bias
Xfast0 vdd_fast 0 vref_raw_fast ib0_fast idac0_fast vref_fast0 slice_load
Xfast1 vdd_fast 0 vref_raw_fast ib1_fast idac1_fast vref_fast1 slice_load
Xfast2 vdd_fast 0 vref_raw_fast ib2_fast idac2_fast vref_fast2 slice_load
Xfast3 vdd_fast 0 vref_raw_fast ib3_fast idac3_fast vref_fast3 slice_load

* slow ramp
Vslow vdd_slow 0 pwl(0 0 {tslow} {vdd})
Xslow vdd_slow 0 vref_raw_slow ib0_slow ib1_slow ib2_slow ib3_slow idac0_slow idac1_slow idac2_slow idac3_slow bias
Xslow0 vdd_slow 0 vref_raw_slow ib0_slow idac0_slow vref_slow0 slice_load
Xslow1 vdd_slow 0 vref_raw_slow ib1_slow idac1_slow vref_slow1 slice_load
Xslow2 vdd_slow 0 vref_raw_slow ib2_slow idac2_slow vref_slow2 slice_load
Xslow3 vdd_slow 0 vref_raw_slow ib3_slow idac3_slow vref_slow3 slice_load

.save v(vref_fast0) v(vref_fast1) v(vref_fast2) v(vref_fast3) v(vref_slow0) v(vref_slow1) v(vref_slow2) v(vref_slow3)
.save i(v.xfast0.vota) i(v.xfast1.vota) i(v.xfast2.vota) i(v.xfast3.vota)
.save i(v.xfast0.vfol) i(v.xfast1.vfol) i(v.xfast2.vfol) i(v.xfast3.vfol)
.save i(v.xfast0.vdac) i(v.xfast1.vdac) i(v.xfast2.vdac) i(v.xfast3.vdac)
.save i(v.xslow0.vota) i(v.xslow1.vota) i(v.xslow2.vota) i(v.xslow3.vota)
.save i(v.xslow0.vfol) i(v.xslow1.vfol) i(v.xslow2.vfol) i(v.xslow3.vfol)
.save i(v.xslow0.vdac) i(v.xslow1.vdac) i(v.xslow2.vdac) i(v.xslow3.vdac)
.save @m.xfast.xlpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xfast.xlvd.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xslow.xlpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xslow.xlvd.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 0.1u 2.55m 0 0.5u

* as in the channel's start-up bench: a current that never starts settles on leakage, so a final current
* under 0.5 uA is taken as 1 A and the error band is forced shut at the last point
let last_point = time lt 2.54m

* fast ramp, ends at 10 us
foreach k 0 1 2 3
  foreach current vota vfol vdac
    meas tran final_fast$k$current find i(v.xfast{$k}.{$current}) at=1.51m
    let error = abs(i(v.xfast{$k}.{$current})/(final_fast$k$current + (final_fast$k$current lt 0.5u)) - 1)*last_point
    meas tran band_fast$k$current when error=0.05 cross=last
    let settle_us = 1e6*(band_fast$k$current - 10u + abs(band_fast$k$current - 10u))/2
    print settle_us
  end
  meas tran vref_final_fast$k find v(vref_fast$k) at=1.51m
  let vref_error = abs(v(vref_fast$k) - vref_final_fast$k - (vref_final_fast$k lt 0.3))*last_point
  meas tran vref_band_fast$k when vref_error=1m cross=last
  let vref_settle_us = 1e6*(vref_band_fast$k - 10u + abs(vref_band_fast$k - 10u))/2
  print vref_settle_us
end

* slow ramp, ends at 1 ms
foreach k 0 1 2 3
  foreach current vota vfol vdac
    meas tran final_slow$k$current find i(v.xslow{$k}.{$current}) at=2.5m
    let error = abs(i(v.xslow{$k}.{$current})/(final_slow$k$current + (final_slow$k$current lt 0.5u)) - 1)*last_point
    meas tran band_slow$k$current when error=0.05 cross=last
    let settle_us = 1e6*(band_slow$k$current - 1m + abs(band_slow$k$current - 1m))/2
    print settle_us
  end
  meas tran vref_final_slow$k find v(vref_slow$k) at=2.5m
  let vref_error = abs(v(vref_slow$k) - vref_final_slow$k - (vref_final_slow$k lt 0.3))*last_point
  meas tran vref_band_slow$k when vref_error=1m cross=last
  let vref_settle_us = 1e6*(vref_band_slow$k - 1m + abs(vref_band_slow$k - 1m))/2
  print vref_settle_us
end

* smaller share of the ladder current that either half carries at the end of either ramp
meas tran ptat_fast find @m.xfast.xlpd.msky130_fd_pr__pfet_01v8_lvt[id] at=1.51m
meas tran vbe_fast find @m.xfast.xlvd.msky130_fd_pr__pfet_01v8_lvt[id] at=1.51m
meas tran ptat_slow find @m.xslow.xlpd.msky130_fd_pr__pfet_01v8_lvt[id] at=2.5m
meas tran vbe_slow find @m.xslow.xlvd.msky130_fd_pr__pfet_01v8_lvt[id] at=2.5m
let share_fast = abs(ptat_fast)/(abs(ptat_fast) + abs(vbe_fast))
let share_fast = (share_fast + 1 - share_fast - abs(2*share_fast - 1))/2
let share_slow = abs(ptat_slow)/(abs(ptat_slow) + abs(vbe_slow))
let share_slow = (share_slow + 1 - share_slow - abs(2*share_slow - 1))/2
let ladder_share_min = (share_fast + share_slow - abs(share_fast - share_slow))/2
print ladder_share_min
.endc

.end
