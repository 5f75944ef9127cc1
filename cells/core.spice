.subckt core vdd vss pd out tap vref h az hold rst track ib
Xota vdd vss vp pd vr h out ib ota
Xswitches vdd vss out pd h vr vref tap vp az hold rst track switches

* wire estimates
Cwire_pd pd vss 10f
Cwire_out out vss 20f
Cwire_h h vss 10f
Cwire_vr vr vss 10f
Cwire_vp vp vss 10f
.ends core
