t-switch leakage into pd during integration

vsup vdd 0 {vdd}
vvref vref 0 0.7
vout out 0 1.2
vpd pd 0 0.7005
vh h 0 0.7
vvr vr 0 0.7
vtap tap 0 0.7
vvp vp 0 0.7
vaz az 0 0
vhold hold 0 0
vrst rst 0 0
vtrack track 0 0
xdut vdd 0 out pd h vr vref tap vp az hold rst track switches

* pd sits within the trimmed offset of vref, so both signs of 0.5 mV are taken, and then both again with gmin a decade lower
* abstol and vntol are tightened because the default 1 pA tolerance is a thousand times the currents measured here
.control
* klu, because the default sparse solver fails every operating point at gmin 1e-16 S on the extracted cell
option abstol=1e-20 vntol=1e-9 klu
op
let current = abs(i(vpd))
set plus = "$&current"
alter vpd dc=0.6995
op
let current = abs(i(vpd))
set minus = "$&current"

option gmin=1e-16
op
let current = abs(i(vpd))
set minus_low = "$&current"
alter vpd dc=0.7005
op
let current = abs(i(vpd))
set plus_low = "$&current"

let leak_fa = 1e15 * ($plus + $minus + abs($plus - $minus)) / 2
let leak_gmin_fa = 1e15 * ($plus_low + $minus_low + abs($plus_low - $minus_low)) / 2
* below 0.1 fA, a five-hundredth of the limit, the change is taken against 0.1 fA, since the solution rounds such currents
let reference = (leak_fa + 0.1 + abs(leak_fa - 0.1)) / 2
let gmin_change_pct = 100 * abs(leak_gmin_fa - leak_fa) / reference
print leak_fa leak_gmin_fa gmin_change_pct
.endc
.end
