.subckt core vdd vss pd out tap vref h az hold rst track ib
Xota vdd vss vp pd vr h out ib ota
Xswitches vdd vss out pd h vr vref tap vp az hold rst track switches
.ends core
