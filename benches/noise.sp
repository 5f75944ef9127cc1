output noise in integration at zero photocurrent, for correlated double sampling 250 ms apart

.include ../cells/core.spice
.include ../cells/slice.spice
.include ../cells/channel.spice

vsup vdd 0 {vdd}
vaz az 0 {vdd}
vhold hold 0 {vdd}
vrst rst 0 0
vtrack track 0 {vdd}
vcode4 d4 0 {vdd}
vlow low 0 0

xdut vdd 0 pd out az hold rst track low low low low low d4 q channel

* dc path for integration: a noiseless 1e13 ohm element across cf
rfeedback xdut.xslice.integ pd 1e13 noisy=0

* h, vr and vp are held at their sampled levels by noiseless sources; 1e9 ohm keeps the femtoampere leakage of
* their switches from moving them
vheld_h held_h 0 0.7
rheld_h xdut.xslice.h held_h 1e9 noisy=0
vheld_r held_r 0 0.7
rheld_r xdut.xslice.xcore.vr held_r 1e9 noisy=0
vheld_p held_p 0 0.7
rheld_p xdut.xslice.xcore.vp held_p 1e9 noisy=0

* photodiode and loads; the 1 fA dark current is left out because it is noiseless and would move the
* operating point by 10 mV through 1e13 ohm
cpd pd 0 2p
iin pd 0 dc 0 ac 1
cload out 0 10p
cq q 0 5f

* test current into vp, for the gain from vp to out and the capacitance on vp
ivp 0 xdut.xslice.xcore.vp dc 0 ac 0

* junction probes: copies of s2 and sp with both diffusions on the probe and the well at 0 V across them, so the
* channel carries nothing and half of the probe's conductance is that of the diffusion on pd or vp
vwell well 0 0.7
xjpd jpd 0 jpd well sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
vjpd jpd well dc 0 ac 1
xjvp jvp 0 jvp well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
vjvp jvp well dc 0 ac 1

.control
* auto-zero, gap, reset, then integrate
op
let supply = v(vdd)
set supply = "$&supply"
let level = v(xdut.xslice.h)
set level = "$&level"
alter vheld_h dc=$level
let level = v(xdut.xslice.xcore.vr)
set level = "$&level"
alter vheld_r dc=$level
alter vaz dc=0
alter vhold dc=0
op
let level = v(xdut.xslice.xcore.vp)
set level = "$&level"
alter vheld_p dc=$level
alter vrst dc=$supply
alter vtrack dc=0
op
let reset_level = v(xdut.xslice.integ)
set reset_level = "$&reset_level"
alter vrst dc=0
op
let int_op_mv = 1000 * (v(xdut.xslice.integ) - $reset_level)
print int_op_mv

noise v(out) iin dec 20 1m 1g 1
setplot previous
set filetype=binary
write noise.raw

* junction conductances, gain from vp and capacitance on vp at 10 Hz
alter iin ac=0
alter ivp ac=1
ac lin 1 10 10
let g_pd = -real(i(vjpd)) / 2
let g_vp = -real(i(vjvp)) / 2
let gain_vp = abs(v(out) / v(xdut.xslice.xcore.vp))
let c_vp = imag(1 / v(xdut.xslice.xcore.vp)) / (2 * pi * 10)
print g_pd g_vp gain_vp c_vp
set junction_pd = "$&g_pd"
set junction_vp = "$&g_vp"
set vp_gain = "$&gain_vp"
set vp_cap = "$&c_vp"
setplot new
let g_pd = $junction_pd
let g_vp = $junction_vp
let gain_vp = $vp_gain
let c_vp = $vp_cap
set filetype=ascii
write junctions.raw g_pd g_vp gain_vp c_vp
.endc
.end
