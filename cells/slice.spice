.subckt slice vdd vss pd out vref_raw ib idac az hold rst track cmp_clk d0 d1 d2 d3 d4 q
Xbuffer vdd vss vref_raw vref ib ib_ota ib_fol vref_buffer
Xcore vdd vss pd integ tap vref h az hold rst track ib_ota core
Xdac vdd vss vref idac d0 d1 d2 d3 d4 az tap trim_dac
Xcomparator vdd vss integ h cmp_clk q comparator
Xfollower vdd vss integ out ib_fol follower

* wire estimates
Cwire_tap tap vss 10f
Cwire_vref vref vss 30f
.ends slice
