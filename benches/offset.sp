input offset after one auto-zero and reset, trim code at mid-scale, phases from bench sources through the drivers

.include ../cells/core.spice
.include ../cells/slice.spice
.include ../cells/channel.spice

vsup vdd 0 pwl(0 0 10u {vdd})

.include window_phases.spice

* the ladder at code 16 and the comparator idle
vcode4 code4 0 pwl(0 0 10u {vdd})
vlow low 0 0

cpd pd 0 2p
idark pd 0 1f

xdut vdd 0 pd out az hold rst track low low low low low code4 q channel
cload out 0 10p

.save v(pd) v(xdut.xslice.vref) v(xdut.xslice.h) v(az) v(rst) v(track)

.control
tran 20n 1.45m 0 5u

meas tran reset_end when v(rst)=0.9 fall=last
let early = reset_end + 0.1m
let late = reset_end + 1m
let offset = v(pd) - v(xdut.xslice.vref)
meas tran offset_mean avg offset from=$&early to=$&late
let offset_az_mv = 1000 * offset_mean

* what the aux pair holds on h at the end of the last auto-zero
meas tran az_end when v(az)=0.9 fall=last
let held = az_end - 0.1u
meas tran h_held find v(xdut.xslice.h) at=$&held
meas tran vref_held find v(xdut.xslice.vref) at=$&held
let h_minus_vref_mv = 1000 * (h_held - vref_held)

* vref when sp opens against its value 1 ms later; a held vp keeps the difference for the whole frame
meas tran track_fall when v(track)=0.9 fall=last
let track_late = track_fall + 1m
meas tran vref_at_fall find v(xdut.xslice.vref) at=track_fall
meas tran vref_after find v(xdut.xslice.vref) at=$&track_late
let vref_track_mv = 1000 * abs(vref_at_fall - vref_after)

print offset_az_mv h_minus_vref_mv vref_track_mv
.endc
.end
