* the channel with the trim logic, the supply ramp, rst_n 2 us after it, the photodiode and the output load
.include ../cells/core.spice
.include ../cells/slice.spice
.include ../cells/channel.spice
.include trim_logic.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vrstn rst_n_src 0 pwl(0 0 12u 0 12.005u {vdd})

* photodiode: 2 pF and 1 fA of dark current
cpd pd 0 2p
idark pd 0 1f

xdut vdd 0 pd out az hold rst track cmp_clk d0 d1 d2 d3 d4 q channel
cload out 0 10p
