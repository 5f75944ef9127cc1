the channel through priming windows and one frame with 2 pA, phases from bench sources through the drivers

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/core.spice
.include @ROOT@/cells/slice.spice
.include @ROOT@/cells/channel.spice

vsup vdd 0 pwl(0 0 10u {vdd})

* phase levels with real edges and a source resistance, as the logic's bridges give them
vaz az_source 0 pwl(@AZ@)
vhold hold_source 0 pwl(@HOLD@)
vrst rst_source 0 pwl(@RST@)
vtrack track_source 0 pwl(@TRACK@)
raz az_source az 1k
rhold hold_source hold 1k
rrst rst_source rst 1k
rtrack track_source track 1k
caz az 0 20f
chold hold 0 20f
crst rst 0 20f
ctrack track 0 20f

* code 16, the pedestal one half step above the centre
vcode d4 0 pwl(0 0 10u {vdd})
vlow low 0 0

* photodiode: 2 pF, 1 fA dark and 2 pA throughout
cpd pd 0 2p
idark pd 0 1f
iphoto pd 0 2p

xdut vdd 0 pd out az hold rst track low low low low low d4 q channel
cload out 0 10p

.save v(out) v(rst) v(pd) v(xdut.xslice.vref) v(xdut.xslice.integ)

.control
set num_threads=1
tran 20n @STOP@ 0 5u
meas tran reset_end when v(rst)=0.9 fall=last
let begin = reset_end + @BEGIN@
let end = reset_end + @END@
meas tran out_begin find v(out) at=$&begin
meas tran out_end find v(out) at=$&end
meas tran integ_begin find v(xdut.xslice.integ) at=$&begin
meas tran integ_end find v(xdut.xslice.integ) at=$&end
let window = end - begin
let frame_slope = (out_end - out_begin) / window
let integ_slope = (integ_end - integ_begin) / window
echo "frame $&frame_slope $&integ_slope $&out_begin $&integ_begin"
echo "deck_done"
.endc
.end
