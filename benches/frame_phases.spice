* supply, three auto-zero passes once the bias has settled and then one frame window (empty, auto-zero, gap, reset
* ending at 528 us, track falling at 525 us), as the sequencer makes them after its settling count, from bench
* sources with real edges; trim code 16 and an idle comparator
.include ../cells/core.spice
.include ../cells/channel.spice

vsup vdd 0 pwl(0 0 10u {vdd})
vrst rst_src 0 pwl(0 0 10u {vdd} 502u {vdd} 502.005u 0 506u 0 506.005u {vdd} 508u {vdd} 508.005u 0
+ 512u 0 512.005u {vdd} 514u {vdd} 514.005u 0 518u 0 518.005u {vdd} 520u {vdd} 520.005u 0
+ 525u 0 525.005u {vdd} 528u {vdd} 528.005u 0)
vaz az_src 0 pwl(0 0 502u 0 502.005u {vdd} 506u {vdd} 506.005u 0 508u 0 508.005u {vdd} 512u {vdd} 512.005u 0
+ 514u 0 514.005u {vdd} 518u {vdd} 518.005u 0 520u 0 520.005u {vdd} 524u {vdd} 524.005u 0)
vtrack track_src 0 pwl(0 0 10u {vdd} 525u {vdd} 525.005u 0)
rrst rst_src rst 1k
raz az_src az 1k
rhold az_src hold 1k
rtrack track_src track 1k
crst rst 0 20f
caz az 0 20f
chold hold 0 20f
ctrack track 0 20f

vcode4 d4 0 pwl(0 0 10u {vdd})
vlow low 0 0

cpd pd 0 2p
idark pd 0 1f

xdut vdd 0 pd out az hold rst track low low low low low d4 q channel
cload out 0 10p
cq q 0 5f
