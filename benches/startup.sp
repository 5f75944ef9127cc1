* bias start-up under a fast and a slow supply ramp

.param tfast=10u tslow=1m

* fast ramp
Vfast vdd_fast 0 pwl(0 0 {tfast} {vdd})
Xfast vdd_fast 0 vref_raw_fast ib_fast 0 0 0 ib_dac_fast vdd_fast vdd_fast vdd_fast bias
Xbuffer_fast vdd_fast 0 vref_raw_fast vref_fast ib_fast ib_ota_fast ib_fol_fast vref_buffer
Vota_fast ib_ota_fast ota_fast 0
Vfol_fast ib_fol_fast fol_fast 0
Vdac_fast ib_dac_fast dac_fast 0
XOTA_FAST ota_fast ota_fast 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFOL_FAST fol_fast fol_fast 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDAC_FAST dac_fast dac_fast 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vref loads: the ladder centre's worst mismatch sunk from vref (0.3 of the dac diode, 0.3 uA), Sr with Cr
* (6 pF) and Sp with Cp (4 pF), their nfets held on as in auto-zero
XLADDER_FAST vref_fast dac_fast 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
XSR1_FAST vref_fast vdd_fast sr_middle_fast 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR2_FAST sr_middle_fast vdd_fast cr_fast 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ccr_fast cr_fast 0 6p
XSP_FAST vref_fast vdd_fast cp_fast 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ccp_fast cp_fast 0 4p

* slow ramp
Vslow vdd_slow 0 pwl(0 0 {tslow} {vdd})
Xslow vdd_slow 0 vref_raw_slow ib_slow 0 0 0 ib_dac_slow vdd_slow vdd_slow vdd_slow bias
Xbuffer_slow vdd_slow 0 vref_raw_slow vref_slow ib_slow ib_ota_slow ib_fol_slow vref_buffer
Vota_slow ib_ota_slow ota_slow 0
Vfol_slow ib_fol_slow fol_slow 0
Vdac_slow ib_dac_slow dac_slow 0
XOTA_SLOW ota_slow ota_slow 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XFOL_SLOW fol_slow fol_slow 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDAC_SLOW dac_slow dac_slow 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLADDER_SLOW vref_slow dac_slow 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38
XSR1_SLOW vref_slow vdd_slow sr_middle_slow 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR2_SLOW sr_middle_slow vdd_slow cr_slow 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ccr_slow cr_slow 0 6p
XSP_SLOW vref_slow vdd_slow cp_slow 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ccp_slow cp_slow 0 4p

.save i(Vota_fast) i(Vfol_fast) i(Vdac_fast) v(vref_fast) i(Vota_slow) i(Vfol_slow) i(Vdac_slow) v(vref_slow)
* the two halves of the ladder current, whose loops each have a state with no current
.save @m.xfast.xlpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xfast.xlvd.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xslow.xlpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xslow.xlvd.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 0.1u 2.55m 0 0.5u

* a loop that never starts settles on leakage, so a final current under 0.5 uA is taken as 1 A
* and the error band is forced shut at the last point, which then reads as the whole window
let last_point = time lt 2.54m

* fast ramp, ends at 10 us
meas tran ota_fast_final find i(Vota_fast) at=1.51m
meas tran fol_fast_final find i(Vfol_fast) at=1.51m
meas tran dac_fast_final find i(Vdac_fast) at=1.51m
let ota_fast_error = abs(i(Vota_fast)/(ota_fast_final + (ota_fast_final lt 0.5u)) - 1)
let fol_fast_error = abs(i(Vfol_fast)/(fol_fast_final + (fol_fast_final lt 0.5u)) - 1)
let dac_fast_error = abs(i(Vdac_fast)/(dac_fast_final + (dac_fast_final lt 0.5u)) - 1)
let fast_error = (ota_fast_error + fol_fast_error + abs(ota_fast_error - fol_fast_error))/2
let fast_error = (fast_error + dac_fast_error + abs(fast_error - dac_fast_error))/2
let fast_error = fast_error*last_point
meas tran fast_band when fast_error=0.05 cross=last
let settle_us = 1e6*(fast_band - 10u + abs(fast_band - 10u))/2
print settle_us

meas tran vref_fast_final find v(vref_fast) at=1.51m
let vref_fast_error = abs(v(vref_fast) - vref_fast_final - (vref_fast_final lt 0.3))*last_point
meas tran vref_fast_band when vref_fast_error=1m cross=last
let vref_settle_us = 1e6*(vref_fast_band - 10u + abs(vref_fast_band - 10u))/2
print vref_settle_us

* slow ramp, ends at 1 ms
meas tran ota_slow_final find i(Vota_slow) at=2.5m
meas tran fol_slow_final find i(Vfol_slow) at=2.5m
meas tran dac_slow_final find i(Vdac_slow) at=2.5m
let ota_slow_error = abs(i(Vota_slow)/(ota_slow_final + (ota_slow_final lt 0.5u)) - 1)
let fol_slow_error = abs(i(Vfol_slow)/(fol_slow_final + (fol_slow_final lt 0.5u)) - 1)
let dac_slow_error = abs(i(Vdac_slow)/(dac_slow_final + (dac_slow_final lt 0.5u)) - 1)
let slow_error = (ota_slow_error + fol_slow_error + abs(ota_slow_error - fol_slow_error))/2
let slow_error = (slow_error + dac_slow_error + abs(slow_error - dac_slow_error))/2
let slow_error = slow_error*last_point
meas tran slow_band when slow_error=0.05 cross=last
let settle_us = 1e6*(slow_band - 1m + abs(slow_band - 1m))/2
print settle_us

meas tran vref_slow_final find v(vref_slow) at=2.5m
let vref_slow_error = abs(v(vref_slow) - vref_slow_final - (vref_slow_final lt 0.3))*last_point
meas tran vref_slow_band when vref_slow_error=1m cross=last
let vref_settle_us = 1e6*(vref_slow_band - 1m + abs(vref_slow_band - 1m))/2
print vref_settle_us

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
