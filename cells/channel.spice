.subckt channel vdd vss pd out az hold rst track cmp_clk d0 d1 d2 d3 d4 q
* the three spare reference pairs sit on their own rails, so they carry no current
Xbias vdd vss vref_raw ib vss vss vss idac vdd vdd vdd bias
Xslice vdd vss pd out vref_raw ib idac az hold rst track cmp_clk d0 d1 d2 d3 d4 q slice

* wire estimates
Cwire_vref_raw vref_raw vss 20f
Cwire_ib ib vss 10f
Cwire_idac idac vss 10f
.ends channel
