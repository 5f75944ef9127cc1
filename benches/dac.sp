trim_dac testbench: pedestal at every code, centre tap and ladder ends

vsupply vdd 0 {vdd}

* ladder current and vref from the bias and a slice's buffer, as in the channel; the buffer's copies for the OTA
* and the follower go into diodes like their blocks', and vsense measures the ladder's current into vref
xbias vdd 0 vref_raw ib_slice 0 0 0 ib vdd vdd vdd bias
xbuffer vdd 0 vref_raw vref_bias ib_slice ib_ota ib_fol vref_buffer
vsense vref_bias vref 0
xota_load ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollower_load ib_fol ib_fol 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* code and auto-zero from the logic
vd0 d0_drive 0 0
rd0 d0_drive d0 1k
vd1 d1_drive 0 0
rd1 d1_drive d1 1k
vd2 d2_drive 0 0
rd2 d2_drive d2 1k
vd3 d3_drive 0 0
rd3 d3_drive d3 1k
vd4 d4_drive 0 0
rd4 d4_drive d4 1k
vaz az_drive 0 0
raz az_drive az 1k

* sp and its wiring, and a test current for the tree resistance in ac only
cload tap 0 0.5p
itest 0 tap dc 0 ac 1

xdut vdd 0 vref ib d0 d1 d2 d3 d4 az tap trim_dac

.control
* every op opens a new plot, so results are carried in variables rather than vectors
op
let high = v(vdd)
set high = "$&high"
let ladder = 1000*(v(xdut.top) - v(vref))
set top = "$&ladder"
let ladder = 1000*(v(xdut.bottom) - v(vref))
set bottom = "$&ladder"
let imbalance = 1e9*i(vsense)
set imbalance = "$&imbalance"

* codes 0 to 31, d4 the most significant bit
set series = 0
set step_min = 1e3
set step_max = -1e3
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let level = $high*(floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))
    alter vd$bit dc = $&level
  end
  op
  let pedestal = 1000*(v(tap) - v(vref))
  set pedestal = "$&pedestal"
  if $code = 0
    set code0 = $pedestal
  else
    let step = $pedestal - $previous
    if step < $step_min
      set step_min = "$&step"
    end
    if step > $step_max
      set step_max = "$&step"
    end
  end
  set previous = $pedestal
  let tap = 2*$code + 1
  set tap = "$&tap"
  ac lin 1 1 1
  let resistance = mag(v(tap) - v(xdut.t$tap))/1000
  if resistance > $series
    set series = "$&resistance"
  end
  destroy all
end
set code31 = $previous

* centre tap
alter vaz dc = $high
op
let pedestal = 1000*(v(tap) - v(vref))
set centre = "$&pedestal"
ac lin 1 1 1
let resistance = mag(v(tap) - v(vref))/1000
set centre_series = "$&resistance"

let span = $code31 - $code0
echo "span_mv = $&span"
echo "step_min_mv = $step_min"
echo "step_max_mv = $step_max"
echo "centre_mv = $centre"
echo "code0_mv = $code0"
echo "code31_mv = $code31"
echo "top_mv = $top"
echo "bottom_mv = $bottom"
echo "series_kohm = $series"
echo "centre_series_kohm = $centre_series"
echo "vref_current_na = $imbalance"
.endc
.end
