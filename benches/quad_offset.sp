four slices on one bias: input offset after auto-zero and each slice's held vref, in a window that follows a rail of slice 3

.include ../cells/core.spice
.include ../cells/slice.spice
.include ../cells/quad.spice

vsup vdd 0 pwl(0 0 10u {vdd})

.include window_phases.spice

* every slice at code 16 with its comparator idle
vcode4 code4 0 pwl(0 0 10u {vdd})
vlow low 0 0

* photodiodes in the dark; slice 3 rails on 20 nA after the first frame's reset
cpd0 pd0 0 2p
cpd1 pd1 0 2p
cpd2 pd2 0 2p
cpd3 pd3 0 2p
idark0 pd0 0 1f
idark1 pd1 0 1f
idark2 pd2 0 1f
idark3 pd3 0 1f
irail pd3 0 pwl(0 0 311u 0 311.1u 20n 380u 20n 380.1u 0)

xdut vdd 0 pd0 pd1 pd2 pd3 out0 out1 out2 out3 az hold rst track low
+ low low low low code4 low low low low code4 low low low low code4 low low low low code4
+ q0 q1 q2 q3 quad
cload0 out0 0 10p
cload1 out1 0 10p
cload2 out2 0 10p
cload3 out3 0 10p

.save v(pd0) v(pd1) v(pd2) v(pd3) v(az) v(track) v(rst)
.save v(xdut.xslice0.vref) v(xdut.xslice1.vref) v(xdut.xslice2.vref) v(xdut.xslice3.vref)
.save v(xdut.vss0) v(xdut.vss1) v(xdut.vss2) v(xdut.vss3)
.save v(xdut.xslice0.h) v(xdut.xslice1.h) v(xdut.xslice2.h) v(xdut.xslice3.h) v(xdut.xslice3.integ)

.control
* klu, faster than the default solver on the four slices (51 against 64 s at tt)
option klu
tran 20n 1.45m 0 5u

meas tran reset_end when v(rst)=0.9 fall=last
meas tran az_end when v(az)=0.9 fall=last
meas tran track_fall when v(track)=0.9 fall=last
let early = reset_end + 0.1m
let late = reset_end + 1m
let held = az_end - 0.1u
let track_late = track_fall + 1m
foreach k 0 1 2 3
  let offset$k = v(pd$k) - v(xdut.xslice{$k}.vref)
  meas tran offset_mean$k avg offset$k from=$&early to=$&late

  * what the aux pair holds on h at the end of the last auto-zero
  meas tran h_held$k find v(xdut.xslice{$k}.h) at=$&held
  meas tran vref_held$k find v(xdut.xslice{$k}.vref) at=$&held
  let h_minus_vref_mv = 1000 * (h_held$k - vref_held$k)

  * vref when Sp opens against its value 1 ms later; a held vp keeps the difference for the whole frame. Cp
  * holds vp against the slice's own vss, which the drivers' edges move through the rail, so vref is read
  * against it too
  let vref_local$k = v(xdut.xslice{$k}.vref) - v(xdut.vss{$k})
  meas tran vref_at_fall$k find vref_local$k at=track_fall
  meas tran vref_after$k find vref_local$k at=$&track_late
  let vref_track_mv = 1000 * abs(vref_at_fall$k - vref_after$k)
  print h_minus_vref_mv vref_track_mv
end

* offset after auto-zero of the quiet slices; slice 3's is the recovery from its rail
foreach k 0 1 2
  let offset_az_mv = 1000 * offset_mean$k
  print offset_az_mv
end
let offset_railed_mv = 1000 * offset_mean3
print offset_railed_mv

* the rail that the last window follows
meas tran railed_integ find v(xdut.xslice3.integ) at=399u
meas tran railed_h find v(xdut.xslice3.h) at=399u
print railed_integ railed_h
.endc
.end
