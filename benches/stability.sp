phase margin of the three loops around the OTA output, by double injection at the OTA output

* the channel with its loop opened between the drawn cells: ota_out is the OTA's output, integ the switches' out
.subckt opened_channel vdd vss pd out integ ota_out h az hold rst track cmp_clk d0 d1 d2 d3 d4 q
Xbias vdd vss vref_raw ib vss vss vss idac vdd vdd vdd bias
Xbuffer vdd vss vref_raw vref ib ib_ota ib_fol vref_buffer
Xota vdd vss vp pd vr h ota_out ib_ota ota
Xswitches vdd vss integ pd h vr vref tap vp az hold rst track switches
Xwell Xswitches.m vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=118
Xdeep vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=130.3 perim=50.6
Xwell_p tap vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=31.6
Xdeep_p vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=37.7 perim=24.9
Xdac vdd vss vref idac d0 d1 d2 d3 d4 az tap trim_dac
Xcomparator vdd vss integ h cmp_clk q comparator
Xfollower vdd vss integ out ib_fol follower
Cwire_pd pd vss 10f
Cwire_integ integ vss 20f
Cwire_h h vss 10f
Cwire_vr vr vss 10f
Cwire_vp vp vss 10f
Cwire_tap tap vss 10f
Cwire_vref vref vss 30f
Cwire_vref_raw vref_raw vss 20f
Cwire_ib ib vss 10f
Cwire_idac idac vss 10f
.ends opened_channel

vsup vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* auto-zero, voltage and current injection
xazv vdd 0 pdazv folazv yazv xazv hazv on on off on off off off off off on qazv opened_channel
vazv yazv xazv dc 0 ac 1
xazi vdd 0 pdazi folazi yazi xazi hazi on on off on off off off off off on qazi opened_channel
vazi yazi xazi dc 0 ac 0
iazi 0 xazi dc 0 ac 1

* reset
xrsv vdd 0 pdrsv folrsv yrsv xrsv hrsv off off on off off off off off off on qrsv opened_channel
vrsv yrsv xrsv dc 0 ac 1
xrsi vdd 0 pdrsi folrsi yrsi xrsi hrsi off off on off off off off off off on qrsi opened_channel
vrsi yrsi xrsi dc 0 ac 0
irsi 0 xrsi dc 0 ac 1

* integrate; the integrator gets a dc path through a noiseless 1e13 ohm element
xinv vdd 0 pdinv folinv yinv xinv hinv off off off off off off off off off on qinv opened_channel
vinv yinv xinv dc 0 ac 1
xini vdd 0 pdini folini yini xini hini off off off off off off off off off on qini opened_channel
vini yini xini dc 0 ac 0
iini 0 xini dc 0 ac 1
rfinv yinv pdinv 1e13 noisy=0
rfini yini pdini 1e13 noisy=0

* h, vr and vp of the reset and integrate copies are held by noiseless sources at the levels that the auto-zero
* copy and the tap give them; 1e9 ohm keeps the femtoampere leakage of their switches from moving them
vhold held_level 0 0.7
vhold_r held_r 0 0.7
vhold_p held_p 0 0.7
rhrsv hrsv held_level 1e9 noisy=0
rhrsi hrsi held_level 1e9 noisy=0
rhinv hinv held_level 1e9 noisy=0
rhini hini held_level 1e9 noisy=0
rrrsv xrsv.vr held_r 1e9 noisy=0
rrrsi xrsi.vr held_r 1e9 noisy=0
rrinv xinv.vr held_r 1e9 noisy=0
rrini xini.vr held_r 1e9 noisy=0
rprsv xrsv.vp held_p 1e9 noisy=0
rprsi xrsi.vp held_p 1e9 noisy=0
rpinv xinv.vp held_p 1e9 noisy=0
rpini xini.vp held_p 1e9 noisy=0

* photodiode and output load of each copy
cpdazv pdazv 0 2p
cpdazi pdazi 0 2p
cpdrsv pdrsv 0 2p
cpdrsi pdrsi 0 2p
cpdinv pdinv 0 2p
cpdini pdini 0 2p
cfolazv folazv 0 10p
cfolazi folazi 0 10p
cfolrsv folrsv 0 10p
cfolrsi folrsi 0 10p
cfolinv folinv 0 10p
cfolini folini 0 10p
cqazv qazv 0 5f
cqazi qazi 0 5f
cqrsv qrsv 0 5f
cqrsi qrsi 0 5f
cqinv qinv 0 5f
cqini qini 0 5f

.control
op
let held = v(hazv)
set held = "$&held"
alter vhold dc=$held
let held = v(xazv.vr)
set held = "$&held"
alter vhold_r dc=$held
let held = v(xinv.tap)
set held = "$&held"
alter vhold_p dc=$held
op
let int_op_mv = 1000 * (v(yinv) - v(yrsv))
print int_op_mv

ac dec 40 1 1g

let tv = -v(xazv) / v(yazv)
let ti = -(1 + i(vazi)) / i(vazi)
let loop_az = (tv * ti - 1) / (tv + ti + 2)
let mag_az = db(loop_az)
let phase_az = 180 / pi * cph(loop_az)
meas ac ugf_az when mag_az=0 fall=1
meas ac at_ugf_az find phase_az at=ugf_az
let pm_az_deg = 180 + at_ugf_az

let tv = -v(xrsv) / v(yrsv)
let ti = -(1 + i(vrsi)) / i(vrsi)
let loop_reset = (tv * ti - 1) / (tv + ti + 2)
let mag_reset = db(loop_reset)
let phase_reset = 180 / pi * cph(loop_reset)
meas ac ugf_reset when mag_reset=0 fall=1
meas ac at_ugf_reset find phase_reset at=ugf_reset
let pm_reset_deg = 180 + at_ugf_reset

let tv = -v(xinv) / v(yinv)
let ti = -(1 + i(vini)) / i(vini)
let loop_int = (tv * ti - 1) / (tv + ti + 2)
let mag_int = db(loop_int)
let phase_int = 180 / pi * cph(loop_int)
meas ac ugf_int when mag_int=0 fall=1
meas ac at_ugf_int find phase_int at=ugf_int
let pm_int_deg = 180 + at_ugf_int

* loop gains for the datasheet's plots
wrdata loops.txt mag_az phase_az mag_reset phase_reset mag_int phase_int

print pm_az_deg pm_reset_deg pm_int_deg
.endc
.end
