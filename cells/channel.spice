.subckt channel vdd vss pd out az hold rst track cmp_clk d0 d1 d2 d3 d4 q
Xbias vdd vss vref ib_ota ib_fol ib_dac bias
Xcore vdd vss pd integ tap vref h az hold rst track ib_ota core
Xdac vdd vss vref ib_dac d0 d1 d2 d3 d4 az tap trim_dac
Xcomparator vdd vss integ h cmp_clk q comparator
Xfollower vdd vss integ out ib_fol follower

* wire estimates
Cwire_tap tap vss 10f
Cwire_vref vref vss 30f
.ends channel
