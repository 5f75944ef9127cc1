.subckt core vdd vss pd out tap vref h az hold rst track ib
Xota vdd vss vp pd vr h out ib ota
Xswitches vdd vss out pd h vr vref tap vp az hold rst track switches

* well junctions of the switches, which magic's sky130 extraction leaves out
* the well area goes in as edge length, because the kit card scales its series resistance for m^2 while the area is in um^2
Xwell Xswitches.m vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=118 $ t-switch p-well 16.04 um x 5.14 um, 42.4 um of edge plus 0.92 um for each um^2
Xdeep vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=130.3 perim=50.6 $ its deep n-well 18.10 um x 7.20 um
Xwell_p tap vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=31.6 $ pedestal-switch p-well 3.17 um x 5.14 um, 16.6 um of edge plus 0.92 um for each um^2
Xdeep_p vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=37.7 perim=24.9 $ its deep n-well 5.23 um x 7.20 um

* wire estimates
Cwire_pd pd vss 10f
Cwire_out out vss 20f
Cwire_h h vss 10f
Cwire_vr vr vss 10f
Cwire_vp vp vss 10f
.ends core
