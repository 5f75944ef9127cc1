charge that saux, sr and sp leave on h, vr and vp as az and then track fall, out held at vref

.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vvref vref 0 @VREF@
vout out vref dc 0
vpd pd vref dc 0
vtap tap vref dc @VP@

* auto-zero until 5 us, the gap until 6 us, then the reset, edges as the logic's bridges give them
vaz az_source 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
vhold hold_source 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
vtrack track_source 0 pwl(0 {vdd} 6u {vdd} 6.002u 0)
vrst rst_source 0 pwl(0 0 6u 0 6.002u {vdd})
raz az_source az 1k
rhold hold_source hold 1k
rtrack track_source track 1k
rrst rst_source rst 1k
caz az 0 20f
chold hold 0 20f
ctrack track 0 20f
crst rst 0 20f

xdut vdd 0 out pd h vr vref tap vp az hold rst track switches

.control
set num_threads=1
tran 1n 9u 0 5n
meas tran h_before find v(h) at=4.9u
meas tran vr_before find v(vr) at=4.9u
meas tran h_after find v(h) at=5.9u
meas tran vr_after find v(vr) at=5.9u
meas tran vp_before find v(vp) at=5.9u
meas tran vp_after find v(vp) at=8.9u
let aux = (vr_after - h_after) - (vr_before - h_before)
let pedestal = vp_after - vp_before
echo "injection $&aux $&pedestal"
echo "deck_done"
.endc
.end
