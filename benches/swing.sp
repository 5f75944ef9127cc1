output span at 100 pA, after priming passes and one frame window, phases from bench sources through the drivers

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
iphoto pd 0 pwl(0 0 404u 0 405u 100p)

xdut vdd 0 pd out az hold rst track low low low low low code4 q channel
cload out 0 10p

.save v(out) v(rst)

.control
* klu, which took three quarters of the default solver's time on the trim bench at tt, with the same figures
option klu
tran 20n 12.2m 0 2u
wrdata swing.txt v(out) v(rst)
.endc
.end
