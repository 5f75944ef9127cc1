.subckt slice vdd vss pd out vref_raw ib idac az hold rst track cmp_clk d0 d1 d2 d3 d4 q
Xbuffer vdd vss vref_raw vref ib ib_ota ib_fol vref_buffer
Xcore vdd vss pd integ tap vref h az hold rst track ib_ota core
Xdac vdd vss vref idac d0 d1 d2 d3 d4 az tap trim_dac
Xcomparator vdd vss integ h cmp_clk q comparator
Xfollower vdd vss integ out ib_fol follower

* well junctions of the core's switches, which magic's sky130 extraction leaves out of the drawn core
* the well area goes in as edge length, because the kit card scales its series resistance for m^2 while the area is in um^2
Xwell Xcore.Xswitches.m vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=118 $ t-switch p-well 16.04 um x 5.14 um, 42.4 um of edge plus 0.92 um for each um^2
Xdeep vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=130.3 perim=50.6 $ its deep n-well 18.10 um x 7.20 um
Xwell_p tap vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=31.6 $ pedestal-switch p-well 3.17 um x 5.14 um, 16.6 um of edge plus 0.92 um for each um^2
Xdeep_p vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=37.7 perim=24.9 $ its deep n-well 5.23 um x 7.20 um

* wire estimates, the core's top-level wiring included, since the benches join its drawn blocks by its schematic
Cwire_pd pd vss 10f
Cwire_integ integ vss 20f
Cwire_h h vss 10f
Cwire_vr Xcore.vr vss 10f
Cwire_vp Xcore.vp vss 10f
Cwire_tap tap vss 10f
Cwire_vref vref vss 30f
.ends slice
